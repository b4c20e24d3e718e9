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
drawn (layout/, [doc/storc_stage_layout.png](doc/storc_stage_layout.png)); "extracted" is its
Magic extraction, capacitance only, with the other blocks as schematics. "CI" is the whole
`signoff run` of every configuration in signoff/ on a clean clone (below); "signoff sim" is one
bench at the corners named.

| figure | limit | result | run | view |
|---|---|---|---|---|
| adc.err_lsb: largest \|code - endpoint line\| of the DC inputs after self-calibration (row main_typ) | <= 2 LSB | 0.678 LSB (codes 50, 511, 514, 755, 764, 974 for -0.55, -0.002, +0.002, +0.29, +0.30, +0.55 V; +0.65 V reads 1023, then +0.10 V reads 596) | CI (commit 04f9d61), adc bench at tt | transistors, the stage as schematic with its extraction's wiring loads |
| the same at every corner (row main_all) | <= 2 LSB | 0.678 tt, 0.839 ss_cold, 0.677 ss_hot, 0.684 ff_hot LSB; on the stage's extraction itself (adc bench of sweeps/storc_extracted.toml, signoff sim, before storc_seq's skip): 0.829 tt, 0.456 ss_cold, 0.410 ss_hot, 0.787 ff_hot LSB, dac_errors 0 (not in CI: about 45 CPU-minutes a corner; pending row converter-extracted) | CI | transistors; extracted stage where named |
| adc.dac_errors: amplifies whose reference switch disagrees with the decision or the forced bit (project row dac_errors, review L3) | 0 | 0 of 282 at tt, ss_hot and ff_hot; 1 of 282 at ss_cold (set B took REFN with D = 1 in clock 11 of the last conversion, 50.25 us; the code came out right; the force-enable latch's storage node flipped in one 1.3 ns time step across PH2's fall: a numerical flip at the bench's options, design notes; pending); the kit-cell storc_drv's force latch upset (1 of 324 at tt and ss_cold) is gone | CI | transistors |
| adc.power_mw, VDD over five whole conversions (row power) | <= 2.5 mW | 1.360 mW (0.912 ss_cold, 1.276 ss_hot, 1.977 ff_hot); 1.443 mW at tt on the extraction (signoff sim, before storc_seq's skip) | CI, tt | transistors |
| calibrated weights W(k)/W(k+1), k = 1..8 | near G = 1.93 | 1.928 to 1.948 at tt, ss_hot and ff_hot, 1.926 to 1.937 at ss_cold; W1 22343 tt, 22122 ss_cold, 22332 ss_hot, 22419 ff_hot | CI | transistors |
| ota.gain_db, lowest over +-0.3 V a side (row ota_gain; x_ota_gain at the crossings) | >= 66 dB | 75.2 tt, 74.3 ss_cold, 72.3 ss_hot, 73.0 ff_hot dB; 69.1 to 75.0 dB at the crossings | CI | schematic |
| loop.pm_deg, worse of hold and amplify (row loop_dm) | >= 60 deg | 66.6 tt, 64.6 ss_cold, 68.6 ss_hot, 67.9 ff_hot deg; 62.3 to 69.7 deg at the crossings | CI | schematic |
| loop.cm_pm_deg, worst of hold, amplify and held (rows loop_cm, loop_cm_held) | >= 45 deg | 80.3 tt, 79.5 ss_cold, 79.9 ss_hot, 80.9 ff_hot deg; the output common mode at PH2E in the adc bench -8.0 tt, -8.6 ss_cold, -16.4 ss_hot, -10.1 ff_hot mV from VCM, and -21.3, -22.1, -25.6, -26.6 mV on the extraction against the plan's 20 mV (was within 6.5 mV before the tail went to 34 units; no row holds it; pending row output-cm) | CI | schematic |
| cmp.offset_mv, sigma of 30 fixed-seed samples (row cmp_offset) | <= 5 mV | 2.86 mV | CI, tt | schematic |
| noise.vn_uv, one sample and one amplify, estimate from .noise (row noise) | <= 150 uV | 114.5 tt, 97.6 ss_cold, 119.3 ss_hot, 135.4 ff_hot uV (schematic stage with its extraction's wiring loads); 88.9 to 131.8 uV at the crossings (extracted stage) | CI | schematic; crossings extracted |
| noise.vn_conv_uv, the converter's cascade: A's sample, the hold, the later amplifies (printed, for the model's SNDR; review L4) | | 191.9 tt, 171.1 ss_cold, 204.8 ss_hot, 224.5 ff_hot uV (of it the hold 140.8, 129.2, 152.7, 163.2 uV); at the crossings, extracted, 146.9 to 219.4 uV (the hold 106.9 to 160.0 uV) | CI | schematic; crossings extracted |
| settle.err_mv at 55 ns, the two worst steps, stage with clocks, drivers and comparator (row settle) | <= 0.59 mV | 0.053 tt, 0.261 ss_cold, 0.124 ss_hot, 0.0016 ff_hot mV (CI: the stage's schematic with its extraction's wiring loads); on the extraction itself 0.081 tt, 0.197 ss_cold, 0.275 ss_hot, 0.004 ff_hot mV (signoff sim settle of sweeps/storc_extracted.toml, final drawing, storc_drv of the project's own gates) | CI; make adc-extracted | schematic; extracted |
| stage.err_mv, the residue stage alone, 55 ns into amplify, six steps, comparator input as load (row stage_settle of signoff/storc_stage.toml; x_settle at the crossings) | <= 0.59 mV | 0.113 tt, 0.294 ss_cold, 0.273 ss_hot, 0.019 ff_hot mV; 0.024 to 0.325 mV at the crossings | CI | extracted |
| storc_stage drawn: DRC (KLayout's deck and Magic's full rules), LVS (netgen), extraction (signoff/storc_stage.toml) | clean | 0 errors, LVS matched, extracted; the planted layout fault (the OTA's CMFB pin left open) caught by LVS | CI | layout |
| storc_stage.area_um2 (goal, no bound) | plan: about 150 x 120 um | 97,274 um2 (281.7 x 345.4 um; the capacitor bank 261.7 x 164.4 um, the OTA 108 x 106.5 um, the CMFB 38.5 x 49.8 um); [doc/storc_stage_layout.png](doc/storc_stage_layout.png) | CI | layout |
| bias.start_us: from the start of a 0 V supply ramp (0 to VDD in 1 us) to IBOTA within 2 % of its operating point, the whole run if never (row startup) | <= 5 us | 1.00 tt, 1.01 ss_cold, 1.00 ss_hot, 0.83 ff_hot us; 0.85 to 1.01 us at the crossings; a planted fault without the start-up device reads 20 us, the whole run (CI's faults check) | CI | schematic |
| offset bench: the stage's input-referred offset, 30 fixed-seed samples (review R5; printed; run with the tail at 32 units) | plan: sigma <= 0.5 mV | sigma 0.88 mV (set A), 0.79 mV (set B), means -0.07 and -0.10 mV; the two sets' G differ by 0.015 % and r by 0.032 % (sigma) | signoff sim offset --samples 30 at tt (design notes) | schematic |
| the converter with fixed-seed mismatch, two samples at tt (make adc-mismatch, outside CI; project row main_mismatch of sweeps/adc_mismatch.toml) | <= 2 LSB | 0.680 and 0.547 LSB; codes 52, 511, 514, 755, 763, 973, 1023, 596 and 52, 511, 515, 756, 765, 974, 1022, 597; W1 = 22223 and 22181 (22276 without mismatch); weight ratios 1.920-1.948 and 1.928-1.937; dac_errors 0; power 1.292 and 1.341 mW | signoff sim, one run beside the CI timing | transistors |
| tg: Ron over 0.6-1.2 V (printed) | <= 400 ohm (plan) | 198 tt, 365 ss_cold, 282 ss_hot, 144 ff_hot ohm; 365 at x_ss_cold_plo, at most 282 at the other crossings | signoff sim tg at each corner | schematic |
| clk: edge order at the switches, tt / ss_cold / ff_hot (printed) | PH2E >= 57 ns after PH2 rises; CMPCK >= 0.5 ns after PH2E; PH2 >= 3 ns after CMPCK; 1-2 ns to PH1 | 59.70 / 57.82 / 60.34 ns; 1.03 / 1.79 / 0.73 ns; 5.14 / 7.36 / 3.90 ns; 1.91 / 3.12 / 1.44 ns; at the crossings 58.5-60.0 ns, 0.70-1.29 ns, 4.09-6.17 ns, 1.49-2.36 ns | signoff sim clk, with storc_drv of the project's own gates | schematic |
| drv: stray switch pulses, overlaps of exclusive switches, DAC latches' hold (printed) | none; hold >= 1 ns | 0 pulses, 0 ns overlap at tt, ss_cold, ss_hot, ff_hot; least non-overlap 1.72 / 2.78 / 2.36 / 1.28 ns; dac_hold_ns 2.06 / 3.63 / 2.94 / 1.54 | signoff sim drv at four corners, storc_drv of the project's own gates (spice/storc_drv.spice) | schematic |
| model rows: DNL, SNDR, residue box, SFDR, INL, model agreement | | not built | | model |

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

Not built yet (listed in signoff/pending with their reasons): the real-number model and its rows
(DNL, SNDR, residue box, SFDR, INL, model agreement); the controller's self-checking bench and its
OpenROAD flow; the planted faults in the logic and one that moves a model row; the datasheet. Not run
in CI: the converter on the stage's extraction (`make adc-extracted`; CI's converter configuration
simulates the stage's schematic with wiring loads sized from the extraction). Unmet: the project
row dac_errors at ss_cold (one numerical latch flip; design notes). Unmet aims of the plan, also
listed there: the stage's offset (0.8-0.9 mV against 0.5 mV), the hold's noise at the hot corners,
and the output common mode on the extraction (21-27 mV under VCM against 20 mV).

## Set-up and the two commands

The project needs the machine's EDA tools (ngspice 45 with d_cosim, xschem, Verilator, Icarus
Verilog), the SKY130 kit under `$PDK_ROOT` (default /opt/pdk), Python 3 with numpy, scipy and pytest
(`python3 -m pip install -r requirements.txt`), and `signoff`, the project's sign-off command
(`signoff help`). Its last line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list (signoff/pending).

    make adc     # the main job: the whole converter at typical (power-up, calibration, then the codes of the DC inputs)
    make test    # everything from source, the script tests, then signoff run on every configuration in signoff/

`.ci/run` installs what these use and runs `make test`. The configurations: signoff/storc.toml (the
locked rows, the converter and its blocks at four corners, the stage as its schematic with wiring
loads sized from its extraction), signoff/storc_stage.toml (the drawn stage, kind analog, its locked
limits: DRC, LVS, extraction, the stage bench on the extraction, the planted layout fault) and
signoff/storc_crossings.toml (the project's own rows at the crossings, the stage extracted). Each
prints its own verdict. `make layout` (part of `make all`) draws the stage with Magic. Outside CI,
`make adc-mismatch` runs the converter with fixed-seed mismatch samples and `make adc-extracted` the
converter and settle benches on the stage's extraction. `make adc`, `make adc-mismatch` and
`make adc-extracted` end with exit 1 while the row agree stands pending: `signoff sim` reports that row, which the model is to measure, as
not measured; their other rows print met or missed above that.

CI's time, timed on clean clones with an empty HOME on this 8-core machine, commit 04f9d61 (storc_drv
of the project's own gates, storc_seq's skip of the discarded calibration clocks): `bash .ci/run` on
all eight cores took 24.4 minutes (1,462 s), exit 0, and a second run on commit bf122b1 (docs only since) 30.8 minutes (1,846 s), exit 0, the same verdicts; `taskset -c 0,1 bash .ci/run` on two cores, run after it, took
73.2 minutes (4,392 s), exit 0, with three single-core simulations beside it on other cores. Both ended with storc SIGNOFF OPEN (everything that failed is pending: dac_errors at
ss_cold and the model's, controller's and flow's rows), storc_crossings SIGNOFF PASS and storc_stage
SIGNOFF PASS. The four converter benches (51.15 us of about 660 MOS with the logic in d_cosim, about
23 CPU-minutes a corner) set the time; the stage's extraction, DRC and LVS, its four stage benches and
the planted layout fault, and the crossings' extracted stage benches add about 30 CPU-minutes. The
earlier design (kit-cell storc_drv, 16-clock calibration conversions) took 105.1 minutes on two cores
and 62.2 on four (design notes, "The converter bench's cost").

## Layout of the tree

| folder | what |
|---|---|
| xschem/ | leaf cells, one xschem schematic each (storc_capset and storc_clkgen are written by scripts/gen_schematics.py from its tables) |
| spice/ | storc_drv.spice (the switch drivers: role and DAC latches and gates of the project's own, hand-written, 348 MOS) and the levels above: storc_stage.spice (the residue stage), storc_adc.spice (the converter's analog part) |
| rtl/ | the logic, synthesisable SystemVerilog, one module a file; storc_logic_top.v is the d_cosim wrapper |
| benches/ | plain ngspice decks, run through the configurations in signoff/ |
| scripts/ | measurements (Python), the schematic generator |
| layout/ | Magic Tcl, one script a block: tg.tcl, capbank.tcl (both capacitor sets and their switches), ota.tcl, cmfb.tcl, stage.tcl (placement and wiring of storc_stage); draw.tcl and common.tcl drive them (`make layout` writes build/layout/storc_stage.gds) |
| tests/ | pytest tests of the scripts and the logic; tests/faults/ planted faults; tests/cases/ inputs written here |
| signoff/ | storc.toml (benches, cells, faults) with the locked storc.limits.toml; storc_stage.toml (the drawn stage) with the locked storc_stage.limits.toml; storc_crossings.toml (the project's rows at the crossings); pending |
| sweeps/ | configurations of runs too long for CI (adc_mismatch.toml: `make adc-mismatch`; storc_extracted.toml: `make adc-extracted`, the converter on the stage's extraction) |
| doc/ | review table (review.md), design notes, change record, design_review.rst (cases of the second review of the plan), storc_stage_layout.png (written by scripts/layout_png.py from build/layout/storc_stage.gds) |
