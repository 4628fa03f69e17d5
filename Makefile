BLOCKS := tune_ctrl trim_bank out_buffer agc bias
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

NETLISTS := $(patsubst %,build/netlist/%.spice,$(BLOCKS))

.PHONY: all netlist
all: netlist build/netlist/vco_core.spice build/extracted/vco_core.spice build/netlist/hbt_pairs.txt

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch | build/netlist
	xschem $(XSCHEM_FLAGS) -o build/netlist $<
	test -s $@

build/netlist:
	mkdir -p $@ $@/hier $(HOME)/.xschem

build/netlist/vco_core.spice: xschem/vco_core.sch xschem/vco_core.sym | build/netlist
	xschem $(XSCHEM_FLAGS) -o build/netlist $<
	test -s $@

# The benches simulate the drawn core from its layout, as signoff does, so they and the lists
# below take the device names of this extraction.
build/extracted/vco_core.spice: build/layout/vco_core.gds build/netlist/vco_core.spice signoff/vco_core.toml
	signoff extract signoff/vco_core.toml vco_core
	test -s $@

# collector and emitter nets of every HBT, for the VCE maximum of the benches
build/netlist/hbt_pairs.txt: tools/hbtlist.tcl spice/boxwood_vco.spice $(NETLISTS) build/extracted/vco_core.spice
	tclsh tools/hbtlist.tcl build/netlist/hbt_save.inc $@ build/netlist/hbt_init.inc spice/boxwood_vco.spice $(NETLISTS) build/extracted/vco_core.spice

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

# LAYOUT
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout-picture
build/layout/vco_core.gds: layout/vco_core.tcl layout/extblock.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set; it names the Python with the klayout module" >&2; exit 1; }
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/vco_core.tcl > magic.log 2>&1 || { tail -5 magic.log >&2; exit 1; }
	grep -q '^wrote ' build/layout/magic.log
	$(PYTHON_EXE) layout/extblock.py $@

layout: build/layout/vco_core.gds build/netlist/vco_core.spice
	signoff run signoff/vco_core.toml | tee build/layout/signoff.log
	grep -q '^SIGNOFF PASS' build/layout/signoff.log
	$(PYTHON_EXE) tools/rulecheck.py build/layout/vco_core.gds vco_core
	@echo "make layout: vco_core drawn; DRC, LVS, extraction and its core_ac row signed off; LU.b and wide-metal spacing clean"

layout-picture: build/layout/vco_core.gds
	$(PYTHON_EXE) layout/picture.py build/layout/vco_core.gds doc/vco_core_layout.png

model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1
