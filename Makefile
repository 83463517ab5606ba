PYTHON ?= python3
BUILD := build

# The machine's default kit is another one, so this is set here and never taken from the shell.
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
export PYTHONPATH := $(CURDIR)/src

ARRAY_SPEC := sizing/pump_arrays.toml
ARRAYS := pump_up_array pump_dn_array
SOURCES := $(shell find src -name '*.py')
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all arrays check-arrays pictures test pytest signoff clean

all: arrays

arrays: $(BUILD)/arrays/.done

$(BUILD)/arrays/.done: $(ARRAY_SPEC) $(SOURCES)
	$(PYTHON) -m buttress arrays $(ARRAY_SPEC) --out $(BUILD)/arrays
	touch $@

# Placement symmetry and guard ring of every array, read from its GDS
check-arrays: arrays
	$(PYTHON) -m buttress check $(ARRAY_SPEC) --gds-dir $(BUILD)/arrays

# Committed pictures for doc/arrays.rst, rendered again after a layout change
pictures: arrays
	for array in $(ARRAYS); do $(PYTHON) -m buttress picture $(BUILD)/arrays/$$array.gds doc/images/$$array.png || exit 1; done

test: pytest check-arrays signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: all
	@test -n "$(CONFIGS)" || { echo "no sign-off configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
