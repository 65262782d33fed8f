CELLS    := ota winsw comparator bias trimdac testmux
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER   ?= tt
SEED     ?= 0
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: netlist cells bench clean

netlist: $(NETLISTS)

cells: build/spice/cells.spice

# LEAF NETLISTS
# A leaf netlisted as its own top has its .subckt and .ends commented out.
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >/dev/null
	@test -s $@
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

# ALL CELLS BELOW THE SLICE IN ONE FILE
build/spice/cells.spice: $(NETLISTS) spice/whaslice_core.spice
	@mkdir -p build/spice
	cat $^ > $@

# ONE DECK AT ONE CORNER
# make bench DECK=benches/ota_dc.sp CORNER=tt SEED=0
bench: $(patsubst cells/%.sch,build/xschem/%.spice,$(wildcard cells/*.sch))
	@test -n "$(DECK)" || { echo "make bench needs DECK=benches/NAME.sp" >&2; exit 2; }
	tclsh tester/rundeck.tcl $(DECK) $(CORNER) $(SEED)

clean:
	rm -rf build
