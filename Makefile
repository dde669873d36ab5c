# ----------------------------------------------------------------------------
# Makefile  pigota build, tests and sign-off
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff pending clean

all:

# unit tests of the project's own scripts
test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: all
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "---- signoff/pending ----"; cat signoff/pending

check: test signoff

clean:
	rm -rf build

# mode controller: logic bench, then stock flow
.PHONY: ctrl ctrl-flow

ctrl:
	$(PYTHON) tests/ctrl/run_sim.py

ctrl-flow:
	sh flow/ctrl/run_flow.sh
