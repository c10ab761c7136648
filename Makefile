# BOOLA build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SHELL := /bin/bash

CELLS := boola_bias boola_ccii boola_split boola_ti boola_gm boola_trim boola_cmp boola_lsup boola_calsw
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/rtl/boola_cal_cosim.vvp
VIEW := build/bench/boola_bench.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BENCHES := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/boola.toml)
CORNERS := $(shell awk '/^\[\[corner\]\]/ {getline; print}' signoff/boola.limits.toml | sed -n 's/^name = "\(.*\)"/\1/p')
BENCH ?= gain
CORNER ?= tt

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all build netlists demo sim test unit signoff schematics clean crossings mismatch

all: build demo

build: netlists $(COSIM) $(VIEW)

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

$(VIEW): spice/boola.spice scripts/bench_view.tcl
	tclsh scripts/bench_view.tcl $< $@ > /dev/null

$(COSIM): rtl/boola_cal.sv tb/boola_cal_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# whole chain at the typical corner: gain, distortion and calibration
demo: build
	@for bench in gain thd cal; do signoff sim signoff/boola.toml $$bench --corner tt || exit 1; done

# one bench at one corner, for example: make sim BENCH=psr CORNER=ss_hot
sim:
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)'; benches: $(BENCHES)"; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2;; esac
	@$(MAKE) --no-print-directory build
	signoff sim signoff/boola.toml $(BENCH) --corner $(CORNER)

test: unit signoff

unit:
	tclsh tests/measure_test.tcl

signoff: build
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# block benches at the crossings of the specification's ranges, written to doc/crossings.rst
crossings: build
	tclsh scripts/crossings.tcl

# 30 mismatch samples of the whole chain at tt, written to doc/mismatch.rst
mismatch: build
	tclsh scripts/mismatch.tcl

# schematics written by script: boola_ti and boola_gm from their device table, and boola_trim
schematics:
	python3 scripts/core_schematics.py
	python3 scripts/trim_schematic.py > xschem/boola_trim.sch
