# BOOLA build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# a Python with the klayout module, for the layout picture
PYTHON_EXE ?= python3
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

.PHONY: all build netlists demo sim test unit signoff clean layout crossings mismatch records plots

all: build demo

build: netlists $(COSIM) $(VIEW) layout

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

$(VIEW): spice/boola.spice scripts/bench_view.tcl
	tclsh scripts/bench_view.tcl $< $@ > /dev/null

# boola_core for LVS and for the chain's extraction: both cells and the level above
CORE_LVS := build/core/boola_core.spice
$(CORE_LVS): build/xschem/boola_ti.spice build/xschem/boola_gm.spice spice/boola_core.spice
	@mkdir -p $(dir $@)
	cat $^ > $@

# drawn blocks, from the kit's device generators, each in a folder of its own so that unit cells of the
# same name cannot collide; the GDS is copied up to build/layout/CELL.gds
DRAWN := boola_core boola_split boola_trim boola_ccii
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(CORE_LVS)
	rm -rf build/layout
	@for cell in $(DRAWN); do \
		mkdir -p build/layout/$$cell; \
		(cd build/layout/$$cell && $(MAGIC) ../../../layout/$$cell.tcl < /dev/null > $$cell.log 2>&1) \
			|| { cat build/layout/$$cell/$$cell.log; exit 1; }; \
		test -s build/layout/$$cell/$$cell.gds || { echo "magic wrote no $$cell.gds"; cat build/layout/$$cell/$$cell.log; exit 1; }; \
		cp build/layout/$$cell/$$cell.gds build/layout/$$cell.gds; \
	done

# picture of the drawn core for the documents (generated here and committed)
doc/layout.png: layout/layout_png.py layout
	$(PYTHON_EXE) layout/layout_png.py build/layout/boola_core.gds $@

# pictures of the drawn front-end blocks, doc/layout_ccii.png, doc/layout_split.png and doc/layout_trim.png
# (generated here and committed)
doc/layout_%.png: layout/layout_png.py layout
	$(PYTHON_EXE) layout/layout_png.py build/layout/boola_$*.gds $@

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

# long records on the model at each corner, written to doc/records.rst
records: build
	tclsh model/records.tcl

# the datasheet's plots (doc/plot_*.png are generated here and committed); needs make records first
plots: build doc/layout.png
	tclsh scripts/plots.tcl
