Device data
===========

The sizing tool works from device data that it makes itself: gm/ID tables of sg13_hv_nmos and
sg13_hv_pmos swept in ngspice, and Pelgrom coefficients fitted to single-device Monte Carlo runs with
the kit's mismatch models. Both are build products under build/devices/ and are never committed. The
settings (grids, geometries, seeds, sample counts and check tolerances) live in sizing/devices.toml,
and the code in src/buttress/devices/.

``make`` runs ``buttress devices build``, and ``make test`` runs ``buttress devices check``, which
compares the data with second sources and fails on any miss. Every ngspice run has its own folder
under build/devices/runs/, one thread and the kit's .spiceinit, and the runs go in parallel over the
cores that the process may use.

The figures below come from ``make devices`` and ``make check-devices`` run on two cores
(``taskset -c 0,1``) with the settings in sizing/devices.toml as committed.

gm/ID tables
------------

Each table holds one device at one process corner of cornerMOShv (tt, ss, ff, sf, fs) and one
temperature (-20, 27 and 85 C), so there are 30 tables. A single deck sweeps VGS and VDS from 0 to
3.6 V in 50 mV steps for every L and VSB at once, with one 10 um wide device per pair.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - L, sg13_hv_nmos
     - 0.45, 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 5, 10 um
   * - L, sg13_hv_pmos
     - 0.4, 0.45, 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 5, 10 um
   * - VSB
     - 0, 0.3, 0.6, 0.9, 1.2 V
   * - VGS, VDS
     - 0 to 3.6 V in 50 mV steps

The tables store ID, gm, gds, Vth, Vdsat, Cgg and the drain noise as magnitudes, so the PMOS reads
like the NMOS. Cgg is the model's intrinsic cgg plus the overlap capacitances cgsol and cgdol, because
the PSP model reports them apart. The drain noise is the model's thermal noise density sid (A2/Hz) and
its flicker noise density at 1 Hz, sfl.

A lookup takes L, VDS and VSB and exactly one of gm/ID, ID/W or VGS, and returns VGS, ID/W, gm/ID,
gds/ID, Vth, Vdsat, Cgg/W and both noise densities per um of width. Within a table it interpolates
linearly in VDS, with cubic Lagrange weights in log L and in VSB, and with a cubic Hermite curve
through ln ID whose slope at each grid point is the model's own gm/ID. gm is read from the slope of
that curve for every lookup, so the gm/ID and ID/W returned lie on one curve. Below 10 pA/um the
model's gm/ID is numerical noise, so that part of the sweep is never used. A point outside the table
(L, VDS from 50 mV, VSB, or a gm/ID or ID/W that the curve does not reach) fails with a message that
gives the table's range.

gm/ID is solved on the branch above its peak, where it falls with VGS. The first grid point at or
below the gm/ID asked for closes the interval, and within it the slope of the Hermite curve, a
quadratic in the interval's parameter, is set equal to gm/ID and solved in closed form. The root
inside the interval is taken. Both roots can lie inside only where the slope falls through gm/ID and
climbs back to it at the far grid point, and then the first is taken. Interpolating gm/ID linearly
between the 50 mV grid points instead puts VGS high wherever gm/ID is convex in VGS. At the second
point below, such a solve on the same tables lies 1.98 mV in VGS and 3.0 % in ID/W above the direct
sweep, past both limits, and a device test on the built tables holds it there. ID/W is solved on
the same curve, by bisection of ln ID within the grid interval, so a lookup by ID/W returns the ID/W
asked for. Solved by linear interpolation of ln ID, it came back 0.5 to 2.8 % high at four points of
the built nmos tt, 27 C table, and a device test holds those points to the curve.

The lookup is compared with two direct ngspice runs of the same device. The first is an operating
point at the lookup's VGS, at a point off every grid axis (sg13_hv_nmos, mos_tt, 27 C, L = 1.3 um,
VDS = 1.17 V, VSB = 0.45 V, gm/ID = 12):

.. list-table::
   :header-rows: 1

   * - Figure
     - Table
     - Operating point
     - Difference
     - Limit
   * - ID
     - 7.050 uA
     - 7.066 uA
     - -0.23 %
     - 2 %
   * - gm
     - 84.60 uS
     - 84.73 uS
     - -0.15 %
     - 2 %
   * - gds
     - 0.5909 uS
     - 0.5901 uS
     - +0.14 %
     - 5 %
   * - Cgg
     - 39.94 fF
     - 40.03 fF
     - -0.22 %
     - 5 %
   * - drain noise
     - 1.084e-24 A2/Hz
     - 1.082e-24 A2/Hz
     - +0.21 %
     - 5 %

The drain noise also agrees with a hand figure. 4kT gm at 27 C is 1.66e-20 J times 84.7 uS, or
1.41e-24 A2/Hz, so the model's noise factor is 0.77 at this point, as expected for a device in
saturation.

The second run checks the gm/ID solve where gm/ID is convex in VGS (sg13_hv_nmos, mos_tt, 27 C,
L = 1 um, VDS = 1.65 V, VSB = 0, gm/ID = 15). ngspice sweeps VGS 20 mV either side of the lookup's
VGS in 0.1 mV steps, and its meas command finds the VGS where gm over ids of the device falls through
15, and ID there. VGS is compared in absolute terms and ID/W relative to the sweep. A sweep that
does not reach the gm/ID, and a missing or garbled line of the printed result, fail the check.

.. list-table::
   :header-rows: 1

   * - Figure
     - Table
     - DC sweep
     - Difference
     - Limit
   * - VGS
     - 681.427 mV
     - 681.433 mV
     - -0.006 mV
     - 1 mV
   * - ID/W
     - 0.4926 uA/um
     - 0.4926 uA/um
     - -0.01 %
     - 1 %

The figures of both points are from ``make check-devices``, run after the solve moved onto the
Hermite curve.

The plots show gm/ID against ID/W at VDS = 1.65 V and VSB = 0 for three lengths, at every corner and
temperature. They are drawn from the tables by ``make plots`` (``buttress devices plot``) and are
committed as generated files. The curves of the five process corners lie almost on one another, and
temperature moves mainly the weak-inversion plateau (about 35 /V at -20 C against 23 /V at 85 C).

.. image:: images/gmid_nmos.png
   :alt: gm/ID against ID/W of sg13_hv_nmos at every corner and temperature

.. image:: images/gmid_pmos.png
   :alt: gm/ID against ID/W of sg13_hv_pmos at every corner and temperature

Pelgrom coefficients
--------------------

Each geometry is one deck with 1000 copies of the device under mos_tt_mismatch at 27 C, every copy
with its own draw, and a fixed seed set before the netlist is parsed again. The gate is swept from 0
to 3.3 V in 5 mV steps at VDS = 0.1 V.

- Vth of each copy is read by constant current, at 100 nA times W/L.
- beta is read from the current at Vth + 0.5 V (the mean Vth of the geometry). Its relative deviation
  is the deviation of ln ID there plus gm/ID times the deviation of Vth, so the part that the copy's
  own Vth explains is removed. A beta shift also moves the constant-current Vth, by dbeta/beta over
  the gm/ID at the threshold current, so the result is divided by one less the ratio of the two gm/ID
  values. Without that factor a synthetic case read beta 18 % low.
- Both are stated as pair figures: sigma(Vth1 - Vth2) is sqrt(2) times the sigma of one device, and
  the same holds for beta.

A_VT is fitted by least squares through the origin against 1/sqrt(WL). The kit also draws each
device's W and L with an absolute sigma of 3 nm, so the beta fit carries an edge term beside the
area term, sigma^2 = A_beta^2 / (WL) + e^2 (1/W^2 + 1/L^2), fitted by least squares in A_beta^2 and
e^2. Long and narrow, and short and wide, geometries keep the two terms apart.

.. list-table::
   :header-rows: 1

   * - W x L (um)
     - sigma dVth, NMOS
     - sigma dbeta/beta, NMOS
     - sigma dVth, PMOS
     - sigma dbeta/beta, PMOS
   * - 0.5 x 0.5
     - 20.22 mV
     - 1.865 %
     - 13.15 mV
     - 1.494 %
   * - 1 x 1
     - 10.21 mV
     - 0.936 %
     - 6.64 mV
     - 0.803 %
   * - 2 x 2
     - 4.74 mV
     - 0.465 %
     - 3.08 mV
     - 0.399 %
   * - 4 x 4
     - 2.49 mV
     - 0.223 %
     - 1.62 mV
     - 0.196 %
   * - 10 x 10
     - 0.99 mV
     - 0.091 %
     - 0.64 mV
     - 0.080 %
   * - 10 x 0.5
     - 4.63 mV
     - 1.154 %
     - 3.12 mV
     - 0.873 %
   * - 0.5 x 10
     - 4.32 mV
     - 0.899 %
     - 2.80 mV
     - 0.831 %
   * - 10 x 2
     - 2.26 mV
     - 0.270 %
     - 1.48 mV
     - 0.249 %
   * - 2 x 10
     - 2.23 mV
     - 0.273 %
     - 1.44 mV
     - 0.238 %

With 1000 samples the standard error of each sigma is about 2.2 %.

.. list-table::
   :header-rows: 1

   * - Coefficient (pair)
     - NMOS, fitted
     - NMOS, kit
     - PMOS, fitted
     - PMOS, kit
   * - A_VT
     - 10.09 mV um
     - 9.90 mV um
     - 6.57 mV um
     - 6.36 mV um
   * - A_beta
     - 0.612 % um
     - 0.707 % um
     - 0.472 % um
     - 0.566 % um
   * - edge term e
     - 4.98 nm
     - 4.24 nm
     - 4.12 nm
     - 4.24 nm

The kit's columns are its per-device parameters (delvto_mm, factuo_mm and the W and L sigma) read from
its mismatch library and multiplied by sqrt(2). A_VT lies within 1.9 % (NMOS) and 3.2 % (PMOS) of the
kit, and the check fails beyond 10 %, so a per-device coefficient taken for a pair one (41 % apart)
cannot pass.

A_beta is not compared with the kit, and the check says so in its output. The kit's factuo scales the
model's low-field mobility, while the fit measures the current factor in strong inversion, where
mobility degradation and the series resistance take up part of the change. The fitted A_beta is 13 %
(NMOS) and 17 % (PMOS) below factuo times sqrt(2). The mirror check below covers it only weakly: at
gm/ID = 10.9 the Vth term of an NMOS pair is about 320 times the beta term in variance.

Mirror check
------------

A second simulation ties the fit to what the sizing tool will use. 1000 two-device mirrors of W = 4 um
and L = 4 um at 1 uA are run in one Monte Carlo operating point (mos_tt_mismatch, 27 C, fixed seed).
The output drain is held at the diode voltage, so only mismatch moves the ratio. The prediction is

sigma(dI/I) = sqrt(((gm/ID A_VT)^2 + A_beta^2) / (WL) + e^2 (1/W^2 + 1/L^2))

with gm/ID looked up in the tt, 27 C table at the mirror's own ID/W and VDS = VGS.

.. list-table::
   :header-rows: 1

   * - Device
     - gm/ID
     - Predicted
     - Monte Carlo
     - Difference
     - Limit
   * - NMOS
     - 10.87 /V
     - 2.753 %
     - 2.857 %
     - +3.81 %
     - 10 %
   * - PMOS
     - 6.87 /V
     - 1.144 %
     - 1.204 %
     - +5.26 %
     - 10 %

Both Monte Carlo figures lie above the prediction, by about one and a half and two and a half times
the 2.2 % standard error of a 1000-sample sigma. The gm/ID figures are from the lookup with gm read
from the Hermite slope and ID/W solved on it (``buttress devices check``, which ``make check-devices``
runs).

Run time
--------

On two cores the 30 sweeps take 68 s and the 18 Monte Carlo decks of the fit 110 s, and the checks
14 s. ngspice starts two OpenMP threads per run unless told otherwise, whatever OMP_NUM_THREADS says.
In the first build on two cores, two such sweeps at once took about 75 s each instead of 3 s, so each
run's .spiceinit sets num_threads to 1.

Limits of the data
------------------

- The tables cover VSB up to 1.2 V and VDS from 50 mV. The sizing tool must stay inside them, and a
  lookup outside fails.
- Vth and Vdsat are the model's own figures and are not compared with a second source. Vth by
  constant current is used only in the fit.
- The flicker noise column is not compared with a second source.
- A_beta is measured at one overdrive (0.5 V) and is below the kit's factuo, as above.
