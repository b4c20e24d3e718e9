# STORC review table

One row for each finding of the plan's review (P1, P2, R1-R10): the bench figure or test that shows
it, or what it waits for. Figures are schematic unless they say otherwise; the runs are named. Cases
of the second review of the plan are in doc/design_review.rst.

| # | finding | shown by | state |
|---|---|---|---|
| P1 | DAC step of a C1 = C2 stage leaves 10.7 mV of comparator offset in the box | storc_capset: 27U of C1 on the reference, 1U on VCM (r = 27/29 Vref); the adc bench converts with the comparator's own offset | the box row (model.residue_v, with +-20 mV) waits for the model |
| P2 | stability judged only in amplify | loop bench: pm_hold_deg and pm_amp_deg, pm_deg the worse (hold, beta 0.95, is the worse: 71.8 deg at ss_cold) | met, schematic, four corners (signoff sim) |
| R1 | comparator fires before the tracking set samples; D reaches the amplifying set unlatched | clk bench at the switches: kick_ns (CMPCK after PH2E) 0.90 at ff_hot, 2.03 at ss_cold; decide_ns (PH2 after CMPCK) 3.76 at ff_hot; track_ns (PH2E after PH2 rises) 58.2 at ss_cold; per-set DAC latch in storc_drv; adc bench | edge order met at tt, ff_hot, ss_cold (clk bench, schematic) |
| R2 | plain 1.8 V transmission gates are off near 0.9 V at ss_cold | tg bench: ron_max_ohm 365 at ss_cold (20/40 um LVT pair) | met at ss_cold and ff_hot |
| R3 | logic outputs change on the edge that ends the phase they gate | storc_logic changes ph2 roles on the rising and ph1 roles on the falling CLK edge (checked by the Icarus logic bench); storc_drv latches each in the phase before; stray pulses and overlaps at the switch gates: drv bench (clocks 9-15 of a normal conversion, then a calibration conversion of W2, then the same with sets swapped) | drv bench (schematic; runs `signoff sim -j 1 signoff/storc.toml drv --corner C`): no stray pulse and no overlap of a forbidden pair at ss_cold, tt and ff_hot (stray_pulses 0, overlap_ns 0); non-overlap margin min_gap_ns 2.61 at ss_cold, 1.66 at tt, 1.25 at ff_hot (PH2 end to PH1 start: OUT1 to CMVCM, FB to B3VCM); shortest meant pulse 50.8 ns at ss_cold; dac_errors 0 (decisions and forced bits reach the reference switches); the adc bench shows each weight against G times the next |
| R4 | settling budgeted at typical with too small a load | settle bench: stage with both sets, clocks, drivers and the comparator, six steps, err_mv the worst | met on the schematic (first-cut OTA: 0.015 mV tt, 0.118 ss_hot, 0.137 ss_cold; figures of the current OTA in README); the extracted run waits for the layout |
| R5 | stage offsets use up the box margin | fixed-seed mismatch run of the stage offset | not run yet: waits for the mismatch run and the model |
| R6 | calibration starts before bias and CMFB settle | adc bench from a 0 V supply ramp with the 64-clock settling count; loop bench prints the output common mode (vocm_err_mv); bias bench start_us | adc bench (transistors, CI): calibrated weights W(k)/W(k+1) 1.913-1.948 and err_lsb <= 1.07 LSB at all four corners; output CM at PH2E within 4.9 mV of VCM |
| R7 | noise-free calibration quantises each constant | calibration conversions make 15 decisions; adc bench inputs straddle decisions 1 and 2 (-2/+2 mV read 510/514, +290/+300 mV read 755/763 at tt); Icarus logic bench checks the codes over G = 1.92-1.935 and +-15 mV | adc bench and logic bench met; dnl row waits for the model |
| R8 | DNL margin and model averaging | model benches with AVG >= 5 | waits for the model |
| R9 | noise cascade without the hold | noise bench prints vn_hold_uv beside vn_uv: the hold alone is 199 uV at ff_hot with the first-cut OTA, above the 180 uV of the corrected cascade | vn_uv met at four corners after the OTA's noise fix (147.2 uV at ff_hot; design notes) |
| R10 | reference recovery after each amplify | adc bench prints vref_err_mv at PH2E | adc bench (transistors, CI): under 0.001 mV at all four corners |
