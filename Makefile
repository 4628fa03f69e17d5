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

# vco_core keeps only its own subcircuit, since nic and vic come from their own netlists
build/netlist/vco_core.spice: xschem/vco_core.sch xschem/nic.sym xschem/vic.sym | build/netlist
	xschem $(XSCHEM_FLAGS) -o build/netlist/hier $<
	awk '/^\.subckt vco_core/{keep=1} keep{print} keep && /^\.ends/{exit}' build/netlist/hier/vco_core.spice > $@
	grep -q '^\.ends' $@

# collector and emitter nets of every HBT, for the VCE maximum of the benches
build/netlist/hbt_pairs.txt: tools/hbtlist.tcl spice/boxwood_vco.spice $(NETLISTS) build/netlist/vco_core.spice
	tclsh tools/hbtlist.tcl build/netlist/hbt_save.inc $@ build/netlist/hbt_init.inc spice/boxwood_vco.spice $(NETLISTS) build/netlist/vco_core.spice

# TESTS AND RUNS
.PHONY: test trim sim-typ corners mc crossings bandgap-levels trim-params layout model datasheet

test:
	tclsh tests/run.tcl

trim:
	tclsh tools/trim.tcl "$(FMEAS)" "$(CODE)"

sim-typ: all
	signoff sim signoff/boxwood.toml tuning --corner typ

corners: all
	signoff run signoff/boxwood.toml

# 30 fixed-seed mismatch samples of the gain bench and of the tuning ratio at code 7
SAMPLES := 30
mc: all
	tclsh tools/mc.tcl --samples $(SAMPLES)

# code 0 at VF = 1.2 V and code 7 at VF = 2.4 V, tt, ss and ff at -40 and 85 C and 3.0 and 3.6 V
ONLY :=
crossings: all
	tclsh tools/crossings.tcl $(if $(ONLY),--only "$(ONLY)")

# settled levels of the bias block, which the oscillator benches hold for their operating point
bandgap-levels: all
	tclsh tools/bglevels.tcl

trim-params: all
	tclsh tools/trimparams.tcl

layout model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1
