# arbgyr build, benches and tests

CONFIG  := signoff/arbgyr.toml
CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
BENCHES := pfd pump bias dac vco peakdet dividers noise

.PHONY: all netlist test loop benches model-loop signoff clean $(addprefix bench-,$(BENCHES))

all: netlist

netlist: $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

build/cells/%.spice: cells/%.sch scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

# Unit tests of the measurement code, then every cell netlists and the
# configuration reads.
test: netlist
	tclsh tests/all.tcl
	python3 tests/budget_test.py
	signoff validate $(CONFIG)

# Closed loop on transistors at the typical corner
loop: netlist
	signoff sim $(CONFIG) loop --corner tt

# Block benches at the typical corner, one after another
benches: $(addprefix bench-,$(BENCHES))

$(addprefix bench-,$(BENCHES)): bench-%: netlist
	signoff sim $(CONFIG) $* --corner tt

model-loop:
	tclsh model/loop_ideal.tcl build/model/loop_ideal

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
