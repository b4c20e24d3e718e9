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
ss_hot, ff_hot) and over the five crossings where signoff/storc_crossings.toml runs the row's bench,
the view and signoff's status. Written by `make datasheet` (scripts/datasheet.py) from CI on a clean
clone, commit RUN_COMMIT. The views: "extracted" is the drawn stage's merged Magic extraction with the
other blocks as schematics; "transistors" the whole converter in ngspice with the logic in d_cosim;
"model" the real-number model with its parameters from block simulations of the extracted stage in
the same run. Each figure per corner, power by block, area, plots and timing:
[doc/datasheet.md](doc/datasheet.md).

<!-- table written by scripts/datasheet.py from the last make signoff; do not edit by hand -->
<!-- end of the table -->

Also in CI: storc_stage drawn, DRC clean and LVS matched (signoff/storc_stage.toml); the planted
faults caught (two in circuits, one in the model's comparator, one in the layout, one in the logic).
Not met, in signoff/pending with their best figures: the stretch rows stage_offset and box_3sigma,
and the plan's aims for the hold's noise and the output common mode.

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
signoff/storc_crossings.toml (the project's own rows at the crossings, the stage extracted). Each
prints its own verdict. `make all` draws the stage with Magic (`make layout`), extracts and merges it
(`make stage-extracted`) and builds the model (`make model`, Verilator). Outside CI, `make
adc-mismatch` runs the converter with fixed-seed mismatch samples.

CI's time, timed on clean clones with an empty HOME on this 8-core machine, commit a62eae9 (the
converter and the model on the stage's merged extraction): `bash .ci/run` on all eight cores took
20.6 minutes (1,234 s), exit 0; `taskset -c 0,1 bash .ci/run` on two cores, run after it,
took 31.0 minutes (1,857 s), exit 0, with a six-core CI run beside it on cores 2-7 for its first 13
minutes. Both ended
with storc SIGNOFF OPEN (what failed is pending: the controller's and the flow's rows, not built),
storc_crossings SIGNOFF PASS and storc_stage SIGNOFF PASS. The four converter benches (51.15 us of
the converter with the stage's merged extraction and the logic in d_cosim, 16 to 20 CPU-minutes a
corner) set the time; the model benches add about a minute a corner, and five at tt with the
stage's 30 offset samples. The commit after it (58d8028) centres the model's OTA table on the
stage's own output common mode, at the cost of one operating point; its clean-clone CI (`taskset -c
2-7`, on six cores beside the two-core run) took 12.7 minutes (764 s), exit 0, with the same
verdicts and the figures of the results table. Clean-clone CI on all eight cores of commit
d350807 (docs since 58d8028) took 12.8 minutes (765 s), and of commit a18235d (comments moved out of
the RTL into doc/logic.md, the model's table lookup shared, bit for bit the same codes) 12.0
minutes (717 s), both exit 0 with the same verdicts. Why the first
eight-core run took longer (storc's rows 1,046 s against 633 s) was not run down.

## Layout of the tree

| folder | what |
|---|---|
| xschem/ | leaf cells, one xschem schematic each (storc_capset and storc_clkgen are written by scripts/gen_schematics.py from its tables) |
| spice/ | storc_drv.spice (the switch drivers: role and DAC latches and gates of the project's own, hand-written, 348 MOS) and the levels above: storc_stage.spice (the residue stage), storc_adc.spice (the converter's analog part) |
| rtl/ | the logic, synthesisable SystemVerilog, one module a file; storc_logic_top.v is the d_cosim wrapper |
| model/ | the real-number model of the stage and the comparator (SystemVerilog), its harness around the logic, the ctrl bench (storc_ctrl_tb.sv) and their Verilator mains |
| benches/ | plain ngspice decks, run through the configurations in signoff/ |
| scripts/ | measurements (Python), the model bench (model_bench.py: block simulations, then the model), the extraction's merge, the schematic generator |
| layout/ | Magic Tcl, one script a block: tg.tcl, capbank.tcl (both capacitor sets and their switches), ota.tcl, cmfb.tcl, stage.tcl (placement and wiring of storc_stage); draw.tcl and common.tcl drive them (`make layout` writes build/layout/storc_stage.gds) |
| flow/ | storc_logic through the stock ORFS flow on sky130hd: config.mk, the SDC, run.sh (the flow bench) and judge.tcl (timing, area and power of the routed block, one corner a session) |
| tests/ | pytest tests of the scripts, the logic and the model; tests/logic/ the Icarus logic bench and reset test; tests/faults/ planted faults; tests/cases/ inputs written here |
| signoff/ | storc.toml (benches, cells, faults) with the locked storc.limits.toml; storc_stage.toml (the drawn stage) with the locked storc_stage.limits.toml; storc_crossings.toml (the project's rows at the crossings); pending |
| sweeps/ | configurations of runs too long for CI (adc_mismatch.toml: `make adc-mismatch`) |
| doc/ | datasheet.md (with plots/, written by scripts/datasheet.py), change record, design notes, review table (review.md), the logic's schedule and arithmetic (logic.md), design_review.rst (cases of the second review of the plan), storc_stage_layout.png (scripts/layout_png.py) and storc_logic_layout.png (scripts/flow_png.py) |
