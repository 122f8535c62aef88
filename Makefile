SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
PYTHON ?= python3

LEAVES := ota ota_ctl ota_se bias rmos_quad c1_array clkgen
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all setup netlists values lvs test typical signoff clean
all: netlists values lvs layout

# python packages that the measurements and tests import
setup: build/setup.stamp
build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# every leaf is netlisted through its symbol, so that it keeps its .subckt
# line and its parameter defaults; a schematic netlisted as the top comments
# its .subckt line out
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(HOME)/.xschem build/xschem/wrap
	@printf 'v {xschem version=3.4.5 file_version=1.2}\nC {%s.sym} 0 0 0 0 {name=x1}\n' $* > build/xschem/wrap/$*.sch
	$(XSCHEM) --tcl 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o build/xschem/wrap build/xschem/wrap/$*.sch
	@sed -n '/^\.subckt $* /,/^\.ends/p' build/xschem/wrap/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# slice1 as LVS reads it: the leaves it holds and its sizes in one file
lvs: build/lvs/slice1.spice
build/lvs/slice1.spice: spice/slice1.spice spice/values.spice build/xschem/ota.spice build/xschem/rmos_quad.spice
	@mkdir -p build/lvs
	{ cat build/xschem/ota.spice build/xschem/rmos_quad.spice spice/values.spice; \
	  grep -v '^\.include' spice/slice1.spice; } > $@

# spice/values.spice is committed; it must be what the design script writes
values: build/values.spice
	@cmp -s build/values.spice spice/values.spice || { echo "spice/values.spice is stale: $(PYTHON) design/blatune_design.py --write spice/values.spice"; exit 1; }

build/values.spice: design/blatune_design.py
	@mkdir -p build
	$(PYTHON) design/blatune_design.py --write $@

test: setup all
	$(PYTHON) -m pytest -q tests

typical: setup all
	signoff sim signoff/blatune.toml tone --corner tt
	signoff sim signoff/blatune.toml response --corner tt

signoff: setup all
	signoff run signoff/blatune.toml

clean:
	rm -rf build

# runs outside CI, each recorded in doc/crossings.rst; one ngspice thread a run
JOBS ?= 6
SWEEP := signoff sim sweeps/crossings.toml -j $(JOBS)
CROSSINGS := ff_hot_low_vdd,ss_cold_fast_rc,ff_hot_slow_rc,tt_cold,tt_hot
EXTREMES := ss_cold,ff_hot
STRESS := start_high start_low supply_ramp reset_ramp clock_stop_high clock_stop_low overload enable_toggle trim_0000 trim_1111 trim_step

.PHONY: crossings crossings-blocks crossings-whole crossings-stress crossings-offset mismatch-response mismatch-tone
crossings: crossings-blocks crossings-whole crossings-stress crossings-offset mismatch-response mismatch-tone

crossings-blocks: all
	@mkdir -p build/crossings
	$(SWEEP) ota_loop tuner_loops clkgen noise --corner $(CROSSINGS) --samples 0 --out build/crossings/blocks 2>&1 | tee build/crossings/blocks.log

crossings-whole: all
	@mkdir -p build/crossings
	$(SWEEP) tone response --corner $(CROSSINGS) --samples 0 --out build/crossings/whole 2>&1 | tee build/crossings/whole.log

crossings-stress: all
	@mkdir -p build/crossings
	$(SWEEP) $(STRESS) --corner $(EXTREMES) --samples 0 --out build/crossings/stress 2>&1 | tee build/crossings/stress.log

# delvto names the op amps' input devices, which only the schematic keeps
crossings-offset: all
	@mkdir -p build/crossings
	$(SWEEP) offset_gain --schematic --corner tt,$(EXTREMES),$(CROSSINGS) --samples 0 --out build/crossings/offset 2>&1 | tee build/crossings/offset.log

mismatch-response: all
	@mkdir -p build/crossings
	$(SWEEP) response --corner tt --samples 48 --out build/crossings/mismatch_response 2>&1 | tee build/crossings/mismatch_response.log

mismatch-tone: all
	@mkdir -p build/crossings
	$(SWEEP) tone --corner tt --samples 16 --out build/crossings/mismatch_tone 2>&1 | tee build/crossings/mismatch_tone.log

# slice1 drawn in Magic from the design script's sizes, and a picture of it
.PHONY: layout layout-png
layout: build/layout/slice1.gds

build/layout/slice1.gds: layout/slice1.tcl spice/values.spice
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/slice1.tcl < /dev/null > build/layout/slice1.log 2>&1
	@test -s $@ || { echo "no $@; see build/layout/slice1.log"; exit 1; }

layout-png: doc/slice1_layout.png

doc/slice1_layout.png: build/layout/slice1.gds layout/slice1_png.py
	$(PYTHON) layout/slice1_png.py $< $@
