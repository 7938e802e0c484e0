# duffel-trip build and verification

SHELL := /bin/bash
CONFIG := signoff/duffel_trip.toml
CELLS := dt_bias dt_core dt_osc
LAYOUT_CELLS := dt_bias dt_core
VENV := .venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/python

XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_BENCHES := func hyst delay iq

.PHONY: all netlist schematics layout layout-plot model verilog sim crossings crossings-comparator crossings-cf nodecap characterise plots records test check venv clean

all: netlist

# netlists
netlist: $(CELLS:%=build/xschem/%.spice) $(CELLS:%=build/xschem/lvs/%.spice) build/lvs/duffel_trip.spice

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

# reference for the drawn macro's LVS: the top and both leaves
build/lvs/duffel_trip.spice: spice/duffel_trip.spice $(LAYOUT_CELLS:%=build/xschem/lvs/%.spice)
	mkdir -p $(@D)
	cat $^ > $@

# schematics as their generators type them, for the rebuilt check
schematics:
	mkdir -p build/xschem/generated
	for cell in $(CELLS); do \
	  python3 xschem/$${cell}_gen.py > build/xschem/generated/$$cell.sch || exit 1; \
	done

# layout: the two leaf cells, then the macro that places them
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: $(LAYOUT_CELLS:%=build/layout/%.gds) build/layout/duffel_trip.gds

# the macro's script reads both leaves and writes the LEF beside its GDS
build/layout/duffel_trip.gds: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Magic returns 0 even when the script stops on an error, so the GDS is removed
# first and the log is searched.
build/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@if [ ! -s $@ ] || grep -q '^Error' build/layout/$*.log; then \
	  grep -v '^Diagnostic' build/layout/$*.log | tail -n 20; rm -f $@; exit 1; \
	fi
	@grep '^$* size' build/layout/$*.log

layout-plot: $(LAYOUT_CELLS:%=doc/plots/%_layout.png) doc/plots/duffel_trip_layout.png

doc/plots/%_layout.png: build/layout/%.gds layout/plot_layout.py
	mkdir -p $(@D)
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# Verilog-A model
OSDI := build/model/duffel_trip_va.osdi

model: $(OSDI)

$(OSDI): model/duffel_trip_va.va
	mkdir -p $(@D)
	rm -f $@
	openvaf $< -o $@

# Verilog stub for a digital top, built with and without the supply pins
VERILOG_BUILDS := plain power
VERILOG_FLAGS_plain :=
VERILOG_FLAGS_power := -DUSE_POWER_PINS

verilog: $(VERILOG_BUILDS:%=build/verilog/duffel_trip_tb_%.log)

build/verilog/duffel_trip_tb_%.log: verilog/duffel_trip.v verilog/duffel_trip_tb.v
	mkdir -p $(@D)
	iverilog -g2012 -Wall $(VERILOG_FLAGS_$*) -o build/verilog/duffel_trip_tb_$*.vvp verilog/duffel_trip_tb.v verilog/duffel_trip.v
	vvp -n build/verilog/duffel_trip_tb_$*.vvp > $@.part 2>&1 || { cat $@.part; exit 1; }
	grep -q '^PASS ' $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
	@tail -n 2 $@ | head -n 1

# main benches at typical
sim: netlist layout venv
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

# shortest block benches at the crossing corners, outside CI: the comparator
# into doc/crossings.rst, the oscillator into doc/crossings_cf.rst, each also
# alone as crossings-comparator and crossings-cf
CROSSING_CORNERS := ss_cold_high_supply ff_hot_low_supply ss_cold_low_rc ff_hot_high_rc
CROSSINGS := crossings/duffel_trip_crossings.toml
CROSSING_BENCHES := loop biasstart hyst delay cellstart
CF_CROSSINGS := crossings/duffel_trip_cf_crossings.toml
CF_CROSSING_BENCHES := cscap linearity

# $(1) configuration, $(2) benches, $(3) run folder, $(4) document
define crossings_run
	rm -rf $(3)
	mkdir -p $(3)
	@for corner in $(CROSSING_CORNERS); do \
	  echo "signoff sim $(1) $(2) --samples 0 -j 2 --corner $$corner"; \
	  signoff sim $(1) $(2) --samples 0 -j 2 --corner $$corner --out $(3)/$$corner \
	    > $(3)/$$corner.log 2>&1; \
	  echo $$? > $(3)/$$corner.rc; \
	  grep '^row ' $(3)/$$corner.log || tail -n 20 $(3)/$$corner.log; \
	done
	$(PYTHON) -m duffel_trip.crossings --config $(1) --runs $(3) --benches "$(2)" \
	  --command "signoff sim $(1) $(2) --samples 0 -j 2 --corner CORNER --out $(3)/CORNER" \
	  $(CROSSING_CORNERS) > $(4)
endef

crossings: crossings-comparator crossings-cf

crossings-comparator: netlist layout venv
	$(call crossings_run,$(CROSSINGS),$(CROSSING_BENCHES),build/crossings,doc/crossings.rst)

crossings-cf: netlist layout venv
	$(call crossings_run,$(CF_CROSSINGS),$(CF_CROSSING_BENCHES),build/crossings_cf,doc/crossings_cf.rst)

# node capacitance of A and B on the drawn core, outside CI, and the pair's
# V_DS at the flip in codes 0, 2 and 3. A run with --at hys judges every
# code's row at each code of the run, so rows miss by design and the exit
# status is not used; nodecap fails on any run whose threshold it can't read.
NODECAP_SIM := signoff sim $(CONFIG) hyst --corner tt,ss_cold,ff_hot --at hys=0,2,3 --samples 0 -j 2 --out build/nodecap/runs

nodecap: netlist layout venv
	rm -rf build/nodecap
	-$(NODECAP_SIM) > build/nodecap.log 2>&1
	$(PYTHON) -m duffel_trip.nodecap --runs build/nodecap/runs/spec/hyst --work build/nodecap/ac \
	  --command "$(NODECAP_SIM)" > doc/node_capacitance.rst

# characterisation sweeps outside CI, each one signoff sim run read into a CSV
TEMPERATURES := 0,10,20,27,30,40,50,60,70
SWEEPS := hyst_temperature hyst_threshold delay_overdrive supply_voltage supply_temperature \
  powerdown_temperature wakeup offset_30 offset_200 cf_period cf_period_model ramp_delay
CF_CONFIG := signoff/duffel_trip_cf.toml
CF_MODEL_CONFIG := records/duffel_trip_cf_model.toml
CF_CAPACITORS := 5,10,22,47,100
RAMP_RATES := 0.1,0.25,0.5,1,2,5
SWEEP_hyst_temperature := hyst --corner tt --at vth=0.9 --at temp=$(TEMPERATURES) --at hys=0,1,2,3 --samples 0
SWEEP_hyst_threshold := hyst --corner tt --at vth=0.7,0.75,0.8,0.85,0.9,0.95,1.0,1.05,1.1 --samples 0
SWEEP_delay_overdrive := delay --corner tt,ss_cold,ff_hot --at vth=0.9 \
  --at overdrive=0.005,0.0075,0.01,0.015,0.02,0.03,0.05,0.075,0.1 --samples 0
SWEEP_supply_voltage := iq --corner tt --at vdd=1.62,1.71,1.8,1.89,1.98
SWEEP_supply_temperature := iq --corner tt --at temp=$(TEMPERATURES)
SWEEP_powerdown_temperature := pd --corner tt,ff_hot --at vdd=1.98 --at temp=$(TEMPERATURES)
SWEEP_wakeup := wakeup --corner tt,ss_cold,ff_hot --at vth=0.7,0.9,1.1
SWEEP_offset_30 := hyst --corner tt --samples 30
SWEEP_offset_200 := hyst --corner tt --samples 200
SWEEP_cf_period := osc --corner tt,ss_cold,ff_hot --at cs=$(CF_CAPACITORS) --at vth=0.9 --at preset=0 --at whole=2 --samples 0
SWEEP_cf_period_model := model_osc --corner tt --at cs=$(CF_CAPACITORS) --samples 0
SWEEP_ramp_delay := ramp_delay --corner tt,ss_cold,ff_hot --at vth=0.9 --at rate=$(RAMP_RATES) --samples 0
# configuration of each sweep, $(CONFIG) where none is named
SWEEP_CONFIG_cf_period := $(CF_CONFIG)
SWEEP_CONFIG_cf_period_model := $(CF_MODEL_CONFIG)
SWEEP_CONFIG_ramp_delay := $(CF_CONFIG)
SWEEP_JOBS ?= 2
sweep_config = $(or $(SWEEP_CONFIG_$(1)),$(CONFIG))
sweep_command = signoff sim $(call sweep_config,$(1)) $(SWEEP_$(1)) -j $(SWEEP_JOBS) --out build/characterise/$(1)

# A failed point is kept in its table as a failed row, so every sweep runs
# and the target fails at the end.
characterise: netlist layout model venv
	rm -rf build/characterise
	@status=0; \
	for sweep in $(SWEEPS); do \
	  $(MAKE) --no-print-directory sweep-$$sweep || status=1; \
	done; \
	$(MAKE) --no-print-directory records || status=1; \
	$(PYTHON) -m duffel_trip.characterise sigma doc/characterisation/offset_30.csv \
	  doc/characterisation/offset_200.csv > doc/characterisation/offset_sigma.csv || status=1; \
	cat doc/characterisation/offset_sigma.csv; \
	$(PYTHON) -m duffel_trip.characterise terms doc/characterisation/cf_period.csv \
	  doc/characterisation/ramp_delay.csv > doc/characterisation/cf_terms.csv || status=1; \
	cat doc/characterisation/cf_terms.csv; \
	$(MAKE) --no-print-directory plots || status=1; \
	exit $$status

sweep-%:
	@mkdir -p build/characterise doc/characterisation
	@echo "$(call sweep_command,$*)"
	@$(call sweep_command,$*) > build/characterise/$*.log 2>&1; echo $$? > build/characterise/$*.rc
	@grep '^row ' build/characterise/$*.log || tail -n 5 build/characterise/$*.log
	$(PYTHON) -m duffel_trip.characterise run --command "$(call sweep_command,$*)" \
	  --log build/characterise/$*.log --status build/characterise/$*.rc > doc/characterisation/$*.csv

plots: venv
	$(PYTHON) -m duffel_trip.plots --tables doc/characterisation --out doc/plots

# long records on the model and the PD and wake waveform, outside CI
records: netlist layout model venv
	$(PYTHON) -m duffel_trip.records

test: venv model layout
	$(PYTHON) -m pytest -q tests

# what CI runs
check: netlist schematics layout model verilog test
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
