# ----------------------------------------------------------------------
# Makefile  Main job, tests and records of the prescaler
# ----------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: lock test pytest signoff logic-reset clean

# Prescaler calibrated and locked at 2.45 GHz, typical corner
lock:
	signoff sim signoff/prescaler.toml lock --corner tt

# Unit tests, then every configuration
test: pytest signoff

pytest:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet "pytest>=7"
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

logic-reset:
	$(PYTHON) -m prescaler.logic_reset

clean:
	rm -rf build
