CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := PDK=ihp-sg13g2 xschem --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all netlist rtl layout plot venv test sim check clean
all: netlist rtl layout

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $< >/dev/null
	@test -s $@

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LAYOUTS := build/layout/buffer.gds build/layout/trimdac.gds

layout: $(LAYOUTS)

# magic exits 0 whatever the script did, so the GDS files are the verdict
$(LAYOUTS) &: layout/core.tcl
	@mkdir -p build/layout
	rm -f $(LAYOUTS)
	$(MAGIC) layout/core.tcl </dev/null >build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@for gds in $(LAYOUTS); do test -s $$gds || { tail -20 build/layout.log; echo "$$gds is missing or empty"; exit 1; }; done

# the committed plot of the core, rewritten only on request
plot: $(LAYOUTS)
	python3 layout/plot.py $(LAYOUTS) doc/core_layout.png

rtl: build/rtl/nestap_cal.vvp

build/rtl/nestap_cal.vvp: rtl/nestap_cal_cosim.sv rtl/nestap_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(VENV)/.done: Makefile
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest numpy klayout
	touch $@

venv: $(VENV)/.done

test: venv
	$(PYTHON) -m pytest -q tests

sim: all
	signoff sim signoff/nestap.toml function --corner tt

check: all test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
