BUILD := build

# PYTHON given on the command line or by a calling make (signoff's fault builds) is used as it is.
# Otherwise the project's own environment is made in .venv, once for each change of pyproject.toml.
ifneq ($(filter command line environment,$(origin PYTHON)),)
ENVIRONMENT :=
else
PYTHON := $(CURDIR)/.venv/bin/python
ENVIRONMENT := .venv/.installed
endif
export PYTHON

# The machine's default kit is another one, so this is set here and never taken from the shell.
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
export PYTHONPATH := $(CURDIR)/src

ARRAY_SPEC := sizing/pump_arrays.toml
DEVICE_SETTINGS := sizing/devices.toml
PUMP_SIZES := sizing/chargepump.toml
PUMP_TEMPLATE := cells/chargepump.sp.in
PUMP_TARGETS := sizing/pump_targets.toml
CELL_SIZES := sizing/logic_cells.toml
CELL_TARGETS := sizing/logic_targets.toml
CELL_LAYOUT := cells/logic_layout.toml
CELLS := inv nand2 nor2 dffr
ARRAYS := pump_up_array pump_dn_array
SOURCES := $(shell find src -name '*.py')
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RELEASED := signoff/chargepump.toml
PUMP_RUN := $(BUILD)/signoff/chargepump

.PHONY: all arrays devices size pump solution cells check-arrays check-devices check-prediction check-cells check-datasheet pictures plots \
	pump-plot pump-loop divider-cost datasheet release-pump test pytest signoff clean

all: arrays devices size pump solution cells

ifneq ($(ENVIRONMENT),)
$(ENVIRONMENT): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -e ".[test]"
	touch $@
endif

arrays: $(BUILD)/arrays/.done

$(BUILD)/arrays/.done: $(ARRAY_SPEC) $(SOURCES) | $(ENVIRONMENT)
	$(PYTHON) -m buttress arrays $(ARRAY_SPEC) --out $(BUILD)/arrays
	touch $@

# The pump's sized netlist, every size a plain number, its layout around the compiled arrays, and the
# netlist that the sign-off simulates: Magic's extraction with the parallel devices merged
pump: $(BUILD)/chargepump/chargepump.spice $(BUILD)/chargepump/chargepump.gds $(BUILD)/chargepump/chargepump_merged.spice

$(BUILD)/chargepump/chargepump_merged.spice: $(BUILD)/chargepump/chargepump.gds $(BUILD)/chargepump/chargepump.spice src/buttress/chargepump/merge.py
	signoff extract signoff/chargepump.toml chargepump -D simulated= --out $(BUILD)/chargepump/extraction --to $(BUILD)/chargepump/magic
	$(PYTHON) -m buttress merge $(BUILD)/chargepump/magic/chargepump.spice --out $@

$(BUILD)/chargepump/chargepump.gds: $(BUILD)/chargepump/chargepump.spice $(BUILD)/arrays/.done $(wildcard src/buttress/chargepump/*.py)
	$(PYTHON) -m buttress pump-layout --netlist $< --arrays $(BUILD)/arrays --out $@

$(BUILD)/chargepump/chargepump.spice: $(PUMP_TEMPLATE) $(PUMP_SIZES) $(wildcard src/buttress/chargepump/*.py) src/buttress/kit.py | $(ENVIRONMENT)
	$(PYTHON) -m buttress pump --template $(PUMP_TEMPLATE) --sizes $(PUMP_SIZES) --out $@

# The logic cells' sized netlists, every size a plain number, their row-cell layouts and the test row
# that abuts every pair of them
cells: $(BUILD)/cells/.netlists $(BUILD)/cells/.layouts

$(BUILD)/cells/.layouts: $(BUILD)/cells/.netlists $(CELL_LAYOUT) $(wildcard src/buttress/cells/*.py) src/buttress/arrays/layout.py src/buttress/kit.py
	$(PYTHON) -m buttress cell-layout --description $(CELL_LAYOUT) --netlists $(BUILD)/cells --out $(BUILD)/cells
	touch $@

$(BUILD)/cells/.netlists: $(CELL_SIZES) $(CELLS:%=cells/%.sp.in) $(wildcard src/buttress/cells/*.py) src/buttress/chargepump/netlist.py | $(ENVIRONMENT)
	$(PYTHON) -m buttress cells --sizes $(CELL_SIZES) --out $(BUILD)/cells
	touch $@

# The pump bench's stored operating point at every corner and supply. The bench reads the committed copy
# in benches/, which signoff holds equal to this one.
solution: $(BUILD)/chargepump/pump_currents.nodeset

$(BUILD)/chargepump/pump_currents.nodeset: benches/pump_currents.sp signoff/chargepump.limits.toml $(BUILD)/chargepump/chargepump.spice $(BUILD)/arrays/.done $(wildcard src/buttress/chargepump/*.py) src/buttress/devices/spice.py
	$(PYTHON) -m buttress solution --out $@

# gm/ID tables and the Pelgrom fit, rebuilt only when their settings or code change
devices: $(BUILD)/devices/.done

$(BUILD)/devices/.done: $(DEVICE_SETTINGS) $(wildcard src/buttress/devices/*.py) src/buttress/kit.py | $(ENVIRONMENT)
	$(PYTHON) -m buttress devices build $(DEVICE_SETTINGS) --out $(BUILD)/devices
	touch $@

# The pump's and the logic cells' sizing from the device data. The arrays and the pump are built from the committed copies
# in sizing/, which signoff holds equal to these.
size: $(BUILD)/sizing/.done

$(BUILD)/sizing/.done: $(BUILD)/devices/.done $(PUMP_TARGETS) $(CELL_TARGETS) $(wildcard src/buttress/sizing/*.py) $(wildcard src/buttress/arrays/*.py)
	$(PYTHON) -m buttress size --targets $(PUMP_TARGETS) --devices $(BUILD)/devices --out $(BUILD)/sizing
	$(PYTHON) -m buttress size-cells --targets $(CELL_TARGETS) --devices $(BUILD)/devices --out $(BUILD)/sizing/logic_cells.toml
	touch $@

# The sizing's predictions against a 40-sample Monte Carlo of the sized pump
check-prediction: size arrays pump
	$(PYTHON) -m buttress check-prediction --predictions $(BUILD)/sizing/predictions.toml --out $(BUILD)/sizing/monte_carlo

# The cells' switching thresholds from the tables against a direct DC run of the sized netlists
check-cells: devices cells
	$(PYTHON) -m buttress check-cells --targets $(CELL_TARGETS) --devices $(BUILD)/devices --sizes $(CELL_SIZES) \
	  --netlists $(BUILD)/cells --out $(BUILD)/cells/thresholds

# Table lookup, Pelgrom fit and mirror Monte Carlo against their second sources
check-devices: devices
	$(PYTHON) -m buttress devices check $(DEVICE_SETTINGS) --out $(BUILD)/devices

# Placement symmetry and guard ring of every array, read from its GDS
check-arrays: arrays
	$(PYTHON) -m buttress check $(ARRAY_SPEC) --gds-dir $(BUILD)/arrays

# Committed pictures for doc/arrays.rst, doc/chargepump.rst and doc/logic_cells.rst, rendered again after a layout change
pictures: arrays pump cells
	for array in $(ARRAYS); do $(PYTHON) -m buttress picture $(BUILD)/arrays/$$array.gds doc/images/$$array.png || exit 1; done
	$(PYTHON) -m buttress picture $(BUILD)/chargepump/chargepump.gds doc/images/chargepump.png --width 1000
	$(PYTHON) -m buttress picture $(BUILD)/cells/logic_test_row.gds doc/images/logic_test_row.png --width 1400 --slices 8

# Committed plots for doc/devices.rst, drawn again after the tables change
plots: devices
	$(PYTHON) -m buttress devices plot $(DEVICE_SETTINGS) --out $(BUILD)/devices --images doc/images

# Committed plot for doc/chargepump.rst, the bench at every corner without mismatch
pump-plot: arrays pump
	$(PYTHON) -m buttress pump-plot --out $(BUILD)/chargepump/plot --image doc/images/pump_currents.png

# The cost study of doc/logic_cells.rst: four extracted flip-flops as a ripple divider, on one core
divider-cost: cells
	signoff extract signoff/pll.toml dffr
	rm -rf $(BUILD)/divider_cost && mkdir -p $(BUILD)/divider_cost
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(BUILD)/divider_cost/
	echo "set num_threads=1" >> $(BUILD)/divider_cost/.spiceinit
	cd $(BUILD)/divider_cost && ngspice -b $(CURDIR)/doc/divider_cost.sp > divider_cost.out 2>&1 \
	  || { echo "divider-cost: ngspice failed, see $(BUILD)/divider_cost/divider_cost.out"; exit 1; }
	grep -q "^fb_period_us =" $(BUILD)/divider_cost/divider_cost.out \
	  || { echo "divider-cost: the run printed no output period"; exit 1; }
	grep -E "^(fb_period_us|Accepted timepoints|Rejected timepoints|Transient iterations|Transient analysis time) =" \
	  $(BUILD)/divider_cost/divider_cost.out

# Committed table doc/pump_loop.rst, the dummy-node buffer's loop gain at every corner and five VCTRL
pump-loop: arrays pump
	$(PYTHON) -m buttress pump-loop --out $(BUILD)/chargepump/loop --table doc/pump_loop.rst

# RELEASE 1
# The pump's release run. Its record of the commit and the command is written only after SIGNOFF PASS,
# into the run's own folder, which signoff empties at its next run, so a record always belongs to the run
# beside it.
release-pump: all
	@commit=$$(git rev-parse HEAD 2>/dev/null || echo unknown); \
	changed=$$(git status --porcelain 2>/dev/null | wc -l); \
	mkdir -p $(BUILD)/release; \
	signoff run signoff/chargepump.toml --release | tee $(BUILD)/release/chargepump.txt; \
	tail -n 1 $(BUILD)/release/chargepump.txt | grep -q '^SIGNOFF PASS' \
	  || { echo "release-pump: the run did not end SIGNOFF PASS"; exit 1; }; \
	printf 'command = "%s"\ncommit = "%s"\nchanged_files = %s\n' \
	  "signoff run signoff/chargepump.toml --release" "$$commit" "$$changed" > $(PUMP_RUN)/release.toml

# The pump's datasheet from the release run, and the check that the committed one equals it below the
# lines that name the run
datasheet: pump
	$(PYTHON) -m buttress datasheet doc/chargepump_datasheet.toml --run $(PUMP_RUN) --out doc/chargepump_datasheet.rst \
	  --picture doc/images/chargepump_ports.png

check-datasheet: pump
	$(PYTHON) -m buttress datasheet doc/chargepump_datasheet.toml --run $(PUMP_RUN) \
	  --out $(BUILD)/datasheet/chargepump_datasheet.rst --picture $(BUILD)/datasheet/chargepump_ports.png \
	  --against doc/chargepump_datasheet.rst

test: pytest check-arrays check-devices check-prediction check-cells signoff check-datasheet

# Some tests read the built gm/ID tables and the pump's extraction
pytest: devices pump cells
	$(PYTHON) -m pytest -q

signoff: all
	@test -n "$(CONFIGS)" || { echo "no sign-off configuration in signoff/"; exit 1; }
	@status=0; for config in $(filter-out $(RELEASED),$(CONFIGS)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory release-pump || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
