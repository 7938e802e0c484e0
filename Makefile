# duffel-trip build and verification

SHELL := /bin/bash
CONFIG := signoff/duffel_trip.toml
CELLS := dt_bias dt_core
VENV := .venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/python

XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc

.PHONY: all netlist sim test check venv clean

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

# python environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

clean:
	rm -rf build
