# ----------------------------------------------------------------------
# Makefile  Main job, tests and records of the prescaler
# ----------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: lock test pytest layout extract signoff logic-reset lock-range cosim clean

# Prescaler calibrated and locked at 2.45 GHz, typical corner
lock: extract
	signoff sim signoff/prescaler.toml lock --corner tt

# Unit tests, then every configuration
test: pytest signoff

pytest:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet "pytest>=7"
	$(PYTHON) -m pytest -q tests

# Drawn ring core, written afresh every time so that a patched script is seen
layout:
	$(PYTHON) layout/ring_core.py build/gds/ring_core.gds

# Magic's netlist of the drawn core, with its parallel fingers and units
# merged so that every transistor run evaluates them once
extract: layout
	signoff extract signoff/ring_core.toml ring_core -D merged=
	$(PYTHON) layout/merge_parallel.py build/extracted/ring_core.spice build/extracted/ring_core.merged.spice

signoff: extract
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# Lock range at one code over the five corners at 400 and 200 mV
lock-range: extract
	$(PYTHON) -m prescaler.lock_range_table build/lock_range

# Whole prescaler from power-up with its logic in Icarus under d_cosim,
# one to two hours of one core
cosim: extract
	signoff sim signoff/prescaler.toml cosim --corner tt --out build/cosim

logic-reset:
	$(PYTHON) -m prescaler.logic_reset

clean:
	rm -rf build
