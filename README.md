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
| adc.err_lsb: largest \|code - endpoint line\| of the DC inputs after self-calibration (row main_typ) | <= 2 LSB | 0.817 LSB (codes 51, 510, 513, 755, 763, 973 for -0.55, -0.002, +0.002, +0.29, +0.30, +0.55 V; +0.65 V reads 1023, then +0.10 V reads 595) | CI, adc bench at tt | transistors |
| the same at every corner (row main_all) | <= 2 LSB | 0.817 tt, 0.826 ss_cold, 0.774 ss_hot, 0.441 ff_hot LSB | CI | transistors |
| adc.dac_errors: amplifies whose reference switch disagrees with the decision or the forced bit (project row dac_errors, review L3) | 0 | 0 of 324 amplifies at each of the four corners | CI | transistors |
| adc.power_mw, VDD over five whole conversions (row power) | <= 2.5 mW | 1.352 mW (0.906 ss_cold, 1.268 ss_hot, 1.958 ff_hot) | CI, tt | transistors |
| calibrated weights W(k)/W(k+1), k = 1..8 | near G = 1.93 | 1.926 to 1.948 at tt, ss_cold and ff_hot (W1 = 22276, W8 = 224 at tt, in 1/16 of the last decision); 1.913 to 1.930 at ss_hot | CI | transistors |
| ota.gain_db, lowest over +-0.3 V a side (row ota_gain; x_ota_gain at the crossings) | >= 66 dB | 74.1 tt, 73.4 ss_cold, 71.0 ss_hot, 72.8 ff_hot dB; 67.8 to 73.8 dB at the crossings | CI | schematic |
| loop.pm_deg, worse of hold and amplify (row loop_dm) | >= 60 deg | 67.9 tt, 66.1 ss_cold, 69.9 ss_hot, 69.1 ff_hot deg (hold the worse); 63.7 to 70.9 deg at the crossings | CI | schematic |
| loop.cm_pm_deg, worst of hold, amplify and held (rows loop_cm, loop_cm_held) | >= 45 deg | 79.1 tt, 78.0 ss_cold, 78.6 ss_hot, 79.9 ff_hot deg (held state the worst); output CM at PH2E within 6.5 mV of VCM in the adc bench | CI | schematic |
| cmp.offset_mv, sigma of 30 fixed-seed samples (row cmp_offset) | <= 5 mV | 2.86 mV | CI, tt | schematic |
| noise.vn_uv, one sample and one amplify, estimate from .noise (row noise) | <= 150 uV | 118.3 tt, 101.9 ss_cold, 123.8 ss_hot, 139.6 ff_hot uV; 96.3 to 143.9 uV at the crossings | CI | schematic |
| noise.vn_conv_uv, the converter's cascade: A's sample, the hold, the later amplifies (printed, for the model's SNDR; review L4) | | 200.9 tt, 181.1 ss_cold, 215.4 ss_hot, 234.4 ff_hot uV (of it the hold 148.7, 137.9, 161.9, 171.8 uV) | CI | schematic |
| settle.err_mv at 55 ns, the two worst steps, stage with clocks, drivers and comparator (row settle; the extracted run waits for the layout) | <= 0.59 mV | 0.028 tt, 0.204 ss_cold, 0.101 ss_hot, 0.002 ff_hot mV | CI | schematic |
| stage.err_mv, the residue stage alone, 55 ns into amplify, six steps, comparator input as load (row stage_settle of signoff/storc_stage.toml; x_settle at the crossings) | <= 0.59 mV | 0.033 tt, 0.199 ss_cold, 0.099 ss_hot, 0.003 ff_hot mV; 0.007 to 0.161 mV at the crossings | CI | schematic (the row itself waits for the layout) |
| bias.start_us: from the start of a 0 V supply ramp (0 to VDD in 1 us) to IBOTA within 2 % of its operating point, the whole run if never (row startup) | <= 5 us | 1.00 tt, 1.01 ss_cold, 1.00 ss_hot, 0.81 ff_hot us; 0.85 to 1.01 us at the crossings; a planted fault without the start-up device reads 20 us, the whole run (CI's faults check) | CI | schematic |
| offset bench: the stage's input-referred offset, 30 fixed-seed samples (review R5; printed) | plan: sigma <= 0.5 mV | sigma 0.88 mV (set A), 0.79 mV (set B), means -0.07 and -0.10 mV; the two sets' G differ by 0.015 % and r by 0.032 % (sigma) | signoff sim offset --samples 30 at tt (design notes) | schematic |
| the converter with fixed-seed mismatch, two samples at tt (make adc-mismatch, outside CI; project row main_mismatch of sweeps/adc_mismatch.toml) | <= 2 LSB | 0.680 and 0.547 LSB; codes 52, 511, 514, 755, 763, 973, 1023, 596 and 52, 511, 515, 756, 765, 974, 1022, 597; W1 = 22223 and 22181 (22276 without mismatch); weight ratios 1.920-1.948 and 1.928-1.937; dac_errors 0; power 1.292 and 1.341 mW | signoff sim, one run beside the CI timing | transistors |
| tg: Ron over 0.6-1.2 V (printed) | <= 400 ohm (plan) | 198 tt, 365 ss_cold, 282 ss_hot, 144 ff_hot ohm; 365 at x_ss_cold_plo, at most 282 at the other crossings | signoff sim tg at each corner | schematic |
| clk: edge order at the switches, tt / ss_cold / ff_hot (printed) | PH2E >= 57 ns after PH2 rises; CMPCK >= 0.5 ns after PH2E; PH2 >= 3 ns after CMPCK; 1-2 ns to PH1 | 59.94 / 58.18 / 60.50 ns; 1.20 / 2.03 / 0.90 ns; 5.01 / 7.17 / 3.75 ns; 1.84 / 2.88 / 1.34 ns; at the crossings 58.8-60.2 ns, 0.89-1.44 ns, 3.83-5.96 ns, 1.48-2.21 ns | signoff sim clk | schematic |
| drv: stray switch pulses, overlaps of exclusive switches, DAC latches' hold (printed) | none; hold >= 1 ns | 0 pulses, 0 ns overlap at ss_cold, tt, ff_hot; least non-overlap 1.29 ns (ff_hot); dac_hold_ns 2.41 tt, 4.15 ss_cold, 1.83 ff_hot | signoff sim drv at three corners | schematic |
| model rows: DNL, SNDR, residue box, SFDR, INL, model agreement | | not built | | model |

### At the crossings

signoff/storc_crossings.toml runs each block's shortest bench at corners where process, supply,
temperature and the passives sit at opposite extremes (a constant-gm bias moves its current by about
40 % between them), held to the specification's limits. All at 1.71 V; passives "plo" low, "phi"
high. CI, schematic:

| row (limit) | x_ss_cold_plo (ss, -40 C) | x_ss_hot_plo (ss, 85 C) | x_ff_hot_lv_plo (ff, 85 C) | x_ff_hot_lv_phi (ff, 85 C) | x_ff_cold_phi (ff, -40 C) |
|---|---|---|---|---|---|
| x_ota_gain: ota gain, dB (>= 66) | 73.3 | 67.85 | 68.88 | 72.05 | 73.83 |
| x_noise: stage noise, uV (<= 150) | 119.2 | 143.9 | 140.8 | 121.4 | 96.29 |
| x_loop_dm: phase margin, deg (>= 60) | 63.72 | 67.79 | 68.70 | 70.90 | 67.59 |
| x_loop_cm: CM phase margin, deg (>= 45) | 78.69 | 79.57 | 80.23 | 79.16 | 79.12 |
| x_cmp_offset: sigma of 30 samples, mV (<= 5) | 2.91 | (samples at the first corner only) | | | |
| x_startup: start-up, us (<= 5) | 1.003 | 0.880 | 0.847 | 1.000 | 1.005 |
| x_settle: the stage alone, mV (<= 0.59) | 0.0331 | 0.0157 | 0.0069 | 0.0709 | 0.1609 |
| tg: Ron max over 0.6-1.2 V, ohm (printed; plan <= 400) | 365 | 282 | 186 | 186 | 174 |
| clk: track / kick / decide / gap, ns (printed) | 58.8 / 1.29 / 4.89 / 2.13 | 59.5 / 1.27 / 4.52 / 1.87 | 60.2 / 0.89 / 3.83 / 1.48 | 59.7 / 1.40 / 5.95 / 2.09 | 59.5 / 1.44 / 5.96 / 2.21 |

Before the OTA's cascode gates came from wide-swing replicas, the first cut missed two of these rows
there: 60.27 dB (x_ota_gain) and 152.3 uV (x_noise) at x_ss_hot_plo (review L1, L2; design notes). The
tg and clk figures are from `signoff sim` of those benches at the five crossings (their rows are
printed only, so `signoff run` does not run them), on the present netlists; the clk gap of 2.1-2.2 ns
at x_ss_cold_plo, x_ff_hot_lv_phi and x_ff_cold_phi is past the plan's 1-2 ns, which only absorbs what
remains of the period (2.88 ns at ss_cold).

Not built yet (listed in signoff/pending with their reasons): the real-number model and its rows
(DNL, SNDR, residue box, SFDR, INL, model agreement); the controller's self-checking bench and its
OpenROAD flow; the planted faults in the logic and one that moves a model row; the datasheet. Not run
in CI: the converter on the stage's extraction (`make adc-extracted`; CI's converter configuration
simulates the stage's schematic with wiring loads sized from the extraction). Unmet aims of the
plan, also listed there: the stage's offset (0.8-0.9 mV against 0.5 mV) and the hold's noise at the
hot corners.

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

CI's time, from one timing of the whole CI on clean clones with an empty HOME, two runs side by side on
this 8-core machine: `taskset -c 2-7 bash .ci/run` (six cores) took 50.7 minutes (3,044 s), exit 0,
and `taskset -c 0,1 bash .ci/run` (two cores) took 98.2 minutes (5,892 s), exit 0, sharing the machine
first with the six-core run and then with `make adc-mismatch` (three converter runs on the other six
cores). Verdicts of both: storc SIGNOFF OPEN (everything that failed is pending: the model's,
controller's and flow's rows), storc_crossings SIGNOFF PASS, storc_stage SIGNOFF OPEN (no layout). In the six-core run each of the four converter
benches (56.4 us of about 1,000 kit MOS devices with the logic in d_cosim) took about 45 CPU-minutes
and set the time: the converter bench costs about 38-42 CPU-minutes a corner whenever eight
simulations share the machine (design notes), the crossings and the stage configurations finished
beside it within 10 minutes. No run alone on all eight cores was timed. CI aims at 30 minutes on 8
cores and under 100 on 2: the two-core run came under 100 minutes only just, on a shared machine, and
the 30 minutes on 8 cores is neither shown nor likely with a converter bench of 38-45 CPU-minutes; the
row ci-time of signoff/pending holds it with the levers measured so far (design notes, "The converter
bench's cost").

## Layout of the tree

| folder | what |
|---|---|
| xschem/ | leaf cells, one xschem schematic each (storc_capset, storc_drv, storc_clkgen are written by scripts/gen_schematics.py from its tables) |
| spice/ | the levels above: storc_stage.spice (the residue stage), storc_adc.spice (the converter's analog part) |
| rtl/ | the logic, synthesisable SystemVerilog, one module a file; storc_logic_top.v is the d_cosim wrapper |
| benches/ | plain ngspice decks, run through the configurations in signoff/ |
| scripts/ | measurements (Python), the schematic generator |
| layout/ | Magic Tcl, one script a block: tg.tcl, capbank.tcl (both capacitor sets and their switches), ota.tcl, cmfb.tcl, stage.tcl (placement and wiring of storc_stage); draw.tcl and common.tcl drive them (`make layout` writes build/layout/storc_stage.gds) |
| tests/ | pytest tests of the scripts and the logic; tests/faults/ planted faults; tests/cases/ inputs written here |
| signoff/ | storc.toml (benches, cells, faults) with the locked storc.limits.toml; storc_stage.toml (the drawn stage) with the locked storc_stage.limits.toml; storc_crossings.toml (the project's rows at the crossings); pending |
| sweeps/ | configurations of runs too long for CI (adc_mismatch.toml: `make adc-mismatch`; storc_extracted.toml: `make adc-extracted`, the converter on the stage's extraction) |
| doc/ | review table (review.md), design notes, change record, design_review.rst (cases of the second review of the plan), storc_stage_layout.png (written by scripts/layout_png.py from build/layout/storc_stage.gds) |
