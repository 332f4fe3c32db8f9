# hokan-lo build and checks

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist test signoff clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

test: netlist
	tclsh tests/all.tcl

signoff: netlist
	signoff run signoff/hokan_lo.toml

clean:
	rm -rf build
