# Clock source
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
SIGNOFF_CONFIGS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all tables stress main test signoff ci pending clean

all: test

# sizing tables in build/tables
tables:
	$(PYTHON) scripts/tables.py

# transistor terminal lists for the stress measurement
stress:
	$(PYTHON) scripts/stress_list.py

# whole circuit at typical: every band and the main figures
main:
	signoff sim signoff/clock_source.toml bands --corner tt
	signoff sim signoff/clock_source.toml tuning --corner tt
	signoff sim signoff/clock_source.toml current --corner tt

test:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# what CI runs
ci: tables test signoff pending

clean:
	rm -rf build
