XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
PYTHON ?= python3

LEAVES := ota ota_ctl ota_se bias rmos_quad c1_array clkgen
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all setup netlists values lvs test typical signoff clean
all: netlists values lvs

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
	  grep -v -e '^\.include' -e '^cw' spice/slice1.spice; } > $@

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
