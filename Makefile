# arbgyr build, benches and tests

CONFIG  := signoff/arbgyr.toml
JOBS    ?= $(shell nproc)
CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
BENCHES := pfd pump bias dac vco peakdet dividers noise spur bands buffer
LOOP_CORNERS := tt ss ff
LOOP_RUNS := $(addprefix loop-transistors-,$(LOOP_CORNERS))

.PHONY: all netlist layout test loop loop-transistors model benches crossings model-loop signoff clean registers rtl-check logic reset $(addprefix bench-,$(BENCHES)) $(LOOP_RUNS)

all: netlist layout

netlist: $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

build/cells/%.spice: cells/%.sch scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

# Drawn oscillator core and its merged extraction. Magic exits 0 after a
# script error, so each step removes its output first and checks it after.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vco_core.merged.spice

build/layout/vco_core.gds: layout/vco_core.tcl
	@mkdir -p build
	rm -f $@
	$(MAGIC) layout/vco_core.tcl </dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s $@ || { tail -20 build/layout.log; echo "layout: $@ was not written"; exit 1; }

build/layout/vco_core.merged.spice: build/layout/vco_core.gds layout/extract.tcl
	rm -f $@
	$(MAGIC) layout/extract.tcl </dev/null > build/extract.log 2>&1 || { tail -20 build/extract.log; exit 1; }
	@test -s $@ || { tail -20 build/extract.log; echo "layout: $@ was not written"; exit 1; }

# Unit tests of the measurement code, then every cell netlists and the
# configuration reads.
test: netlist rtl-check layout
	tclsh tests/all.tcl
	python3 tests/budget_test.py
	signoff validate $(CONFIG)

# Register package and C header from the one description
registers:
	tclsh scripts/registers.tcl rtl/registers.tcl rtl/pll_regs_pkg.sv firmware/pll_regs.h

# The logic compiles in Icarus, lints clean in Verilator and synthesises in
# Yosys with no latch.
RTL := rtl/pll_regs_pkg.sv rtl/pll_ctrl.sv

rtl-check:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/pll_ctrl.vvp $(RTL)
	verilator --lint-only -Wall -Wno-UNUSEDPARAM --top-module pll_ctrl $(RTL)
	yosys -q -p "read_slang $(RTL) --top pll_ctrl; synth -top pll_ctrl; select -assert-none t:*latch* t:*LATCH*; check -assert"

# Logic benches (no corner)
logic:
	signoff sim $(CONFIG) logic

reset:
	signoff sim $(CONFIG) reset

# Closed loop on transistors at the typical corner
loop: netlist
	signoff sim $(CONFIG) loop --corner tt

# The settling run with every analog block on transistors at tt, ss and ff,
# three at a time, outside CI; figures in build/loop-transistors/summary.txt.
# A corner that stops is recorded with its exit status and the others go on.
loop-transistors: netlist
	$(MAKE) -j3 $(LOOP_RUNS)
	tclsh scripts/loop_transistors.tcl build/loop-transistors $(LOOP_CORNERS)

$(LOOP_RUNS): loop-transistors-%:
	mkdir -p build/loop-transistors
	rm -rf build/loop-transistors/$* build/loop-transistors/$*.status
	status=0; /usr/bin/time -f "@cpu %U %S" -o build/loop-transistors/$*.time \
	    signoff sim $(CONFIG) loop_transistors --corner $* --out build/loop-transistors/$* \
	    > build/loop-transistors/$*.log 2>&1 || status=$$?; echo $$status > build/loop-transistors/$*.status

# Fitted model, noise budget and cold starts at the typical corner
model: netlist
	signoff sim $(CONFIG) model --corner tt

# Block benches at the typical corner, one after another
benches: $(addprefix bench-,$(BENCHES))

$(addprefix bench-,$(BENCHES)): bench-%: netlist
	signoff sim $(CONFIG) $* --corner tt

# Short block benches at the crossings of the corner ranges, two at a time,
# outside CI; figures in build/crossings/summary.txt
crossings: netlist
	tclsh scripts/crossings.tcl

model-loop:
	tclsh model/loop_ideal.tcl build/model/loop_ideal

signoff: netlist
	signoff run -j $(JOBS) $(CONFIG)

clean:
	rm -rf build
