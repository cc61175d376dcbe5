PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

CELLS := kb_banks kb_bootsw kb_boost kb_opamp kb_comp kb_ladder kb_phases kb_dacdrv
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/kombank.toml
CONFIGS := signoff/kombank.toml signoff/kb_opamp.toml signoff/kb_banks.toml
CORNER ?= tt

.PHONY: all build netlist rtl sequencer sequencer-bench flow layout layout-check layout-plots model-params model-sndr stage test signoff block blocks crossed settled-state mismatch clean

# STAGE AT ONE CORNER
all: stage

stage: build
	signoff sim $(CONFIG) stage --corner $(CORNER)

build: netlist rtl sequencer build/layout/kb_banks_lvs.spice build/layout/kb_opamp_sim.spice build/layout/kb_banks_sim.spice

# SCHEMATICS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/xschem build/xschem_home/.xschem
	cd xschem && HOME=$(CURDIR)/build/xschem_home xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/xschem $*.sch
	@test -s $@ || { echo "no netlist for $*"; exit 1; }
	@! grep -q '^\*\*\.subckt' $@ || { echo "$@ is not a subcircuit"; exit 1; }

# SEQUENCER
rtl: build/rtl/kb_wakeup.vvp

build/rtl/kb_wakeup.vvp: rtl/kb_wakeup.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

sequencer: build/seq/kb_wakeup_syn.spice

build/seq/kb_wakeup_syn.v: rtl/kb_wakeup.sv tools/synth_wakeup.tcl
	@mkdir -p build/seq
	STDCELL_LIB=$(STDCELL_LIB) TMPDIR=/tmp yosys -q -l build/seq/synth.log -c tools/synth_wakeup.tcl

build/seq/kb_wakeup_syn.spice: build/seq/kb_wakeup_syn.v tools/vlog2spice.py
	$(PYTHON) tools/vlog2spice.py $< $(STDCELL_SPICE) $@

sequencer-bench: rtl/kb_wakeup.sv bench/kb_wakeup_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/kb_wakeup_tb.vvp rtl/kb_wakeup.sv bench/kb_wakeup_tb.sv
	vvp -N build/rtl/kb_wakeup_tb.vvp | tee build/rtl/kb_wakeup_tb.log | grep -E '^(FAIL|checks|failures)'
	@grep -q '^failures = ' build/rtl/kb_wakeup_tb.log

# SEQUENCER THROUGH THE STOCK ORFS FLOW
flow:
	$(PYTHON) flow/run.py

# LAYOUT OF THE OP-AMP AND THE BANKS
# The .mag files and the loop bench's nodesets are generated and committed; layout-check runs DRC,
# LVS and extraction outside signoff. The banks are compared with their schematic less the
# wire-load estimates, which the extracted wiring replaces.
layout: build/xschem/kb_opamp.spice build/xschem/kb_banks.spice
	$(PYTHON) layout/kb_opamp_layout.py
	$(PYTHON) layout/loop_nodeset.py
	$(PYTHON) layout/kb_banks_layout.py

build/layout/kb_banks_lvs.spice: build/xschem/kb_banks.spice layout/kb_banks_lvs_netlist.py
	$(PYTHON) layout/kb_banks_lvs_netlist.py

# The stage benches simulate the drawn blocks from these netlists: Magic's extraction with the fingers
# of each drawn transistor joined, which keeps every schematic instance and its own mismatch draw.
build/layout/kb_opamp_sim.spice: layout/kb_opamp.mag build/xschem/kb_opamp.spice layout/check.sh layout/merge_fingers.py
	ONLY=extract OUT=$(CURDIR)/build/layout/extract_opamp layout/check.sh
	$(PYTHON) layout/merge_fingers.py build/layout/extract_opamp/kb_opamp_pex.spice build/xschem/kb_opamp.spice $@

build/layout/kb_banks_sim.spice: layout/kb_banks.mag build/layout/kb_banks_lvs.spice layout/check.sh layout/merge_fingers.py
	CELL=kb_banks ONLY=extract OUT=$(CURDIR)/build/layout/extract_banks layout/check.sh
	$(PYTHON) layout/merge_fingers.py build/layout/extract_banks/kb_banks_pex.spice build/layout/kb_banks_lvs.spice $@

layout-check: build/xschem/kb_opamp.spice build/layout/kb_banks_lvs.spice
	OUT=$(CURDIR)/build/layout/check layout/check.sh
	CELL=kb_banks SCHEMATIC=$(CURDIR)/build/layout/kb_banks_lvs.spice OUT=$(CURDIR)/build/layout/check_banks layout/check.sh

layout-plots:
	$${PYTHON_EXE:-python3} tools/plot_layout.py kb_opamp
	$${PYTHON_EXE:-python3} tools/plot_layout.py kb_banks

# REAL-NUMBER MODEL
# model-params writes model/params/CORNER.txt from block decks; model-sndr prints the model's
# spectrum figures at each corner.
model-params: netlist
	$(PYTHON) -m model.corners

model-sndr:
	$(PYTHON) -m model.sndr

# TESTS AND SIGN-OFF
test: build
	$(PYTHON) -m pytest -q
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

signoff: build
	signoff run $(CONFIG)

# ONE BLOCK DECK AT ONE CORNER
block:
	$(PYTHON) tools/runblock.py $(DECK) --corner $(CORNER) $(foreach n,$(NETS),--include build/xschem/$(n).spice)

clean:
	rm -rf build

# BLOCK DECKS AT THEIR CORNERS, RECORDED IN runs/blocks.txt
blocks: netlist sequencer build/layout/kb_opamp_sim.spice build/layout/kb_banks_sim.spice
	$(PYTHON) tools/record_blocks.py --run $(if $(DECKS),--decks $(DECKS))

# SETTLED STATE OF THE MISMATCH BENCH AND THE MODEL SWEEP
# bench/settled_state.spice is generated and committed: a tt wake-up of the netlists below, read at a
# CLK rise where bank X ends its amplify, gives every node its .ic. Run it again after any change to
# a netlist, the stage netlist or the harness; a test fails while the recorded netlists differ.
settled-state: netlist sequencer build/layout/kb_opamp_sim.spice build/layout/kb_banks_sim.spice
	$(PYTHON) tools/settled_state.py

# MISMATCH BENCH AT TT, RECORDED IN runs/mismatch_tt.txt
# The 30 samples through signoff sim on JOBS cores, with the statistics of gain_match and
# offset_match, the samples without figures and the CPU time.
JOBS ?= 4
mismatch: build
	$(PYTHON) tools/record_mismatch.py --run --jobs $(JOBS)

# BLOCK DECKS AT THE CROSSED CORNERS, RECORDED IN runs/crossed.txt
# The corners come from bench/crossed_corners.toml and are not signed off. Two decks run at a time.
crossed: netlist sequencer
	$(PYTHON) tools/record_crossed.py $(if $(DECKS),--decks $(DECKS))
