# ==============================================================================
# Makefile  build, test and lane targets of the bit slice
# ==============================================================================
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build tables channel test pytest signoff pending lane clean

all: build

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------
build: tables channel

tables:
	$(PYTHON) tools/sweep_tables.py --out build/tables

channel:
	$(PYTHON) -m biaxo.channel --ladder channel/ladder.sp
	git diff --exit-code channel/ladder.sp

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "==== signoff/pending: open items ===="
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Lane at the typical corner
# ------------------------------------------------------------------------------
lane:
	signoff sim signoff/biaxo.toml lane --corner tt
	cp build/signoff/biaxo.sim.lane/spec/lane/tt/eye.png doc/img/eye_tt.png

clean:
	rm -rf build
