# hokan-lo build and checks

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist test test-model signoff logic loop-typ tuning-typ logic-reset lint clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

test: netlist
	tclsh tests/all.tcl
	$(MAKE) --no-print-directory test-model

test-model:
	python3 -m unittest discover -s tests/model -t .

signoff: netlist
	signoff run signoff/hokan_lo.toml

# controller cases in Icarus around the cycle plant, and the reset test
logic:
	tclsh bench/run.tcl logic

# transistor loop at typical and its lock-transient plot; signoff sim exits
# non-zero while a row of the bench is open, and the plot still shows the run
loop-typ: netlist
	-signoff sim signoff/hokan_lo.toml loop --corner typ
	python3 scripts/plot_lock.py build/signoff/hokan_lo.sim.loop/spec/loop/typ doc/plots/lock_transient.png

# tuning curves at typical
tuning-typ: netlist
	-signoff sim signoff/hokan_lo.toml vco --corner typ
	python3 scripts/plot_tuning.py build/signoff/hokan_lo.sim.vco/spec/vco/typ/vco_table.txt typ doc/plots/tuning_curves.png

# controller reset test in Icarus
logic-reset:
	tclsh scripts/logic_reset.tcl

# controller lint, and synthesis in Yosys with no latch
RTL := $(wildcard rtl/*.sv)
lint:
	verilator --lint-only -Wall --top-module hokan_ctrl $(RTL)
	yosys -q -p 'read_slang $(RTL); synth -top hokan_ctrl; select -assert-none t:$$_DLATCH* t:$$dlatch*'

clean:
	rm -rf build
