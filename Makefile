BLOCKS := nic vic tune_ctrl trim_bank out_buffer agc bias
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

NETLISTS := $(patsubst %,build/netlist/%.spice,$(BLOCKS))

.PHONY: all netlist
all: netlist build/netlist/vco_core.spice build/netlist/hbt_pairs.txt

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch | build/netlist
	xschem $(XSCHEM_FLAGS) -o build/netlist $<
	test -s $@

build/netlist:
	mkdir -p $@ $@/hier $(HOME)/.xschem

build/netlist/vco_core.spice: xschem/vco_core.sch xschem/vco_core.sym | build/netlist
	xschem $(XSCHEM_FLAGS) -o build/netlist $<
	test -s $@

# collector and emitter nets of every HBT, for the VCE maximum of the benches
build/netlist/hbt_pairs.txt: tools/hbtlist.tcl spice/boxwood_vco.spice $(NETLISTS) build/netlist/vco_core.spice
	tclsh tools/hbtlist.tcl build/netlist/hbt_save.inc $@ build/netlist/hbt_init.inc spice/boxwood_vco.spice $(NETLISTS) build/netlist/vco_core.spice

# TESTS AND RUNS
.PHONY: test trim sim-typ corners mc layout model datasheet

test:
	tclsh tests/run.tcl

trim:
	tclsh tools/trim.tcl "$(FMEAS)" "$(CODE)"

sim-typ: all
	signoff sim signoff/boxwood.toml tuning --corner typ

corners: all
	signoff run signoff/boxwood.toml

mc: all
	signoff sim signoff/boxwood.toml gain --corner typ --samples 8

layout model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1
