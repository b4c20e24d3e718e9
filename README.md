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

Each figure names the run that made it and whether it comes from the schematic, the whole
converter on transistors, the extracted layout, or the model. The residue stage (storc_stage) is
drawn (layout/, [doc/storc_stage_layout.png](doc/storc_stage_layout.png)); "extracted" is the
project's merge of its Magic extraction (capacitance only, parallel fingers and MIM units as one
device each), with the other blocks as schematics. "CI" is the whole `signoff run` of every
configuration in signoff/ on a clean clone (below); "signoff sim" is one bench at the corners named.
The model's figures come from block simulations of the extracted stage and the comparator made in
the same run, at the same corner (scripts/model_bench.py).

| figure | limit | result | run | view |
|---|---|---|---|---|
| adc.err_lsb: largest \|code - endpoint line\| of the DC inputs after self-calibration (row main_typ) | <= 2 LSB | 0.594 LSB (codes 50, 510, 514, 755, 764, 974 for -0.55, -0.002, +0.002, +0.29, +0.30, +0.55 V; +0.65 V reads 1023, then +0.10 V reads 596) | CI, adc bench at tt | transistors, the stage extracted |
| the same at every corner (row main_all) | <= 2 LSB | 0.594 tt, 0.457 ss_cold, 0.410 ss_hot, 0.686 ff_hot LSB | CI | transistors, the stage extracted |
| adc.dac_errors: amplifies whose reference switch disagrees with the decision or the forced bit (project row dac_errors, review L3, D6) | 0 | 0 of 282 at every corner (on the schematic stage with wiring loads, the earlier configuration, one numerical latch flip at ss_cold; design notes) | CI | transistors |
| adc.power_mw, VDD over five whole conversions (row power) | <= 2.5 mW | 1.442 mW (0.988 ss_cold, 1.349 ss_hot, 2.066 ff_hot) | CI, tt | transistors |
| calibrated weights W(k)/W(k+1), k = 1..8 | near G = 1.93 | 1.929 to 1.948 at tt, ss_hot and ff_hot, 1.930 to 1.937 at ss_cold; W1 22581 tt, 22329 ss_cold, 22544 ss_hot, 22678 ff_hot | CI | transistors |
| adc.model_diff_lsb: largest \|model code - transistor code\| of the converter bench's inputs, the model from that run's block simulations, noise off, AVG 0 (row agree) | <= 2 LSB | 1 tt, 1 ss_cold, 0 ss_hot, 1 ff_hot LSB | CI | model against transistors |
| model.dnl_lsb: ramp histogram after a calibration with AVG 5 and noise, 262,144 conversions, about 256 hits a code (row dnl) | <= 0.5 LSB | 0.380 tt, 0.397 ss_cold, 0.379 ss_hot, 0.425 ff_hot LSB; five noise seeds at tt 0.375-0.390 (design notes) | CI | model |
| model.inl_lsb, the same ramp (row inl, stretch) | <= 0.5 LSB | 0.309 tt, 0.255 ss_cold, 0.307 ss_hot, 0.295 ff_hot LSB | CI | model |
| model.sndr_db: 4096-point coherent FFT, 819 cycles (99.976 kHz), -1 dBFS, 500 kS/s, noise from .noise, an estimate (row sndr) | >= 56 dB | 59.42 tt, 59.48 ss_cold, 59.23 ss_hot, 58.96 ff_hot dB | CI | model |
| model.sfdr_db, the same record (row sfdr, stretch) | >= 70 dB | 82.18 tt, 82.45 ss_cold, 83.51 ss_hot, 79.81 ff_hot dB | CI | model |
| model.residue_v: largest \|residue\| of every clock over 4,801 inputs across +-0.6 V, comparator offset +20 and -20 mV, the stage's systematic offset (row box) | <= 0.6 V | 0.59864 tt, 0.59853 ss_cold, 0.59838 ss_hot, 0.59861 ff_hot V | CI | model |
| the same with the stage's output offset at +3 and -3 sigma of 30 fixed-seed samples (stretch row box_3sigma, review D1) | <= 0.6 V | 1.766 V: the residue leaves the box and runs away over the later clocks (pending) | CI, model_offset bench at tt | model |
| model_offset.offset_sigma_mv: the stage's input-referred offset, 30 fixed-seed samples of the offset deck's zero-input amplifies (stretch row stage_offset, review R5) | plan: <= 0.5 mV | 0.865 mV (set B; output sigma 1.67 mV, set A 1.62 mV; means -0.65 and -0.23 mV) | CI, tt | extracted |
| offset deck: each set's G and residue constants, read at PH2E (a block simulation of the model benches, review D2) | ideal 1.931, -+559 mV | G 1.9331 (A), 1.9300 (B); c1 / c0 -559.36 / +559.10 mV (A), -559.34 / +558.17 mV (B); h 0.9846; amplify feedback factor 0.312 (plan 0.48; design notes); output common mode -9.2 mV tt, -14.7 ss_cold, -11.9 ss_hot, -4.5 ff_hot mV, where the model's OTA table is taken | CI, model bench | extracted |
| ota.gain_db, lowest over +-0.3 V a side (row ota_gain; x_ota_gain at the crossings) | >= 66 dB | 75.2 tt, 74.3 ss_cold, 72.3 ss_hot, 73.0 ff_hot dB; 69.1 to 75.0 dB at the crossings | CI | schematic |
| loop.pm_deg, worse of hold and amplify (row loop_dm) | >= 60 deg | 66.6 tt, 64.6 ss_cold, 68.6 ss_hot, 67.9 ff_hot deg; 62.3 to 69.7 deg at the crossings | CI | schematic |
| loop.cm_pm_deg, worst of hold, amplify and held (rows loop_cm, loop_cm_held) | >= 45 deg | 80.3 tt, 79.5 ss_cold, 79.9 ss_hot, 80.9 ff_hot deg; the output common mode at PH2E in the adc bench -21.9 tt, -21.6 ss_cold, -25.4 ss_hot, -25.7 ff_hot mV from VCM, against the plan's 20 mV (pending row output-cm) | CI | schematic; the common mode on the extracted stage |
| cmp.offset_mv, sigma of 30 fixed-seed samples (row cmp_offset) | <= 5 mV | 2.86 mV | CI, tt | schematic |
| noise.vn_uv, one sample and one amplify, estimate from .noise (row noise) | <= 150 uV | 108.3 tt, 92.6 ss_cold, 114.1 ss_hot, 128.7 ff_hot uV; 88.9 to 131.8 uV at the crossings | CI | extracted |
| noise.vn_conv_uv, the converter's cascade: A's sample, the hold, the later amplifies (printed; the model's SNDR takes its parts) | | 176.9 tt, 159.2 ss_cold, 192.5 ss_hot, 209.7 ff_hot uV (of it the hold 127.5, 118.8, 142.0, 150.7 uV); 146.9 to 219.4 uV at the crossings (the hold 106.9 to 160.0 uV) | CI | extracted |
| settle.err_mv at 55 ns, the two worst steps, stage with clocks, drivers and comparator (row settle) | <= 0.59 mV | 0.128 tt, 0.317 ss_cold, 0.330 ss_hot, 0.021 ff_hot mV | CI | extracted |
| stage.err_mv, the residue stage alone, 55 ns into amplify, six steps, comparator input as load (row stage_settle of signoff/storc_stage.toml; x_settle at the crossings) | <= 0.59 mV | 0.113 tt, 0.294 ss_cold, 0.273 ss_hot, 0.019 ff_hot mV; 0.024 to 0.325 mV at the crossings | CI | extracted |
| storc_stage drawn: DRC (KLayout's deck and Magic's full rules), LVS (netgen), extraction (signoff/storc_stage.toml) | clean | 0 errors, LVS matched (the merged netlist: 188 devices and 57 ports), extracted; the planted layout fault (the OTA's CMFB pin left open) refused by the extraction's LVS match | CI | layout |
| storc_stage.area_um2 (goal, no bound) | plan: about 150 x 120 um | 97,274 um2 (281.7 x 345.4 um; the capacitor bank 261.7 x 164.4 um, the OTA 108 x 106.5 um, the CMFB 38.5 x 49.8 um); [doc/storc_stage_layout.png](doc/storc_stage_layout.png) | CI | layout |
| bias.start_us: from the start of a 0 V supply ramp (0 to VDD in 1 us) to IBOTA within 2 % of its operating point, the whole run if never (row startup) | <= 5 us | 1.00 tt, 1.01 ss_cold, 1.00 ss_hot, 0.83 ff_hot us; 0.85 to 1.01 us at the crossings; a planted fault without the start-up device reads 20 us, the whole run (CI's faults check) | CI | schematic |
| planted circuit faults (CI's faults check) | caught | the OTA's triode device at 10 times its width fails ota_gain; the bias without its start-up device fails startup; storc_cmp's MIN at half width (44 mV of systematic offset, which the cmp_offset row of sample spread does not see) fails the model's dnl (16.6 to 23.2 LSB) | CI | schematic; model |
| the converter with fixed-seed mismatch, two samples at tt (make adc-mismatch, outside CI, on the earlier schematic stage with wiring loads; project row main_mismatch of sweeps/adc_mismatch.toml) | <= 2 LSB | 0.680 and 0.547 LSB; codes 52, 511, 514, 755, 763, 973, 1023, 596 and 52, 511, 515, 756, 765, 974, 1022, 597; W1 = 22223 and 22181 (22276 without mismatch); weight ratios 1.920-1.948 and 1.928-1.937; dac_errors 0; power 1.292 and 1.341 mW | signoff sim, one run beside the CI timing | transistors |
| tg: Ron over 0.6-1.2 V (printed) | <= 400 ohm (plan) | 198 tt, 365 ss_cold, 282 ss_hot, 144 ff_hot ohm; 365 at x_ss_cold_plo, at most 282 at the other crossings | signoff sim tg at each corner | schematic |
| clk: edge order at the switches, tt / ss_cold / ff_hot (printed) | PH2E >= 57 ns after PH2 rises; CMPCK >= 0.5 ns after PH2E; PH2 >= 3 ns after CMPCK; 1-2 ns to PH1 | 59.70 / 57.82 / 60.34 ns; 1.03 / 1.79 / 0.73 ns; 5.14 / 7.36 / 3.90 ns; 1.91 / 3.12 / 1.44 ns; at the crossings 58.5-60.0 ns, 0.70-1.29 ns, 4.09-6.17 ns, 1.49-2.36 ns | signoff sim clk, with storc_drv of the project's own gates | schematic |
| drv: stray switch pulses, overlaps of exclusive switches, DAC latches' hold (printed) | none; hold >= 1 ns | 0 pulses, 0 ns overlap at tt, ss_cold, ss_hot, ff_hot; least non-overlap 1.72 / 2.78 / 2.36 / 1.28 ns; dac_hold_ns 2.06 / 3.63 / 2.94 / 1.54 | signoff sim drv at four corners, storc_drv of the project's own gates (spice/storc_drv.spice) | schematic |

### At the crossings

signoff/storc_crossings.toml runs each block's shortest bench at corners where process, supply,
temperature and the passives sit at opposite extremes (a constant-gm bias moves its current by about
40 % between them), held to the specification's limits. All at 1.71 V; passives "plo" low, "phi"
high. CI; the blocks as schematics, the stage's rows (x_settle, x_noise) on its extraction:

| row (limit) | x_ss_cold_plo (ss, -40 C) | x_ss_hot_plo (ss, 85 C) | x_ff_hot_lv_plo (ff, 85 C) | x_ff_hot_lv_phi (ff, 85 C) | x_ff_cold_phi (ff, -40 C) |
|---|---|---|---|---|---|
| x_ota_gain: ota gain, dB (>= 66) | 74.19 | 69.07 | 70.49 | 72.90 | 74.98 |
| x_noise: stage noise, uV (<= 150), extracted stage | 107.4 | 131.8 | 129.3 | 112.4 | 88.86 |
| x_loop_dm: phase margin, deg (>= 60) | 62.34 | 66.68 | 67.51 | 69.67 | 66.14 |
| x_loop_cm: CM phase margin, deg (>= 45) | 80.07 | 80.82 | 81.37 | 80.35 | 80.35 |
| x_cmp_offset: sigma of 30 samples, mV (<= 5) | 2.91 | (samples at the first corner only) | | | |
| x_startup: start-up, us (<= 5) | 1.005 | 0.880 | 0.851 | 1.000 | 1.005 |
| x_settle: the stage alone, mV (<= 0.59), extracted stage | 0.1316 | 0.0426 | 0.0235 | 0.253 | 0.325 |
| tg: Ron max over 0.6-1.2 V, ohm (printed; plan <= 400) | 365 | 282 | 186 | 186 | 174 |
| clk: track / kick / decide / gap, ns (printed) | 58.5 / 1.18 / 4.98 / 2.36 | 59.2 / 1.06 / 4.66 / 2.00 | 60.0 / 0.70 / 4.09 / 1.49 | 59.5 / 1.18 / 6.16 / 2.12 | 59.3 / 1.29 / 6.17 / 2.28 |

Before the OTA's cascode gates came from wide-swing replicas, the first cut missed two of these rows
there: 60.27 dB (x_ota_gain) and 152.3 uV (x_noise) at x_ss_hot_plo (review L1, L2; design notes). The
tg and clk figures are from `signoff sim` of those benches at the five crossings (their rows are
printed only, so `signoff run` does not run them), on the present netlists (the clk bench with
storc_drv of the project's own gates); the clk gap of 2.1-2.4 ns at x_ss_cold_plo, x_ff_hot_lv_phi and
x_ff_cold_phi is past the plan's 1-2 ns, which only absorbs what remains of the period (3.12 ns at
ss_cold).

Not built yet (listed in signoff/pending with their reasons): the controller's self-checking bench
and its OpenROAD flow, the planted logic fault, the datasheet. Unmet aims of the plan, also listed
there: the stage's offset (0.865 mV against 0.5 mV, and with it the box at +-3 sigma), the hold's
noise at the hot corners, and the output common mode (about 22 mV under VCM against 20 mV).

## Set-up and the two commands

The project needs the machine's EDA tools (ngspice 45 with d_cosim, xschem, Verilator with g++, Icarus
Verilog), the SKY130 kit under `$PDK_ROOT` (default /opt/pdk), Python 3 with numpy, scipy and pytest
(`python3 -m pip install -r requirements.txt`), and `signoff`, the project's sign-off command
(`signoff help`). Its last line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list (signoff/pending).

    make adc     # the main job: the whole converter at typical (power-up, calibration, then the codes of the DC inputs)
    make test    # everything from source, the script tests, then signoff run on every configuration in signoff/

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
| model/ | the real-number model of the stage and the comparator (SystemVerilog), its harness around the logic and the Verilator main |
| benches/ | plain ngspice decks, run through the configurations in signoff/ |
| scripts/ | measurements (Python), the model bench (model_bench.py: block simulations, then the model), the extraction's merge, the schematic generator |
| layout/ | Magic Tcl, one script a block: tg.tcl, capbank.tcl (both capacitor sets and their switches), ota.tcl, cmfb.tcl, stage.tcl (placement and wiring of storc_stage); draw.tcl and common.tcl drive them (`make layout` writes build/layout/storc_stage.gds) |
| tests/ | pytest tests of the scripts, the logic and the model; tests/faults/ planted faults; tests/cases/ inputs written here |
| signoff/ | storc.toml (benches, cells, faults) with the locked storc.limits.toml; storc_stage.toml (the drawn stage) with the locked storc_stage.limits.toml; storc_crossings.toml (the project's rows at the crossings); pending |
| sweeps/ | configurations of runs too long for CI (adc_mismatch.toml: `make adc-mismatch`) |
| doc/ | review table (review.md), design notes, the logic's schedule and arithmetic (logic.md), change record, design_review.rst (cases of the second review of the plan), storc_stage_layout.png (written by scripts/layout_png.py from build/layout/storc_stage.gds) |
