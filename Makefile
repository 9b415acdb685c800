# Lapsel build, tests and sign-off

SHELL := /bin/bash
# a recipe's pipe fails when any stage does, so a missing record is never a quiet pass
.SHELLFLAGS := -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
INTERVAL ?= 800p
CORNER ?= tt
JOBS ?= 6

.PHONY: all counter check-counter counter-sta test-scripts test-counter test signoff pending \
	layout layout-plot measure dr4-sweep dr8-sweep carry-sweep range-sweep period-sweep dr9-timing \
	counter-bench counter-flow calibrate linearity plots clean

all: counter

# counter netlist from RTL; the committed copy must equal a fresh build
counter: build/counter/lapsel_counter.spice

build/counter/lapsel_counter.spice: rtl/lapsel_counter.sv scripts/counter_netlist.tcl
	TMPDIR=/tmp yosys -q -c scripts/counter_netlist.tcl

check-counter: build/counter/lapsel_counter.spice
	diff -u cells/lapsel_counter.spice build/counter/lapsel_counter.spice

# pre-route timing of the counter netlist, one OpenSTA run a Liberty corner; sta writes its
# errors to stdout, so a failed run shows the tail of the record
counter-sta: build/counter/lapsel_counter.spice
	mkdir -p doc/runs
	echo "# recorded by make counter-sta, OpenSTA on build/counter/lapsel_counter.v before routing, periods from rtl/lapsel_counter_clock.tcl" \
		> build/counter/counter_sta.txt
	for corner in ss_hot ss_cold ff_cold; do \
		LAPSEL_STA_CORNER=$$corner sta -no_init -no_splash -exit scripts/counter_sta.tcl >> build/counter/counter_sta.txt \
			|| { tail -5 build/counter/counter_sta.txt; exit 1; }; \
	done
	mv build/counter/counter_sta.txt doc/runs/counter_sta.txt
	grep -h "^corner\|^worst slack" doc/runs/counter_sta.txt

# counter benches in Icarus
counter-bench:
	tclsh scripts/counter_bench.tcl
	tclsh scripts/counter_bench.tcl counter_reset

# stock flow through routing and routed timing, in build/counter_flow (about a minute)
counter-flow:
	tclsh scripts/counter_flow.tcl

test-scripts:
	tclsh tests/all.tcl

test-counter: check-counter
	tclsh tests/counter_spice.tcl -netlist build/counter/lapsel_counter.spice

# core layout, drawn by Magic from the kit's device generators
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/lapsel_core.gds

build/layout/lapsel_core.gds: layout/lapsel_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lapsel_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q "^core size" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	test -s build/layout/lapsel_core.mag

layout-plot: build/layout/lapsel_core.gds layout/plot_core.py
	$(PYTHON_EXE) layout/plot_core.py

signoff: check-counter layout
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: test-scripts test-counter signoff pending

# one interval on transistors, both modes
measure: layout
	LAPSEL_INTERVAL=$(INTERVAL) signoff sim signoff/lapsel.toml convert --corner $(CORNER) --samples 0 > /dev/null || true
	@grep -h "^measure_" build/signoff/lapsel.sim.convert/spec/convert/$(CORNER)/command.log \
		|| { cat build/signoff/lapsel.sim.convert/spec/convert/$(CORNER)/command.log; exit 1; }

# runs too long for CI; results go to doc/runs/, one file a sweep and corner
# (carry-sweep is meant for CORNER=ss_cold); conversions run JOBS transients at once
dr4-sweep dr8-sweep carry-sweep range-sweep period-sweep: layout
	mkdir -p doc/runs
	LAPSEL_SWEEP=$(subst -sweep,,$@) LAPSEL_JOBS=$(JOBS) signoff sim signoff/lapsel.toml convert --corner $(CORNER) --samples 0 \
		--out build/sweep/$@.$(CORNER) > /dev/null || true
	{ echo "# recorded by make $@ CORNER=$(CORNER), top on transistors with the extracted core"; \
	  grep -h "^sweep" build/sweep/$@.$(CORNER)/spec/convert/$(CORNER)/command.log; } \
		| tee doc/runs/$(subst -sweep,,$@)_$(CORNER).txt

# The model bench at tt: the calibration's table and the model's transfer curve, into doc/runs/
MODEL_TT := build/model_tt/spec/model/tt

$(MODEL_TT)/calibration.txt: build/layout/lapsel_core.gds $(wildcard cells/*.spice scripts/*.tcl rtl/*.sv benches/*.inc)
	signoff sim signoff/lapsel.toml model --corner tt --samples 0 --out build/model_tt > /dev/null || true
	@test -s $(MODEL_TT)/transfer.txt || { tail -20 $(MODEL_TT)/command.log; exit 1; }

calibrate: $(MODEL_TT)/calibration.txt
	mkdir -p doc/runs
	{ echo "# recorded by make calibrate, model bench at tt on the extracted core's characterisation"; \
	  cat $<; grep -h "^\(cal_error_ps\|interval_error_ps\|dtc_error_ps\|conversions\|linearity_ps\) = " $(MODEL_TT)/command.log; } \
		| tee doc/runs/calibrate_tt.txt

linearity: $(MODEL_TT)/calibration.txt
	mkdir -p doc/runs
	{ echo "# recorded by make linearity, the model's transfer curve at tt, measurement mode, codes 255"; \
	  cat $(MODEL_TT)/transfer.txt; } > doc/runs/linearity_tt.txt
	tail -1 doc/runs/linearity_tt.txt

# datasheet plots from a whole sign-off run in build/signoff (make signoff first)
plots:
	python3 doc/plots.py build/signoff/lapsel doc

# the whole sign-off, every configuration, held to two cores
dr9-timing:
	mkdir -p doc/runs
	{ /usr/bin/time -f "wall %e s, cpu %U s" taskset -c 0,1 $(MAKE) signoff; } 2>&1 \
		| grep -v "^make" | tail -60 | tee doc/runs/dr9_two_cores.txt

clean:
	rm -rf build
