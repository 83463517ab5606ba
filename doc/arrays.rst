Pump arrays
===========

The charge pump takes its matched currents from two common-centroid arrays, pump_up_array (PMOS, on
VDD) and pump_dn_array (NMOS, on VSS). Both are written by the array compiler in
src/buttress/arrays/ from the unit sizes and groups in sizing/pump_arrays.toml. Every site of an array
holds the same unit, a source device in series with a cascode, drawn from the kit's pmosHV or nmosHV
PCell (sg13_hv_pmos or sg13_hv_nmos). A group is a set of units whose cascode drains are joined, and
its port carries the sum of their currents.

The units are sized by ``buttress size``, which writes sizing/pump_arrays.toml from
sizing/pump_targets.toml and the device data. In pump_up_array the source device is 6.5 um wide and
9.75 um long, the cascode 6.5 um wide and 1 um long, and each group has six units. In pump_dn_array the
source device is 8.3 um wide and 9.5 um long, the cascode 8.3 um wide and 1 um long, and each group
has twelve units. The compiler writes a GDS and a SPICE subcircuit for each array. The netlist is
written from the placement and never from the GDS, so LVS compares two independent views of the same
pattern.

The figures below come from ``python -m buttress arrays sizing/pump_arrays.toml --out build/arrays``.
Sites count the dummy ring, and the size is the bounding box of the top cell, port straps included.

.. list-table::
   :header-rows: 1

   * - Array
     - Device
     - Groups
     - Sites (rows x columns)
     - Size
     - Area
   * - pump_up_array
     - PMOS
     - ref, up
     - 5 x 6
     - 91.48 x 56.24 um
     - 5145 um2
   * - pump_dn_array
     - NMOS
     - ref, leg, dn
     - 8 x 8
     - 117.70 x 103.04 um
     - 12128 um2

Common-centroid tiling
----------------------

The tiling assigns a group to every site of the inner grid. We try the grid shapes that hold exactly
the number of units, smallest perimeter first and wide before tall, and keep the first shape that gives
a common-centroid pattern. Within a shape, the pattern must put the centroid of every group exactly on
the centre of the grid, and among those patterns we take the one of least cost:

* the second moments (row, column and cross) of each group about the centre, compared with those of
  the whole grid and weighted by the group's unit count
* a heavy penalty for every row or column that is owned by one group, which is avoided wherever the
  shape allows it
* a light penalty for every pair of same-group neighbours, which mostly decides between patterns of
  equal moments

For small arrays the search is exhaustive. Every distinct assignment of group names to sites is
listed, those off the centre are dropped, and the first of least cost is kept, so the result is
repeatable. Above 50,000 assignments we switch to a point-symmetric local search. Each site is paired
with its mirror through the centre and both get the same group, which puts every centroid on the
centre by construction. A group with an odd unit count takes the centre site, which needs an odd grid
and exactly one odd group. The search starts from an interleaved order and swaps pairs while the cost
falls, so it finds a good pattern rather than the best one. The multinomial counts of the groups decide
the search. pump_up_array has 924 assignments (12!/(6! 6!)) and is searched exhaustively. pump_dn_array
has 3,384,731,762,521,200 (36!/(12!)^3), far above the limit, and is placed by the point-symmetric
local search.

The patterns below are printed from ``spec.read('sizing/pump_arrays.toml')`` and each array's
``placement()``, dummy ring included. Row 0 is the bottom row, and the tables show the top row first.

.. list-table:: pump_up_array
   :header-rows: 1
   :stub-columns: 1

   * - Row
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
   * - 4
     - dummy
     - dummy
     - dummy
     - dummy
     - dummy
     - dummy
   * - 3
     - dummy
     - ref
     - up
     - up
     - ref
     - dummy
   * - 2
     - dummy
     - up
     - ref
     - ref
     - up
     - dummy
   * - 1
     - dummy
     - ref
     - up
     - up
     - ref
     - dummy
   * - 0
     - dummy
     - dummy
     - dummy
     - dummy
     - dummy
     - dummy

.. list-table:: pump_dn_array
   :header-rows: 1
   :stub-columns: 1

   * - Row
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - 7
     - dummy
     - dummy
     - dummy
     - dummy
     - dummy
     - dummy
     - dummy
     - dummy
   * - 6
     - dummy
     - leg
     - ref
     - ref
     - dn
     - dn
     - leg
     - dummy
   * - 5
     - dummy
     - dn
     - dn
     - leg
     - leg
     - ref
     - ref
     - dummy
   * - 4
     - dummy
     - ref
     - leg
     - dn
     - ref
     - leg
     - dn
     - dummy
   * - 3
     - dummy
     - dn
     - leg
     - ref
     - dn
     - leg
     - ref
     - dummy
   * - 2
     - dummy
     - ref
     - ref
     - leg
     - leg
     - dn
     - dn
     - dummy
   * - 1
     - dummy
     - leg
     - dn
     - dn
     - ref
     - ref
     - leg
     - dummy
   * - 0
     - dummy
     - dummy
     - dummy
     - dummy
     - dummy
     - dummy
     - dummy
     - dummy

In pump_dn_array all three groups match the moments of the grid exactly, and no row or column belongs
to one group. For the 3 x 4 core of pump_up_array the only centred patterns that match the moments of
the grid give a whole column to each group. The chosen one shares every row and column and gives up the
column moments instead, with ref mostly in the outer columns and up in the inner ones.

Dummy ring
----------

One ring of dummy units surrounds the core, so every active unit sees the same neighbours on all four
sides. A dummy is the same unit cell as an active site. Its source, middle node and drain go to the
supply track of its row, and its two gates stay on the row's VG and VC lines, the same lines as its
active neighbours. Every dummy is therefore a real device to extraction, and LVS merges the parallel
dummies into one source device and one cascode device on the supply. A missing dummy changes the
merged dummy width and shows up as a mismatch. The netlists hold 18 dummy units in pump_up_array and
28 in pump_dn_array.

Tap ladder and guard ring
-------------------------

The kit's latch-up rules LU.a and LU.b allow at most 20 um from any part of a device's Activ to its
N-well or substrate tie. The compiler therefore draws a
ladder of tap strips rather than a plain ring:

* a horizontal strip below the first row, above the last row and between every pair of rows
* a vertical side strip at each end, made of upright segments between the horizontal strips
* a Metal1 bar over each side strip along the full height, which joins all strips

The outer strips (bottom, top and the two sides) form the guard ring. The strips lie 1.0 um below and
at least 2.3 um above the Activ of each row (TAP_TO_ROW and ROW_TO_TAP in layout.py). In pump_up_array
the strips are ntap on VDD inside the N-well that covers the whole array. In pump_dn_array they are
ptap on VSS in the substrate. The supply track of every row is tied to the left side bar with a Via1.

Routing and ports
-----------------

Each row carries Metal2 lines for VG and VC above its units, and Metal2 tracks across the units for
the supply and for every group that has a unit in that row. Unit drains drop onto the track of their
group with a Via1. The lines and tracks run left past the ring to Metal3 straps, one for each net.
Every port is such a strap with a Metal3 pin shape and a Metal3 text label, and the subcircuit lists
the ports in the order of the table.

.. list-table::
   :header-rows: 1

   * - Port
     - pump_up_array
     - pump_dn_array
     - Connects
   * - Supply
     - VDD
     - VSS
     - Unit sources, bulk, dummies and the tap ladder
   * - VG
     - VG
     - VG
     - Gates of the source devices, dummies included
   * - VC
     - VC
     - VC
     - Gates of the cascodes, dummies included
   * - Group outputs
     - REF, UP
     - REF, LEG, DN
     - Cascode drains of the group's units

Pictures
--------

The two pictures are rendered from the GDS files by KLayout with the kit's layer colours, through
src/buttress/arrays/picture.py. They are generated files, so they are rendered again rather than
edited. The units, the tap ladder between the rows and the Metal3 port straps on the left are visible
in both.

.. figure:: images/pump_up_array.png
   :width: 100%

   pump_up_array: five rows of six units in the N-well, with the ntap ladder and the VDD, VG, VC,
   REF and UP straps.

.. figure:: images/pump_dn_array.png
   :width: 100%

   pump_dn_array: eight rows of eight units, with the ptap ladder and the VSS, VG, VC, REF, LEG and DN
   straps.

Checks on the drawn arrays
--------------------------

Two checks read each array's GDS after it is built. ``buttress check sizing/pump_arrays.toml`` runs
both on every array, and ``make check-arrays`` and ``make test`` call it. Neither check reads the
compiler's netlist or its placement to find the units or their groups. Two references come from the
compiler's tiling: the declared pattern (the placement that the compiler drew) and the least-cost
placement of the counts found, which the moment rule compares with. The array's supply comes from the
spec.

Extraction
~~~~~~~~~~

The array's top cell (the one named after the array) is flattened, and klayout.db extracts its devices
and nets with the kit's layers:

* a MOS unit is found by its gate (Activ under GatPoly), P or N by pSD and NWell
* a MIM unit is found on the MIM layer, with its top plate joined through Vmim to TopMetal1
* nets are joined from diffusion through Cont and every metal and via up to TopMetal2, and take
  their names from the text labels on each metal
* taps are Activ without GatPoly, ntap inside NWell and ptap with pSD outside it, merged apart so
  that an ntap strip abutting a ptap strip stays two polygons, each with its own net

A unit's group is the port that its channel reaches, following unlabelled nets through the other
devices of its stack. A MOS source therefore reaches its group through its cascode. The array's supply
(VDD or VSS, as sizing/pump_arrays.toml declares it) is left out, and a unit that reaches no other port
is a dummy. The supply is taken from the spec and not from the taps, so a ring tied to another net
cannot turn the supply into a group port. A unit that reaches two ports fails the check. A MIM unit's
group is its top plate's port.

Placement symmetry
~~~~~~~~~~~~~~~~~~

The units are sorted by kind, which is the net of their gate (VG for the sources, VC for the cascodes)
or MIM. The units of one kind must fill a grid of rows and columns, where units within 0.5 um of each
other in x or in y share a column or a row. Each kind is then held to these rules.

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - Rule
     - Fails where
   * - units
     - no MOS gate and no MIM plate is found
   * - grid
     - a site is empty or holds two units
   * - alike
     - the active units differ in W and L (or in plate size); dummies are left to the merged dummy
       width in LVS
   * - pitch
     - a unit, dummies included, lies 5 nm (one layout grid step) or more off its place on the regular
       grid of rows and columns, in x or in y
   * - centroid
     - a group's centroid, taken on the drawn positions, lies more than 5 nm (the layout grid) from
       the centre of the sites
   * - moments
     - a group's second moments (rr, cc, rc, in site pitches) differ from the declared pattern's, or
       the groups' moment error (the tiling's cost term) exceeds that of the tiling's least-cost
       placement of the same counts in the same shape
   * - owned lines
     - a group holds a whole active row or column while the other groups together hold at least one
       unit for every line in that direction
   * - declared pattern
     - the grid found differs in shape, or at any site, from the declared pattern

The moment rule against the least-cost placement catches a bad tiling that is also declared, such as
AABB/BBAA in a 2 x 4 array. Its centroids sit on the centre, but its diagonal moments are 0.5 and
-0.5, where the least-cost tiling has 0 for both.

The moments are taken on site indices, so a unit moved by a few nm changes no moment, and its group's
centroid moves by that amount over the group's unit count (under 0.5 nm for a 5 nm step in a group of
twelve). The pitch rule catches such a unit. The compiler places site (r, c) at a constant pitch in x
and in y, and the check infers that grid from the GDS. The pitch in each direction is the most common
step per site between two units of one row (or one column), and the origin is the most common start.
A single misplaced unit therefore moves neither, and on a tie the smaller value is taken. Every unit
is then measured from its own point of that grid. A failure names the site (row, column, row 0 at the
bottom, dummy ring included) and the offset in nm.

Guard ring
~~~~~~~~~~

The tap type that the ring must be made of is taken from the units found:

.. list-table::
   :header-rows: 1

   * - Units
     - Ring
   * - NMOS gates
     - ptap in the substrate
   * - PMOS gates
     - ntap in an N-well
   * - MIM plates
     - ptap in the substrate

An array whose units mix these types fails. The ring passes where one polygon of the needed tap type
holds every unit (gate or MIM plate) inside its holes and is tied to the array's supply, which
``buttress check`` passes in from the spec. A closed ring of the other type fails with both types
named, and a ring on another net fails with both nets named. A gap in the outer ring opens the holes
of the rows beside it to the outside, so their units lie in no hole. The inner strips of the ladder
are not part of the ring, and a gap in one of them only merges two holes. A missing or garbled supply
fails the check.

Results
~~~~~~~

These figures are printed by ``make check-arrays`` on the arrays built from sizing/pump_arrays.toml.
Both checks pass on both arrays.

.. list-table::
   :header-rows: 1

   * - Array
     - Units found
     - Sites
     - Pitch
     - Centroid offsets
     - Moment error (least-cost)
     - Guard ring
   * - pump_up_array
     - 30 on VG, 30 on VC
     - 5 x 6, as declared
     - 13,510 x 10,800 nm, no unit off its place
     - 0.00 nm for ref and up
     - 4 (4)
     - one ntap ring on VDD, 5 holes, 60 of 60 units inside
   * - pump_dn_array
     - 64 on VG, 64 on VC
     - 8 x 8, as declared
     - 13,260 x 12,600 nm, no unit off its place
     - 0.00 nm for ref, leg and dn
     - 0 (0)
     - one ptap ring on VSS, 8 holes, 128 of 128 units inside

The moment error of pump_up_array is not zero because ref holds four of its six units in the outer
columns of the core (cc 1.5833) and up four in the inner ones (cc 0.9167). The check holds it to the
tiling's own least-cost placement, so it cannot tell whether another shape would do better.

Planted faults
~~~~~~~~~~~~~~

Three faults of the specification are patches in tests/faults/, planted by ``signoff run`` in a copy of
the project, which rebuilds the arrays with ``make -B arrays``. The catches come from ``signoff run
signoff/chargepump.toml``, and the figures in parentheses from the logs of that run in
build/signoff/chargepump/faults/.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - dropped_dummy
     - the netlister leaves out one source dummy of pump_up_array
     - lvs of pump_up_array (the merged dummy is W = 110.5 um in the schematic and 117 um in the
       layout)
   * - permuted_tiling
     - the tiling rotates the bottom row of every core by one site
     - the symmetry check (the centroids of ref and up move 4,503 nm); netlist and layout both follow
       the rotated pattern
   * - guard_ring_removed
     - pump_up_array is drawn without the outer strips of its ladder
     - the guard-ring check (none of the 60 units lies in a ring); the inner strips still tie the
       N-well

Limits of the checks
~~~~~~~~~~~~~~~~~~~~

* A unit less than one layout grid step (up to 4 nm on the 1 nm database grid) off its place passes
  the pitch rule.
* Where the grid is too small for a majority, as in a 2 x 2 array with one unit off, the inferred
  pitch can follow the misplaced unit. The check still fails, but it may name a correctly placed unit.
* Every unit of a kind, dummies included, must sit on one grid. Narrow-strip MIM dummies, which the
  loop filter's array may use, would leave that grid and fail the check as it stands.
* The least-cost placement is the tiling's own, so a fault in the tiling's cost would be shared by the
  compiler and the check.
* The owned-line rule is a counting rule. It passes the compiler's patterns for every group set in
  tests/test_symmetry.py, but it is not proven that a common-centroid pattern which shares every such
  line exists for every count and shape.
