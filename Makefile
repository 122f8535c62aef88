SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
PYTHON ?= python3

LEAVES := ota ota_ctl ota_se ota_gate bias rmos_quad c1_array clkgen clkdet
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all setup netlists gates values planning lvs test typical signoff clean
all: netlists gates values planning lvs layout tb-netlist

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

# tune_ctrl mapped onto the kit's cells at tt, then as a subcircuit of those
# cells with each cell's pins in the order of the kit's own SPICE
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
gates: build/logic/tune_ctrl.spice build/logic/tune_ctrl_pins.spice build/logic/tune_ctrl.vvp

build/logic/tune_ctrl.v: rtl/tune_ctrl.sv synth/tune_ctrl.tcl
	@mkdir -p build/logic
	yosys -q -l build/logic/tune_ctrl_yosys.log -c synth/tune_ctrl.tcl

# the gates' input-pin loads go beside the RTL when a bench runs it in d_cosim
build/logic/tune_ctrl.spice build/logic/tune_ctrl_pins.spice &: build/logic/tune_ctrl.v synth/netlist_spice.py
	$(PYTHON) synth/netlist_spice.py $< $(KIT_SPICE) build/logic/tune_ctrl.spice \
	  --liberty $(KIT_LIBERTY) --pins build/logic/tune_ctrl_pins.spice

# the RTL as ngspice's d_cosim runs it in the whole-circuit benches
build/logic/tune_ctrl.vvp: rtl/tune_ctrl.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# spice/values.spice is committed; it must be what the design script writes
values: build/values.spice
	@cmp -s build/values.spice spice/values.spice || { echo "spice/values.spice is stale: $(PYTHON) design/blatune_design.py --write spice/values.spice"; exit 1; }

build/values.spice: design/blatune_design.py
	@mkdir -p build
	$(PYTHON) design/blatune_design.py --write $@

test: setup all
	$(PYTHON) -m pytest -q tests

typical: setup all
	signoff sim signoff/blatune.toml tone --corner tt --samples 0
	signoff sim signoff/blatune.toml response --corner tt --samples 0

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

.PHONY: crossings crossings-blocks crossings-whole crossings-stress crossings-offset mismatch-response mismatch-split mismatch-tone trim-step convergence
crossings: crossings-blocks crossings-whole crossings-stress crossings-offset mismatch-response mismatch-tone

crossings-blocks: all
	@mkdir -p build/crossings
	$(SWEEP) ota_loop tuner_loops gate_driver clkgen clkdet noise --corner $(CROSSINGS) --samples 0 --out build/crossings/blocks 2>&1 | tee build/crossings/blocks.log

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

# the differential tuning loop's overshoot after a one-step trim change, which
# no row needs
trim-step: all
	@mkdir -p build/crossings
	$(SWEEP) trim_step --corner tt,$(EXTREMES) --samples 0 --out build/crossings/trim_step 2>&1 | tee build/crossings/trim_step.log

# tone and response as signed off, against trtol=1 and against KLU; recorded in
# doc/simulation.rst
convergence: all
	@mkdir -p build/convergence
	for config in signoff/blatune.toml sweeps/trtol1.toml sweeps/klu.toml; do \
	  name=$$(basename $$config .toml); \
	  signoff sim $$config tone response --corner tt,ff_hot --samples 0 -j $(JOBS) --out build/convergence/$$name \
	    2>&1 | tee build/convergence/$$name.log; done

mismatch-response: all
	@mkdir -p build/crossings
	$(SWEEP) response --corner tt --samples 48 --out build/crossings/mismatch_response 2>&1 | tee build/crossings/mismatch_response.log

# the corner's sigma split into the master's and the filter's shares
mismatch-split:
	$(PYTHON) -m measure.split build/crossings/mismatch_response/spec/response | tee build/crossings/mismatch_split.log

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

# blatune.sym in the tone testbench; the symbol includes spice/blatune.spice and
# build/blatune_leaves.spice by paths from the project root, which
# build/tb/.spiceinit puts on ngspice's source path
BLATUNE_PORTS := vinp vinn voutp voutn vcm clk iref en trim0 trim1 trim2 trim3 ready vdd vss
JOIN_LINES := awk '/^\+/ { line = line " " substr($$0, 2); next } NR > 1 { print line } { line = $$0 } END { print line }'

.PHONY: tb-netlist
tb-netlist: build/tb/blatune_tb.spice build/blatune_leaves.spice

build/blatune_leaves.spice: $(NETLISTS)
	printf '.include %s\n' $^ > $@

# xschem keeps only the last --tcl, so both settings go in one
build/tb/blatune_tb.spice: xschem/blatune_tb.sch xschem/blatune.sym spice/blatune.spice
	@mkdir -p $(HOME)/.xschem build/tb
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o build/tb $<
	@printf '%s\n' 'set ngbehavior=hsa' 'set ng_nomodcheck' 'set num_threads=1' "setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )" > build/tb/.spiceinit
	@ports=$$($(JOIN_LINES) $@ | sed -n 's/^xdut \(.*\) blatune *$$/\1/p'); \
	  test "$$(echo $$ports)" = "$(BLATUNE_PORTS:vss=GND)" || { echo "xdut in $@ connects $$ports"; rm -f $@; exit 1; }
	@ports=$$($(JOIN_LINES) spice/blatune.spice | sed -n 's/^\.subckt blatune //p'); \
	  test "$$(echo $$ports)" = "$(BLATUNE_PORTS)" || { echo "spice/blatune.spice has ports $$ports, not those of xschem/blatune.sym"; rm -f $@; exit 1; }

# tune_ctrl: Icarus benches and the stock OpenROAD flow
.PHONY: logic flow
logic:
	bash benches/logic.sh

flow:
	bash flow/run.sh

# the model's runs outside CI, at tt, from the parameters that the model bench
# writes there; each is recorded in the datasheet
MODEL_RUN := build/signoff/blatune.sim.model/spec/model/tt
MODEL_PARAMETERS := $(MODEL_RUN)/model_params.svh
.PHONY: model model-thd model-spectrum model-trim model-sweeps model-trim-extremes
model: all
	signoff sim signoff/blatune.toml model --corner tt

$(MODEL_PARAMETERS):
	$(MAKE) model

model-thd: $(MODEL_PARAMETERS)
	$(PYTHON) model/sweeps.py $< build/model thd --plot doc/model_thd.png | tee build/model/thd.log

model-spectrum: $(MODEL_PARAMETERS)
	$(PYTHON) model/sweeps.py $< build/model spectrum --plot doc/model_spectrum.png | tee build/model/spectrum.log

model-trim: $(MODEL_PARAMETERS)
	$(PYTHON) model/sweeps.py $< build/model trim --plot doc/model_trim.png | tee build/model/trim.log

model-sweeps: model-thd model-spectrum model-trim

# the plan's parameters, for benches that run the model without transistors;
# model/params/model_params.svh is committed and must be what the bench writes
planning: build/model/planning_params.svh
	@cmp -s $< model/params/model_params.svh || { echo "model/params/model_params.svh is stale: $(PYTHON) model/bench.py --planning model/params/model_params.svh"; exit 1; }

build/model/planning_params.svh: model/bench.py design/blatune_design.py
	@mkdir -p build/model
	$(PYTHON) model/bench.py --planning $@

# the datasheet's plots of the transistor runs that the model bench leaves
.PHONY: datasheet-plots
datasheet-plots:
	signoff sim signoff/blatune.toml model --corner tt,ss_cold,ff_hot -j 3
	$(PYTHON) doc/figures.py build/signoff/blatune.sim.model/spec/model doc

# the model's corner at the codes that the crossings ran on the transistors
model-trim-extremes:
	signoff sim signoff/blatune.toml model --corner ss_cold,ff_hot -j 2
	for corner in ss_cold ff_hot; do \
	  $(PYTHON) model/sweeps.py build/signoff/blatune.sim.model/spec/model/$$corner/model_params.svh build/model/$$corner trim --codes 0000,1000,1111 \
	    | tee build/model/trim_$$corner.log; done
