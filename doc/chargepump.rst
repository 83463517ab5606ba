Charge pump
===========

The charge pump is a current-steering pump with cascoded UP and DN sources. Every source is always
on and is steered either to VCTRL or to a dummy node, and a unity-gain buffer holds the dummy node
at VCTRL, so the source nodes do not jump when the switches change over. The pump is the subcircuit
``chargepump`` in sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim only. Its matched sources are the two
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
  side, so that EN low turns both VCTRL switches off and both dummy switches on. The four gates are
  four times as wide as the EN inverter, so that the switch gates, with their wiring, follow the
  1 ns edges of UP and DN. With slower edges both switches of a side are part off at once, and the
  source node swings and then dumps its charge into VCTRL.
- **Buffer.** An NMOS and a PMOS input pair (0.5 uA tails) cover the input range together, because
  at 3.0 V neither alone reaches both 0.8 V and 2.5 V. Their drain currents fold into one cascoded
  summing stage (0.8 uA folding sources), which drives a common-source NMOS output (MO, 4 um by
  0.45 um). A PMOS source of 3.0 uA on the dummy node lets the buffer source 1.5 times Icp, and MO
  sinks the rest. Both pairs take the dummy node on the side that the output stage inverts.
- **Compensation.** The Miller capacitance CC is a MIM of 0.73 pF from the dummy node to the first
  stage's output x, through RZ, 40 kOhm of rppd, which moves the right-half-plane zero into the left
  half plane. The summing mirror (MM1, MM2) is 4.2 um by 4 um, so that its pole stays well above the
  unity-gain frequency. CD, a second MIM of 0.49 pF from the dummy node to VSS, slows the node when
  the buffer must take up a whole source current (UP or DN alone), because the input pairs' gate
  capacitance would otherwise couple the node's jump into VCTRL.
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
     - 0.5 / 0.45, 1 / 0.4 (EN inverter); 2 / 0.45, 4 / 0.4 (gates)
     - inverter of EN, two NAND and two NOR gates
     - none static
   * - MNT
     - NMOS
     - 8.3 / 9.5, m = 3
     - NMOS pair tail
     - 0.5 uA
   * - MPT
     - PMOS
     - 9.75 / 9.75
     - PMOS pair tail
     - 0.5 uA
   * - MN1, MN2, MP1, MP2
     - NMOS, PMOS
     - 4 / 4
     - input pairs
     - 0.25 uA each
   * - MT1, MT2
     - PMOS
     - 7.8 / 9.75, m = 2
     - folding sources
     - 0.8 uA each
   * - MC1, MC2
     - PMOS
     - 5.35 / 1, m = 2
     - summing-stage cascodes on vcp
     - 0.55 uA each
   * - MD1, MD2
     - NMOS
     - 9.15 / 1, m = 3
     - summing-stage cascodes on vcn
     - 0.55 uA each
   * - MM1, MM2
     - NMOS
     - 4.2 / 4
     - summing mirror
     - 0.8 uA each
   * - MO
     - NMOS
     - 4 / 0.45
     - output, sinks
     - 1 to 5 uA
   * - MPO
     - PMOS
     - 9.75 / 9.75, m = 6
     - output source
     - 3.0 uA
   * - RZ
     - rppd
     - 0.5 / 77
     - Miller zero, about 40 kOhm
     - none
   * - CC
     - cap_cmim
     - 22 / 22
     - Miller capacitance, 0.73 pF
     - none
   * - CD
     - cap_cmim
     - 18 / 18
     - dummy node to VSS, 0.49 pF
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
at the corner's temperature. At the commit that added the file, thirty of the 445 runs still fell back
to gmin stepping in one or more analyses (Run time). The count was not taken again after the buffer
changed.

Layout
------

The pump is drawn by ``make`` (``buttress pump-layout``, src/buttress/chargepump/layout.py) from its
sized netlist and the compiled arrays, which it places as subcells with their own labels removed.

- pump_dn_array sits at the bottom and pump_up_array at the top. Between them lie the row of
  resistors and MIM capacitors, an NMOS row in a ptap ring on VSS and a PMOS row in its own N-well
  with an ntap ring on VDD.
- Each row is flanked by two channels of Metal2 tracks, one a net. Sources and drains leave a row on
  one side and gates on the other, each through a Via1 and Via2 stack and a Metal3 stub to its
  track. Every channel is reached from one side only, so no two stubs cross.
- Metal3 risers join a net's tracks across channels, and every port is labelled on its riser, on
  Metal3, in the top cell. The source nodes upo and dno rise on the left, beside the arrays' output
  straps and the steering pairs, which sit at the left ends of their rows. Every other net rises on
  the right.
- Every channel holds the switching nets (UP, UPB, DN, DNB, EN and the switch drive) on one side and
  VCTRL on the other, with the quiet nets between them. A VDD track separates the switching tracks
  from the quiet ones and a VSS track the quiet ones from VCTRL. The right risers keep the same
  order, so VCTRL runs between the VSS and VDD risers and never beside a switching net.
- The MIM capacitors lie beside the resistors, each with a Metal5 tab from its bottom plate and a
  TopMetal1 tab from its top plate down to a Metal3 pad. Their TopVia1 lies outside the MIM (MIM.d).
- The buffer's input pairs and both steering pairs sit side by side, each between two dummies of
  its own size with every terminal on the supply. LVS drops the dummies as shorted devices.
- A ptap ring on VSS surrounds the whole block, 4 um clear of everything inside, because the PMOS
  array has no substrate tie of its own.

.. image:: images/chargepump.png
   :alt: Layout of the charge pump, rendered from its GDS by KLayout

The picture is rendered from the GDS by ``make pictures`` and committed as a generated file.

The figures below come from the whole ``signoff run signoff/chargepump.toml`` on the layout above
(run A, in main on six cores, ``taskset -c 2-7``, on the tree of the commit that gave the shield
tracks their full length), and the wiring of each net from the sum of the wiring capacitors of
Magic's extraction that ``make`` writes for the same tree.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - First layout
   * - size
     - 294.5 um by 337.6 um, 99,446 um2, the block ring included
     - 220.7 um by 308.4 um, 68,067 um2
   * - drc, lvs
     - clean; LVS matches 237 devices and the 9 ports
     - clean, 235 devices
   * - wiring capacitance, whole pump
     - 3,996 fF
     - 3,363 fF
   * - VCTRL
     - 207 fF, of which 170 fF to VSS and 19 fF to VDD; 3.4 fF to enb, the largest to a switching net
     - 188 fF, of which 59 fF to the dummy node, 14 fF each to upon and dnon and 11 fF to UPB
   * - dummy node
     - 227 fF, 1.0 fF of it to VCTRL
     - 190 fF
   * - upo, dno
     - 64 fF, 153 fF
     - 126 fF, 210 fF

The area is over six times the plan's 15,000 um2 for the pump. The arrays take 17,273 um2 of it
(doc/sizing.rst), the channels and risers much of the rest, and the row of resistors and MIM
capacitors is now the widest row.

The netlist that ``signoff`` simulates is Magic's extraction with its parallel devices merged.
``make`` runs ``signoff extract`` with the configuration's ``simulated`` variable emptied, which
gives Magic's own netlist in build/chargepump/magic, and ``buttress merge`` (src/buttress/chargepump/
merge.py) joins the MOS devices with the same four nets, model, W and L into one instance with m,
their junction areas averaged and every capacitor kept. The 256 MOS devices become 148 instances,
most of the saving in the arrays' dummies. The configuration names the merged netlist as the pump's
own extraction (``extracted``), which ``signoff`` matches against the schematic and whose capacitance
it holds against Magic's. The kit scales each device's mismatch by 1 / sqrt(m W L), so a merged
group keeps its Monte Carlo spread. A half-width unit keeps its own instance, and a dropped dummy is
still caught by LVS on Magic's extraction (Planted faults). The pump_currents deck at tt, 27 C and
3.3 V, run once on Magic's extraction and once on the merged netlist of run A's tree, one after the
other on one otherwise idle core, gave the same mismatch within 7e-8 % and the same supply current
(11.60773 uA), in 2.6 s against 5.8 s.

Results
-------

The locked rows run on the extracted pump. The extracted figures are from run A, and the schematic
figures from ``signoff sim signoff/chargepump.toml pump_currents --schematic`` on the same sizing. The
grid is 3.0, 3.3 and 3.6 V by -20, 27 and 85 C at each of the five process corners (45 points), and
the Monte Carlo is 40 fixed-seed samples at 3.0 and 3.6 V at each corner. The last three rows are our
own, from the plan's budgets, and are printed only.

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
     - 2.32 %
     - ff, 3.6 V
     - 2.81 %
   * - updn_mismatch_min_mc
     - mean - 3 sigma at least -5 %
     - -1.96 %
     - ff, 3.0 V
     - -2.43 %
   * - supply_current
     - at most 100 uA
     - 11.64 uA
     - ff, 85 C, 3.6 V
     - 11.64 uA
   * - buffer_offset (own, printed)
     - at most 50 mV
     - 0.071 mV
     - ff, 85 C, 3.6 V
     - 0.072 mV
   * - buffer_offset_mc (own, printed)
     - mean + 3 sigma at most 50 mV
     - 11.0 mV
     - tt, 3.0 V
     - 13.3 mV
   * - pump_current_budget (own, printed)
     - at most 20 uA
     - 11.64 uA
     - ff, 85 C, 3.6 V
     - 11.64 uA

In DC the wiring capacitance does not act, and only the extracted junction areas differ, so the grid
rows agree within 0.001 % of mismatch and 0.0001 uA of supply current. The Monte Carlo rows differ by
up to 0.5 %, because the merged netlist holds the devices in other instances and another order, so
each sample draws a different set of mismatches. The Monte Carlo's spread is a property of the 40
draws as much as of the pump. Before the buffer was changed, the same rows read 2.83 % and -2.56 %
on the first layout.

The systematic mismatch stays within 0.16 % at every corner and grid point, well inside the 1 %
budget. It is largest at ff, where the DN current rises as VCTRL approaches 2.5 V (its cascode and
switch drain move up) while the UP current stays flat. At 3.0 V and VCTRL = 2.5 V the UP stack keeps
enough headroom at every corner, so the UP current does not fall.

The Monte Carlo spread sets the margin. The units work in weak inversion (gm/ID 18.0 for the NMOS
units at tt), where gm/ID, and with it the Vth term of the mismatch, grows as the temperature falls,
so the Monte Carlo at ff and -20 C reads above the tt prediction of 2 % (doc/sizing.rst).

The supply current is 11.6 uA at every point, bias included, against the plan's 12 uA nominal and
20 uA worst-case budget. The buffer takes 5.1 uA of it (MPT, both MT and MPO), against 3.2 uA in the
first layout.

The start voltage with EN low (vstart_v, printed by every grid run of run A) lies between
1.47 V (ss, -20 C, 3.0 V) and 1.79 V (ff, 85 C, 3.6 V) over the grid. It follows VDD / 2 less a little,
because the two switches differ.

The plot shows Iup, Idn and the signed mismatch against VCTRL at the five corners without mismatch.
It is drawn by ``make pump-plot`` (``buttress pump-plot``), which runs the testbench itself at each
corner of the limits with the kit's libraries, and is committed as a generated file.

.. image:: images/pump_currents.png
   :alt: Iup, Idn and signed mismatch against VCTRL at the five corners

Switching
---------

In lock the PFD holds UP and DN both high for its reset width once a reference period, and what the
pump does in those nanoseconds sets its share of the static phase offset and of the ripple.
benches/pump_switching.sp drives the pump so: UP and DN high for 15 ns at half swing every 5 us with
1 ns edges, UPB and DNB their complements, EN high, IBIAS from a 2 uA source, and VCTRL in the plan's
filter (5 pF in parallel with 559 kOhm and 45 pF) as ideal bench elements. A source holds the filter
at the run's VCTRL (``vlock``, given through ``at``) through a switch that opens at 10 ns, because an
.ic on VCTRL left some corners without an operating point. Two pulses and two periods are run. The
bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - charge_fc
     - net charge into the filter over the second period, from just before the second pulse to where
       the third would start, taken from the filter's capacitor voltages (an integral of the output
       current drifts by a few percent), positive into VCTRL
   * - settling_fc
     - the same over the first period; it agrees with charge_fc within 0.02 fC at every point of run A,
       which shows that the pump's inner nodes have settled
   * - offset_ns
     - -charge_fc / Icp with Icp = 2 uA. A positive charge is cancelled in lock by a longer DN pulse,
       so the feedback edge leads and the offset is negative
   * - ripple_mv
     - peak to peak of the filter node over the second period
   * - dummy_mv
     - largest abs(V(dummy) - V(VCTRL)) over the second period
   * - settle_ns
     - from the falling half swing of the second pulse to the last moment that V(dummy) - V(VCTRL) is
       more than 1 mV from its value before the pulse, so that the buffer's DC offset does not count
   * - up_turn_on_ns, dn_turn_on_ns, turn_on_ns
     - with VCTRL held, UP alone and then DN alone for 200 ns: from the control's half swing to the
       first moment that the output current reaches 90 % of its settled value (the mean of the
       pulse's last 50 ns, or Icp where that is larger); the worse of the two sources
   * - up_turn_off_ns, dn_turn_off_ns, turn_off_ns
     - from the falling half swing to the last moment that the output current is more than 10 % of
       that value, zero where it is already below; the worse of the two
   * - up_ua, dn_ua
     - the settled currents of the turn-on run

The rows of signoff/chargepump.toml run the bench on the extracted pump at the five corners, at VCTRL
of 1.0, 1.65 and 2.3 V. The binding own rows give the pump half of the specification's 5 ns of static
phase offset and 10 mV of ripple, and hold its turn-on to 5 ns, half of the PFD's least reset width.
The stretch rows are our goals. The table gives run A on the extracted pump. On the schematic
(``signoff sim ... pump_switching --schematic``) the offset lies within 0.11 ns, the ripple within
0.68 mV and the turn-on within 0.87 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCTRL
     - offset_ns
     - ripple_mv
     - dummy_mv
     - settle_ns
     - turn_on_ns
     - turn_off_ns
   * - tt
     - 1.0 / 1.65 / 2.3 V
     - -0.03 / -0.13 / -0.13
     - 1.00 / 0.75 / 0.73
     - 3.1 / 2.3 / 1.9
     - 0.9 / 0.7 / 17.2
     - 1.81 / 1.44 / 2.14
     - 1.82 / 1.81 / 1.82
   * - ss
     - 1.0 / 1.65 / 2.3 V
     - 0.04 / -0.05 / -0.17
     - 0.95 / 0.74 / 0.91
     - 2.5 / 1.6 / 2.3
     - 2.3 / 0.8 / 28.7
     - 2.15 / 2.26 / 2.99
     - 2.24 / 2.22 / 2.26
   * - ff
     - 1.0 / 1.65 / 2.3 V
     - -0.03 / -0.13 / -0.14
     - 1.04 / 0.78 / 0.60
     - 3.6 / 3.0 / 2.3
     - 22.6 / 0.6 / 6.7
     - 2.13 / 1.13 / 1.24
     - 1.52 / 1.51 / 1.51
   * - sf
     - 1.0 / 1.65 / 2.3 V
     - -0.04 / -0.10 / -0.04
     - 0.80 / 0.53 / 0.58
     - 2.1 / 1.3 / 2.3
     - 0.7 / 0.6 / 13.2
     - 1.50 / 1.45 / 2.01
     - 1.71 / 1.69 / 1.71
   * - fs
     - 1.0 / 1.65 / 2.3 V
     - 0.09 / 0.00 / 0.06
     - 1.21 / 0.99 / 0.75
     - 4.3 / 3.5 / 2.4
     - 20.4 / 0.8 / 1.4
     - 2.75 / 1.51 / 1.88
     - 2.00 / 1.97 / 1.95
   * - limit
     -
     - within 2.5 (goal 1)
     - 5 (goal 2)
     - (goal 10)
     -
     - 5
     - (goal 5)

The study of the first layout under the same drive found 7.6 to 12.1 fC a period (-3.8 to -6.1 ns),
7.7 to 12.8 mV of ripple, a dummy node that oscillated at VCTRL = 1.0 V and an UP source that took
88 ns to stop. Three changes brought the figures above:

- The switch drives are four times wider (Circuit). With their wiring the switch gates now swing
  from 10 % to 90 % in 0.91 to 1.00 ns, the bench's own edge, where they took about 2.5 ns, and upo
  moves by 23 mV at a pulse, where it rose by up to 130 mV while both switches of a side were part
  off and then emptied into VCTRL. The new figures are from one run of the bench at tt and 1.65 V on
  run A's extracted netlist with its steps held to 0.05 ns.
- The layout keeps every switching net away from VCTRL, the dummy node and the source nodes (Layout).
  Before the layout was changed, a scratch deck of the schematic with the first layout's wiring
  capacitors added, the wider drives and the MIM-compensated buffer, gave 6.9 to 11.8 fC and 9.1 to
  11.4 mV at tt, ss and ff, and 0.7 fC and 0.6 mV at most once every capacitor from a switching net
  to another net was moved to ground. The deck was not kept.
- The buffer is stable with margin and holds the dummy node within 4.3 mV through a pulse (Stability).

The Monte Carlo stretch row gives the spread that remains. Over 20 fixed-seed samples at tt and
1.65 V in run A, the offset reads -1.80 ns to +1.60 ns as mean minus and plus 3 sigma (sigma
0.57 ns), past our 1 ns goal. On the schematic the spread is about 0.1 ns sigma (17 samples of a
scratch run under trap, three of whose 20 stopped on a time step too small), so it comes with the
wiring. Each source node moves between the dummy node's level and VCTRL's
at every pulse and carries its capacitance times that step into VCTRL. The buffer's offset alone,
2.4 mV sigma at 1.65 V in a 20-sample DC Monte Carlo of the schematic, over the source nodes' 216 fF
of wiring gives 0.52 fC, or 0.26 ns, for one sigma, and the switch pairs' mismatch adds to the step.
In a whole sign-off run on the layout before the source nodes were given their own risers on the
left, they held 359 fF of wiring and the same row read -3.23 to +3.27 ns.

Charge against reset width
~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump's charge was run with reset widths of 10, 15 and 30 ns (``width`` of the bench) at every
corner and VCTRL, on the extracted netlist of run A, each ngspice run on its own, and fitted with a
line. The slope is the part that grows with the width, and the intercept the rest.

.. list-table::
   :header-rows: 1

   * - Corner
     - slope at 1.0 / 1.65 / 2.3 V, nA
     - intercept, fC
     - static mismatch, nA
   * - tt
     - 9.4 / 1.2 / -26.1
     - -0.15 / 0.24 / 0.80
     - 0.9 / 0.7 / 0.4
   * - ss
     - 16.0 / 0.0 / -56.4
     - -0.44 / 0.11 / 1.43
     - 0.4 / 0.2 / 0.1
   * - ff
     - 8.1 / 3.2 / 2.4
     - -0.11 / 0.22 / 0.25
     - 3.0 / 2.7 / 2.2
   * - sf
     - 6.7 / 0.8 / -20.8
     - -0.08 / 0.20 / 0.53
     - 0.6 / 0.3 / 0.1
   * - fs
     - 14.4 / 2.9 / 1.7
     - -0.48 / -0.04 / -0.15
     - 2.2 / 2.1 / 1.8

The static mismatch is Iup - Idn of pump_currents at the same corner and VCTRL (run A's curves). It
explains at most 0.05 fC of the charge over 15 ns, as it did on the first layout. At 1.65 V the slope
is as small as the static mismatch. At 1.0 and 2.3 V it is up to 56 nA, and the charge is not linear
in the width (up to 0.25 fC off the line), because a source node that the edges moved settles back
over 10 to 30 ns. At ss and 2.3 V, for example, dno sits 0.4 V under VCTRL, because the NMOS switch
has 0.7 V of gate drive above VCTRL at 3.0 V, and it dipped by 16 mV at the edge. Most of the charge
is in the intercept, the edges' own charge, and no part reaches 1.5 fC (0.75 ns).

Hand checks
~~~~~~~~~~~

- **Ripple against charge over C2.** In a run of the bench at tt and 1.65 V with its output current
  written out at steps of at most 1 ns, on run A's merged netlist, the integral of that current over
  the measured period swung between +2.00 fC and -1.75 fC, which is 0.751 mV on C2, and the bench
  printed a ripple of 0.752 mV. The pulse is far shorter than R C2 (2.8 us), so C2 takes all of it.
  The edges give the swing: in run A at this point UP turns on 0.88 ns after its control and DN 1.45
  ns, so UP alone charges C2 for about 0.6 ns at each edge.
- **Offset against charge.** Icp = 2 uA turns 1 fC into 0.5 ns; at tt and 1.65 V, charge_fc 0.258 and
  offset_ns -0.129.

Simulator settings
~~~~~~~~~~~~~~~~~~

A setting was accepted when the charge stayed within 0.1 ns of offset (0.2 fC) and the ripple within
0.2 mV of a run at gear and reltol 1e-5, at tt, ss and ff and VCTRL of 1.0, 1.65 and 2.3 V, on the
extracted netlist of run A. Every setting keeps abstol 1e-15, vntol 1e-7 and chgtol 1e-18 and the
bench's largest step of 50 ns between the pulses. Times are the mean of the nine runs, six at a time
on six cores while a CI run took the other two.

.. list-table::
   :header-rows: 1

   * - Setting
     - worst charge error
     - worst ripple error
     - time a run
   * - gear, reltol 1e-5 (reference)
     - 0
     - 0
     - 23.3 s
   * - gear, reltol 1e-4 (the bench's)
     - 0.012 fC
     - 0.002 mV
     - 13.4 s
   * - trap, reltol 1e-4
     - 0.003 fC
     - 0.001 mV
     - 10.3 s
   * - trap, reltol 1e-3, steps of at most 10 ns
     - 0.081 fC
     - 0.007 mV
     - 9.8 s
   * - trap, reltol 1e-3
     - 0.72 fC
     - 0.12 mV
     - 7.3 s

Trap at reltol 1e-3 with 50 ns steps, which the plan's study had found good enough on the first
layout, misses the acceptance at five of the nine points, by up to 0.72 fC at tt and at ff. Trap at
reltol 1e-4 is as accurate as gear, but in a scratch Monte Carlo of the schematic it stopped on a time
step too small at a pulse edge in 6 of 60 samples, and gear at reltol 1e-4 ran all six, so the bench
takes gear. The turn-on run uses the same setting.

Stability
---------

The buffer is a follower with its loop closed through the dummy node. benches/pump_stability.sp holds
the controls still (UP and DN low, both sources on the dummy node, as between pulses in lock), puts
VCTRL in the filter as above, and delivers a charge kick of 10 or 50 fC into VCTRL in 1 ns, toward the
middle of the range (up below 1.65 V, down above), so that a kick at 2.5 V does not leave it. The
kick steps VCTRL by the kick over C2 (2 and 10 mV), and the buffer must follow. The bench prints the
largest change of V(dummy) - V(VCTRL) after the kick (peak_mv), the smaller extreme over the larger
(ring_ratio: the overshoot of a settling response over its first peak, near 1 for a sustained
oscillation), the time to the last moment that the change is more than 1 mV (decay_ns, the whole
2.5 us window where it never decays), and the dummy node's slew from 20 % to 80 % of the VCTRL step
(slew_v_us). Larger kicks were left out of the rows, because VCTRL then relaxes into C1 over about
2.5 us at tens of mV per us, and the buffer's lag on that ramp keeps the change above 1 mV with no
ringing at all.

Run A, on the extracted pump at every corner, VCTRL 0.8, 1.0, 1.65, 2.3 and 2.5 V and both kicks:

.. list-table::
   :header-rows: 1

   * - Corner
     - ring_ratio, largest
     - decay_ns, longest
   * - tt
     - 0.040 (50 fC, 1.65 V)
     - 173 (50 fC, 2.5 V)
   * - ss
     - 0.050 (10 fC, 2.5 V)
     - 328 (50 fC, 2.5 V)
   * - ff
     - 0.049 (10 fC, 2.3 V)
     - 133 (50 fC, 1.0 V)
   * - sf
     - 0.042 (10 fC, 2.5 V)
     - 278 (50 fC, 2.5 V)
   * - fs
     - 0.063 (50 fC, 1.65 V)
     - 166 (50 fC, 0.8 V)
   * - limit
     - 0.3
     - 2,000

The loop gain of the buffer on the schematic comes from ``make pump-loop`` (``buttress pump-loop``,
src/buttress/chargepump/loop.py). It writes an open-loop copy of the sized netlist, in which the
gates of the feedback devices MN1 and MP1 move to a net of their own, joined to the dummy node by
Tian's probe (a series voltage source and a shunt current source), so the loading stays as it is.
benches/pump_loop.sp runs the two AC injections at each corner and VCTRL, with the controls still and
VCTRL held through 1 GOhm beside the filter, and the loop gain follows from Tian's formula. The
phase margin is read from the loop gain where it falls through one. The DC gain is read at 1 mHz
with VCTRL held through 1 MOhm, because through 1 GOhm the off switches' leakage lets the dummy node
move VCTRL, which closes a second loop at very low frequency. The table is generated.

.. include:: pump_loop.rst

The phase margin is 84 to 88 deg on the schematic. The extracted pump's wiring takes some of it: the
largest ring ratios of the corners, 0.040 to 0.063, are the overshoot of a second-order loop with a
damping factor of 0.72 to 0.66, about 66 to 63 deg of phase margin.

- **Method against a second simulation.** At tt and 1.65 V, plain voltage injection at the same
  break (the gate net driven through 1 F, its DC level through 1 GH from the dummy node) gave 86.1 deg
  at 1.592 MHz against Tian's 85.5 deg at 1.591 MHz. Plain injection leaves the gates of MN1 and MP1
  off the dummy node, which accounts for the 0.6 deg.
- **Slew against current over the Miller capacitance.** A kick of 4 pC moves VCTRL by about 0.75 V.
  In two runs of the bench with that kick on run A's merged netlist, at tt the dummy node followed
  at 1.26 V/us from 1.0 V and 1.28 V/us from 1.65 V, against the two pairs' tails of 0.5 uA each
  over CC of 0.73 pF, 1.37 V/us by hand.
- **First layout.** A scratch copy of the same loop-gain deck on the first layout's sizing gave -17
  deg at 0.8 and 1.0 V at tt, where the NMOS gate of its Miller capacitance had lost its channel,
  and 54 to 57 deg above 1.65 V.

Planted faults
--------------

tests/faults/half_width_up_unit.patch draws the first UP unit of pump_up_array with its source at half
width, in the array's netlist and its layout alike, so LVS still passes and the extracted pump is
simulated. With six units a group, the UP current falls by 50 / 6 = 8.3 %, and the signed mismatch
must break updn_mismatch_min. Its [[fault]] entry in signoff/chargepump.toml rebuilds the arrays and
the pump in signoff's copy and names that row, which signoff simulates alone on the clean and on the
patched copy. In the faults group of run A, the patched pump read between -8.61 % (ss, 85 C, 3.0 V)
and -8.45 % over the 45 grid points, all past -5 %. The unit keeps its own instance in the merged
netlist, because its width differs from its group's.

tests/faults/mos_miller_capacitance.patch puts the buffer's Miller capacitance back as an NMOS gate
(10 um by 10 um) between the dummy node and x, with no series resistor, and must break
buffer_ringing. Its entry rebuilds the pump in signoff's copy. In the faults group of run A the
patched pump read ring ratios of 0.18 to 0.79, 44 of the 50 points past 0.3, the largest at ss and
0.8 V. In a scratch copy with the patch applied, at tt and VCTRL = 1.0 V, the dummy node swung between
0.58 V above and 0.98 V below VCTRL after a 10 fC kick.

Run time
--------

Sign-off time
~~~~~~~~~~~~~

The plan gives the pump's whole sign-off 15 minutes on two cores. The CI run on a fresh clone at the
commit that added the MOS Miller fault (``.ci/run`` on cores 0 and 1, ``taskset -c 0,1``, with other
work on the six other cores) took 1,273 s in all: 283 s to build and 990 s to test, of which the
pump's sign-off took 914 s, 15.2 minutes.

.. list-table::
   :header-rows: 1

   * - Group
     - Two cores, CI
     - Six cores, run A
   * - drc, lvs, pex, lock, rebuilt
     - 43 s
     - 32 s
   * - spec (445 DC runs, 15 switching runs and 20 samples, 50 stability runs)
     - 653 s
     - 225 s
   * - faults (5)
     - 218 s
     - 196 s

Before this change the same CI step took 963 s with the DC bench alone (the CI run below).
The switching and stability benches and the fifth fault were added at about the same cost, because
the simulated netlist now merges the parallel devices (Layout), which took a pump_currents run from
5.8 s to 2.6 s in the comparison given there.

Simulation cost
~~~~~~~~~~~~~~~

The pump's extracted netlist holds 256 MOS devices, which the merge makes 148 PSP instances. One
lock run of pump_switching at tt and 1.65 V on run A's merged netlist, at the bench's setting, with
``rusage all`` added after the tran in a copy of the deck, accepted 1,174 time points over
its 10.4 simulated us (113 a us, most of them at the pulses) with 3.3 Newton iterations a point (3,852
transient iterations, from ngspice's ``rusage``). That is 148 x 113 x 3.3, about 55,000
instance-iterations per simulated us for the pump in lock, 28 % of the 200,000 that the plan allows
the whole PLL. The plan counted the pump at about 50 instances, which needs the units of each array
group to share their source-cascode node so that a group merges into one instance.

DC bench with and without its stored operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

- The pump's area is 99,446 um2, over six times the plan's 15,000 um2 and far over the 40,000 um2 that
  the plan gives it inside the PLL. The channels and risers of this router set most of it.
- The Monte Carlo of the switching charge reads 3 sigma of 1.7 ns at tt, past our 1 ns goal, because
  the source nodes carry 216 fF of wiring and the buffer has an offset of 2.4 mV sigma. Of the
  wiring, 137 fF of dno's and 53 fF of upo's lie inside the arrays, in their drain tracks beside the
  leg and reference tracks (vgp), from Magic's extraction of each array in run A.
- The switching rows run at the five corners, not over the supply and temperature grid, and the
  Monte Carlo only at tt and 1.65 V.
- Away from lock, while one source alone is steered to VCTRL, the dummy node moves by up to about
  40 mV as the buffer takes up a whole source current, and the input pairs' gates couple that into
  VCTRL as a transient of a few tenths of a microampere. CD keeps the turn-on within 3.0 ns.
- The buffer's phase margin on the extracted pump is read from the ring ratio of the kick. The
  loop-gain study runs on the schematic only, because the break cannot be made in the extracted
  netlist.
