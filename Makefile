BLOCKS := tune_ctrl trim_bank out_buffer agc bias
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

NETLISTS := $(patsubst %,build/netlist/%.spice,$(BLOCKS))

.PHONY: all netlist
all: netlist build/netlist/vco_core.spice build/extracted/merged/vco_core.spice build/netlist/hbt_pairs.txt build/model/boxwood_vco.osdi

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

# The same extraction with each group of parallel MOS fingers as one device with m = N, which
# simulates seven times faster and gives the same waveforms; signoff/boxwood.toml names it as
# vco_core's extracted netlist, and signoff checks it against the schematic and Magic's capacitance.
build/extracted/merged/vco_core.spice: tools/mergefingers.tcl build/extracted/vco_core.spice
	mkdir -p build/extracted/merged
	tclsh tools/mergefingers.tcl build/extracted/vco_core.spice $@

# collector and emitter nets of every HBT, for the VCE maximum of the benches
build/netlist/hbt_pairs.txt: tools/hbtlist.tcl spice/boxwood_vco.spice $(NETLISTS) build/extracted/vco_core.spice
	tclsh tools/hbtlist.tcl build/netlist/hbt_save.inc $@ build/netlist/hbt_init.inc spice/boxwood_vco.spice $(NETLISTS) build/extracted/vco_core.spice

# TESTS AND RUNS
.PHONY: test trim sim-typ corners mc crossings block-crossings modes grids bandgap-levels trim-params layout model datasheet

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

# each block's shortest bench at tt, ss and ff, -40 and 85 C, 3.0 and 3.6 V, passives with and against
# the process (100 runs, 2 at a time)
BLOCKS_ONLY :=
block-crossings: all
	tclsh tools/blockcrossings.tcl $(if $(BLOCKS_ONLY),--only "$(BLOCKS_ONLY)")

# wake-up, power-up, IBIAS of 45 and 55 uA and passives opposite the MOS process, at both band ends
# and eight corners (104 runs, 3 at a time), recorded in doc/modes.md
MODES_ONLY :=
MODES_CORNERS :=
modes: all
	tclsh tools/modes.tcl $(if $(MODES_ONLY),--only "$(MODES_ONLY)") $(if $(MODES_CORNERS),--corners "$(MODES_CORNERS)")

# the supply-step and set-point rows at the four corners and the window rows at six, at their own
# points (36 runs), recorded in doc/grids.md
GRIDS_ONLY :=
grids: all
	tclsh tools/modes.tcl --set grids --jobs 6 $(if $(GRIDS_ONLY),--only "$(GRIDS_ONLY)")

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

# MODEL
build/model/boxwood_vco.osdi: model/boxwood_vco.va
	mkdir -p build/model
	openvaf $< -o $@

# The model bench at typical through signoff, then the model's own curves over every code
model: all
	signoff sim signoff/boxwood.toml model --corner typ --out build/model/signoff
	tclsh tools/modelcurves.tcl build/model/signoff typ build/model/typ

# DATASHEET
# doc/datasheet.md and its plots from the last sign-off run and the model's records. RUN_COMMIT
# names the run's commit where the run's inputs match several; the generator checks it.
SIGNOFF_RUN := build/signoff/boxwood
MODEL_RECORDS := build/model/typ
RUN_COMMIT :=
datasheet:
	@command -v gnuplot > /dev/null || { echo "make datasheet: gnuplot is not installed (Debian package gnuplot-nox)" >&2; exit 1; }
	@test -f $(SIGNOFF_RUN)/report.json || { echo "make datasheet: $(SIGNOFF_RUN) holds no sign-off run (no report.json)" >&2; exit 1; }
	$(MAKE) layout-picture
	tclsh tools/plots.tcl --run $(SIGNOFF_RUN) --model $(MODEL_RECORDS) --out doc --work build/datasheet
	tclsh tools/datasheet.tcl --run $(SIGNOFF_RUN) --model $(MODEL_RECORDS) --plots build/datasheet/plots.txt \
		--commit "$(RUN_COMMIT)" --out doc/datasheet.md \
		--command "make datasheet SIGNOFF_RUN=$(SIGNOFF_RUN) MODEL_RECORDS=$(MODEL_RECORDS)$(if $(RUN_COMMIT), RUN_COMMIT=$(RUN_COMMIT))"
