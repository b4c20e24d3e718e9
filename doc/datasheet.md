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
- calibration tolerant of comparator offset: the residue keeps inside ±0.6 V with ±20 mV of it, in the
  model and on transistors
- one folded-cascode OTA with switched-capacitor common-mode feedback, two alternating MIM sets
- constant-gm bias with start-up; non-overlapping clocks generated on chip
- 1.71 to 1.89 V, -40 to 85 C; 1.45 mW of analog blocks and about 0.45 mW of logic at typical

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
| CAL | in | high starts a calibration; a level, read through two flops at the end of clock 13 of each conversion: hold it high until CAL_BUSY rises (up to 19 clocks) |
| AVG[2:0] | in | each weight averages 2^AVG measurements; latched when calibration starts |
| DOUT[9:0] | out | the code, registered; 512 from reset and from each calibration start until the scale is ready; over range 1023 above +0.6 V and the lowest code (1 or 2 with the model's offsets, not 0) below -0.6 V |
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
  AVG = 7 (doc/logic.md). DOUT holds 512 and CAL_BUSY is high until it ends. The calibrated
  figures hold at the temperature of the calibration; calibrate again through CAL after the
  temperature has moved.
- Transfer: DOUT = clamp(512 + (Y + 8.5 - Y0) M / 2^24), with Y the sum of the calibrated weights of
  the decisions, Y0 the code of a zero input and M the scale from the weights' span. ±0.6 V spans
  about codes 9 to 1015: the hold's gain 56/57 is a 1.75 % gain error, no linearity error.

## Specification

Every row of the specification at the four corners (tt: 1.8 V, 27 C; ss_cold: 1.71 V, -40 C; ss_hot:
1.71 V, 85 C; ff_hot: 1.89 V, 85 C; passives high at ss, low at ff), at the five crossings of
signoff/storc_crossings.toml (1.71 V; process, temperature and passives at opposite extremes) where
that configuration runs the row's bench, and, for box_forced, at the two crossings of ff in
signoff/storc_box.toml (1.71 V and 85 C; 1.89 V and -40 C; passives low). The views:
- "extracted": storc_stage as drawn (layout/), its Magic extraction with fingers and MIM units
  merged (scripts/merge_extraction.py), the other blocks as schematics with estimated wire loads;
- "transistors": the whole converter in ngspice, every analog block at transistor level, the logic
  in d_cosim (Verilator);
- "model": the real-number SystemVerilog model (model/) around the logic, in the same run at the same
  corner (scripts/model_bench.py): the stage's gains, residue constants and the other set's decision
  term fitted to two conversions of the analog part on transistors with the extracted stage (offset
  bench), the OTA's gain table, the noise (an estimate from .noise) and the comparator from block
  simulations. Its rows dnl, inl, sndr and sfdr are at AVG = 5, noise from .noise: the ramp run and
  the sine run each calibrate once with AVG = 5, then convert, both with that noise; no row gives
  them at another AVG.
  The box row runs with the noise off;
- "schematic": the block's xschem netlist with estimated wire loads.

The table below is written by `make datasheet` (scripts/datasheet.py) from the folders of the last
`make signoff`; the status column is signoff's (its "on the schematic", said of every row of
signoff/storc.toml, is left out: signoff/pending). Run: CI on a clean clone, commit aea92aa.

<!-- table written by scripts/datasheet.py from the last make signoff; do not edit by hand -->
| row | parameter | limit | min | tt | max | crossings | unit | view | status |
|---|---|---|---|---|---|---|---|---|---|
| main_typ | DC error after self-calibration, typical | at most 2 | 0.676 | 0.676 | 0.676 |  | LSB | transistors, stage extracted | met |
| main_all | DC error after self-calibration | at most 2 | 0.452 | 0.676 | 0.676 |  | LSB | transistors, stage extracted | met |
| power | supply power at 500 kS/s | at most 2.5 | 1.452 | 1.452 | 1.452 |  | mW | transistors, stage extracted | met |
| agree | model against transistors, DC codes | at most 2 | 0 | 1 | 1 |  | LSB | model and transistors | met |
| dnl | DNL | at most 0.5 | 0.3858 | 0.3893 | 0.3922 |  | LSB | model | met |
| sndr | SNDR, 100 kHz, -1 dBFS | at least 56 | 59.24 | 59.37 | 59.66 |  | dB | model | met |
| box | largest residue, comparator offset +-20 mV | at most 0.6 | 0.5973 | 0.598 | 0.598 |  | V | model | met |
| sfdr | SFDR, 100 kHz, -1 dBFS | at least 70 | 80.75 | 80.75 | 82.27 |  | dB | model | met (stretch) |
| inl | INL | at most 0.5 | 0.2989 | 0.2989 | 0.3368 |  | LSB | model | met (stretch) |
| settle | settling error at 55 ns, converter's stage | at most 0.59 | 0.0116 | 0.1132 | 0.3088 |  | mV | extracted | met |
| ota_gain | OTA open-loop gain over +-0.3 V | at least 66 | 72.34 | 75.25 | 75.25 | 68.98 to 75.02 | dB | schematic | met |
| cmp_offset | comparator offset, sigma | at most 5 | 2.858 | 2.858 | 2.858 | 2.911 | mV | schematic | met |
| noise | stage input noise, rms | at most 150 | 92.56 | 108.9 | 128.4 | 88.76 to 131.5 | uV | extracted | met |
| loop_dm | phase margin, differential loop | at least 60 | 64.49 | 66.52 | 68.5 | 62.19 to 69.59 | deg | schematic | met |
| loop_cm | phase margin, common-mode loop | at least 45 | 79.51 | 80.3 | 80.91 | 80.12 to 81.36 | deg | schematic | met |
| startup | bias start-up from a 0 V supply ramp | at most 5 | 0.8146 | 1 | 1.009 | 0.8526 to 1.007 | us | schematic | met |
| ctrl_bench | controller bench: failed checks | at most 0 | 0 | 0 | 0 |  |  | logic and model | met |
| ctrl_checks | controller bench: checks made | at least 100 | 1.101e+04 | 1.101e+04 | 1.101e+04 |  |  | logic and model | met |
| ctrl_reset | output bits unknown after reset | at most 0 | 0 | 0 | 0 |  |  | logic (Icarus) | met |
| flow_route | logic: route, DRC and antenna violations | at most 0 | 0 | 0 | 0 |  |  | routed logic | met |
| flow_slow | logic: worst slack, slow, 5 % derate | at least 0 | 0.5518 | 0.5518 | 0.5518 |  | ns | routed logic | met |
| flow_fast | logic: worst slack, fast, 5 % derate | at least 0 | 0.1819 | 0.1819 | 0.1819 |  | ns | routed logic | met |
| stage_offset | stage input offset, sigma | at most 0.5 | 0.7226 | 0.7226 | 0.7226 |  | mV | extracted | missed (stretch) |
| box_3sigma | largest residue, stage offset +-3 sigma | at most 0.6 | 1.763 | 1.763 | 1.763 |  | V | model | missed (stretch) |
| box_forced | largest residue, D1 wrong at +-19.9 mV | at most 0.6 | 0.5969 | 0.5971 | 0.5973 | 0.5972 to 0.5973 | V | transistors, stage extracted | met |
| loop_cm_held | phase margin, common-mode loop held | at least 45 | 79.51 | 80.3 | 80.91 |  | deg | schematic | met |
| output_cm | output common mode at PH2E, CMFB converged | at most 10 | 0.8582 | 0.8582 | 6.323 | 2.184 to 5.745 | mV | transistors, stage extracted | met |
| dac_errors | DAC latch errors in the converter bench | at most 0 | 0 | 0 | 0 |  |  | transistors, stage extracted | met |
| stage_settle | settling error at 55 ns, stage alone | at most 0.59 | 0.0144 | 0.101 | 0.258 | 0.0207 to 0.2733 | mV | extracted | met |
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
the plan's 0.5 mV (stage_offset, stretch) and with it the box at ±3 sigma (box_3sigma, stretch), and
the plan's aim for the hold's noise (150 uV). Found and listed there, with no row: storc_drv's
force-bit latch drops a held 1 as PH2 falls in 1 of the 30 mismatch samples at tt, so such a part
would calibrate a weight with the wrong forced bit.

## Power and area

| block | power at tt | run | view |
|---|---|---|---|
| whole converter, VDD over five conversions | 1.452 mW | CI, adc bench | transistors, stage extracted |
| storc_ota (its own supply) | 1.095 mW | CI, ota bench | schematic |
| storc_bias | 0.157 mW | CI, bias bench | schematic |
| storc_cmp at 8 MHz | 2.4 uW | CI, cmp bench | schematic |
| clocks, drivers, CMFB and references: the rest | 0.198 mW | difference of the above | |
| storc_logic, from simulated activity: a -1 dBFS sine after calibration (413 uW while calibrating; 843 uW by vectorless propagation) | 0.446 mW | CI, flow bench | routed logic, gate-level dump |

| block | area | run |
|---|---|---|
| storc_stage (OTA, CMFB, both capacitor sets, switches) | 97,274 um2 (281.7 x 345.4 um) | CI, signoff/storc_stage.toml |
| storc_logic on sky130_fd_sc_hd | 52,334 um2 of cells (5,198 cells) in a 348.5 x 348.5 um block | CI, flow bench |
| storc_bias, storc_cmp, storc_clkgen, storc_drv, reference decoupling | not drawn | |

## Plots

Made by `make datasheet` (scripts/datasheet.py) from the runs of CI on commit aea92aa; the
layouts by scripts/layout_png.py.

![DNL and INL](plots/dnl_inl.png)

DNL and INL from a ramp histogram of 262,144 conversions (about 256 hits a code) after a
calibration with AVG = 5 and noise: model at tt.

![FFT](plots/fft.png)

4096-point coherent FFT, 819 cycles (99.976 kHz) at -1 dBFS, no window, after a calibration with
AVG = 5 and noise: model at tt.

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

## Logic

storc_logic (rtl/, schedule and arithmetic in [logic.md](logic.md)) is checked by the ctrl bench
around the model and the reset test, and goes through the kit's stock OpenROAD flow (flow/).

- **ctrl bench.** Every clock of every conversion (IDLE, NORM, and CAL of each k and forced value)
  is compared at both CLK edges with a reference schedule written in the bench from logic.md: both
  sets' roles, OTA_HOLD2, FORCE_EN and FORCE_BIT, CAL_BUSY, DRDY, and DOUT held at 512 while
  calibrating. The stage's sets are unequal (G 1.925 and 1.937, unequal residue constants, output
  offsets of +3 and -2 mV, 12 mV comparator offset, seeded noise) and AVG is 5: each W(k), k = 1..8,
  must lie within 0.1 LSB of G(k+1) r(k)/r(k+1) W(k+1) from the model's constants, and DC codes
  within 1.5 LSB of the model's line with noise (1.0 without). Also: a recalibration through CAL in
  clock 5 of a normal conversion while the model's gains change; AVG 0 to 7, each calibration 214 x
  2^AVG + 26 clocks with the AVG pin moved a third of the way in; inputs of ±0.65, ±0.7 and ±0.9 V
  each followed by an in-range one; resets in mid-conversion and mid-calibration on either edge.
  Figures (CI, commit 108c7bd): checks 11,006, failures 0; worst weight error 0.049 LSB, worst
  code error 0.786 LSB (with noise), mean code error +0.007 LSB over 136 in-range codes.
- **Reset test (Icarus).** RST_N low from time 0, every other input driven; all 29 output bits
  sampled four times a clock through reset, the settling count, a calibration and six conversions
  (1518 samples); unknown counts the bits ever x or z: 0 (CI, commit 108c7bd).
- **Flow.** ORFS on sky130hd (sky130_fd_sc_hd), repaired at slow (ss_100C_1v60) and fast
  (ff_n40C_1v95) with HOLD_SLACK_MARGIN 0.2; the SDC (flow/storc_logic.sdc) gives 25 ns, a fifth of
  the 125 ns period, outside the block at every port, d captured on the falling edge, and the 5 %
  derate (early 0.95, late 1.05). The routed block is judged in one openroad run a corner on 6_final.odb with
  6_final.spef. Figures (CI, commit 108c7bd, four router threads): violations 0 (route DRC, antenna,
  the flow's KLayout DRC, slew and capacitance at both corners); worst slack 0.552 ns at slow and
  0.182 ns at fast, both hold (setup 24.38 and 24.81 ns); the same figures with two threads and
  with four (CI on two cores and on six).

![storc_logic layout](storc_logic_layout.png)

storc_logic routed on sky130_fd_sc_hd (li1 to met5; scripts/flow_png.py from the GDS of the flow bench in CI, commit 108c7bd).

## Circuit description

The reasons for device sizes are beside the devices in the source. The departures from the thesis
and the plan, with the capacitor sets' unit counts, are in [change-record.md](change-record.md).

- **storc_stage** contains storc_ota, storc_cmfb, sets A and B and three storc_tg hold switches,
  which tie the summing nodes to VCM and short the outputs in every PH1 and in PH2 of clocks 12-15.
  Because OUTP - OUTN = A (INP - INN), side P's capacitors (tops on SUMP) feed the OTA's INN. The
  SPICE level's wiring capacitors, sized from the Magic extraction (summing nodes 111 fF, outputs
  248-260 fF, CMFB node 106 fF), are not kit devices. LVS reads the netlist without them, and the
  extracted benches replace them.
- **storc_capset** is one set, both sides, with its 30 switches. The unit U is a 4 x 4 um
  cap_mim_m3_1 (about 34 fF), its capm top plate facing the summing node and its met3 bottom plate
  switched. G = (C1 + C2)/(C2 + C3) = 56/29 = 1.931 and r = 27/29 Vref = (G - 1) Vref. In track the
  bottoms are on VIN, OUT or VCM and the tops on VCM until PH2E falls. In hold all 57U go from OUT
  to the summing node. In amplify C2 and C3 go to OUT, 27U to VREFP or VREFN by the latched decision
  and 1U to VCM. Each array is one instance with m = mult = its unit count, and so it draws the MIM
  mismatch of its whole area.
- **storc_tg** is an LVT transmission gate (20/0.15 and 40/0.35, the LVT PMOS's least L), because
  plain devices lose the 0.9 V common mode to body effect at ss_cold. Its Ron stays at or below
  400 ohm over 0.6-1.2 V at every corner (tg bench).
- **storc_ota** is a fully differential NMOS-input folded cascode with unit fingers of NMOS 6/1 and
  PMOS 30/3 at 10 uA. The tail is 34 units (340 uA), the top sources 28 fingers (280 uA), and each
  cascode carries 110 uA into 8 fixed sink fingers of 4.5/3 and the CMFB sinks, which take 40 uA at
  VCMB. The fixed sinks run at a gm/Id near 8 (15 for a 6/1 finger) to lower their noise. Each
  cascode gate comes from a diode replica standing on a triode device gated by the same node, and
  the device below the cascode gets that triode Vds (0.07-0.12 V over its Vdsat), which scales with
  the bias current as Vdsat does. Where the bias runs about 40 % high (the crossings) the output
  branches keep more than 50 mV over Vdsat across ±0.3 V a side (ota bench, headroom_min_mv). Three
  MIM units from each output to VSS (about 0.1 pF) narrow the output node's noise bandwidth.
- **storc_cmfb** joins each output to CMFB through CC (8U a side). CS (2U a side) is charged to VCM
  and VCMB in PH2 and placed across CC in PH1, while the OTA is held, and the amplify phase sees no
  charge sharing. In steady state V(CMFB) = VCMB + (output CM - VCM). Each output sees about
  0.35 pF. The switches are LVT gates of 1 and 2 um for little charge injection.
- **storc_bias** is a constant-gm beta multiplier (K = 4), 20 uA a branch at tt and about 0.7 times
  that at ss_cold. Its poly resistor sets the current, which moves about ±40 % where resistor and
  transistors sit at opposite corners. IBOTA is one PMOS unit into the OTA's IBIAS diode. VCMB comes
  from 25 uA (tt) into an NMOS diode of three of the CMFB sinks' 6/1 fingers, 8.3 uA a finger: the
  drawn OTA's sinks carry that density with CMFB at VCMB. At start-up the weak, always-on MS1 pulls X high while VBN
  is low, MS3 then pulls VPB down, and MS2 releases X once current flows.
- **storc_cmp** is a StrongARM latch with a NAND SR latch. CK high evaluates and INP > INN gives
  D = 1. CK low precharges OP, ON, XP and XN, which leaves no charge of the last decision. OP and ON
  reach the NANDs through two inverters each, because a NAND input's load depends on the latch state
  and moved the threshold with the last decision. The input pair (10/0.5, nf = 2) sets the offset.
  The NMOS cross pair is also at L = 0.5 um, since its mismatch reaches the offset (1.2 mV per 10 mV
  of gate shift at L = 0.3 um), while the PMOS pair turns on last and stays small. Figures (cmp
  bench, schematic, tt): offset sigma 2.86 mV over 30 fixed-seed samples, input 11 fF in reset and
  40 fF decided.
- **storc_clkgen** sets the edge order of review R1. At each rising CLK edge PH2E falls and the
  tracking set samples, CMPCK rises one RC delay later (kickback after the sample), PH2 falls after
  a longer delay (the comparator decides while the feedback holds), and PH1 rises one delay after
  that. At the falling edge PH1 falls, then PH2E and PH2 rise after a short delay. PH2 rises from
  the CLK edge itself, which keeps PH2E high about 62 ns (57 ns are needed). Each delay is inv_1,
  res_high_po_0p35 into cap_mim_m3_1, and inv_1, and it follows the passives' corner.
- **storc_drv** holds the role latches (edge rule in [logic.md](logic.md)), a DAC latch per set and
  the switch drivers. A DAC latch is open only in the PH1 before its set's amplify, with FORCE_EN
  selecting FORCE_BIT in front of it. It shuts as PH1 falls and the force latches reopen only as PH2
  rises, which leaves every DAC latch shut at least 1 ns before its input can move (drv bench,
  dac_hold_ns). B's TRKIN1, TRKIN and HOLD are unconnected and B_VIN is tied off. A drive of 2
  switches sees about 300 fF on ENB and 85 fF on EN, one of 4 (FB, OUT1, BVCM, HOLD) 580 and 155 fF
  and VIN's 6 switches 860 and 225 fF, and the widths give edges near 1 ns. Devices gated by a
  latched role are 1 um wide, since the role only changes in the other phase.
- **storc_adc** is the analog top level, with the logic outside it. VREFP, VREFN and VCM are
  decoupled on 8, 8 and 4 MIM units of 30 x 30 um (about 1.8 pF each). By estimate, with 50 ohm
  outside, an amplify's 0.6 pC draw dips VREFP by about 40 mV and recovers with a time constant of
  0.75 ns, far inside the 0.3 mV by PH2E that review R10 asks for.

## Layout

storc_stage is drawn as one core. The capacitor bank (both sets and their 60 switches) is placed on
top, the OTA under its centre with INN straight under the bank's SUMP pin and INP under SUMN (one
met3 riser each), and the CMFB to the OTA's right. The channel between bank and OTA carries 11 met2
tracks at 2.2 um pitch (VSS, SUMP, VSS, SUMN, VSS, OUTP, VSS, OUTN, VSS, VCM, CMFB from the top),
with VSS beside each summing node and between the outputs. The hold switches sit in the channel just
left of the SUMP riser to keep the summing-node tracks short. A VDD bus on met5 runs over a VSS bus
on met4 below everything.

- Bank: 16 x 15 units in a ring of dummies at a pitch of 7.0 um across and 5.6 um up, set by capm.11
  (1.34 um from a capm to unrelated met3) and by the generator's bottom-plate contact, which reaches
  1.66 um past the capm. The columns run AN BN BP AP AP BP BN AN | AP BN BP AN AN BP BN AP. A
  column's top plates couple to its left neighbour's bottom tracks (about 1.4 fF a track), and the
  other set's bottoms move between VREFP and VREFN with its decision: each group has one column
  beside the other set's side P and one beside its side N, so that coupling cancels in the
  differential output. Each group has two columns a side with its column centroid on the centre
  line; its C1 and C2 x centroids lie within 0.25 pitch of it. C1 and C2 alternate row by row,
  the CM unit and C3 take the middle row of the group's inner pair, and the 12 spare places are
  dummies with both plates on VSS.
- A column's top plates are joined by 0.4 um met4 bridges, since a full-width strip added about
  4.5 fF to each of its own bottom plates. A VSS met4 shield runs only where a side P bus faces a
  side N bus, 2.5 um from each, and spacing serves elsewhere. In the side strips each top-plate and
  summing-node line runs between VSS lines 0.9 um away.
- Switch banks: two rows of 15 storc_tg tiles on each side beside the array's lower half, set B
  upright below and set A flipped above on a shared VDD rail, and side N mirrors side P. A tile is
  2.95 x 34.5 um, and its A spine is kept 1 um clear of B's for a small open-switch coupling.
- OTA rows from the bottom: NMOS sinks mirrored about the centre line, four rows of PMOS sources
  interleaved in finger pairs (one common centroid, the MIM loads above), the cascodes, and the
  input pair in ABBA order between dummies. The cascodes' and the pair's strips stay in li with met1
  only under the bars, which cuts the capacitance across each cascode and at the inputs. By estimate
  the li adds about 15 ohm in series with each PMOS cascode's source and 45 ohm with each NMOS
  cascode's, which the capacitance-only extraction does not see.
- CMFB: 6 x 6 units, the outer columns and top row dummies, CC on one met3 plate (the CMFB net) and
  CS in row 0. Rows are 5.6 um apart between bottom plates (capm.11) and 4.9 um on the CC plate.

## Test conditions

Every measurement starts from a sentinel and is checked. A failed one, or in the stage benches a
final value more than 30 mV from ideal, is counted in meas_failed and no headline figure is printed.
The CMFB node has no DC path. The ota, loop, noise, settle, stage, offset and box benches put its
steady state V(CMFB) = V(VCMB) + output CM - V(VCM) on it through 1 Gohm (microvolts over a run).

| bench | circuit, sources and clocks | figures |
|---|---|---|
| tg | storc_tg, EN at VDD, ENB at 0 V, B 1 mV below A, A swept 0.6-1.2 V | ron_max_ohm, ron_min_ohm (Ron = 1 mV / I) |
| clk | storc_clkgen, storc_drv, two storc_capset loads, roles static | at the switch gates about the fourth rising CLK edge (437.5 ns): track_ns (OUT1 on to TOPVCM off), kick_ns (TOPVCM off to CMPCK), decide_ns (CMPCK to B's FB off), gap_ns (last PH2 switch off to PH1 on), nov_ns (PH1 off to PH2 on), ph1_delay_ns (CLK to PH1) |
| drv | storc_clkgen, storc_drv, two sets, the hold and CMFB switches, storc_cmp on ±10 mV (1 kohm a side into 2 pF), roles through 500 ohm 0.2-0.5 ns after their edge, analog nodes on VCM through 1 kohm | stray_pulses, stray_width_ns, min_pulse_ns, overlap_ns, min_gap_ns, idle_en, dac_hold_ns, dac_errors |
| cmp | storc_cmp, inputs at 0.9 V through 1 kohm each, CK 8 MHz (100 ps edges, 50 ohm, evaluate in the second half), D and DB each on 10 fF and two inverters | offset_mv, tdec_ns, power_uw, ck_drive_uw, cin_*_ff |
| cmp_noise | a transient copy for T_int and a .noise copy in the state at the start of integration | cmp_vn_uv, cmp_tint_ps, cmp_vn_1g_nv (density at 1 GHz) |
| ota | storc_ota, storc_bias, storc_cmfb in refresh, output common mode moved to VCM - 10 mV (the lowest that row output_cm allows), VID swept in 8 uV steps | gain_db (lowest dVod/dVID over \|Vod\| ≤ 0.6 V, none unless both ends are reached), gain_vod_K_db (Vod = -0.6 + 0.1 K V), gm_ms (second copy, outputs on VCM), power_mw, headroom_min_mv and hr_* (least Vds - Vdsat of each device pair, no row) |
| loop | OTA, CMFB and bias in hold, amplify and held copies with the other set and estimated plate, wiring and comparator loads, the loop broken at each output by VX and IX, T = (Tv Ti - 1)/(Tv + Ti + 2) | pm_deg (worse differential), cm_pm_deg (worst common mode), each copy's margin and unity-gain frequency, vocm_err_mv |
| bias | storc_bias, OTA and CMFB as loads, VDD ramped from 0 V in 1 us through 10 ohm, 20 us | ibias_ua, start_us, t90_us (VDD at 90 %), ifin_ua (at the end), bias_power_mw (IBOTA included) |
| settle | storc_stage, storc_bias, storc_clkgen, storc_drv, storc_cmp as in storc_adc, roles through 1 kohm 2 ns after their edge, references, VIN and CLK as in the adc bench | S_r55_mv, S_fin_mv, S_err_mv, S_drift_uv, S_cm_mv, S_d for amp_z1 and amp_z0, err_mv |
| stage | storc_stage alone, controls through 300 ohm with 0.5 ns edges in storc_drv's order, storc_bias, storc_cmp in reset | S_err_mv, S_fin_mv, S_ideal_mv, S_cm_mv for six steps, err_mv |
| noise | .noise of the tracking, amplify and hold networks, 100 Hz to 100 GHz, summing nodes biased by 1 Gohm | vn_track_uv, vn_amp_uv, vn_hold_uv, vn_uv, vn_conv_uv, noise_dead, beta (the amplify's feedback factor, AC at 1 MHz) |
| offset | storc_adc from its operating point, the logic's roles from PWL sources on storc_seq's edges through 500 ohm (benches/driven.inc, norm.inc, roles.inc), references, VIN and CLK as in the adc bench: two NORM conversions of +0.12 and -0.34 V up to clock 7, every decision forced | vin_C_mv, res_C_N_mv, dec_C_N and e55_C_N_uv for clocks 0-7 (read by model_bench.py), ocm_mv; with zero_only, force_lost and X_out_offset_mv |
| box | the offset bench's circuit: a conversion held to +19.9 mV with D1 forced to 0 and one held to -19.9 mV with D1 forced to 1, the comparator deciding after D1, each from the idle state | residue_v (largest \|residue\| 0.2 ns before PH2E falls, clocks 1-11 of both), hold_pos_mv, hold_neg_mv, res_pos_N_mv, res_neg_N_mv |
| adc | the converter on transistors, storc_logic in d_cosim, from a 0 V supply | power_mw, vocm_err_mv, vref_err_mv, cal_w1..cal_w12, then adc_codes.py and the model's agree step |
| ocm | the adc bench's converter (benches/converter.inc) for its first 8 us | vocm_abs_mv (largest \|CM - VCM\| at PH2E over the held clocks 7-12 of the settling count, once the drift between clocks 1-6 and 7-12 is under 2 mV), vocm_held_mv, vocm_drift_mv, vocm_amp_lo_mv, vocm_amp_hi_mv, vocm_amp_mean_mv (calibration clocks 13-28) |
| model | model_bench.py: offset, ota, noise, cmp and cmp_noise at the corner, the stage's constants fitted, then the model | param_*, stage_X_out_offset_mv, stage_fit_err_mv, dnl_lsb, inl_lsb, sndr_db, sfdr_db, residue_v (as under Plots) |
| model_offset | 30 fixed-seed samples of the offset bench's zero-input amplifies at tt, then the residue box at ±3 sigma | X_out_offset_mean_mv, X_out_offset_sigma_mv, offset_sigma_mv (worse sigma over 56/29), offset_samples, force_lost_samples, residue_3sigma_v |
| ctrl | `make ctrl`: storc_logic_top unchanged around the stage and comparator models in Verilator (model/storc_ctrl_tb.sv), then storc_logic_top alone in Icarus (tests/logic/storc_reset_tb.sv) | checks, failures, unknown |
| flow | flow/run.sh: storc_logic through ORFS on sky130hd, repaired at slow and fast; the routed block judged in one openroad run a corner on the final odb and SPEF (flow/judge.tcl) | violations, slack_slow_ns, slack_fast_ns, area_um2, power_uw |

**Converter bench.** The supply ramps from 0 V through 0.2 ohm (the package) with uncharged
capacitors, and the references and VCM power up with it through 50 ohm. The inputs come through
100 ohm, CLK (8 MHz, 0.3 ns edges, 100 ohm) starts at 1.25 us, the logic drives storc_drv through
500 ohm, and AVG is 0. RST_N rises at 1.78 us, and clock 0 of the first conversion comes on the
third rising CLK edge after it (2.125 us), before 32 settling clocks. Calibration runs from 6.125 us
and CAL_BUSY falls at 36.125 us. Input i (i = 0..7) is applied from 33.875 + 2i us for 2 us, from
clock 8 of the conversion before, when no set tracks VIN. It is sampled at 34.875 + 2i us and its
DOUT latched with DRDY at 37.0 + 2i us, and the run ends at 51.15 us. The inputs are -550, -2, +2,
+290, +300, +550, +650 and +100 mV. The ±2 mV pair straddles the first decision, +290 and +300 mV
the second decision's transition at r/(G h) = 295 mV, and +650 mV is over range. vocm_err_mv and
vref_err_mv are read at the first PH2E fall after 40.85 us.

**Switch drivers.** The roles follow storc_seq for 19 clocks: the end of a normal conversion, a
calibration conversion of W2 (k = 2, f = 1), then the end of one and the start of W3's (k = 3,
f = 0), where B takes the forced bit. Every role storc_seq uses changes both ways, and each DAC
latch loads 0 and 1 and shuts in front of a forced bit's release. A switch is on while its EN is
above VDD/2, and a stray pulse is shorter than 10 ns (any B_VIN pulse counts). Pairs never on
together: two switches on one bottom plate, FB with B3VCM or TOPVCM, TOPVCM with a reference, and
VIN with FB. dac_hold_ns runs from a DAC latch's GATE falling to its input's next crossing of VDD/2.
dac_errors counts amplifies whose reference switch in mid-PH2 disagrees with the decision or the
forced bit.

**Comparator.** Each transient applies vo + va tog, with tog -1 in the first cycle and +1 in the
second, and the second decision is judged. offset_mv is the signed input at which D turns to 1 after
a D = 0 decision (one mismatch sample a run). tdec_ns runs from CK to D at VDD/2 at 0.5 mV beyond
it, the slower edge of D. power_uw is taken with D toggling on ±10 mV, and ck_drive_uw, outside it,
is the CK pin's charge on its rising edge times VDD. cin_*_ff is read at 10 MHz in reset and decided
(INN 50 mV above INP, in triode). In cmp_noise, T_int runs from CK at VDD/2 until the lower of OP
and ON has fallen by the PMOS pair's |Vtp|, and the .noise copy holds CK high and XP, XN, OP and ON
at VDD through 1 H. cmp_vn_uv integrates the input density from 1 kHz (about the calibration's
averaging time) to 1 THz with weight 1/(1 + (f/fc)^2), fc = 1/(pi T_int), the noise bandwidth
1/(2 T_int) of the integration.

**Bias.** ibias_ua is IBOTA at the DC operating point at the final supply, with the live state
forced by .nodeset (VPB 1.27 V below VDD, VBN 0.63 V, X near 0 V). It is never taken from the
transient, to keep a dead core from defining its own reference, and counts as live only above 2 uA.
start_us is the time from the ramp's start after which IBOTA stays within 2 % of ibias_ua, or 20 us.

**Settling.** In clock 0 set A tracks VIN with the OTA held. In clock 1 B resets in PH1, and in PH2
A amplifies with D = dbit (or holds) while B tracks OUT as load. The settle bench stretches that PH2
to 150 ns. Nothing responds to the late edge before it comes, so the residue 55 ns after PH2 rises
is that of 8 MHz operation, and the final value is read 140 ns in. S_err_mv is their difference and
S_drift_uv the final value minus the value 50 ns earlier. The stage bench reads at 244 and 329 ns
and runs six steps, amp_z1 and amp_z0 (0 V in, D of 1 and 0, ideal ∓0.559 V), amp_p and amp_n
(±0.6 V in, D of 1 and 0, ideal ±0.600 V), and hold_p and hold_n (±0.6 V held, ideal ±0.589 V).

**Noise.** Each operation is a copy of its linear network with its switches held on or off, because
ngspice has no periodic noise analysis. In tracking, A's kept charge over the 56U that take the
signal, (57 V(TOP) - 27 V(B1) - V(BC) - 28 V(B2) - V(B3))/56 per side, is read through a noiseless
readout. Amplify and hold use the whole stage, their output noise divided by G = 56/29 and
h = 56/57. vn_uv = sqrt(vn_track^2 + vn_amp^2) is one sample and one amplify. vn_conv_uv is the
converter's cascade for the model's SNDR row, vn_conv^2 = vn_track^2 + vn_hold^2 + (vn_amp/h)^2
sum_{j=0..10} G^(-2j), the sum being about 1.366. The 100 Hz lower end matches the model's FFT bin
(122 Hz), below which flicker noise acts as offset. The shares of a schematic OTA copy's input pair,
of the bias resistor and of A's VIN switch must be nonzero, or noise_dead = 1 and no vn_uv is
printed.

**Stage constants.** The offset bench runs the analog part as the logic drives it: storc_clkgen,
storc_drv and the comparator clocked, the roles changing 0.35 ns after CLK's edges with 0.2 ns ramps,
the input stepping 10 ns into clock 12, while both sets reset. Each conversion ends after clock 7,
where clock 12 of the next follows as it follows clock 11. The decisions, forced through FORCE_EN
and FORCE_BIT as an ideal stage takes them, give each set D = 0 and 1 after the other set's D = 0
and 1 within its first five amplifies. Every residue is read 0.2 ns before PH2E falls, where the
next set samples, its decision from the amplifying set's reference switches, and 55 ns after PH2
rises. model_bench.py takes h and the hold offset from the two holds and fits each set's
out = G in + (c1 or c0 by D) ± p by the other set's last decision (+p after D = 1) to its amplifies
after an amplify, input and output inside ±0.6 V, after undoing the model's droop on the OTA's
table; it stops where the fit misses a residue by more than 1 mV. The settling table takes the same
amplifies. zero_only = 1 runs four zero-input amplifies (B, A, B, A with D of 1, 1, 0, 0) for the
mismatch samples: X_out_offset_mv = (c1 + c0)/2, and force_lost counts the amplifies whose reference
switch disagrees with the forced bit.

**Box on transistors.** Each conversion runs twice from the idle state: up to its hold, then whole,
its input moved after the first run by the hold output's distance from ±19.9 mV over 56/57. No
figure is printed unless both holds land within 20 uV of their targets.

**ngspice options.** The settle and stage benches run reltol 1e-4 with gear (amp_z1 at tt
0.0146 mV, 0.0154 mV at 1e-5, schematic) and `tran 1n`. The offset and box benches run trapezoidal
integration and KLU at reltol 1e-4 without bypass and `tran 1n` (the box bench's residues within
5 uV of the same run at `tran 10n`, which saved 7 % of the CPU); zero_only runs the default reltol. The drv bench runs
reltol 1e-4, because at 1e-3 (tt) a shut DAC latch lost its forced 1 and -10 mV was decided as 1.
The adc bench runs trapezoidal integration, KLU, bypass and xtrtol=7, about 2.5 times faster than
gear and the sparse solver. ngspice tightens the truncation-error test seven times wherever an
XSPICE device is present, and xtrtol=7 restores the analog default (2.4 times fewer timepoints).
Breakpoints from bench-only pulse sources land a step 0.1-0.9 ns ahead of CMPCK's rise, PH2's fall
and PH1's rise at each of the four corners; without them one step of about 1.2 ns spans PH2's fall
at the latches (about 10 % more CPU; codes within one and W1 within 0.2 % of a run at reltol 1e-4
without bypass). The ocm bench runs at reltol 1e-4 without bypass, since it also runs at the
crossings, whose clock edges fall elsewhere: at the adc bench's options the common mode came out
3-15 mV low. The noise bench keeps the sparse solver, because KLU breaks .noise.

## Scripts and tests

Each script exits with status 1 and a message on a missing, garbled or incomplete input.

| script | reads | prints or writes |
|---|---|---|
| scripts/adc_codes.py | the adc log's `CONV k t_drdy v_in b9 .. b0` rows (a bit is 1 above VDD/2 and must lie within 20 % of a rail), adc_dac.txt | err_lsb (largest \|code - endpoint line\| over \|v_in\| ≤ 0.6 V), gain_code_per_v, over_code, code_K, vin_mv_K, w_ratio_min and w_ratio_max (W(k)/W(k+1), k = 1..8), dac_errors, dac_checks |
| scripts/drv_pulses.py | drv_en.txt (each switch's EN), drv_dac.txt (each DAC latch's GATE and input) | the drv figures, naming each stray pulse and pair |
| scripts/merge_extraction.py | IN.spice | OUT.spice, MOS fingers as m = mult = N with ad/as/pd/ps summing to each net's total, MIM units as m = N, mf = mult = N, parallel C summed, shorted dummies dropped |
| scripts/gen_schematics.py | its tables of storc_capset and storc_clkgen | xschem/storc_{capset,clkgen}.sch, or exit 1 under `--check` on a difference |
| scripts/model_bench.py | the block decks' figures at signoff's corner | the stage's fitted constants, model.params, the model's figures (`model`), the mismatch box and the samples that lost a forced bit (`offset`), model_code_K and model_diff_lsb (`agree`) |
| scripts/model_metrics.py | the model's codes | DNL and INL from a ramp, SNDR, SFDR and ENOB from a coherent FFT |
| scripts/datasheet.py | signoff's run folders | the plots and the tables of this sheet and the README |
| scripts/layout_png.py | a GDS cell | a PNG in the kit's layer colours, through KLayout |
| scripts/ctrl_bench.py | the Verilator bench's and the reset test's output | checks, failures, unknown and each FAIL line; exit 1 on a missing simulator, a crash, a time-out or a missing closing line |
| scripts/flow_figures.py | the flow's reports and logs and the judge's logs | violations, slack_slow_ns, slack_fast_ns, area_um2, power_uw; exit 1 on a missing or garbled report |
| scripts/flow_png.py | the flow's GDS | doc/storc_logic_layout.png (li1 to met5 and the outline) |
| layout/draw.tcl | the layout scripts, run by Magic with CELL set | build/layout/CELL.gds and its .mag files |

| test | guards |
|---|---|
| test_adc_codes.py | known codes, the worst picked in either order, bad logs, each amplify's reference switch |
| test_drv_pulses.py | known strays, overlaps and gaps, the judged window, the tied-off drive, the DAC latches' hold |
| test_merge_extraction.py | swapped fingers in either order, unequal widths and reversed MIM units kept apart, dummies dropped, C kept, bad input |
| test_generated.py | committed schematics equal the generator's output, an inner net spelt like a port refused |
| test_model_bench.py | deck assembly with the benches' includes, a known stage fitted back with either set's gain and the decision term's sign, residues past the box left out, a missing decision pair, a missed residue, garbled decisions, the settling table, the droop undone, the offset samples with one that lost a bit, parameters' units and signs, missing figures or signoff environment |
| test_model_metrics.py | ideal and bowed ramps, wide and narrow codes in both orders, known sines, non-coherent records |
| test_datasheet.py | the worst settling step in either order, table rows, missing or garbled values and markers |
| test_layout_png.py | a missing GDS and wrong arguments |
| test_logic.py | the logic bench (Icarus) passes with at least EXPECTED_CHECKS checks, and a wrong file list, an inverted comparator and the planted sequencer jump fail |
| test_logic_cosim.py | storc_logic in d_cosim: CAL_BUSY and the OTA hold through the settling count, DOUT = 512, the roles of clocks 0, 7 and 8 of the first calibration conversion (k = 8), 10 and 11 clocks for k = 8 and 7 |
| test_model.py | the model in Verilator and Icarus: ideal codes, a monotonic ramp, both alike with noise, one conversion of latency, a wrong-sign residue constant, the box at ±20 mV, the decision term's residue against its equations, bad params files |
| test_ctrl.py | known and garbled logs, the product passes, the planted AVG-latch fault fails on a copy, a register without reset counted as unknown, a missing simulator, a crash and a time-out |
| test_flow_figures.py | known reports give known figures; missing, garbled or inconsistent reports and unconstrained slack fail |
| test_flow_png.py | a missing GDS and wrong arguments |
