SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NGSPICE_SHARE := $(shell dirname $$(command -v ngspice))/../share/ngspice
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
RTL := rtl/storc_seq.sv rtl/storc_cal.sv rtl/storc_recon.sv rtl/storc_logic.sv
LOGIC_LIB := $(BUILD)/logic/storc_logic.so

.PHONY: all netlist stage-netlist layout stage-extracted logic model ctrl-build ctrl adc adc-mismatch printed flow flow-png datasheet datasheet-build test pytest signoff clean help
all: netlist stage-netlist layout stage-extracted logic model ctrl-build

help:
	@echo "make netlist  - xschem leaf cells to $(BUILD)/netlist/CELL.spice, and spice/storc_drv.spice beside them"
	@echo "make stage-netlist - the residue stage with its leaf cells in one file, $(BUILD)/netlist/storc_stage_full.spice"
	@echo "make layout  - the residue stage drawn by Magic from layout/*.tcl, $(BUILD)/layout/storc_stage.gds"
	@echo "make stage-extracted - the drawn stage's extraction, fingers and MIM units merged, $(BUILD)/extracted/storc_stage_merged.spice"
	@echo "make logic    - storc_logic through Verilator into $(LOGIC_LIB) for d_cosim"
	@echo "make model    - the real-number stage model around the logic: $(MODEL_BIN) (Verilator) and $(MODEL_VVP) (Icarus)"
	@echo "make ctrl     - the controller's bench: Verilator bench around the model and Icarus reset test (checks, failures, unknown)"
	@echo "make adc      - the main job: the whole converter at typical (calibration, then DC codes)"
	@echo "make printed  - outside CI: tg, clk and drv at the four corners, tg and clk at the crossings (printed figures, no row)"
	@echo "make datasheet - doc/plots and the tables of doc/datasheet.md and README.md from the last make signoff (build/signoff)"
	@echo "make adc-mismatch - outside CI: the whole converter at typical with fixed-seed mismatch samples (sweeps/adc_mismatch.toml)"
	@echo "make flow     - storc_logic through the stock ORFS flow (sky130hd) into $(BUILD)/flow, judged at slow and fast (the flow bench)"
	@echo "make flow-png - doc/storc_logic_layout.png from the flow's GDS"
	@echo "make test     - everything from source, the script tests, signoff run on every configuration in signoff/, the datasheet under build/datasheet"

netlist: $(NETLISTS) $(BUILD)/netlist/storc_drv.spice

# storc_drv is hand-written SPICE, copied to where [library] reads it
$(BUILD)/netlist/storc_drv.spice: spice/storc_drv.spice
	@mkdir -p $(BUILD)/netlist
	cp $< $@

# HOME may be empty in CI, and xschem wants a ~/.xschem: it gets one under build/
$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(BUILD)/netlist $(BUILD)/xschem_home/.xschem
	cd $(BUILD)/netlist && HOME=$(abspath $(BUILD)/xschem_home) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  -o $(abspath $(BUILD)/netlist) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' $(abspath $<) > $*.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt $* (see $(BUILD)/netlist/$*.log)"; exit 1; }

# the stage's SPICE level with its leaf cells, the schematic of storc_stage.toml
STAGE_CELLS := storc_ota storc_cmfb storc_capset storc_tg
stage-netlist: $(BUILD)/netlist/storc_stage_full.spice $(BUILD)/netlist/storc_stage_lvs.spice
$(BUILD)/netlist/storc_stage_full.spice: spice/storc_stage.spice $(STAGE_CELLS:%=$(BUILD)/netlist/%.spice)
	cat $^ > $@

# LVS and extraction view: the estimated wire capacitors dropped (LVS refuses them)
$(BUILD)/netlist/storc_stage_lvs.spice: $(BUILD)/netlist/storc_stage_full.spice
	grep -v -E '^[Cc][^ ]* ' $< > $@
	@! grep -q -E '^[Cc]' $@ || { echo "an ideal capacitor is left in $@"; exit 1; }

# the GDS is built, never committed
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(BUILD)/layout/storc_stage.gds
$(BUILD)/layout/storc_stage.gds: $(wildcard layout/*.tcl)
	@mkdir -p $(BUILD)/layout
	CELL=storc_stage magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl > $(BUILD)/layout/magic.log 2>&1 </dev/null \
	  || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@ (see $(BUILD)/layout/magic.log)"; exit 1; }

# signoff's flat extraction with the key cleared (or it writes the given netlist back), then merged
stage-extracted: $(BUILD)/extracted/storc_stage_merged.spice
$(BUILD)/extracted/storc_stage_merged.spice: $(BUILD)/layout/storc_stage.gds $(BUILD)/netlist/storc_stage_lvs.spice scripts/merge_extraction.py
	@mkdir -p $(BUILD)/extracted
	signoff extract -D stage_extracted= signoff/storc_stage.toml storc_stage --out $(BUILD)/signoff/extract_storc_stage \
	  --to $(BUILD)/extracted/magic > $(BUILD)/extracted/extract.log 2>&1 || { tail -20 $(BUILD)/extracted/extract.log; exit 1; }
	@head -1 $(BUILD)/extracted/magic/storc_stage.spice | grep -q 'extracted by Magic' \
	  || { echo "signoff extract wrote no extraction of Magic's (see $(BUILD)/extracted/extract.log)"; exit 1; }
	python3 scripts/merge_extraction.py $(BUILD)/extracted/magic/storc_stage.spice $@

logic: $(LOGIC_LIB)

# vlnggen names its library after the first .v argument: the top wrapper is rtl/storc_logic_top.v.
$(LOGIC_LIB): $(RTL) rtl/storc_logic_top.v
	@mkdir -p $(BUILD)/logic
	cd $(BUILD)/logic && ngspice -b $(NGSPICE_SHARE)/scripts/vlnggen $(addprefix $(abspath .)/,rtl/storc_logic_top.v $(RTL)) > vlnggen.log 2>&1
	@test -f $(BUILD)/logic/storc_logic_top.so || { echo "vlnggen wrote no library (see $(BUILD)/logic/vlnggen.log)"; exit 1; }
	cp $(BUILD)/logic/storc_logic_top.so $@

# BLKSEQ waived: the model's clocked blocks are ordered steps on real numbers
# Verilator runs cycle-based from a C++ clock; Icarus has a clock module of its own
MODEL_SV := model/storc_rng.sv model/storc_stage_model.sv model/storc_cmp_model.sv model/storc_converter_model.sv \
  model/storc_model_tb.sv
MODEL_BIN := $(BUILD)/model/storc_model
MODEL_VVP := $(BUILD)/model/storc_model.vvp
model: $(MODEL_BIN) $(MODEL_VVP)

$(MODEL_BIN): $(MODEL_SV) model/storc_model_main.cpp $(RTL) rtl/storc_logic_top.v
	@mkdir -p $(BUILD)/model
	verilator --cc --exe --build -j 2 -Wall -Wno-BLKSEQ -O3 -CFLAGS -O2 --top-module storc_model_tb \
	  -Mdir $(BUILD)/model/obj -o $(abspath $@) $(MODEL_SV) rtl/storc_logic_top.v $(RTL) \
	  $(abspath model/storc_model_main.cpp) > $(BUILD)/model/verilator.log 2>&1 \
	  || { tail -30 $(BUILD)/model/verilator.log; exit 1; }

$(MODEL_VVP): $(MODEL_SV) model/storc_model_clock.sv $(RTL) rtl/storc_logic_top.v
	@mkdir -p $(BUILD)/model
	iverilog -g2012 -s storc_model_clock -o $@ $(MODEL_SV) model/storc_model_clock.sv \
	  rtl/storc_logic_top.v $(RTL) > $(BUILD)/model/iverilog.log 2>&1 \
	  || { cat $(BUILD)/model/iverilog.log; exit 1; }

# ctrl: the Verilator bench takes --timing for its own steps, the clock still from C++; then the
# Icarus reset test
CTRL_SV := model/storc_rng.sv model/storc_stage_model.sv model/storc_cmp_model.sv model/storc_converter_model.sv \
  model/storc_ctrl_tb.sv
CTRL_BIN := $(BUILD)/ctrl/storc_ctrl
RESET_VVP := $(BUILD)/ctrl/storc_reset.vvp
ctrl-build: $(CTRL_BIN) $(RESET_VVP)

ctrl: ctrl-build
	python3 scripts/ctrl_bench.py --bench $(CTRL_BIN) --reset $(RESET_VVP)

$(CTRL_BIN): $(CTRL_SV) model/storc_ctrl_main.cpp $(RTL) rtl/storc_logic_top.v
	@mkdir -p $(BUILD)/ctrl
	verilator --cc --exe --build --timing -j 2 -Wall -Wno-BLKSEQ -O3 -CFLAGS -O2 --top-module storc_ctrl_tb \
	  -Mdir $(BUILD)/ctrl/obj -o $(abspath $@) $(CTRL_SV) rtl/storc_logic_top.v $(RTL) \
	  $(abspath model/storc_ctrl_main.cpp) > $(BUILD)/ctrl/verilator.log 2>&1 \
	  || { tail -30 $(BUILD)/ctrl/verilator.log; exit 1; }

$(RESET_VVP): tests/logic/storc_reset_tb.sv $(RTL) rtl/storc_logic_top.v
	@mkdir -p $(BUILD)/ctrl
	iverilog -g2012 -s storc_reset_tb -o $@ tests/logic/storc_reset_tb.sv rtl/storc_logic_top.v $(RTL) \
	  > $(BUILD)/ctrl/iverilog.log 2>&1 || { cat $(BUILD)/ctrl/iverilog.log; exit 1; }

adc: all
	signoff sim signoff/storc.toml adc --corner tt

# outside CI: benches with printed figures and no row
PRINTED_JOBS ?= 2
printed: all
	signoff sim signoff/storc.toml tg clk drv --corner tt,ss_cold,ss_hot,ff_hot -j $(PRINTED_JOBS) \
	  --out $(BUILD)/signoff/printed
	signoff sim signoff/storc_crossings.toml tg clk -j $(PRINTED_JOBS) \
	  --corner x_ss_cold_plo,x_ss_hot_plo,x_ff_hot_lv_plo,x_ff_hot_lv_phi,x_ff_cold_phi --out $(BUILD)/signoff/printed_crossings

# outside CI, a converter run a sample
adc-mismatch: all
	signoff sim sweeps/adc_mismatch.toml adc --corner tt --out $(BUILD)/signoff/adc_mismatch

# The flow bench of signoff/storc.toml runs the same script; NUM_CORES caps its threads.
flow:
	bash flow/run.sh

flow-png:
	$${PYTHON_EXE:-python3} scripts/flow_png.py $(BUILD)/flow/results/sky130hd/storc_logic/base/6_final.gds doc/storc_logic_layout.png

pytest:
	python3 -m pytest -q tests

# storc.toml, the longest, starts first; the others run beside it at a lower priority
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OTHER_CONFIGS := $(filter-out signoff/storc.toml,$(CONFIGS))
signoff: all
	@test -f signoff/storc.toml || { echo "signoff/storc.toml is missing"; exit 1; }
	@mkdir -p $(BUILD)/logs
	@for c in $(OTHER_CONFIGS); do n=$$(basename $$c .toml); rm -f $(BUILD)/logs/$$n.rc; \
	  ( nice -n 5 signoff run $$c > $(BUILD)/logs/$$n.log 2>&1; echo $$? > $(BUILD)/logs/$$n.rc ) & done; \
	  signoff run signoff/storc.toml; rc=$$?; wait; \
	  for c in $(OTHER_CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; cat $(BUILD)/logs/$$n.log; \
	    r=$$(cat $(BUILD)/logs/$$n.rc 2>/dev/null || echo missing); [ "$$r" = 0 ] || { echo "signoff run $$c: exit $$r"; rc=1; }; done; \
	  exit $$rc

# CI writes the datasheet's tables and plots under build/; make datasheet rewrites doc/
datasheet-build:
	@mkdir -p $(BUILD)/datasheet
	cp doc/datasheet.md README.md $(BUILD)/datasheet/
	python3 scripts/datasheet.py table $(BUILD)/datasheet/datasheet.md
	python3 scripts/datasheet.py readme $(BUILD)/datasheet/README.md
	python3 scripts/datasheet.py plots $(BUILD)/datasheet/plots

datasheet:
	python3 scripts/datasheet.py table doc/datasheet.md
	python3 scripts/datasheet.py readme README.md
	python3 scripts/datasheet.py plots doc/plots

test: all pytest signoff
	$(MAKE) --no-print-directory datasheet-build

clean:
	rm -rf $(BUILD)
