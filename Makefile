CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := PDK=ihp-sg13g2 xschem --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x

.PHONY: netlist
netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $< >/dev/null
	@test -s $@
