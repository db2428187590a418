# ==============================================================================
# Makefile  build, test and lane targets of the bit slice
# ==============================================================================
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# ------------------------------------------------------------------------------
# Python environment under build/
# ------------------------------------------------------------------------------
# The packages go into a virtual environment, since a distribution's own
# python3 refuses pip installs (PEP 668). Its bin/ leads PATH for every
# recipe, so the scripts that signoff starts run in it too.
BOOTSTRAP_PYTHON := $(shell command -v python3)
VENV             := build/venv
export PATH      := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON           := $(CURDIR)/$(VENV)/bin/python3
PACKAGES         := $(VENV)/packages.stamp

.PHONY: all build tables channel registers layout test pytest signoff pending lane clean

all: build

$(PACKAGES): pyproject.toml
	test -x $(PYTHON) || $(BOOTSTRAP_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check \
	    $$($(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	touch $@

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------
build: tables channel registers layout

tables: $(PACKAGES)
	$(PYTHON) tools/sweep_tables.py --out build/tables

registers: $(PACKAGES)
	$(PYTHON) tools/registers.py --check

# A layout that does not match its schematic gets no netlist: make goes on,
# and sign-off's LVS reports the mismatch (a layout fault is built this way).
# The netlist is replaced in one move, since other runs may be reading it.
layout: $(PACKAGES)
	$(PYTHON) layout/tx_driver.py build/layout/tx_driver.gds
	rm -f build/layout/magic/tx_driver.spice
	-signoff extract layout/extract.toml tx_driver --to build/layout/magic
	if [ -f build/layout/magic/tx_driver.spice ]; then \
	    $(PYTHON) layout/fold.py build/layout/magic/tx_driver.spice build/layout/tx_driver.spice.new && \
	    mv build/layout/tx_driver.spice.new build/layout/tx_driver.spice; \
	else rm -f build/layout/tx_driver.spice; fi

channel: $(PACKAGES)
	$(PYTHON) -m biaxo.channel --ladder channel/ladder.sp
	git diff --exit-code channel/ladder.sp

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: build synth pytest signoff pending

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q

# The drawn driver's configuration is small (DRC, LVS, extraction and its
# bench, about 4 minutes) and runs on two cores beside the slice's, whose
# first runs leave cores idle while they wait for shared block runs; its
# output follows the slice's.
SMALL_CONFIGS := signoff/tx_driver.toml
LARGE_CONFIGS := $(filter-out $(SMALL_CONFIGS),$(CONFIGS))

signoff: $(PACKAGES)
	@mkdir -p build; status=0; pids=""; \
	for config in $(SMALL_CONFIGS); do \
	    log=build/signoff_$$(basename $$config .toml).log; \
	    signoff run -j 2 $$config > $$log 2>&1 & pids="$$pids $$!:$$log"; \
	done; \
	for config in $(LARGE_CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	for entry in $$pids; do \
	    wait $${entry%%:*} || status=1; cat $${entry#*:}; \
	done; exit $$status

pending:
	@echo "==== signoff/pending: open items ===="
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Lane at the typical corner
# ------------------------------------------------------------------------------
# The lane simulates the drawn driver from its extracted netlist, so the
# layout is built first.
lane: layout
	signoff sim signoff/biaxo.toml lane --corner tt
	cp build/signoff/biaxo.sim.lane/spec/lane/tt/eye.png doc/img/eye_tt.png

# ------------------------------------------------------------------------------
# Lane at slow with a 58 % forwarded clock
# ------------------------------------------------------------------------------
# The logic finds its codes on the model with the same 58 % clock, and the
# transistor deck is then clocked with it.
LANE_DUTY58 := build/signoff/biaxo.sim.lane/spec/lane/slow_duty_in_58.0

.PHONY: lane-duty58
lane-duty58: layout
	signoff sim signoff/biaxo.toml lane --corner slow --at duty_in=58
	@grep -E "^(errors|bits|slicer_errors|slicer_bits|eye_height_mv|eye_width_ui|forwarded_duty_pct|pin_duty_pct|code_duty|sample_after_crossing_ps) = " \
	    $(LANE_DUTY58)/command.log
	cp $(LANE_DUTY58)/eye.png doc/img/eye_slow_duty58.png

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Logic synthesis on the standard cells
# ------------------------------------------------------------------------------
.PHONY: synth
synth: $(PACKAGES)
	$(PYTHON) tools/registers.py --check
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c rtl/synth.tcl
	@grep -E "cells$$|Chip area|sequential" build/synth/stat.txt

# ------------------------------------------------------------------------------
# Block testbenches at the crossed corners, outside make test
# ------------------------------------------------------------------------------
.PHONY: crossed
crossed: $(PACKAGES)
	$(PYTHON) tools/crossed.py

# ------------------------------------------------------------------------------
# Model at the three corners: departures table and neighbour skew sweep
# ------------------------------------------------------------------------------
# Every model run empties the bench's folder, so each corner's parameter set is
# copied out before the next corner runs.
MODEL_RUN    := build/signoff/biaxo.sim.model/spec/model
MODEL_SETS   := build/model
MODEL_PARAMS := $(foreach corner,tt slow fast,$(MODEL_SETS)/$(corner)/model_params.json)

.PHONY: model-params departures skew-sweep
model-params: layout
	for corner in tt slow fast; do \
	    rm -rf $(MODEL_SETS)/$$corner && mkdir -p $(MODEL_SETS)/$$corner && \
	    signoff sim signoff/biaxo.toml model --corner $$corner && \
	    cp $(MODEL_RUN)/$$corner/blocks/model_params.json $(MODEL_RUN)/$$corner/model_figures.json \
	       $(MODEL_SETS)/$$corner/ || exit 1; \
	done

departures: model-params
	$(PYTHON) -m biaxo.departures $(MODEL_PARAMS)

skew-sweep: model-params
	$(PYTHON) -m biaxo.skew $(MODEL_PARAMS) --plot doc/img/skew_sweep.png

# ------------------------------------------------------------------------------
# Logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------
.PHONY: flow flow-image
flow: $(PACKAGES)
	signoff sim signoff/biaxo.toml flow

flow-image: $(PACKAGES)
	$(PYTHON) flow/flow.py --work build/flow --image doc/img/logic_layout.png

# ------------------------------------------------------------------------------
# Duty loop with 25 ps more in the cksb path, at slow
# ------------------------------------------------------------------------------
# The patched copy and its run folders stay under build/. The results are
# printed whether or not the duty rows hold, and make then fails on a miss.
DELAY_COPY := build/dcc-delay

.PHONY: dcc-delay
dcc-delay: $(PACKAGES)
	rm -rf $(DELAY_COPY) && mkdir -p $(DELAY_COPY)
	git ls-files -z | xargs -0 cp --parents -t $(DELAY_COPY)
	patch -p1 -d $(DELAY_COPY) < tests/cases/rx_clk_cksb_delay.patch
	cd $(DELAY_COPY) && signoff sim signoff/biaxo.toml dcc -j 2 --corner slow --at duty_in=42,58; \
	    status=$$?; \
	    for point in 42.0 58.0; do \
	        echo "==== dcc bench at slow, input duty $$point %, two more inverters in the cksb path"; \
	        cat build/signoff/biaxo.sim.dcc/spec/dcc/slow_duty_in_$$point/command.log || status=1; \
	    done; exit $$status
