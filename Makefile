# Clock source
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
SIGNOFF_CONFIGS := $(filter-out $(LIMITS),$(CONFIGS))
DRAWN := vco_core doubler_core cap_bank cml_buffer doubler_bias clock_buffer
WIRED := vco_core doubler_core cap_bank cml_buffer
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all tables stress layout pictures main crossings test signoff ci pending clean

all: test

# sizing tables in build/tables
tables:
	$(PYTHON) scripts/tables.py

# transistor terminal lists for the stress measurement
stress:
	$(PYTHON) scripts/stress_list.py

# drawn cells, their extraction, their netlists with merged fingers and tank wiring
# resistance, and their LEF abstracts
layout:
	$(PYTHON) -m layout
	for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell -D merged= || exit 1; \
	done
	for cell in $(WIRED); do \
	  $(PYTHON) -m layout.wiring $$cell build/wiring/$$cell.json || exit 1; \
	  $(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice \
	    --wiring build/wiring/$$cell.json || exit 1; \
	done
	for cell in $(filter-out $(WIRED),$(DRAWN)); do \
	  $(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done
	mkdir -p build/lef
	for cell in $(DRAWN); do \
	  LEF_CELL=$$cell LEF_GDS=build/gds/$$cell.gds LEF_SCHEMATIC=cells/$$cell.spice \
	  LEF_OUT=build/lef/$$cell.lef magic -dnull -noconsole -rcfile $(MAGICRC) \
	    scripts/write_lef.tcl > build/lef/$$cell.log 2>&1 || { cat build/lef/$$cell.log; exit 1; }; \
	  [ -s build/lef/$$cell.lef ] || { cat build/lef/$$cell.log; echo "make: no LEF for $$cell"; exit 1; }; \
	done

# pictures of the drawn cells in doc/
pictures: layout
	for cell in $(DRAWN); do \
	  $(PYTHON) scripts/plot_layout.py build/gds/$$cell.gds doc/$$cell.png || exit 1; \
	done

# whole circuit at typical: every band and the main figures
main: layout
	$(PYTHON) scripts/main_table.py --corner tt

# model bench at typical, by hand, with its table of doubled frequency per code
.PHONY: model
model: layout
	signoff sim signoff/clock_source.toml model --corner tt --out build/model
	$(PYTHON) scripts/model_table.py build/model/spec/model/tt

# the short benches at the crossings, once, outside CI
crossings: layout
	$(PYTHON) scripts/crossings.py --jobs 4

# band_cal's self-checking bench and reset test in build/calbench
.PHONY: calbench
calbench:
	$(PYTHON) benches/calbench.py build/calbench

# band_cal through the stock OpenROAD flow, with its figures
.PHONY: flow
flow:
	$(PYTHON) benches/calflow.py build/flow

# tests on every core through pytest-xdist
test:
	$(PYTHON) -m pytest -v -n auto tests

# Every configuration runs at once, because a drawn cell's run keeps only a few
# cores busy. Each log is printed once its run has ended, in the order of the list.
signoff:
	@mkdir -p build/logs; \
	pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "make: signoff run $$config, log in build/logs/$$name.log"; \
	  signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; name=$${entry#*:}; \
	  if wait $$pid; then result=passed; else result=failed; status=1; fi; \
	  echo "make: signoff run of $$name $$result"; \
	  cat build/logs/$$name.log; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# what CI runs
# The tests run beside the sign-off, so that their few minutes on every core
# overlap its simulations. Each log is printed in full, and both must pass.
ci: tables layout
	@mkdir -p build/logs; \
	$(MAKE) --no-print-directory test > build/logs/test.log 2>&1 & test_pid=$$!; \
	$(MAKE) --no-print-directory signoff; signoff_status=$$?; \
	wait $$test_pid; test_status=$$?; \
	echo "make: tests, log in build/logs/test.log"; cat build/logs/test.log; \
	$(MAKE) --no-print-directory pending; \
	if [ $$test_status -ne 0 ]; then echo "make: the tests failed"; fi; \
	if [ $$signoff_status -ne 0 ]; then echo "make: the sign-off failed"; fi; \
	[ $$test_status -eq 0 ] && [ $$signoff_status -eq 0 ]

clean:
	rm -rf build
