# STORC build: netlists from the xschem leaf cells, the logic library for ngspice's d_cosim,
# the main conversion at typical, and the tests. `make help` lists the targets.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NGSPICE_SHARE := $(shell dirname $$(command -v ngspice))/../share/ngspice
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
RTL := rtl/storc_seq.sv rtl/storc_cal.sv rtl/storc_recon.sv rtl/storc_logic.sv
LOGIC_LIB := $(BUILD)/logic/storc_logic.so

.PHONY: all netlist logic adc test pytest signoff clean help
all: netlist logic

help:
	@echo "make netlist  - xschem leaf cells to $(BUILD)/netlist/CELL.spice"
	@echo "make logic    - storc_logic through Verilator into $(LOGIC_LIB) for d_cosim"
	@echo "make adc      - the main job: the whole converter at typical (calibration, then DC codes)"
	@echo "make test     - everything from source, the script tests, then signoff run signoff/storc.toml"

netlist: $(NETLISTS)

# One xschem run a cell; the top cell becomes a .subckt (top_is_subckt). HOME may be empty in CI:
# xschem wants a ~/.xschem folder, so it gets one of its own under build/.
$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(BUILD)/netlist $(BUILD)/xschem_home/.xschem
	cd $(BUILD)/netlist && HOME=$(abspath $(BUILD)/xschem_home) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  -o $(abspath $(BUILD)/netlist) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' $(abspath $<) > $*.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt $* (see $(BUILD)/netlist/$*.log)"; exit 1; }

logic: $(LOGIC_LIB)

# vlnggen names its library after the first .v argument: the top wrapper is rtl/storc_logic_top.v.
$(LOGIC_LIB): $(RTL) rtl/storc_logic_top.v
	@mkdir -p $(BUILD)/logic
	cd $(BUILD)/logic && ngspice -b $(NGSPICE_SHARE)/scripts/vlnggen $(addprefix $(abspath .)/,rtl/storc_logic_top.v $(RTL)) > vlnggen.log 2>&1
	@test -f $(BUILD)/logic/storc_logic_top.so || { echo "vlnggen wrote no library (see $(BUILD)/logic/vlnggen.log)"; exit 1; }
	cp $(BUILD)/logic/storc_logic_top.so $@

adc: all
	signoff sim signoff/storc.toml adc --corner tt

pytest:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/storc.toml

test: all pytest signoff

clean:
	rm -rf $(BUILD)
