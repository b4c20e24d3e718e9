# STORC: 10-bit, 500 kS/s self-calibrated cyclic ADC on SKY130

STORC is analog IP at transistor level on the open SKY130 kit (1.8 V devices): the I channel of a
narrowband low-IF receiver's baseband, a 10-bit, 500 kS/s cyclic ADC that calibrates the weight of
each of its decisions with its own back end. One residue stage of radix 1.93 is reused every clock
of 8 MHz; two sets of MIM capacitors take turns, one amplifying while the other samples its output.
The calibration measures each decision's two residue constants by zero injection and forced
decisions, as in A. N. Karanicolas, "Digital Self-Calibration Techniques for High-Accuracy,
High-Speed Analog-to-Digital Converters", PhD thesis, MIT, 1994, chapters 4 and 6.

```
 VINP/VINN ──►┌──────────── storc_stage (drawn: layout/) ───────────┐
 VREFP/VREFN ►│ storc_capset A ◄─┐   ┌──────────┐  OUTP/OUTN       │──► storc_cmp ──► D
 VCM ────────►│ storc_capset B ◄─┴──►│ storc_ota│──────┬─► capsets  │    StrongARM   │
              │  (storc_tg LVT       │+storc_cmfb      └─► storc_cmp│    + SR latch  ▼
              │   switches)          └──────────┘  hold switches   │        DAC latches (storc_drv)
              └───────────────────────────────────────────────────┘
 CLK 8 MHz ──► storc_clkgen ──► PH1 PH2 PH2E CMPCK ──► storc_drv (role latches, switch drivers)
 storc_bias (constant-gm, start-up) ──► OTA current, CMFB's VCMB
 RST_N CAL AVG[2:0] ──► storc_logic (SystemVerilog: storc_seq, storc_cal, storc_recon)
                         ──► set roles, OTA hold, force ──► storc_drv;  DOUT[9:0] DRDY CAL_BUSY
```

## Results

One line a row of the specification: its limit, the worst figure over the four corners (tt, ss_cold,
ss_hot, ff_hot) and over the crossings where signoff/storc_crossings.toml (five) or
signoff/storc_box.toml (ff's two) runs the row's bench, the view and signoff's status. Written by `make datasheet` (scripts/datasheet.py) from CI on a clean
clone, commit aea92aa. The views: "extracted" is the drawn stage's merged Magic extraction with the
other blocks as schematics; "transistors" the whole converter in ngspice with the logic in d_cosim;
"model" the real-number model in the same run, its stage constants fitted to two conversions of the
analog part on transistors with the extracted stage, its other parameters from block simulations;
its dnl, inl, sndr and sfdr are at AVG = 5, noise from .noise (each run calibrates once, then
converts the ramp or the sine), not figures for every AVG. Each figure per corner, power by block, area, plots and timing:
[doc/datasheet.md](doc/datasheet.md).

<!-- table written by scripts/datasheet.py from the last make signoff; do not edit by hand -->
| row | limit | worst at the corners | worst at the crossings | unit | view | bench | status |
|---|---|---|---|---|---|---|---|
| main_typ | at most 2 | 0.676 (tt) |  | LSB | transistors, stage extracted | adc | met |
| main_all | at most 2 | 0.676 (tt) |  | LSB | transistors, stage extracted | adc | met |
| power | at most 2.5 | 1.4524 (tt) |  | mW | transistors, stage extracted | adc | met |
| agree | at most 2 | 1 (tt) |  | LSB | model and transistors | adc | met |
| dnl | at most 0.5 | 0.3922 (ss_cold) |  | LSB | model | model | met |
| sndr | at least 56 | 59.24 (ss_hot) |  | dB | model | model | met |
| box | at most 0.6 | 0.59805 (tt) |  | V | model | model | met |
| sfdr | at least 70 | 80.75 (tt) |  | dB | model | model | met (stretch) |
| inl | at most 0.5 | 0.3368 (ss_cold) |  | LSB | model | model | met (stretch) |
| settle | at most 0.59 | 0.3088 (ss_hot) |  | mV | extracted | settle | met |
| ota_gain | at least 66 | 72.34 (ss_hot) | 68.984 (x_ss_hot_plo) | dB | schematic | ota | met |
| cmp_offset | at most 5 | 2.8576 (tt, sigma of 30 samples) | 2.911 (x_ss_cold_plo, sigma of 30 samples) | mV | schematic | cmp | met |
| noise | at most 150 | 128.39 (ff_hot) | 131.54 (x_ss_hot_plo) | uV | extracted | noise | met |
| loop_dm | at least 60 | 64.491 (ss_cold) | 62.192 (x_ss_cold_plo) | deg | schematic | loop | met |
| loop_cm | at least 45 | 79.513 (ss_cold) | 80.12 (x_ss_cold_plo) | deg | schematic | loop | met |
| startup | at most 5 | 1.009 (ss_cold) | 1.007 (x_ff_cold_phi) | us | schematic | bias | met |
| ctrl_bench | at most 0 | 0 (tt) |  |  | logic and model | ctrl | met |
| ctrl_checks | at least 100 | 11006 (tt) |  |  | logic and model | ctrl | met |
| ctrl_reset | at most 0 | 0 (tt) |  |  | logic (Icarus) | ctrl | met |
| flow_route | at most 0 | 0 (tt) |  |  | routed logic | flow | met |
| flow_slow | at least 0 | 0.5518 (tt) |  | ns | routed logic | flow | met |
| flow_fast | at least 0 | 0.1819 (tt) |  | ns | routed logic | flow | met |
| stage_offset | at most 0.5 | 0.7226 (tt) |  | mV | extracted | model_offset | missed (stretch) |
| box_3sigma | at most 0.6 | 1.7633 (tt) |  | V | model | model_offset | missed (stretch) |
| box_forced | at most 0.6 | 0.59734 (ff_hot) | 0.59731 (x_ff_hot_lv_plo) | V | transistors, stage extracted | box | met |
| loop_cm_held | at least 45 | 79.513 (ss_cold) |  | deg | schematic | loop | met |
| output_cm | at most 10 | 6.3229 (ff_hot) | 5.7447 (x_ss_cold_plo) | mV | transistors, stage extracted | ocm | met |
| dac_errors | at most 0 | 0 (tt) |  |  | transistors, stage extracted | adc | met |
| stage_settle | at most 0.59 | 0.258 (ss_hot) | 0.2733 (x_ff_cold_phi) | mV | extracted | stage | met |
<!-- end of the table -->

Also in CI: storc_stage drawn, DRC clean and LVS matched (signoff/storc_stage.toml); the planted
faults caught (two in circuits, one in the model's comparator, one in the layout, one in the logic).
Not met, in signoff/pending with their best figures: the stretch rows stage_offset and box_3sigma,
and the plan's aim for the hold's noise. Found and listed there, with no row: storc_drv's force-bit
latch drops a held 1 in 1 of the 30 mismatch samples at tt.

## Set-up and the two commands

The project needs the machine's EDA tools (ngspice 45 with d_cosim, xschem, Verilator with g++, Icarus
Verilog), the SKY130 kit under `$PDK_ROOT` (default /opt/pdk), Python 3 with numpy, scipy, matplotlib and
pytest (`python3 -m pip install -r requirements.txt`), and `signoff`, the project's sign-off command
(`signoff help`). Its last line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list (signoff/pending).

    make adc     # the main job: the whole converter at typical (power-up, calibration, then the codes of the DC inputs)
    make test    # everything from source, the script tests, signoff run on every configuration in signoff/, the datasheet's tables and plots

`.ci/run` installs what these use and runs `make test`. The configurations: signoff/storc.toml (the
locked rows: the converter, its blocks and the model at four corners, the stage as the project's
merge of its Magic extraction), signoff/storc_stage.toml (the drawn stage, kind analog, its locked
limits: DRC, LVS, extraction, the stage bench on the extraction, the planted layout fault) and
signoff/storc_crossings.toml (the project's own rows at the crossings, the stage extracted) and
signoff/storc_box.toml (the box on transistors at ff's supply and temperature crossings). Each prints
its own verdict. `make all` draws the stage with Magic (`make layout`), extracts and merges it
(`make stage-extracted`) and builds the model and the ctrl bench (`make model ctrl-build`,
Verilator). Outside CI: `make printed` (tg, clk and drv, which no row runs), `make adc-mismatch` (the
converter with fixed-seed mismatch samples) and `make datasheet` (doc/plots and the two tables, from
the last `make signoff`); `make flow` runs the flow bench's script alone.

CI's time, on clean clones of commit aea92aa with an empty HOME on this 8-core machine, one run at a
time: `bash .ci/run` on all eight cores took 28.0 minutes (1,678 s) and `taskset -c 0,1 bash
.ci/run` on two 109.9 minutes (6,596 s), both exit 0 with SIGNOFF PASS for storc, storc_box,
storc_crossings and storc_stage and the same figures. The converter bench (four corners), the box
bench (four corners and two crossings, two conversions on transistors each), the offset deck inside
the model bench and the ocm bench set the time; on two cores 10 minutes of CI's 120 are left. A
second eight-core run (commit d023528, documents only since) took 30.3 minutes (1,817 s), over the
aim of 30: pending row ci-time (design notes).

## Layout of the tree

| folder | what |
|---|---|
| xschem/ | leaf cells, one xschem schematic each (storc_capset and storc_clkgen are written by scripts/gen_schematics.py from its tables) |
| spice/ | storc_drv.spice (the switch drivers: role and DAC latches and gates of the project's own, hand-written, 348 MOS) and the levels above: storc_stage.spice (the residue stage), storc_adc.spice (the converter's analog part) |
| rtl/ | the logic, synthesisable SystemVerilog, one module a file; storc_logic_top.v is the d_cosim wrapper |
| model/ | the real-number model of the stage and the comparator (SystemVerilog), its harness around the logic, the ctrl bench (storc_ctrl_tb.sv) and their Verilator mains |
| benches/ | plain ngspice decks, run through the configurations in signoff/; the .inc files are shared parts of decks (converter.inc: the converter with its logic; driven.inc, norm.inc, roles.inc, levels.inc, reads.inc, boxrun.inc: the analog part with the logic's roles from PWL sources, for the offset and box benches) |
| scripts/ | measurements (Python), the model bench (model_bench.py: block simulations, then the model), the extraction's merge, the schematic generator |
| layout/ | Magic Tcl, one script a block: tg.tcl, capbank.tcl (both capacitor sets and their switches), ota.tcl, cmfb.tcl, stage.tcl (placement and wiring of storc_stage); draw.tcl and common.tcl drive them (`make layout` writes build/layout/storc_stage.gds) |
| flow/ | storc_logic through the stock ORFS flow on sky130hd: config.mk, the SDC, run.sh (the flow bench) and judge.tcl (timing, area and power of the routed block, one openroad run a corner) |
| tests/ | pytest tests of the scripts, the logic and the model; tests/logic/ the Icarus logic bench and reset test; tests/faults/ planted faults; tests/cases/ inputs written here |
| signoff/ | storc.toml (benches, cells, faults) with the locked storc.limits.toml; storc_stage.toml (the drawn stage) with the locked storc_stage.limits.toml; storc_crossings.toml (the project's rows at the crossings); storc_box.toml (row x_box_forced at ff's crossings); pending |
| sweeps/ | configurations of runs too long for CI (adc_mismatch.toml: `make adc-mismatch`) |
| doc/ | datasheet.md (with plots/, written by scripts/datasheet.py), change record, design notes, review table (review.md), the logic's schedule and arithmetic (logic.md), design_review.rst (cases of the second review of the plan), storc_stage_layout.png (scripts/layout_png.py) and storc_logic_layout.png (scripts/flow_png.py) |
