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

.. list-table:: Sizes written by buttress size-cells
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

.. list-table:: Switching thresholds at tt, 3.3 V and 27 C (make check-cells)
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

.. list-table:: Cell sizes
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

signoff's area figures are larger (17.8 um2 for inv) because the N-well reaches 0.77 um past the top
edge and ThickGateOx 0.42 um past both sides, so that a flipped row above merges with them.

The test row logic_test_row places the eight variants (each cell as drawn and mirrored about the
vertical axis) in a walk of 65 cells in which every ordered pair of variants abuts once, 64 junctions
in all. Each instance's pins are ports of the row under their own names (A_7, for instance), so
netgen matches them without ambiguity. The picture below shows it cut into eight slices from left to
right (``make pictures``, generated from the GDS).

.. image:: images/logic_test_row.png
   :width: 100%

Sign-off
--------

signoff/pll.toml lists the four cells and the test row. Each is clean in DRC, LVS and extraction,
and the own benches run on the extracted cells at every corner of the run.

Simulation cost
---------------

Every PSP instance is evaluated at each Newton iteration of a PLL transient, so the cells count
directly in the loop's cost. The flip-flop has 24 instances, twice the 12 that the plan's estimate
took for a DFFR. Six flip-flops (two in the PFD and four in the divider) then hold 144 instances,
where the plan counted 72, and the PLL's estimate grows from about 190 to about 262 instances with
the pump merged. That is 1.7 times the 150 instances at which the plan's cost target holds at 330
points per us. A dynamic flip-flop of about 12 devices would meet the count, but its stored charge
must last up to 5 us in the PFD, at every corner, and we keep the static one until the PLL
schematic's cost run shows whether the target is missed.
