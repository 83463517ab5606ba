# buttress

buttress sizes a 200 kHz to 3.2 MHz charge-pump PLL (N = 16) on the IHP SG13G2 thick-oxide devices
(sg13_hv_nmos and sg13_hv_pmos at 3.3 V). It writes the PLL's matched parts as common-centroid
arrays with dummies and guard rings, and keeps the layouts, testbenches and sign-off configuration of
every block.

## Commands

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables, the Pelgrom fit, the pump's and the logic cells' sizing, the arrays, the charge pump's sized netlist and layout, its extraction with the parallel devices merged, the pump testbench's stored operating point, and the logic cells' netlists and layouts with their test row from source into build/ |
| `make test` | runs the pytest suite, the placement-symmetry and guard-ring checks of every array, the device data's checks against their second sources, the sizing's prediction check, the logic cells' switching thresholds against a direct DC run, then `signoff run` on every configuration in signoff/ (the charge pump's with `--release`, as `make release-pump` runs it), and last checks that the committed pump datasheet equals the one that this run gives |

`make check-arrays`, `make check-devices`, `make check-prediction` and `make check-cells` run those checks alone. `make pictures`
renders the pictures of doc/arrays.rst, doc/chargepump.rst and doc/logic_cells.rst again from the built GDS, `make plots` draws the plots of
doc/devices.rst again from the tables, and `make pump-plot` runs the pump's testbench at every corner
and draws the plot of doc/chargepump.rst. `make pump-loop` writes the phase margins of the
pump's dummy-node buffer at every corner into doc/pump_loop.rst. `make check-datasheet` compares the
committed pump datasheet with the one that the last release run gives. `make divider-cost` times four extracted
flip-flops as a ripple divider on one core, the cost study of doc/logic_cells.rst.

Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is still listed in signoff/pending, and the design is not signed off.

## Release 1: the charge pump

Release 1 is the charge pump alone: its sized netlist with the two matched arrays, its layout, the
extraction that the sign-off simulates, its testbenches and its datasheet,
doc/chargepump_datasheet.rst. The datasheet gives the ports, the operating conditions, every row of
the specification with its least, typical and greatest value over the corners, the switching figures,
the outline with the pin positions, the subcircuit line with a minimal deck, the planted faults and the
known limits.

- `make` builds the netlists (build/chargepump/chargepump.spice and build/arrays/*.spice) and the
  layout (build/chargepump/chargepump.gds).
- `make release-pump` runs `signoff run signoff/chargepump.toml --release`, which must end SIGNOFF
  PASS, and records the commit and the command beside the run.
- `make datasheet` writes doc/chargepump_datasheet.rst and its pin picture from that run. Commit
  them together after a release run on a clean tree, because `make test` fails while the committed
  datasheet differs from the run's below the lines that name the run.

The block is used as the datasheet's deck shows it: include the two array netlists and the pump's
netlist, and feed IBIAS with 2 uA. The release is cut only when signoff/pending holds no row, as the
specification requires. Until then the row plan:release:chargepump stays in signoff/pending, as do the
PLL's rows.

## The PLL's sign-off

signoff/pll.toml is the PLL's configuration. It includes the PLL's locked limits and, through its
variable coverage, the landing limits (the default) or the release limits (`-D coverage=release`),
and names its run pll-landing or pll-release. It holds the own logic cells (inv, nand2, nor2 and the
flip-flop dffr, doc/logic_cells.rst) and their test row, each clean in DRC, LVS and extraction, and
their benches logic_cells and dffr_toggle. The PLL's own rows stay in signoff/pending until the loop
is built, so its run ends SIGNOFF OPEN.

## Set-up

`make` sets up the Python environment itself. It creates .venv and installs the project into it with
its Python packages (klayout, gdstk, NumPy, Matplotlib and pytest), once, and again only after
pyproject.toml changes. `make PYTHON=/path/to/python`, or PYTHON set in the environment, uses that
interpreter instead and skips .venv. The Makefile exports PYTHON, so the builds that `signoff` runs
in its copies of the project use the same interpreter.

The machine itself must hold these, and `.ci/run` stops when one is missing:

- `signoff`, the sign-off command, which runs the kit's KLayout DRC, Magic and netgen LVS,
  extraction and the specification's benches. `make` also calls its `signoff extract` for Magic's
  extraction of the pump, whose parallel devices `buttress merge` joins into the netlist that the
  sign-off simulates
- the IHP SG13G2 kit under `$PDK_ROOT` (`PDK` is set to ihp-sg13g2 by the Makefile)
- Magic, netgen, KLayout and ngspice
- Python 3.11 or newer with its venv module

`.ci/run` installs what the machine lacks from its package manager, then runs `make` and `make test`
and prints signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| src/buttress/ | the tool: kit access, device data (gm/ID tables and Pelgrom fit), the pump's and the logic cells' sizing, the pump's prediction check, array compiler and netlister, the pump's netlist writer and layout, the logic cells' netlist writer and row-cell layout generator |
| cells/ | hand-written SPICE templates of own cells (the charge pump, inv, nand2, nor2 and dffr) and the logic cells' layout description (logic_layout.toml) |
| benches/ | ngspice testbenches named in the sign-off configurations, and the pump testbench's stored operating point (pump_currents.nodeset, written by `buttress solution`) |
| sizing/ | design targets and settings (the device sweeps, the pump's and the logic cells' targets, the locked accuracy bound) and the sizing views that `buttress size` and `buttress size-cells` write (pump_arrays.toml, chargepump.toml, predictions.toml, logic_cells.toml) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design notes (device data, the pump's sizing, the arrays and their checks, the charge pump, the logic cells), the pump's datasheet with its written part (chargepump_datasheet.toml) and its example deck, and the design review |
| tests/ | the pytest suite, with own inputs in tests/cases/, files from elsewhere in tests/fixtures/ and fault patches in tests/faults/ |

The files under signoff/*.limits.toml and sizing/accuracy.toml are locked copies of the
specification and are never edited here.
