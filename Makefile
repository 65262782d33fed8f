CELLS    := ota winsw comparator bias trimdac testmux
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER   ?= tt
SEED     ?= 0
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.DELETE_ON_ERROR:
.PHONY: netlist cells bench sim clean

netlist: $(NETLISTS)

cells: build/spice/cells.spice build/spice/whaslice_core.spice

# LEAF NETLISTS
# A leaf netlisted as its own top has its .subckt and .ends commented out.
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >/dev/null
	@test -s $@
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

# CORE AND ALL CELLS BELOW THE SLICE
build/spice/whaslice_core.spice: build/xschem/ota.spice build/xschem/winsw.spice build/xschem/comparator.spice spice/whaslice_core.spice
	@mkdir -p build/spice
	cat $^ > $@

build/spice/cells.spice: build/xschem/bias.spice build/xschem/trimdac.spice build/xschem/testmux.spice build/spice/whaslice_core.spice
	@mkdir -p build/spice
	cat $^ > $@

# ONE DECK AT ONE CORNER
# make bench DECK=benches/ota_dc.sp CORNER=tt SEED=0
bench: $(patsubst cells/%.sch,build/xschem/%.spice,$(wildcard cells/*.sch))
	@test -n "$(DECK)" || { echo "make bench needs DECK=benches/NAME.sp" >&2; exit 2; }
	tclsh tester/rundeck.tcl $(DECK) $(CORNER) $(SEED)

# WHOLE SLICE ON THE PATTERN
# make sim CORNER=ss CODE=32
CODE ?= 32
sim: cells
	tclsh tester/rundeck.tcl benches/decode_typical.sp $(CORNER) $(SEED) code=$(CODE)

clean:
	rm -rf build

# DRAWN CORE
# make layout draws the core in Magic (build/layout/whaslice_core.gds), and
# make ext extracts it, capacitance only, into build/extracted/.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout ext
layout: build/layout/whaslice_core.gds

build/layout/whaslice_core.gds: $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	rm -f $@ build/layout/*.mag
	cd build/layout && echo 'source ../../layout/whaslice_core.tcl; whaslice_core; quit -noprompt' | \
	    magic -dnull -noconsole -rcfile $(MAGICRC) > magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log >&2; exit 1; }

ext: build/extracted/whaslice_core.spice

build/extracted/whaslice_core.spice: build/layout/whaslice_core.gds build/spice/cells.spice
	signoff extract signoff/whaslice_core.toml whaslice_core
	@test -s $@

# The datasheet's picture of the drawn core, with KLayout's Python
.PHONY: layout-plot
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/whaslice_core.gds whaslice_core doc/layout.png 600

# INNER PROBES ON THE EXTRACTED CORE
# signoff maps a probe such as v(xcore.xsw.p_e) onto the extracted netlist only
# where the deck instantiates the core itself; the slice's benches reach it
# through whaslice. This stand-in runs window_edges and testmux_timing with
# the flat names (xcore.xsw_p_e) at tt and ss_cold and prints their figures.
PROBE_DECKS := window_edges testmux_timing
.PHONY: inner-probes
inner-probes: cells layout
	@mkdir -p build/probe
	@for deck in $(PROBE_DECKS); do \
	    sed 's/xcore\.xsw\./xcore.xsw_/g' benches/$$deck.sp > build/probe/$$deck.sp; \
	done
	@{ echo 'include = "signoff/whaslice.limits.toml"'; \
	   sed -n '/^\[library\]/,/^\[\[bench\]\]/p' signoff/whaslice.toml | sed '$$d'; \
	   for deck in $(PROBE_DECKS); do \
	       printf '[[bench]]\nname = "%s"\ndeck = "build/probe/%s.sp"\n\n' $$deck $$deck; \
	   done; } > build/probe/probes.toml
	@for deck in $(PROBE_DECKS); do for corner in tt ss_cold; do \
	    signoff sim build/probe/probes.toml $$deck --corner $$corner --out build/probe/$$deck.$$corner \
	        | grep "^$$deck " || exit 1; \
	done; done

# TESTS AND SIGN-OFF
# signoff exits 1 on SIGNOFF FAIL and 0 on OPEN or PASS.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test check
test:
	tclsh tests/all.tcl

# The configurations run side by side, because the drawn core's runs fit
# into the cores that the slice's last long searches leave idle.
check: cells layout cosim
	$(MAKE) -s test
	@mkdir -p build/check
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    { signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status; } & \
	done; wait
	@status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat build/check/$$name.log; \
	    test "$$(cat build/check/$$name.status)" = 0 || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# TESTER'S TRIM SEARCH
# make trim CORNER=tt SEED=3, with DECODE=1 to follow it with the pattern
.PHONY: trim
trim: cells
	tclsh tester/trim.tcl $(if $(DECODE),-decode) $(CORNER) $(SEED)

# RECORDS OUTSIDE SIGN-OFF
# Each block's shortest bench at the crossings of the specification's ranges,
# and the start-up bench after a 10 ns and a 100 us supply ramp
.PHONY: crossings ramps
crossings ramps: cells
	tclsh tester/records.tcl $@ -jobs 4 -out doc/$@.md

# COUNTER BENCHES
# make logic runs the counter's bench around the model and its reset test in
# Icarus, in build/logic.
.PHONY: logic
logic:
	tclsh tb/logic.tcl

# REAL-NUMBER MODEL
# make model CORNER=tt SEED=3 compiles the model and measures its parameters
# in block runs on the slice, with the core as extracted (CORE=schematic for
# its schematic), and prints them. make scan SEED=3 VTEST=-8m:8m:0.25m steps
# the test pin on the model with its noise and reads each 256-strobe count
# through the counter, as the production tester does.
CORE ?= extracted
MODEL_NETLIST := $(if $(filter schematic,$(CORE)),build/spice/cells.spice,build/spice/cells_extracted.spice)
SCAN_SEED := $(if $(filter command line environment,$(origin SEED)),$(SEED))

# The noise estimate runs the transconductor and the comparator on their own
# schematics, so both go in beside the extracted core.
build/spice/cells_extracted.spice: build/xschem/bias.spice build/xschem/trimdac.spice build/xschem/testmux.spice build/xschem/ota.spice build/xschem/comparator.spice build/extracted/whaslice_core.spice
	@mkdir -p build/spice
	cat $^ > $@

.PHONY: model scan
model: $(MODEL_NETLIST)
	@mkdir -p build/model
	iverilog -g2012 -o build/model/whaslice_model.vvp model/whaslice_model.sv
	tclsh model/bench.tcl -params -netlist $(MODEL_NETLIST) -dir build/model/$(CORNER)_$(SEED) $(CORNER) $(SEED)

scan: $(MODEL_NETLIST)
	tclsh tester/scan.tcl -seed "$(SCAN_SEED)" -vtest "$(VTEST)" -corner $(CORNER) -netlist $(MODEL_NETLIST)

# COUNTER PLACE AND ROUTE
# make flow runs the stock OpenROAD flow on the test-mode counter in
# build/flow/ and prints its worst slack and its violations.
.PHONY: flow
flow:
	sh flow/run.sh

# DECISION TIME AGAINST PULSE LEVEL
# make decision-sweep CORNER=ss times the decision at pulses of 0.5 to 10 mV
# on a part trimmed there by the SAR, with the core as extracted.
.PHONY: decision-sweep
decision-sweep: $(MODEL_NETLIST)
	@mkdir -p build/decision/$(CORNER)_$(SEED)
	tclsh tester/trim.tcl -decision -amplitudes "0.5m 1m 2m 5m 10m" -netlist $(MODEL_NETLIST) \
	    -dir build/decision/$(CORNER)_$(SEED) $(CORNER) $(SEED) > build/decision/$(CORNER)_$(SEED)/figures.txt
	cat build/decision/$(CORNER)_$(SEED)/figures.txt

# COUNTER FOR CO-SIMULATION
# d_cosim needs a timescale, which the RTL does not carry, so one is compiled
# in front of it.
.PHONY: cosim
cosim: build/cosim/whaslice_counter.vvp

build/cosim/whaslice_counter.vvp: rtl/whaslice_counter.sv
	@mkdir -p build/cosim
	printf '`timescale 1ns/1ps\n' > build/cosim/timescale.sv
	iverilog -g2012 -o $@ build/cosim/timescale.sv $<
