Logic cells
===========

The PFD and the divide-by-16 are built from four own logic cells in sg13_hv_nmos and sg13_hv_pmos at
3.3 V. The kit's standard cells are thin-oxide 1.2 V cells, so none of them is used or copied. Every
device has the least length of its model (0.45 um for the NMOS, 0.40 um for the PMOS), and the widths
come from our gm/ID tables.

The netlists are written by ``make`` (``buttress cells``) from the templates cells/inv.sp.in,
cells/nand2.sp.in, cells/nor2.sp.in and cells/dffr.sp.in and the sizing view sizing/logic_cells.toml
into build/cells/, with every size a plain number. The layouts are drawn by ``buttress cell-layout``
from those netlists and the cell description cells/logic_layout.toml into build/cells/.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Ports
     - Devices
   * - inv
     - Y = not A
     - A Y VDD VSS
     - 2
   * - nand2
     - Y = not (A and B)
     - A B Y VDD VSS
     - 4
   * - nor2
     - Y = not (A or B)
     - A B Y VDD VSS
     - 4
   * - dffr
     - Q takes D on the rising edge of CLK, QN = not Q, RN low clears Q at once whatever CLK does
     - D CLK RN Q QN VDD VSS
     - 24

In the two-input gates, A drives the stacked device at the output end of the stack (the upper NMOS of
nand2) or at the supply end (the upper PMOS of nor2).

The flip-flop is a static master-slave on transmission gates. One inverter gives the inverted clock
cn, and CLK itself is the other phase, so the master is open while CLK is low and the slave while
CLK is high. The master holds through a clocked inverter and the slave through a clocked NAND2. RN
enters a NAND2 in the master path and the slave's clocked NAND2, so that RN low drives the master's
output and the slave's store high in either clock phase, and Q goes low without a clock edge. Both
storage loops are static, because the PFD's flip-flops hold for up to a reference period (5 us) and
the divider's last stage for half of one.

Sizing
------

``buttress size-cells`` (part of ``make``) sizes the cells from sizing/logic_targets.toml and the
device tables at tt, 3.3 V and 27 C, and writes build/sizing/logic_cells.toml. The committed copy in
sizing/ is held equal to it by the [[rebuilt]] entry of signoff/pll.toml.

- The inverter's NMOS is 0.3 um wide, the least W of the hv models. Its PMOS width is the NMOS width
  times the ratio of the NMOS to the PMOS current per width with both devices at VGS = VDS = 1.65 V,
  3.090 from the tables, which gives 0.93 um on the 10 nm grid.
- The NAND2 keeps the inverter's PMOS width. The width of its two series NMOS is chosen so that the
  thresholds of its two inputs lie equally far above and below VDD / 2, each taken with the other
  input high. The series stack is solved from the tables with the body effect of the upper device
  (its VSB is the middle node's voltage).
- The NOR2 keeps the inverter's NMOS width and sizes its two series PMOS the same way, each input
  taken with the other low.
- The flip-flop uses the inverter's sizes in its inverters, transmission gates and master keeper, and
  the NAND2's sizes in its NAND2 and in the slave's clocked NAND2.

The rule is that every gate input switches within 100 mV of VDD / 2. The step fails when one does
not, and the tests try it with a limit 1 mV inside and 1 mV outside the worst threshold.

.. list-table:: Sizes written by buttress size-cells (make size on commit cd27faa, equal to the committed view)
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
   * - inverter NMOS, nor2 NMOS
     - 0.30
     - 0.45
   * - inverter PMOS, nand2 PMOS
     - 0.93
     - 0.40
   * - nand2 NMOS
     - 0.36
     - 0.45
   * - nor2 PMOS
     - 1.17
     - 0.40

The two inputs of a stack cannot both sit at VDD / 2. The upper NMOS of the NAND2 carries body
effect and sees a lower drive, so input A switches higher than input B, and the NOR2 spreads by about
115 mV between its inputs for the same reason, which leaves it centred with 58 mV on either side.

Hand check
~~~~~~~~~~

``make check-cells`` (part of ``make test``) sweeps every gate input in DC on the sized netlists at
tt, 3.3 V and 27 C, with the other input at its non-controlling level, and reads the input voltage
at which the output equals it. It fails when a direct threshold lies more than 100 mV from VDD / 2
or more than 40 mV from the tables' value. A factor of 2 in a PMOS to NMOS ratio moves a threshold
by about 200 mV in the tables (tests/test_logic_sizing.py), so the check catches a swapped or
doubled width. The table below is its output on the committed sizes.

.. list-table:: Switching thresholds at tt, 3.3 V and 27 C (make check-cells in the .ci/run of commit 0ef20d3)
   :header-rows: 1

   * - Input
     - Tables (V)
     - Direct DC (V)
     - Difference (mV)
   * - inv A
     - 1.651
     - 1.661
     - -10
   * - nand2 A
     - 1.692
     - 1.717
     - -25
   * - nand2 B
     - 1.606
     - 1.633
     - -27
   * - nor2 A
     - 1.708
     - 1.717
     - -9
   * - nor2 B
     - 1.593
     - 1.600
     - -7

The direct thresholds lie up to 25 mV higher than the tables'. The tables are swept on 10 um wide
devices and scaled by width, and at 0.3 to 0.36 um the models' narrow-width terms shift the
threshold voltage.

Layout
------

Each cell is a row cell of one height, 6.24 um, with a width on the 0.48 um placement pitch, which is
also the Metal2 track pitch. The cell boundary is drawn on prBoundary.

- VDD and VSS are 0.48 um Metal1 rails centred on the top and bottom edges, so abutted cells join
  them and a row flipped upside down shares them.
- An ntap strip under VDD ties the N-well over the PMOS half, and a ptap strip under VSS ties the
  substrate of the NMOS half. NWell, ThickGateOx and the implants run to the left and right edges,
  and every device keeps NW.e1 (0.62 um) and TGO.a (0.27 um) from them, so any two cells abut in
  either order and either orientation without a new rule.
- Devices are the kit's nmosHV and pmosHV PCells. Neighbours in a row share a diffusion where the
  description joins them, and each PMOS shares its gate column with the NMOS below it.
- Nets between columns run on up to six horizontal Metal2 tracks in the channel between the PMOS
  and NMOS rows. Every signal pin is a labelled Metal2 track, reached from above by a Via2, and VDD
  and VSS are labelled on their rails. Nothing in a cell is drawn on Metal3 or above.
- The row height is drawn for PMOS up to 1.5 um and NMOS up to 0.6 um, so a new sizing within those
  widths keeps the height.

.. list-table:: Cell sizes, read from the GDS that make cells wrote on commit cd27faa
   :header-rows: 1

   * - Cell
     - Width (um)
     - Pitches
     - Area inside the boundary (um2)
   * - inv
     - 2.40
     - 5
     - 14.98
   * - nand2
     - 3.36
     - 7
     - 20.97
   * - nor2
     - 3.36
     - 7
     - 20.97
   * - dffr
     - 15.36
     - 32
     - 95.85

signoff's area figures are larger (17.8 um2 for inv, 2.40 by 7.43 um) because the N-well reaches
0.77 um above the top edge and ThickGateOx 0.42 um below the bottom edge and above the top one, so
that they merge with those of a flipped row above or below.

The test row logic_test_row places the eight variants (each cell as drawn and mirrored about the
vertical axis) in a walk of 65 cells in which every ordered pair of variants abuts once, 64 junctions
in all. Each instance's pins are ports of the row under their own names (A_7, for instance), so
netgen matches them without ambiguity. The picture below shows it cut into eight slices from left to
right (``make pictures``, generated from the GDS).

.. image:: images/logic_test_row.png
   :width: 100%

Benches
-------

Both benches instantiate the extracted cells and run in transient at every corner of the run. Each
function figure is 1 when every check of it passed, and the own rows of signoff/pll.toml hold each
at 1, binding. The delays are printed as stretch rows with a bound of 5 ns, which only catches a
measurement gone astray.

- logic_cells takes inv, nand2 and nor2 through their truth tables in rows of 10 ns, one input moving
  at a time, so every input switches both ways with the other input at its non-controlling level.
  An output must lie above 0.9 VDD or below 0.1 VDD over the last 2 ns of each row. Every output
  drives an inv and one input of a nand2.
- The same bench clocks dffr at 50 MHz. dffr_capture requires Q to take the D of each rising edge
  within 4.9 ns and keep it to the next edge while D moves in both clock phases, with QN the
  opposite. dffr_hold stops the clock for 1 us high and 1 us low with a 1 and with a 0 stored, while
  D moves. dffr_reset pulls RN low once with CLK high and once with CLK low while the clock runs, and
  requires Q below 0.1 VDD and QN above 0.9 VDD within 2.9 ns, held through the clock edges, and a
  capture again after RN rises. Each Q drives the CLK of a second dffr, as in the ripple divider.
- dffr_toggle feeds QN back to D and clocks the flip-flop at 50 MHz, with Q driving the CLK of a
  second toggling stage. divide_by is the number of rising CLK edges over the number of rising Q
  edges in 64 clock periods and must be exactly 2, and toggle_periods requires every Q period in that
  window within 0.1 ns of two clock periods.

Delays are taken from half swing to half swing and, for the gates, the slower of the two inputs. The
benches are tested on ideal stand-ins of known delay in tests/test_logic_benches.py, whose rise and
fall differ by 100 ps, and the measured delays lie within 15 ps of the stand-in's. Stand-ins that
capture on the falling edge, reset only on a clock edge, lose their state or divide by one or three
fail their rows there.

Every function row passed at all five corners in the release-coverage run ``signoff run
signoff/pll.toml -D coverage=release`` on the tree of commit cd27faa, and the run's delays on the
extracted cells are below. The landing run of the same tree gave the same values at tt, ss and ff.

.. list-table:: Delays in ns on the extracted cells (signoff/pll.toml, release coverage, commit cd27faa)
   :header-rows: 1

   * - Arc
     - tt
     - ss
     - ff
     - sf
     - fs
   * - inv, Y rising
     - 0.099
     - 0.124
     - 0.081
     - 0.095
     - 0.106
   * - inv, Y falling
     - 0.109
     - 0.136
     - 0.091
     - 0.115
     - 0.106
   * - nand2, Y rising
     - 0.105
     - 0.134
     - 0.087
     - 0.101
     - 0.113
   * - nand2, Y falling
     - 0.139
     - 0.181
     - 0.113
     - 0.142
     - 0.141
   * - nor2, Y rising
     - 0.129
     - 0.178
     - 0.102
     - 0.122
     - 0.142
   * - nor2, Y falling
     - 0.132
     - 0.168
     - 0.109
     - 0.140
     - 0.128
   * - dffr, CLK to Q rising
     - 0.305
     - 0.414
     - 0.230
     - 0.296
     - 0.319
   * - dffr, CLK to Q falling
     - 0.385
     - 0.531
     - 0.297
     - 0.399
     - 0.386
   * - dffr toggling, CLK to Q rising
     - 0.296
     - 0.414
     - 0.227
     - 0.289
     - 0.320
   * - dffr toggling, CLK to Q falling
     - 0.385
     - 0.530
     - 0.295
     - 0.398
     - 0.385

The flip-flop's clock-to-Q delay is at most 0.53 ns, at ss, 3.0 V and 85 C, against the 10 ns half
period of the 50 MHz clock.

Sign-off
--------

signoff/pll.toml lists the four cells and the test row, each clean in DRC, LVS and extraction in
the runs above. It also plants two faults. In dffr_slave_phase_swapped the slave's transmission
gate takes the master's clock phases, so both latches are open while CLK is low, and the
dffr_capture row fails. In inverter_pmos_halved the committed sizing view carries half the
inverter's PMOS width, and ``make check-cells`` fails on a threshold 182 mV below VDD / 2. The PLL's
own rows stay in signoff/pending until the loop is built, so the run ends SIGNOFF OPEN.

Simulation cost
---------------

Every PSP instance is evaluated at each Newton iteration of a PLL transient, so the cells count
directly in the loop's cost. The flip-flop has 24 instances, twice the 12 that the plan's estimate
took for a DFFR. Six flip-flops (two in the PFD and four in the divider) then hold 144 instances,
where the plan counted 72, and the PLL's estimate grows from about 190 to about 262 instances with
the pump merged.

``make divider-cost`` runs doc/divider_cost.sp, four extracted flip-flops as the ripple divider of a
3.2 MHz clock for 20 us at tt, on one core, at the plan's candidate setting (trap, reltol 1e-3,
abstol 1e-15, vntol 1e-7, chgtol 1e-18). On the cells of commit cd27faa it gave:

.. list-table:: Ripple divider of four extracted dffr, 20 us at tt (make divider-cost)
   :header-rows: 1

   * - Figure
     - Value
   * - PSP instances
     - 96
   * - accepted points per simulated us
     - 553 (11,060 in 20 us, and 3,471 rejected)
   * - Newton iterations per accepted point
     - 4.4 (48,255 in all)
   * - instance-iterations per simulated us
     - 232,000
   * - wall time per simulated us
     - 1.1 to 1.3 s (21.3 to 25.9 s in three runs, beside other work)
   * - output period
     - 5.000 us, 16 clock periods

The same deck with one inverter in place of the divider took 263 points per us, so about half of the
divider's points come from the clock source's own 1 ns edges. At gear and reltol 1e-4 the divider
took 1,982 points per us and 70 s, with the same output edges within 5 ps. Two things follow for the
PLL's cost study.

- The divider alone spends 232,000 instance-iterations per simulated us, above the 200,000 that the
  plan allows the whole PLL. With about 262 instances at the divider's rate of points and iterations,
  the PLL would cost about 3.2 times the target. A flip-flop of half the instances would bring the
  PLL to about 190 instances, still 2.3 times the target, so the flip-flop alone cannot meet it. A
  dynamic flip-flop of about 12
  devices would need its stored charge to last up to 5 us in the PFD at every corner, and we keep the
  static one until the PLL schematic's cost run decides where the cost is cut.
- The schematic divider, without its wiring capacitance, stopped on "timestep too small" at node
  x1.cn after 10.3 us at this setting, where the extracted one ran through. The convergence study of
  the PLL must therefore be run on extracted blocks, or the schematic nodes given their wiring load.
