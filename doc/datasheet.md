# STORC datasheet: 10-bit, 500 kS/s self-calibrated cyclic ADC on SKY130

STORC converts one channel (I) of a low-IF receiver's baseband: a fully differential input of
±0.6 V about 0.9 V to a 10-bit word every 2 us, on the SKY130 kit's 1.8 V devices. One residue
stage of radix 1.93 is reused in each of the 16 clocks of a conversion (8 MHz). After reset, the
converter measures the weight of each of its decisions with its own back end, so capacitor
mismatch and the OTA's finite gain do not set its linearity. The technique is A. N. Karanicolas,
"Digital Self-Calibration Techniques for High-Accuracy, High-Speed Analog-to-Digital Converters",
PhD thesis, MIT, 1994, sections 4.4 and 4.7; the departures from it are in
[change-record.md](change-record.md).

## Features
- 10 bits at 500 kS/s from an 8 MHz clock; one word every 16 clocks, offset binary (512 at 0 V)
- self-calibration after reset and on the CAL pin; averaging of 2^AVG measurements, AVG[2:0] a pin
- calibration tolerant of comparator offset: the residue keeps inside ±0.6 V with ±20 mV of it
- one folded-cascode OTA with switched-capacitor common-mode feedback, two alternating MIM sets
- constant-gm bias with start-up; non-overlapping clocks generated on chip
- 1.71 to 1.89 V, -40 to 85 C; 1.44 mW at typical

## Block diagram

```
 VINP/VINN ──►┌──────────── storc_stage (drawn) ─────────────────┐
 VREFP/VREFN ►│ storc_capset A ◄─┐   ┌──────────┐  OUTP/OUTN      │──► storc_cmp ──► D
 VCM ────────►│ storc_capset B ◄─┴──►│ storc_ota│──────┬─► capsets │    StrongARM   │
              │  (storc_tg switches) │+storc_cmfb      └─► cmp     │    + SR latch  ▼
              └──────────────────────┴──────────┴──────────────────┘   storc_drv (role and DAC latches)
 CLK 8 MHz ──► storc_clkgen ──► PH1 PH2 PH2E CMPCK ──► storc_drv ──► switch gates
 storc_bias (constant-gm, start-up) ──► OTA current, CMFB's VCMB
 RST_N CAL AVG[2:0] ──► storc_logic (storc_seq, storc_cal, storc_recon) ──► DOUT[9:0] DRDY CAL_BUSY
```

## Pins

| pin | dir | what |
|---|---|---|
| VINP, VINN | in | differential input, ±0.6 V about VCM; sampled at PH2E's fall of clock 15 |
| VREFP, VREFN | in | 1.2 V and 0.6 V; decoupled on chip by 8 MIM units of 30 x 30 um each (about 14 pF) |
| VCM | in | 0.9 V; 4 MIM units on chip |
| CLK | in | 8 MHz, 50 % duty; CLK high is PH1, low is PH2 |
| RST_N | in | asynchronous reset, active low; released through two flops |
| CAL | in | a rising level starts a calibration; two-flop synchroniser |
| AVG[2:0] | in | each weight averages 2^AVG measurements; latched when calibration starts |
| DOUT[9:0] | out | the code, registered; 512 from reset until the first calibration ends |
| DRDY | out | high for one clock when DOUT is new |
| CAL_BUSY | out | high from reset and from CAL until the scale factor is ready |
| VDD, VSS | supply | 1.8 V (1.71 to 1.89 V) |

D (the comparator's decision) and the roles, force and OTA hold between storc_logic and storc_drv
are internal (doc/logic.md).

## Timing
- Conversion: 16 clocks (2 us). In clock 0 set A holds its sample (gain 56/57) into set B; in
  clocks 1 to 11 the sets take turns to amplify, each by its decision; the comparator decides on
  the output at the end of clocks 0 to 11 (D1 to D12); in clocks 12 to 15 set A tracks the next input with the OTA held.
  DOUT of the input sampled at the end of clock 15 is registered 18 rising edges later, with DRDY
  high for the clock after.
- Start-up: the bias starts within 1.01 us of a supply ramp (bias bench, schematic); the logic then
  waits 32 clocks (4 us) with the OTA held and both sets reset before it calibrates.
- Calibration: 214 x 2^AVG clocks and 26 of division: 28 us at AVG = 0, 860 us at AVG = 5, 3.4 ms at
  AVG = 7 (doc/logic.md). DOUT holds 512 and CAL_BUSY is high until it ends.
- Transfer: DOUT = clamp(512 + (Y + 17 - Y0) M / 2^24), with Y the sum of the calibrated weights of
  the decisions, Y0 the code of a zero input and M the scale from the weights' span. ±0.6 V spans
  about codes 9 to 1015: the hold's gain 56/57 is a 1.75 % gain error, no linearity error.

## Specification

Every row of the specification at the four corners (tt: 1.8 V, 27 C; ss_cold: 1.71 V, -40 C; ss_hot:
1.71 V, 85 C; ff_hot: 1.89 V, 85 C; passives high at ss, low at ff), and at the five crossings of
signoff/storc_crossings.toml (1.71 V; process, temperature and passives at opposite extremes) where
that configuration runs the row's bench. The views:
- "extracted": storc_stage as drawn (layout/), its Magic extraction with fingers and MIM units
  merged (scripts/merge_extraction.py), the other blocks as schematics with estimated wire loads;
- "transistors": the whole converter in ngspice, every analog block at transistor level, the logic
  in d_cosim (Verilator);
- "model": the real-number SystemVerilog model (model/) around the logic, its parameters from block
  simulations of the extracted stage and the comparator in the same run at the same corner
  (scripts/model_bench.py); noise is an estimate from .noise;
- "schematic": the block's xschem netlist with estimated wire loads.

The table below is written by `make datasheet` (scripts/datasheet.py) from the folders of the last
`make signoff`; the status column is signoff's (its "on the schematic", said of every row of
signoff/storc.toml, is left out: signoff/pending). Run: CI on a clean clone, commit RUN_COMMIT.

<!-- table written by scripts/datasheet.py from the last make signoff; do not edit by hand -->
<!-- end of the table -->

Benches with printed figures and no row (`make printed`, last run on commit a02ba05, schematic;
signoff run leaves them out):

| bench (limit of the plan) | tt | ss_cold | ss_hot | ff_hot | crossings |
|---|---|---|---|---|---|
| tg: largest Ron over 0.6-1.2 V, ohm (<= 400) | 198 | 365 | 282 | 144 | 174 to 365 |
| clk: PH2 rise to PH2E fall, ns (>= 57) | 59.70 | 57.82 | 58.64 | 60.34 | 58.52 to 60.02 |
| clk: PH2E fall to CMPCK, ns (>= 0.5) | 1.03 | 1.79 | 1.60 | 0.73 | 0.70 to 1.29 |
| clk: CMPCK to PH2 fall, ns (>= 3) | 5.14 | 7.36 | 6.74 | 3.90 | 4.09 to 6.17 |
| clk: PH2 fall to PH1 rise, ns (1 to 2) | 1.91 | 3.12 | 2.66 | 1.44 | 1.49 to 2.36 |
| drv: stray pulses, overlaps of exclusive switches | 0, 0 | 0, 0 | 0, 0 | 0, 0 | |
| drv: least non-overlap, ns | 1.72 | 2.78 | 2.36 | 1.28 | |
| drv: DAC latch shut before its input moves, ns (>= 1) | 2.06 | 3.63 | 2.94 | 1.54 | |

The clk gap past 2 ns (ss_cold, ss_hot and three crossings) takes up only what the period leaves over.

Not met, and printed in signoff/pending with their best figures: the stage's input offset against
the plan's 0.5 mV (stage_offset, stretch) and with it the box at ±3 sigma (box_3sigma, stretch); the
plan's aims for the hold's noise (150 uV) and the output common mode (20 mV from VCM).

## Power and area

| block | power at tt | run | view |
|---|---|---|---|
| whole converter, VDD over five conversions | 1.442 mW | CI, adc bench | transistors, stage extracted |
| storc_ota (its own supply) | 1.095 mW | CI, ota bench | schematic |
| storc_bias | 0.149 mW | CI, bias bench | schematic |
| storc_cmp at 8 MHz | 2.4 uW | CI, cmp bench | schematic |
| clocks, drivers, CMFB and references: the rest | 0.196 mW | difference of the above | |
| storc_logic | LOGIC_POWER | LOGIC_RUN | routed logic |

| block | area | run |
|---|---|---|
| storc_stage (OTA, CMFB, both capacitor sets, switches) | 97,274 um2 (281.7 x 345.4 um) | CI, signoff/storc_stage.toml |
| storc_logic on sky130_fd_sc_hd | LOGIC_AREA | LOGIC_RUN |
| storc_bias, storc_cmp, storc_clkgen, storc_drv, reference decoupling | not drawn | |

## Plots

Made by `make datasheet` (scripts/datasheet.py) from the runs of CI on commit RUN_COMMIT; the
layouts by scripts/layout_png.py.

![DNL and INL](plots/dnl_inl.png)

DNL and INL from a ramp histogram of 262,144 conversions (about 256 hits a code) after a
calibration with AVG = 5 and noise: model at tt.

![FFT](plots/fft.png)

4096-point coherent FFT, 819 cycles (99.976 kHz) at -1 dBFS, no window: model at tt.

![residue](plots/residue.png)

The largest |residue| over a conversion's amplifies for 4,801 inputs across ±0.6 V, comparator
offset +20 and -20 mV, the stage's systematic offset: model at tt. It stays inside the ±0.6 V box.

![settling](plots/settling.png)

The stage alone on its extraction, loaded by the comparator's input: the error of the worst of six
steps at each corner from the start of the amplify phase; limit 0.59 mV at 55 ns (signoff/storc_stage.toml,
stage bench).

![storc_stage layout](storc_stage_layout.png)

storc_stage as drawn: the capacitor bank with both sets interleaved and a ring of dummies (top), the
OTA and the CMFB below it, the switches beside the array.
