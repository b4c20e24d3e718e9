# STORC review table

One row for each finding of the plan's review (P1, P2, R1-R10), of the review of the first landing
(L1-L6), of the review of the drawn stage (D1-D6), of the box on transistors (D7) and of the
documents' conditions (D8): the bench or test that shows it and its present figure. "CI" is the whole `signoff run` of the configurations on
a clean clone of commit aea92aa (README); rows R3, R6 and R7 quote the weights and the ctrl bench
from CI on commit fbf1936, whose logic and converter bench are unchanged; "make printed" is that
target's run on commit a02ba05 (tg, clk and drv, which no row runs). Views as in the datasheet. Cases of the second review of the plan are in
doc/design_review.rst.

| # | finding | shown by | present figure (run, view) | state |
|---|---|---|---|---|
| P1 | DAC step of a C1 = C2 stage leaves 10.7 mV of comparator offset in the box | storc_capset: 27U of C1 on the reference, 1U on VCM; the residue constants fitted to the offset bench's conversions; the model's box row at +-20 mV and the box bench on transistors | r = (c0 - c1)/2: 558.4 mV (A), 558.6 mV (B) at tt (CI, model bench, extracted); residue_v 0.59726 to 0.59805 V at the four corners (CI, model); box_forced 0.5969 to 0.5973 V at the corners and ff's crossings (CI, transistors) | met |
| P2 | stability judged only in amplify | loop bench: pm_hold_deg and pm_amp_deg, the row takes the worse | hold the worse everywhere: least 64.5 deg at the corners (ss_cold), 62.2 deg at x_ss_cold_plo (CI, schematic) | met |
| R1 | comparator fires before the tracking set samples; D reaches the amplifying set unlatched | clk bench at the switches; per-set DAC latch in storc_drv; the converter bench's dac_errors | PH2 to PH2E >= 57.8 ns, PH2E to CMPCK >= 0.70 ns, CMPCK to PH2 >= 3.90 ns at the four corners and five crossings (make printed, schematic); dac_errors 0 of 282 at the four corners (CI, transistors) | met |
| R2 | plain 1.8 V transmission gates are off near 0.9 V at ss_cold | tg bench: ron_max_ohm of the LVT pair | 365 ohm at ss_cold and x_ss_cold_plo, at most 282 elsewhere (make printed, schematic) | met |
| R3 | logic outputs change on the edge that ends the phase they gate | storc_seq's edge rule, storc_drv's role latches; drv bench; the converter's weights | 0 stray pulses and 0 ns of overlap at the four corners, least non-overlap 1.28 ns at ff_hot (make printed, schematic); weight ratios W(k)/W(k+1) 1.929 to 1.936 (CI, adc bench, transistors) | met |
| R4 | settling budgeted at typical with too small a load | settle (converter's stage with clocks, drivers, comparator), stage (the stage alone, six steps) | settle 0.012 to 0.309 mV, stage_settle 0.014 to 0.258 mV at the four corners, x_settle 0.021 to 0.273 mV at the crossings, against 0.59 (CI, extracted) | met |
| R5 | stage offsets use up the box margin | model_offset bench: 30 fixed-seed samples of the offset bench's zero-input amplifies, then the box at +-3 sigma | input-referred sigma 0.722 mV (A) over 29 samples (sample 8 lost a forced bit, pending drv-force-latch) against the plan's 0.5, box at +-3 sigma 1.763 V (CI, tt, extracted and model; stretch rows stage_offset, box_3sigma) | open: pending stage-offset and box-3sigma; offset storage in PH1 not built |
| R6 | calibration starts before bias and CMFB settle | converter bench from a 0 V supply ramp with a settling count of 32 clocks; AVG latched at calibration start (ctrl bench); ocm bench over the settling count | calibrated weights with ratios 1.929 to 1.936 at the four corners (CI, transistors); output common mode at PH2E within 6.3 mV of VCM over the settling count's held clocks at the corners and crossings, converged (CI, ocm bench, extracted) | met |
| R7 | noise-free calibration quantises each constant | calibration conversions make 15 decisions; adc bench inputs straddle decisions 1 and 2; ctrl bench with unequal sets, offsets and noise; model dnl row | ctrl bench with unequal sets, offsets and noise at AVG 5: weights within 0.049 LSB of the model's, codes within 0.786 LSB, 11,006 checks, 0 failures (CI, model around the RTL); dnl 0.364 to 0.381 LSB at the four corners (CI, model, AVG 5) | met |
| R8 | DNL margin and model averaging | model bench with AVG = 5 and about 256 hits a code | dnl 0.377 to 0.385 LSB (CI, model); before the tail constant's fix, 0.375 to 0.390 over five noise seeds at tt (design notes, signoff sim model) | met |
| R9 | noise cascade without the hold | noise bench prints vn_hold_uv and the cascade vn_conv_uv | vn_uv at most 131.5 uV (x_ss_hot_plo); the hold 119.0 to 150.7 uV at the corners and up to 160.0 uV at x_ss_hot_plo; the cascade 146.9 to 219.2 uV (CI, extracted) | met for the row; the hold's aim pending (hold-noise) |
| R10 | reference recovery after each amplify | adc bench prints vref_err_mv at PH2E | under 0.0003 mV at the four corners (CI, transistors) | met |
| L1 | OTA gain collapses at the crossings (60.3 dB) | ota bench (row ota_gain), x_ota_gain at the crossings, its +-0.3 V centred on VCM - 10 mV, the lowest output common mode that row output_cm allows; headroom_min_mv printed | least 72.3 dB at the corners (ss_hot), 69.0 dB at x_ss_hot_plo; headroom at least 56.3 mV (x_ss_hot_plo) (CI, schematic) | met |
| L2 | stage noise over its limit at a crossing (152.3 uV) | noise bench at the corners and crossings (rows noise, x_noise) | at most 131.5 uV (x_ss_hot_plo; CI, extracted) | met |
| L3 | the converter's figures rest on a tolerance where the drv bench flipped a closed latch | drv bench: dac_hold_ns; adc bench: dac_errors (project row) | dac_hold_ns 1.54 (ff_hot) to 3.63 (ss_cold) (make printed, schematic); dac_errors 0 of 282 at the four corners (CI, transistors) | met |
| L4 | the hold's noise is judged nowhere | noise bench prints vn_conv_uv; the model's SNDR takes sample, hold and amplify noise | sndr 59.24 to 59.66 dB at the four corners (CI, model) | met |
| L5 | the start-up row cannot catch a dead bias | bias bench: start_us to 2 % of the operating point, the whole run if never; planted fault bias_no_startup | 0.81 to 1.01 us at the corners and crossings; the fault reads 20 us at the four corners (CI, schematic; faults check) | met |
| L6 | CI's headroom on a 2-core machine is thin | CI timed on clean clones on eight cores and on two (`taskset -c 0,1`) | commit aea92aa, one run at a time: 28.0 minutes on eight cores, 109.9 minutes on two (`taskset -c 0,1`), 10 minutes inside CI's 120; commit d023528 (documents since) 30.3 minutes on eight; exit 0 each, every configuration SIGNOFF PASS (CI) | open: pending ci-time |
| D1 | the sets' top plates couple unequally to the other set's reference-switched bottoms | column order of layout/capbank.tcl; the model bench's fitted constants (systematic output offset); model_offset bench (the box at +-3 sigma) | each group beside the other set's side P and side N once (review D7); output offsets -0.09 to -0.13 mV (A), -0.04 to -0.19 mV (B) at the four corners, against the plan's 0.3 (CI, model bench, extracted); at +-3 sigma of the random offset 1.763 V (CI, model_offset) | met for the systematic offset; the box at 3 sigma open (R5) |
| D2 | the offset bench no longer ran | benches/offset.sp, now storc_adc driven as its logic drives it, run by the model bench | meas_failed 0 at the four corners (CI, model bench, extracted) | done |
| D3 | the converter's configuration did not simulate the drawn stage | storc_stage's `extracted` in storc.toml: the project's merge of Magic's extraction | settle, noise, adc (main_typ, main_all, power, agree, dac_errors) and the model benches simulate it (CI) | done |
| D4 | the NMOS cascodes lose headroom at the drawn stage's output common mode | ocm bench (rows output_cm, x_output_cm) at reltol 1e-4; adc bench's vocm_err_mv; ota bench about VCM - 10 mV | held common mode within 6.32 mV of VCM at the four corners and 5.74 mV at the crossings (CI, ocm bench, extracted); the adc bench -4.27 to +8.06 mV in a conversion (CI, transistors); the calibration amplifies reach -14.7 mV at ss_cold (CI, ocm bench, printed); NMOS cascodes 56.3 mV over Vdsat and 69.0 dB at x_ss_hot_plo at -10 mV (CI, ota bench) | met |
| D5 | the review table did not match the runs | this table, each entry from CI on commit fbf1936 or make printed on commit a02ba05 | every row restated | done |
| D6 | dac_errors 1 of 282 at ss_cold | adc bench with breakpoints ahead of CMPCK's rise, PH2's fall and PH1's rise (project row dac_errors), judged against runs at reltol 1e-4 without bypass | 0 of 282 at the four corners (CI, transistors, the stage extracted); codes within one of the tight runs' and W1 within 0.2 % at ss_cold, tt, ss_hot and ff_hot (design notes, signoff sim) | met |
| D7 | the residue left the box on transistors at ff_hot with D1 wrong at 19.9 mV | box bench (rows box_forced, x_box_forced); model fitted to the converter | before 0.70 V (ff_hot); now 0.5969 to 0.5973 V (CI, transistors) | met |
| D8 | model rows lacked their AVG; calibration lacked its temperature | datasheet (model view, Timing), README results | dnl, inl, sndr, sfdr named at AVG = 5, noise from .noise; recalibrate through CAL after temperature moves | done |
