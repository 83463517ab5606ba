Pump sizing
===========

The pump's sources, cascodes, switches and bias devices are sized by ``buttress size`` from our own
device data (doc/devices.rst) and the targets in sizing/pump_targets.toml. ``make`` runs it into
build/sizing/, and its three views are committed as generated files:

- sizing/pump_arrays.toml, the unit sizes and group counts that the array compiler builds;
- sizing/chargepump.toml, every other size of the pump's template;
- sizing/predictions.toml, the predicted currents, mismatch sigma and supply current.

The arrays and the pump are built from the committed copies, and ``signoff run`` holds each one equal
to the view just built (its [[rebuilt]] entries). The full log of every choice and its reason is
build/sizing/report.txt. The figures below are from that log.

The gm/ID lookup solves gm/ID and ID/W on the Hermite curve of ln ID and reads gm from its slope
(doc/devices.rst). That change moved the lookup's ID/W by up to 3 %, and ``make size`` then kept every
gm/ID choice and unit count but changed the unit sizes. The pump_dn_array units became 8.3 um by
9.5 um (from 8.25 um by 9.6 um) and the pump_up_array units 6.5 um by 9.75 um (from 6.45 um by
9.8 um), and the devices sized from the units (MC, MD, MM, MNB, MNT, MPO, MPT and MT) followed. The
committed views were written again from that run, and the figures below are from it. The buffer's
targets changed later (Decisions, Mirrors), which changed only the buffer's own sizes and the supply
prediction.

Targets
-------

.. list-table::
   :header-rows: 1

   * - Target
     - Value
   * - Icp
     - 2 uA, with IBIAS = 2 uA
   * - supply for headroom
     - 3.0 V
   * - VCTRL range
     - 0.8 to 2.5 V
   * - random UP/DN mismatch
     - at most 2 % at 3 sigma (sigma 0.667 %)
   * - systematic UP/DN mismatch
     - at most 1 %
   * - UP stack at 3.0 V and VCTRL = 2.5 V
     - source 0.2 V, cascode 0.15 V, switch 0.05 V, margin 0.1 V
   * - DN stack at VCTRL = 0.8 V
     - source 0.4 V, cascode 0.2 V, switch 0.05 V, margin 0.15 V

The DN stack has 0.8 V at VCTRL = 0.8 V, so its sources are given twice the UP sources' headroom.

Decisions
---------

- **Source gm/ID.** For each device the step takes the least gm/ID whose Vdsat, at the current
  density fixed at tt, stays within the source headroom at every process corner and temperature of
  the tables. The PMOS sources need gm/ID 9 (worst Vdsat 0.195 V at ss, 85 C), and the NMOS sources
  could run at gm/ID 5 (0.360 V at ss, 85 C).
- **Group area.** The UP/DN ratio is (leg / dn) times (up / PMOS reference), so the random mismatch
  is the NMOS group pair and the PMOS group pair added in power. For a pair coefficient
  k = sqrt((gm/ID A_VT)^2 + A_beta^2), the least total gate that meets sigma^2 = sum k^2 / A gives
  each group A = k / sqrt(groups) times sum(k sqrt(groups)) / sigma^2, with three groups in the NMOS
  array and two in the PMOS one.
- **gm/ID against the longest L.** A group of 2 uA at low gm/ID needs a unit longer than the models'
  10 um to hold its area. The step raises the NMOS gm/ID until some unit count fits within W and L
  of 10 um, which it first does at gm/ID 18, with 941 um2 a group (k = 18.2 % um). The PMOS sources
  stay at gm/ID 9 with 376 um2 a group. This is the largest single cost of the 2 % target. At 2 uA a
  group, the NMOS units cannot reach both a low gm/ID and the area that its A_VT asks for.
- **Units.** For each unit count from 2 to 16 a group, the unit's L is found by bisection so that the
  unit holds its share of the area at the chosen gm/ID, and the array is drawn by the compiler to
  read its area. The least area wins: 12 units a group for pump_dn_array (12,128 um2, units
  8.3 um by 9.5 um) and 6 units a group for pump_up_array (5,145 um2, units 6.5 um by 9.75 um).
  Fewer units need a W over 10 um, and more units spend more area on the dummy ring. In
  pump_up_array the dummy ring now takes 18 of 30 sites, against 16 of 24 before.
- **Cascodes.** The least cascode gm/ID within its headroom is 11 (NMOS) and 16 (PMOS) at L = 1 um.
  The cascode sits beside its source in one row, so it takes the source's width at no cost in area,
  which puts it at gm/ID 28.3 (NMOS) and 19.3 (PMOS) at tt, with a lower Vdsat.
- **Cascode bias.** MBP and MPB (2.3 um by 10 um) and MBN (0.3 um by 10 um, the models' least W) set
  the unit sources' VDS at 0.2 V (PMOS) and 0.4 V (NMOS) at tt. Over the corners the PMOS sources keep
  at least 24 mV over Vdsat (ss, -20 C) and the NMOS sources 202 mV (ff, -20 C).
- **Switches.** At its stack's tight end a 1 um switch of the least L passes Icp with far less than
  0.05 V, so the least switch width of the targets (1 um) sets them.
- **Mirrors.** MNB, MNT, MPT, MT and MPO copy a unit at its own density and length, and MC and MD
  copy a unit cascode, with W split into equal fingers where it would pass 10 um. The buffer's
  currents (MNT and MPT 0.5 uA, each MT 0.8 uA, MPO 3.0 uA, MC and MD 0.55 uA) are set in
  sizing/pump_targets.toml for its speed and stability (doc/chargepump.rst). The summing mirror MM,
  the output device MO, the switch drives and the MIM capacitors and their resistor have fixed sizes
  there, because their lengths are chosen for the buffer's poles and not for matching.
- **Systematic mismatch.** From the tables' gds/ID and gm/ID, the cascoded NMOS and PMOS outputs move
  0.029 % and 0.017 % over the VCTRL range at tt, far inside the 1 % target.

Design point and sizing
-----------------------

The plan's hand figures for tt and the step's own, side by side:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Design point
     - buttress size
   * - units of Icp
     - four of 0.5 uA
     - 12 of 0.167 uA (NMOS), 6 of 0.333 uA (PMOS)
   * - source gm/ID
     - 10
     - 18.0 (NMOS), 9.0 (PMOS)
   * - gate a matched group
     - about 313 um2
     - 946 um2 (NMOS), 380 um2 (PMOS)
   * - provisional units before sizing
     - 8 um by 10 um in both arrays
     - 8.3 um by 9.5 um (NMOS), 6.5 um by 9.75 um (PMOS)

Predictions and the Monte Carlo check
-------------------------------------

The predictions are made at tt, 3.3 V, 27 C and VCTRL = 1.65 V. The currents follow from IBIAS and the
mirror ratios, the supply current is the sum of the design currents that VDD carries (IBIAS, the
leg, the UP source, MPO, both MT, MPT and the two cascode-bias diodes), and the mismatch sigma is the
two group pairs added in power, each with the fit's edge term per unit:

.. list-table::
   :header-rows: 1

   * - Group pair
     - gm/ID at tt
     - Gate a group
     - Sigma
   * - NMOS (leg, dn)
     - 18.00
     - 946 um2
     - 0.591 %
   * - PMOS (up, reference)
     - 9.02
     - 380 um2
     - 0.306 %

``make check-prediction`` (``buttress check-prediction``) runs benches/pump_prediction.sp on the
sized pump's schematic in 40 fixed-seed samples under mos_tt_mismatch (seeds 9001 to 9040), one
folder and one thread a run, in parallel over the cores. Each quantity must lie within the 1.5 of
sizing/accuracy.toml of its prediction, both ways. The currents are compared with the Monte Carlo
mean, and the mismatch sigma with the sigma of the signed mismatch. It fails on a missing quantity,
a garbled file, fewer than 40 samples or draws that are not all different. The figures below are
from ``buttress check-prediction`` on the committed views after the buffer's change. The currents and
the mismatch sigma read exactly as before it, because the sources and the bench's state are
unchanged.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Prediction
     - Monte Carlo
     - Ratio
   * - up_current_ua
     - 2.0
     - 1.997
     - 0.998
   * - dn_current_ua
     - 2.0
     - 1.998
     - 0.999
   * - mismatch_sigma_pct
     - 0.666
     - 0.6133
     - 0.921
   * - supply_current_ua
     - 11.6
     - 11.60
     - 1.000

The specification's bound is 1.5 and we aim at 1.2. Every ratio lies within 8 % of one. The sigma of
a 40-sample estimate has a standard error of about 11 %, so the mismatch ratio of 0.92 is within one
standard error of the prediction.

Limits
------

- The currents and the supply current are predicted from design ratios, so their check mostly
  shows that the netlist carries the currents that were meant. The mismatch sigma is the prediction
  that depends on the device data.
- The cascodes' and switches' own mismatch is left out of the prediction. A cascode changes its
  unit's current only through the source's output resistance.
- The arrays now take 17,273 um2 together, over the plan's 15,000 um2 budget for the whole pump,
  because the 2 % random target sets the NMOS area as above.
- The prediction is made at tt only. The Monte Carlo rows of the specification run at every corner
  (doc/chargepump.rst).
