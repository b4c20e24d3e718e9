# STORC review table

One row for each finding of the plan's review (P1, P2, R1-R10), of the review of the first landing
(L1-L6) and of the review of the drawn stage (D1-D6): the bench figure or test that shows it, or what it waits for. Figures are schematic unless
they say otherwise; the runs are named ("signoff sim" is one bench at one corner; "CI" is the whole
`signoff run` of the configurations on a clean clone, README). Cases of the second review of the plan
are in doc/design_review.rst.

| # | finding | shown by | state |
|---|---|---|---|
| P1 | DAC step of a C1 = C2 stage leaves 10.7 mV of comparator offset in the box | storc_capset: 27U of C1 on the reference, 1U on VCM (r = 27/29 Vref); offset deck on the extraction: r 559.2 mV (A), 558.8 mV (B); model box row at +-20 mV | met: residue_v 0.59865 tt, 0.59853 ss_cold, 0.59838 ss_hot, 0.59859 ff_hot V (signoff sim model, extracted stage) |
| P2 | stability judged only in amplify | loop bench: pm_hold_deg and pm_amp_deg, pm_deg the worse (hold is the worse) | met at the four corners and the five crossings: least 63.7 deg (x_ss_cold_plo), signoff sim with the present OTA |
| R1 | comparator fires before the tracking set samples; D reaches the amplifying set unlatched | clk bench at the switches (track_ns, kick_ns, decide_ns, gap_ns); per-set DAC latch in storc_drv; adc bench | edge order met at tt, ss_cold, ff_hot and at the five crossings (signoff sim clk); figures in the README |
| R2 | plain 1.8 V transmission gates are off near 0.9 V at ss_cold | tg bench: ron_max_ohm (20/40 um LVT pair) | met: 365 ohm at ss_cold, 365 at x_ss_cold_plo, at most 282 elsewhere (signoff sim tg) |
| R3 | logic outputs change on the edge that ends the phase they gate | storc_logic changes ph2 roles on the rising and ph1 roles on the falling CLK edge (Icarus logic bench); storc_drv latches each in the phase before; drv bench: stray pulses, overlaps and non-overlap margin at the switch gates | drv bench (signoff sim at ss_cold, tt, ff_hot): no stray pulse, no overlap of a forbidden pair; figures in the README |
| R4 | settling budgeted at typical with too small a load | settle bench (stage with clocks, drivers and comparator; the two worst steps of six) and stage bench (the stage alone, six steps) | met on the schematic at every corner and crossing (CI); on the drawn stage's extraction: stage_settle 0.019-0.294 mV at the four corners and x_settle 0.024-0.325 mV at the crossings (CI), settle 0.017-0.336 mV at the four corners (`make adc-extracted`), after the OTA's tail went to 34 units (design notes) |
| R5 | stage offsets use up the box margin | model_offset bench: 30 fixed-seed samples of the offset deck's zero-input amplifies at tt on the extraction (MIM units and MOS fingers merged with mult, so each draws its whole area's sigma) | output sigma 1.62 mV (A), 1.67 mV (B): 0.865 mV at the input against the plan's 0.5 (stretch row stage_offset); with +-3 sigma the model's residue leaves the box (D1); offset storage in PH1 not built |
| R6 | calibration starts before bias and CMFB settle | adc bench from a 0 V supply ramp with the settling count (32 clocks, from the settling measured at four corners, design notes); bias bench start_us | adc bench (transistors, CI): weight ratios 1.913-1.948, err_lsb <= 0.826 LSB at four corners; output CM at PH2E within 6.5 mV of VCM |
| R7 | noise-free calibration quantises each constant | calibration conversions make 15 decisions; adc bench inputs straddle decisions 1 and 2; Icarus logic bench over G = 1.92-1.935 and +-15 mV; model dnl row | met: dnl 0.380-0.425 LSB at the four corners (signoff sim model, AVG 5, noise from .noise) |
| R8 | DNL margin and model averaging | model bench with AVG = 5 and 256 hits a code | met: the DNL figure scatters 0.375-0.390 LSB over five noise seeds at tt (design notes) |
| R9 | noise cascade without the hold | noise bench prints vn_hold_uv and the cascade vn_conv_uv | vn_uv met at the nine corners (<= 143.9 uV); the hold 148.7 uV at tt, up to 183.8 uV at x_ss_hot_plo (L4) |
| R10 | reference recovery after each amplify | adc bench prints vref_err_mv at PH2E | under 0.001 mV at the four corners (adc bench, transistors, CI) |
| L1 | OTA gain collapses at the crossings (60.3-60.4 dB) | ota bench at the four corners (row ota_gain) and at the five crossings (row x_ota_gain of signoff/storc_crossings.toml); headroom_min_mv printed | met: cascode gates from wide-swing replicas on triode devices (design notes); least 67.8 dB at x_ss_hot_plo, headroom >= 57 mV everywhere (signoff sim) |
| L2 | stage noise over its limit at a crossing (152.3 uV) | noise bench at the four corners (row noise) and the five crossings (row x_noise) | met: least margin 143.9 uV at x_ss_hot_plo (signoff sim) |
| L3 | the converter's figures rest on a tolerance where the drv bench flipped a closed latch | drv bench prints dac_hold_ns (each DAC latch shut before its input may move); adc bench counts every amplify whose reference switch disagrees with the decision or forced bit (dac_errors, project row at 0) | dac_hold_ns 2.06 tt, 3.63 ss_cold, 2.94 ss_hot, 1.54 ff_hot (signoff sim drv, storc_drv of the project's own gates); dac_errors 0 of 282 at tt, ss_hot and ff_hot and 1 of 282 at ss_cold (CI, commit 04f9d61): the kit-cell drivers' force latch upset (1 of 324 at tt and ss_cold) is gone with their kit latches; bypass=0 moved the kit latches' upsets and gear cost 1.8 times the CPU (design notes); the ss_cold error is pending, being run down |
| L4 | the hold's noise is judged nowhere | noise bench prints vn_conv_uv (A's sample, the hold, the later amplifies) for the model's SNDR | printed: 200.9 uV tt, 234.4 ff_hot, 247.0 x_ss_hot_plo; the hold's aim (<= 150 uV) met at tt only; the sndr row waits for the model |
| L5 | the start-up row cannot catch a dead bias | bias bench: start_us from the ramp's start to IBOTA within 2 % of its operating point (from .op with the live state), whole run if never; planted fault tests/faults/bias_no_startup.patch | met: 0.82-1.01 us at the nine corners; the fault reads 20 us (the whole run) at the four corners (signoff sim; CI's faults check) |
| L6 | CI's headroom on a 2-core machine is thin | CI timed on clean clones, one run on all eight cores and then one with `taskset -c 0,1` (README); levers measured (design notes: settling count 32, set B's unused roles, settle bench on its two worst steps, storc_drv of the project's own gates, storc_seq's skip of the discarded calibration clocks, the stage's merged extraction; vntol/abstol, bypass=0 and gear refused) | met: 20.6 minutes on eight cores and 31.0 on two (commit a62eae9, exit 0 both) |
| D1 | the sets' top plates couple unequally to the other set's reference-switched bottoms | offset deck on the extraction (systematic output offset), model_offset bench (box with the stage's +-3 sigma offset) | open: output offsets -0.12 mV (A) and -0.60 mV (B) at tt; box at +-20 mV met with 1.35 mV of margin, with +-3 sigma it fails (1.77 V, stretch row box_3sigma); the balanced column order is later work |
| D2 | the offset bench no longer ran | benches/offset.sp on the stage alone, B sampling through TRKZERO and TRKOUT; run by the model benches at every corner | done: meas_failed 0 at the four corners (signoff sim model) |
| D3 | the converter's configuration did not simulate the drawn stage | storc_stage's `extracted` in storc.toml: the project's merge of Magic's extraction (scripts/merge_extraction.py) | done: settle, adc (main_typ, main_all, power, agree) and the model benches simulate the merged extraction; settle 0.1279 mV merged and unmerged, converter codes equal but one on a transition (signoff sim at tt, design notes) |
| D4 | the NMOS cascodes lose headroom at the drawn stage's output common mode | ota bench and x_ota_gain about the converter's output common mode | open: output common mode at PH2E -22.4 mV at tt on the merged extraction (signoff sim adc) |
| D5 | the review table did not match the runs | each entry restated from a present run | open: P1, R5, R7, R8 and D1-D4 restated here; the others wait for the datasheet's runs |
| D6 | dac_errors 1 of 282 at ss_cold | adc bench at every corner | open: a numerical latch flip (design notes); the converter bench's edge breakpoints are later work |
