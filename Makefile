CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := PDK=ihp-sg13g2 xschem --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all netlist rtl layout plot curves venv test sim logic flow check clean crossings supply-order slow-bias offset-spread
all: netlist rtl layout

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $< >/dev/null
	@test -s $@

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# one magic script a group of cells, each writing one GDS a cell
LAYOUT_GROUPS := core bias comparator switches gates shifters string
LAYOUT_CELLS_core := buffer trimdac
LAYOUT_CELLS_bias := bias
LAYOUT_CELLS_comparator := preamp strongarm preamp_p strongarm_p
LAYOUT_CELLS_switches := tgate refswap
LAYOUT_CELLS_gates := inv_hv nand3_hv xor2_hv
LAYOUT_CELLS_shifters := level_up level_down
LAYOUT_CELLS_string := rstring
LAYOUTS := $(foreach group,$(LAYOUT_GROUPS),$(LAYOUT_CELLS_$(group):%=build/layout/%.gds))
# buffer and bias are simulated from signoff's own extraction (signoff/nestap.toml says why)
LEAN_CELLS := $(filter-out buffer bias,$(foreach group,$(LAYOUT_GROUPS),$(LAYOUT_CELLS_$(group))))
LEAN := $(LEAN_CELLS:%=build/lean/%.spice)

layout: $(LAYOUTS) $(LEAN)

# magic exits 0 whatever the script did, so the GDS files are the verdict.
# every GDS is written together with its lean extraction, so that a target which redraws
# a cell (a layout fault's build above all) never leaves the benches a stale netlist
define layout_group
$$(LAYOUT_CELLS_$(1):%=build/layout/%.gds) $$(filter $$(LEAN),$$(LAYOUT_CELLS_$(1):%=build/lean/%.spice)) &: layout/$(1).tcl layout/draw.tcl \
		tools/lean_extract.py $$(LAYOUT_CELLS_$(1):%=build/netlist/%.spice)
	@mkdir -p build/layout build/lean
	rm -f $$(LAYOUT_CELLS_$(1):%=build/layout/%.gds) $$(LAYOUT_CELLS_$(1):%=build/lean/%.spice)
	$$(MAGIC) layout/$(1).tcl </dev/null >build/layout/$(1).log 2>&1 || (tail -20 build/layout/$(1).log; exit 1)
	@for gds in $$(LAYOUT_CELLS_$(1):%=build/layout/%.gds); do \
		test -s $$$$gds || { tail -20 build/layout/$(1).log; echo "$$$$gds is missing or empty"; exit 1; }; done
	@for cell in $$(filter $$(LEAN_CELLS),$$(LAYOUT_CELLS_$(1))); do \
		python3 tools/lean_extract.py --gds build/layout/$$$$cell.gds --cell $$$$cell -o build/lean/$$$$cell.spice || exit 1; done
endef
$(foreach group,$(LAYOUT_GROUPS),$(eval $(call layout_group,$(group))))

# the string's layout reads the step table that its schematic is written from
build/layout/rstring.gds: xschem/rstring_steps.txt

# the committed plots of the drawn cells, rewritten only on request
plot: $(LAYOUTS)
	python3 layout/plot.py $(LAYOUT_CELLS_core:%=build/layout/%.gds) doc/core_layout.png
	python3 layout/plot.py $(foreach group,bias comparator switches,$(LAYOUT_CELLS_$(group):%=build/layout/%.gds)) doc/cells_layout.png
	python3 layout/plot.py $(foreach group,gates shifters,$(LAYOUT_CELLS_$(group):%=build/layout/%.gds)) doc/logic_layout.png
	python3 layout/plot.py $(LAYOUT_CELLS_string:%=build/layout/%.gds) doc/string_layout.png

# the datasheet's curves from the last whole run, rewritten only on request
curves: venv
	@test -n "$(RUN)" || { echo 'curves: name the run, as in make curves RUN="..."'; exit 1; }
	$(PYTHON) doc/plots.py build/signoff/nestap doc --run "$(RUN)"

rtl: build/rtl/nestap_cal.vvp

build/rtl/nestap_cal.vvp: rtl/nestap_cal_cosim.sv rtl/nestap_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(VENV)/.done: Makefile
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest numpy klayout matplotlib
	touch $@

venv: $(VENV)/.done

test: venv
	$(PYTHON) -m pytest -q tests

sim: all
	signoff sim signoff/nestap.toml function --corner tt

# the logic's bench and reset test in build/logic, the flow in build/flow
logic:
	python3 benches/logic.py

flow:
	python3 benches/flow.py

check: all test
	python3 tools/lean_extract.py --check $(LEAN)
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build

# crossings of the specification's ranges, outside make check
CROSSINGS := signoff/crossings/crossings.toml
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := startup stability settling comparator cosim
CROSSING_JOBS ?= 3
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(CROSSING_BENCHES:%=build/crossings/$(corner)/%.log))
CROSSING_RUNS += build/crossings/ss_cold_high/function.log

# the skew corners for the comparator and the shifters (cosim) alone
SKEW_CORNERS := sf_hot_low fs_cold_high
SKEW_BENCHES := comparator cosim
CROSSING_RUNS += $(foreach corner,$(SKEW_CORNERS),$(SKEW_BENCHES:%=build/crossings/$(corner)/%.log))

# the drawn shifters and decoders at the shifters' own worst supplies
CORE_CROSSING_CORNERS := ss_cold_high sf_cold_high
CORE_CROSSING_BENCHES := shifters decoder
CROSSING_RUNS += $(foreach corner,$(CORE_CROSSING_CORNERS),$(CORE_CROSSING_BENCHES:%=build/crossings/$(corner)/%.log))

# figures each run must print
FIGURES_startup := settled_us
FIGURES_stability := phase_margin_deg
FIGURES_settling := settle_us
FIGURES_comparator := trip_mv trip_p_mv
FIGURES_cosim := trim_code level_up_rise_ns level_up_fall_ns
FIGURES_function := worst_error_lsb
FIGURES_shifters := level_up_rise_ns level_up_fall_ns level_down_rise_ns level_down_fall_ns
FIGURES_decoder := miscodes delay_ns

# the comparator, shifter and decoder decks are the core's
CROSSINGS_comparator := signoff/crossings/core.toml
CROSSINGS_shifters := signoff/crossings/core.toml
CROSSINGS_decoder := signoff/crossings/core.toml

# a missed row still counts as a run, so only missing figures fail here
build/crossings/%.log: $(CROSSINGS) signoff/crossings/core.toml signoff/nestap.toml signoff/core.toml
	@mkdir -p $(@D)
	signoff sim $(or $(CROSSINGS_$(*F)),$(CROSSINGS)) $(*F) --corner $(*D) --samples 0 -j 1 --out build/crossings/$* > $@.part 2>&1 || true
	@grep -q '^$(*F) $(*D): [a-z0-9_]*=' $@.part || { cat $@.part; echo "$*: no figures"; exit 1; }
	@for figure in $(FIGURES_$(*F)); do \
		grep -q "^$$figure = " build/crossings/$*/spec/$(*F)/$(*D)/post.log || { echo "$*: no $$figure"; exit 1; }; \
	done
	@mv $@.part $@

# at most three ngspice runs at once unless CROSSING_JOBS is lower
crossings: all
	rm -f $(CROSSING_RUNS)
	$(MAKE) --no-print-directory -k -j $(CROSSING_JOBS) $(CROSSING_RUNS)
	@head -n 1 build/crossings/ss_cold_high/startup/spec/values.csv > build/crossings/values.csv
	@for run in $(CROSSING_RUNS:.log=); do tail -n +2 $$run/spec/values.csv; done >> build/crossings/values.csv
	@grep -h '^row ' $(CROSSING_RUNS)

supply-order: all
	@mkdir -p build/supply_order
	signoff sim signoff/records/supply_order.toml supply_order --corner tt -j 3 --out build/supply_order/tt > build/supply_order/tt.log 2>&1; \
		status=$$?; cat build/supply_order/tt.log; exit $$status

# the start-up node of a copy of the drawn bias's extraction gets a capacitor to ground,
# sized at each corner for a settled_us just under the 5 us limit
SLOW_BIAS_CORNERS := tt ss_cold
SLOW_BIAS_CAP_tt := 2.7p
SLOW_BIAS_CAP_ss_cold := 1.6p

slow-bias: all
	@for corner in $(SLOW_BIAS_CORNERS); do \
		mkdir -p build/slow_bias/$$corner; \
		case $$corner in tt) cap=$(SLOW_BIAS_CAP_tt) ;; ss_cold) cap=$(SLOW_BIAS_CAP_ss_cold) ;; *) exit 1 ;; esac; \
		signoff extract signoff/nestap.toml bias --out build/slow_bias/$$corner/extract \
			--to build/slow_bias/$$corner/extracted >/dev/null || exit 1; \
		sed "/^\.ends/i cslow st VSS $$cap" build/slow_bias/$$corner/extracted/bias.spice > build/slow_bias/$$corner/bias.spice; \
		grep -q '^cslow st VSS' build/slow_bias/$$corner/bias.spice || exit 1; \
		echo "slowed bias at $$corner: cslow st VSS $$cap"; \
		signoff sim signoff/records/slow_bias.toml startup --corner $$corner -D slowed=$$corner -j 1 \
			--out build/slow_bias/$$corner/startup > build/slow_bias/$$corner/startup.log 2>&1; \
		status=$$?; cat build/slow_bias/$$corner/startup.log; test $$status = 0 || exit 1; \
		awk '/^settled_us = / { found = 1; if ($$3 < 4) exit 1 } END { if (!found) exit 1 }' \
			build/slow_bias/$$corner/startup/spec/startup/$$corner/post.log || { echo "bias not slowed"; exit 1; }; \
		signoff sim signoff/records/slow_bias.toml calibration --corner $$corner -D slowed=$$corner -j 3 \
			--out build/slow_bias/$$corner/calibration > build/slow_bias/$$corner/calibration.log 2>&1; \
		status=$$?; cat build/slow_bias/$$corner/calibration.log; test $$status = 0 || exit 1; \
	done

# the untrimmed offset over 200 dc mismatch samples a corner, against the model's sigma
OFFSET_SPREAD_CORNERS := tt ss_hot ss_cold ff_cold

offset-spread: all
	@mkdir -p build/offset_spread
	@for corner in $(OFFSET_SPREAD_CORNERS); do \
		signoff sim signoff/records/offset_spread.toml offset_spread --corner $$corner --samples 200 -j 4 \
			--out build/offset_spread/$$corner > build/offset_spread/$$corner.log 2>&1; \
		status=$$?; grep '^row ' build/offset_spread/$$corner.log || { cat build/offset_spread/$$corner.log; exit 1; }; \
		test $$status = 0 || exit 1; \
	done
