# duffel-trip build and verification

SHELL := /bin/bash
CONFIG := signoff/duffel_trip.toml
CELLS := dt_bias dt_core
VENV := .venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/python

XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_BENCHES := func hyst delay iq

.PHONY: all netlist schematics sim test check venv clean

all: netlist

# netlists
netlist: $(CELLS:%=build/xschem/%.spice) $(CELLS:%=build/xschem/lvs/%.spice)

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc | $(XSCHEM_HOME)/.xschem
	mkdir -p $(@D)
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	grep -q '^\.subckt $*' $@

# reference for LVS: wire loads left out
build/xschem/lvs/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc | $(XSCHEM_HOME)/.xschem
	mkdir -p $(@D)
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' -o $(@D) -N $(@F) $<
	grep -q '^\.subckt $*' $@

# schematics as their generators type them, for the rebuilt check
schematics:
	mkdir -p build/xschem/generated
	for cell in $(CELLS); do \
	  python3 xschem/$${cell}_gen.py > build/xschem/generated/$$cell.sch || exit 1; \
	done

# main benches at typical
sim: netlist venv
	mkdir -p build/sim
	@for bench in $(SIM_BENCHES); do \
	  echo "signoff sim $$bench --corner tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt > build/sim/$$bench.log 2>&1 \
	    || { tail -n 30 build/sim/$$bench.log; exit 1; }; \
	done
	@echo
	@for bench in $(SIM_BENCHES); do \
	  grep -h -E "^($$bench tt|row )" build/sim/$$bench.log; \
	done

test: venv
	$(PYTHON) -m pytest -q tests

# what CI runs
check: netlist schematics test
	signoff lock
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config -v || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# python environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

clean:
	rm -rf build
