Charge pump
===========

The charge pump is a current-steering pump with cascoded UP and DN sources. Every source is always
on and is steered either to VCTRL or to a dummy node, and a unity-gain buffer holds the dummy node
at VCTRL, so the source nodes do not jump when the switches change over. The pump is the subcircuit
``chargepump`` in sg13_hv_nmos, sg13_hv_pmos and rppd only. Its matched sources are the two
compiled arrays (doc/arrays.rst), instantiated from the array netlister's subcircuits.

The netlist is written by ``make`` (``buttress pump``) from the template cells/chargepump.sp.in and
the sizes in sizing/chargepump.toml into build/chargepump/chargepump.spice, with every size a plain
number. Each size is checked against the kit's valid W and L of the hv models, read from its corner
library, and against Rppd.a for the resistors. Both sizing/chargepump.toml and the arrays'
sizing/pump_arrays.toml are written by the sizing step from our device data (doc/sizing.rst).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - UP, UPB
     - in
     - UP source to VCTRL while UP is high, full 3.3 V swing, UPB its complement
   * - DN, DNB
     - in
     - DN source from VCTRL while DN is high, DNB its complement
   * - IBIAS
     - in
     - 2 uA bias current, sunk into the NMOS reference units
   * - VCTRL
     - in/out
     - pump output, 0.8 to 2.5 V
   * - EN
     - in
     - low steers both sources to the dummy node and pulls VCTRL to the start voltage
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V

Circuit
-------

- **Sources.** IBIAS sinks into the reference group of pump_dn_array (12 units of 0.167 uA), whose
  gate line is the IBIAS node itself, a low-voltage cascode mirror. Its leg group sends 2 uA into the
  reference group of pump_up_array, wired the same way on VDD, and the dn and up groups carry the
  2 uA output currents. UP over DN is therefore (leg / dn) times (up / PMOS reference).
- **Cascode bias.** MNB (gate on IBIAS, 0.25 uA) feeds the PMOS diode MBP, which gives vcp, and MPB
  copies the current into the NMOS diode MBN, which gives vcn. The diodes are long and narrow, and
  their widths put the PMOS sources at 0.2 V and the NMOS sources at 0.4 V of VDS at tt.
- **Steering.** MSU1 and MSU2 take the UP current to VCTRL or to the dummy node, MSD1 and MSD2 the DN
  current. Their gates are driven from UP, UPB, DN and DNB through one NAND and one NOR gate on each
  side, so that EN low turns both VCTRL switches off and both dummy switches on.
- **Buffer.** An NMOS and a PMOS input pair (0.2 uA tails) cover the input range together, because
  at 3.0 V neither alone reaches both 0.8 V and 2.5 V. Their drain currents fold into one cascoded
  summing stage (0.4 uA in each branch), which drives a common-source NMOS output. A PMOS source of
  2.2 uA on the dummy node lets the buffer source more than Icp, and the NMOS output sinks the rest.
  Both pairs take the dummy node on the side that the output stage inverts. MCC, an NMOS gate of
  10 um by 10 um, is the Miller capacitance.
- **Start voltage.** Two rppd halves of 0.5 um by 60 um between VDD and VSS, switched off at both
  ends while EN is high, hold VCTRL near mid-supply while EN is low. While EN is high they draw no
  current.

.. list-table:: Switch states
   :header-rows: 1

   * - EN
     - UP
     - DN
     - UP source to
     - DN source from
   * - high
     - high
     - low
     - VCTRL
     - dummy node
   * - high
     - low
     - high
     - dummy node
     - VCTRL
   * - low
     - any
     - any
     - dummy node
     - dummy node

Devices
-------

The sizes are in um, from sizing/chargepump.toml and sizing/pump_arrays.toml. Currents are the design
values at tt.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L
     - Function
     - Current
   * - pump_dn_array
     - NMOS units
     - 8.3 / 9.5, cascode 8.3 / 1
     - ref, leg and dn groups of 12 units
     - 2 uA a group
   * - pump_up_array
     - PMOS units
     - 6.5 / 9.75, cascode 6.5 / 1
     - ref and up groups of 6 units
     - 2 uA a group
   * - MNB
     - NMOS
     - 6.2 / 9.5, m = 2
     - current into the PMOS cascode-bias diode
     - 0.25 uA
   * - MBP, MPB
     - PMOS
     - 2.3 / 10
     - cascode-bias diode (vcp) and its copy
     - 0.25 uA each
   * - MBN
     - NMOS
     - 0.3 / 10
     - cascode-bias diode (vcn)
     - 0.25 uA
   * - MSU1, MSU2
     - PMOS
     - 1 / 0.4
     - UP steering pair
     - 2 uA
   * - MSD1, MSD2
     - NMOS
     - 1 / 0.45
     - DN steering pair
     - 2 uA
   * - switch drive
     - NMOS, PMOS
     - 0.5 / 0.45, 1 / 0.4
     - inverter of EN, two NAND and two NOR gates
     - none static
   * - MNT
     - NMOS
     - 9.95 / 9.5
     - NMOS pair tail
     - 0.2 uA
   * - MPT
     - PMOS
     - 3.9 / 9.75
     - PMOS pair tail
     - 0.2 uA
   * - MN1, MN2, MP1, MP2
     - NMOS, PMOS
     - 4 / 4
     - input pairs
     - 0.1 uA each
   * - MT1, MT2
     - PMOS
     - 7.8 / 9.75
     - folding sources
     - 0.4 uA each
   * - MC1, MC2
     - PMOS
     - 5.85 / 1
     - summing-stage cascodes on vcp
     - 0.3 uA each
   * - MD1, MD2
     - NMOS
     - 7.45 / 1, m = 2
     - summing-stage cascodes on vcn
     - 0.3 uA each
   * - MM1, MM2
     - NMOS
     - 9.95 / 9.5, m = 2
     - summing mirror
     - 0.4 uA each
   * - MO
     - NMOS
     - 4 / 1
     - output, sinks
     - 0.2 to 4.2 uA
   * - MPO
     - PMOS
     - 8.6 / 9.75, m = 5
     - output source
     - 2.2 uA
   * - MCC
     - NMOS
     - 10 / 10
     - Miller capacitance, about 0.45 pF
     - none
   * - MPS, MNS
     - PMOS, NMOS
     - 2 / 0.4, 1 / 0.45
     - start-voltage switches
     - none while EN is high
   * - RS1, RS2
     - rppd
     - 0.5 / 60
     - start-voltage divider
     - none while EN is high

Testbench
---------

benches/pump_currents.sp feeds IBIAS from a 2 uA source on the same VDD, so the supply figure
includes the bias. VCTRL is held by a voltage source through 1 Ohm and swept from 0.8 to 2.5 V in
10 mV steps, first with UP on and DN off, then with DN on and UP off, EN high. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - mismatch_max_pct, mismatch_min_pct
     - largest and smallest of 100 (Iup - Idn) / ((Iup + Idn) / 2) over the sweep, signed
   * - idd_ua
     - the larger average VDD current of the two states
   * - iup_ua, idn_ua
     - output currents at VCTRL = 1.65 V
   * - buffer_offset_mv
     - largest abs(V(dummy) - V(VCTRL)) over both sweeps
   * - vstart_v
     - VCTRL with EN low and the series resistor opened to 1 TOhm

It also writes its curves to pump_currents.txt in its run folder, which the plot below reads.

Stored operating point
~~~~~~~~~~~~~~~~~~~~~~

Each of the bench's three analyses (the UP sweep, the DN sweep and the start-voltage operating point)
begins with a search for its first operating point. From ngspice's own starting guess, Newton
iteration does not converge on the pump, so every search fell back to gmin stepping, which took about
three quarters of a run. The bench therefore includes benches/pump_currents.nodeset, whose .nodeset
lines start every search at the pump's solved node voltages.

``buttress solution`` (``make`` runs it, src/buttress/chargepump/solution.py) solves the bench's first
point, UP on and VCTRL = 0.8 V, from scratch at every process corner of the limits, at that corner's
own temperature, and at every supply of the grid (3.0, 3.3 and 3.6 V). It stores the voltages of
IBIAS and of the bias, source and buffer nets (vcn, vcp, vgp, dno, upo, dummy, tn, tp, a1, a2, b1,
c1, c2 and x). The switch drive's nets are left out, because they follow the controls and settle in a
few iterations. The deck picks its supply by vdd and its corner by the kit's sg13g2_hv_pmos_toxo,
which each corner library sets to its own value (0.96 at ff, 0.98 at sf, 1.0 at tt, 1.02 at fs and
1.04 at ss). The file is committed as a generated view, and ``signoff run`` holds it equal to the one
just built ([[rebuilt]]), so a file left stale by a change of the pump, the bench or the limits fails
the sign-off with the file named. A missing file stops ngspice at its include.

A nodeset only sets where the search starts, so the figures do not change beyond ngspice's
convergence tolerances. A grid point away from its corner's own temperature starts from the solution
at the corner's temperature. Thirty of the 445 runs still fall back to gmin stepping in one or more
analyses (Run time).

Layout
------

The pump is drawn by ``make`` (``buttress pump-layout``, src/buttress/chargepump/layout.py) from its
sized netlist and the compiled arrays, which it places as subcells with their own labels removed.

- pump_dn_array sits at the bottom and pump_up_array at the top. Between them lie the resistor row,
  an NMOS row in a ptap ring on VSS and a PMOS row in its own N-well with an ntap ring on VDD.
- Each row is flanked by two channels of Metal2 tracks, one a net. Sources and drains leave a row on
  one side and gates on the other, each through a Via1 and Via2 stack and a Metal3 stub to its
  track. Every channel is reached from one side only, so no two stubs cross.
- Metal3 risers on the right join a net's tracks across channels, and every port is labelled on its
  riser, on Metal3, in the top cell.
- The buffer's input pairs and both steering pairs sit side by side, each between two dummies of
  its own size with every terminal on the supply. LVS drops the dummies as shorted devices.
- A ptap ring on VSS surrounds the whole block, 4 um clear of everything inside, because the PMOS
  array has no substrate tie of its own.
- VCTRL and the dummy node are drawn by the same channel router from the switches, not as
  a mirrored pair. Their extracted wiring capacitances come out alike (below).

.. image:: images/chargepump.png
   :alt: Layout of the charge pump, rendered from its GDS by KLayout

The picture is rendered from the GDS by ``make pictures`` and committed as a generated file.

The figures below come from the whole ``signoff run signoff/chargepump.toml`` on the layout above,
after the sizing views were written again from the corrected gm/ID lookup (doc/sizing.rst).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 220.7 um by 308.4 um, 68,067 um2, the block ring included
   * - arrays
     - pump_up_array 5,145 um2, pump_dn_array 12,128 um2
   * - drc, lvs
     - clean; LVS matches 235 devices and the 9 ports
   * - wiring capacitance, whole pump
     - 3,363 fF
   * - VCTRL
     - 188 fF
   * - dummy node
     - 190 fF

The VCTRL and dummy-node figures are the sums of the extracted netlist's wiring capacitors on each
net. The area is over four times the plan's 15,000 um2 for the pump. The arrays take 17,273 um2 of
it (doc/sizing.rst), and the channels and risers of this first layout much of the rest.

Results
-------

The locked rows run on the extracted pump. The extracted figures are from the same whole ``signoff
run`` as the layout figures above (on six cores, ``taskset -c 2-7``), and the schematic figures from
``signoff sim signoff/chargepump.toml pump_currents --schematic`` on the same sizing. The grid is 3.0, 3.3 and 3.6 V by -20, 27 and
85 C at each of the five process corners (45 points), and the Monte Carlo is 40 fixed-seed samples at
3.0 and 3.6 V at each corner. The last three rows are our own, from the plan's budgets, and are
printed only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted, worst
     - Where
     - Schematic, worst
   * - updn_mismatch_max
     - at most 5 %
     - 0.154 %
     - ff, 85 C, 3.6 V
     - 0.155 %
   * - updn_mismatch_min
     - at least -5 %
     - -0.001 %
     - fs, 85 C, 3.0 V
     - -0.001 %
   * - updn_mismatch_max_mc
     - mean + 3 sigma at most 5 %
     - 2.83 %
     - ff, 3.6 V
     - 2.81 %
   * - updn_mismatch_min_mc
     - mean - 3 sigma at least -5 %
     - -2.56 %
     - ff, 3.0 V
     - -2.43 %
   * - supply_current
     - at most 100 uA
     - 9.74 uA
     - ff, 85 C, 3.6 V
     - 9.74 uA
   * - buffer_offset (own, printed)
     - at most 50 mV
     - 0.023 mV
     - ff, 85 C, 3.6 V
     - 0.024 mV
   * - buffer_offset_mc (own, printed)
     - mean + 3 sigma at most 50 mV
     - 7.1 mV
     - sf, 3.0 V
     - 9.6 mV
   * - pump_current_budget (own, printed)
     - at most 20 uA
     - 9.74 uA
     - ff, 85 C, 3.6 V
     - 9.74 uA

In DC the wiring capacitance does not act, and only the extracted junction areas differ, so the grid
rows agree within 0.001 % of mismatch (0.1540 % against 0.1545 % at the worst point) and 0.0001 uA of
supply current. The Monte Carlo rows differ by up to 0.13 %, because the extracted netlist lists the
devices in another order, so each sample draws a different set of mismatches.

The systematic mismatch stays within 0.16 % at every corner and grid point, well inside the 1 %
budget. It is largest at ff, where the DN current rises as VCTRL approaches 2.5 V (its cascode and
switch drain move up) while the UP current stays flat. At 3.0 V and VCTRL = 2.5 V the UP stack keeps
enough headroom at every corner, so the UP current does not fall.

The Monte Carlo spread sets the margin. The signed mismatch reaches 2.83 % at 3 sigma at ff and
3.6 V after extraction, against 2 % from the sizing at tt (doc/sizing.rst). The units work in weak inversion (gm/ID
18.0 for the NMOS units at tt), where gm/ID, and with it the Vth term of the mismatch, grows as the
temperature falls, so the Monte Carlo at ff and -20 C reads about 40 % above the tt prediction. The
margin to the 5 % limit is 2.2 % at the worst corner. Before the sizing views were written again
(slightly wider and shorter units, doc/sizing.rst), the same rows read 2.64 % and -2.21 %.

The supply current is 9.7 uA at every point, bias included, against the plan's 12 uA nominal and
20 uA worst-case budget.

The start voltage with EN low (vstart_v, printed by every grid run of the same sign-off) lies between
1.47 V (ss, -20 C, 3.0 V) and 1.79 V (ff, 85 C, 3.6 V) over the grid. It follows VDD / 2 less a little,
because the two switches differ.

The plot shows Iup, Idn and the signed mismatch against VCTRL at the five corners without mismatch.
It is drawn by ``make pump-plot`` (``buttress pump-plot``), which runs the testbench itself at each
corner of the limits with the kit's libraries, and is committed as a generated file.

.. image:: images/pump_currents.png
   :alt: Iup, Idn and signed mismatch against VCTRL at the five corners

Planted fault
-------------

tests/faults/half_width_up_unit.patch draws the first UP unit of pump_up_array with its source at half
width, in the array's netlist and its layout alike, so LVS still passes and the extracted pump is
simulated. With six units a group, the UP current falls by 50 / 6 = 8.3 %, and the signed mismatch
must break updn_mismatch_min. Its [[fault]] entry in signoff/chargepump.toml rebuilds the arrays and
the pump in signoff's copy and names that row, which signoff simulates alone on the clean and on the
patched copy. In the faults group of the whole sign-off run above, the patched pump read between
-8.61 % (ss, 85 C, 3.0 V) and -8.45 % over the 45 grid points, all past -5 %.

Run time
--------

Each run of the bench was timed with and without its stored operating point, in one run on the same
two cores: ``taskset -c 6,7 signoff sim`` of pump_currents on the extracted pump, every one of its 445
runs (45 grid points and 400 Monte Carlo samples), first with the .nodeset include taken out of the
deck and then as committed, one after the other, on the sizing and layout of the commit that added
the file. Other work ran on the machine's six other cores meanwhile.

.. list-table::
   :header-rows: 1

   * - Figure
     - Without
     - With
   * - wall time of the 445 runs on two cores
     - 1,578 s
     - 582 s
   * - mean time a run
     - 7.1 s
     - 2.6 s
   * - gmin-stepping searches
     - 1,335, three in every run
     - 42, in 30 runs

The bench is 2.71 times faster. The mean without the file is its wall time over the runs on two
cores, and the mean with it is read from the run folders' file times (2.36 s for the 415 runs that
needed no search and 5.18 s for the 30 that did). Those 30 are 15 grid points, mostly at ss and fs
away from their own 85 C (one to three searches each), and 15 Monte Carlo samples (one search each).

A run is still about 2 s and not the 1.5 s that the plan asks for. Four runs of the tt, 27 C and
3.3 V deck on one idle core spent 0.80 to 0.94 s before the first analysis, reading the kit's model
libraries and setting up the extracted pump's devices, 0.48 to 0.74 s in each of the two 171-point
sweeps, and 0.09 to 0.12 s in the start-voltage operating point. Neither the reading nor the sweeps
depend on where a search starts.

Of the 30 runs that still search, the 17 at their corner's own temperature (15 Monte Carlo samples,
fs at 85 C and 3.0 V, and tt at 27 C and 3.0 V) search once, in the start-voltage operating point,
whose VCTRL sits near VDD / 2 and not at the stored 0.8 V. Of the other 13, ss and fs at 27 C and tt
at -20 C and 3.0 V search in the DN sweep, and ss and fs at -20 C in all three analyses. These counts
are from the CI run below, whose runs searched at the same points as the timing above.

The CI run on a fresh clone at the commit that added the file (``.ci/run`` with ``taskset -c 0,1``)
took 1,321 s in all. Its pump sign-off took 963 s: 721 s for the spec group, 190 s for the faults
and 52 s for drc, lvs, pex, lock and rebuilt. That is 16 minutes against the 15 that the plan budgets
for the pump on two cores. Its runs took 3.1 s on average, against 2.6 s on cores 6 and 7 in the
timing above.

Every printed figure agrees between the two halves. Over all 445 runs mismatch_max_pct and
mismatch_min_pct differ by at most 9.4e-6 % at the grid points and 2.1e-4 % in the Monte Carlo
samples, idd_ua, iup_ua and idn_ua by at most 8.1e-7 uA, and vstart_v not at all. buffer_offset_mv is
the difference of two node voltages, which ngspice converges only to its voltage tolerance, and it
moved by up to 3.6e-5 mV at the grid points and by 0.037 mV in one Monte Carlo sample (2.906 against
2.942 mV). The locked rows at tt, side by side:

.. list-table::
   :header-rows: 1

   * - Point
     - mismatch_max_pct without / with
     - mismatch_min_pct without / with
     - idd_ua without / with
   * - -20 C, 3.0 V
     - 0.030867 / 0.030867
     - 0.002051 / 0.002051
     - 9.686595 / 9.686595
   * - -20 C, 3.3 V
     - 0.053099 / 0.053099
     - 0.016424 / 0.016424
     - 9.721177 / 9.721177
   * - -20 C, 3.6 V
     - 0.125100 / 0.125100
     - 0.068878 / 0.068878
     - 9.732923 / 9.732923
   * - 27 C, 3.0 V
     - 0.027300 / 0.027300
     - 0.001774 / 0.001774
     - 9.692969 / 9.692969
   * - 27 C, 3.3 V
     - 0.049378 / 0.049378
     - 0.018121 / 0.018121
     - 9.722660 / 9.722660
   * - 27 C, 3.6 V
     - 0.122511 / 0.122511
     - 0.075787 / 0.075787
     - 9.732907 / 9.732907
   * - 85 C, 3.0 V
     - 0.026078 / 0.026074
     - 0.001728 / 0.001728
     - 9.701849 / 9.701849
   * - 85 C, 3.3 V
     - 0.048715 / 0.048710
     - 0.021133 / 0.021133
     - 9.724368 / 9.724368
   * - 85 C, 3.6 V
     - 0.124417 / 0.124407
     - 0.085781 / 0.085781
     - 9.733687 / 9.733687

Limits
------

- The buffer's offset is measured in DC. Its mean plus 3 sigma in the Monte Carlo is 10.0 mV, within
  the plan's 50 mV. Its settling after a switch change and its stability with the dummy node's real
  load are not simulated yet.
- The buffer sources at most the 2.2 uA of MPO, which leaves 10 % over Icp at tt. A PMOS output
  source that falls more than 10 % below its design value at a corner would let the dummy node drop
  while DN is steered to it.
