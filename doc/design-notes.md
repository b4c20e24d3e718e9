# STORC design notes

One note for each design failure met: what failed, where it showed, its cause and its fix. Figures
name the bench that showed them and their view: schematic, or extracted (the drawn residue stage,
storc_stage, capacitance only); the notes before "The residue stage drawn" are all schematic.

## storc_tg: Ron over 0.6-1.2 V at ss_cold
- Failed: 1479 ohm at ss_cold with nfet_01v8_lvt 6/0.15 and pfet_01v8_lvt 12/0.35 (tg bench); 745 ohm
  at 10/20 um; 471 ohm at 30/30 um.
- Cause: near 0.9 V both devices have little overdrive at 1.71 V and -40 C; the PMOS needs twice the
  width for the same conductance.
- Fix: 20/40 um: 365 ohm at ss_cold, 144 ohm at ff_hot (tg bench).

## storc_drv: an inner net spelt like a port
- Failed: set B's FB switch drive sat at 0.10 V in the clk bench (the amplifying set never closed its
  feedback).
- Cause: the inner OR output was called `b_fb`, the port `B_FB`; SPICE names are case-insensitive, so
  the OR gate and the and2 driver fought on one net.
- Fix: inner nets end in `i` (`b_fbi`); scripts/gen_schematics.py now refuses an inner net that a
  port's name matches in any case.

## storc_clkgen: edges too close at the switches
- Failed: with one delay cell in each path, kick 0.19 ns (needs >= 0.5), decide 1.77 ns (needs >= 3)
  and gap 0.59 ns (1-2 planned) at tt (clk bench). With 3/10/3 dlygate4sd3_1 cells, ff_hot gave
  kick 0.75, decide 3.54, gap 0.75 ns.
- Cause: one dlygate4sd3_1 is about 0.5 ns at tt and 0.35 ns at ff_hot, and storc_drv adds its own
  delay to PH2E's switch but not to CMPCK.
- Fix: longer delays, first as chains of delay cells, then as RC delays (next note).

## The converter's transient is too slow to run in CI
- Failed: 4 us of the adc bench took 19.5 minutes at tt (about 700 timepoints a clock, 6,400
  equations, some 1,100 MOS devices); the bench needs about 64 us (settling count, 16 calibration
  conversions, ten DC conversions).
- Cause: every node transition is a time-step event: 17 delay cells of four stages each gave some
  140 staggered transitions a clock, on top of the drivers; and `.tran 1n` caps the step at 1 ns.
  Per point, the kit's BSIM4 devices and the sparse solver cost about 40 ms.
- Fix (measured on 1.75 us from power-up, tt): trapezoidal integration 289 -> 203 s, KLU 289 -> 175 s,
  device bypass 289 -> 239 s, reltol 3e-3 289 -> 178 s (not taken: it loosens the residue). The delay
  chains became RC delays of kit passives (inv_1, res_high_po_0p35, cap_mim_m3_1, inv_1): one slow
  ramp instead of dozens of edges. The step cap is 10 ns.
- Still about 100 minutes for the whole bench at one corner with four corners running at once: the log
  said "Reducing trtol to 1 for xspice 'A' devices". ngspice makes the truncation-error test seven times
  stricter wherever an XSPICE device is present; here those are only the logic's d_cosim and its
  bridges. `.options xtrtol=7` keeps the analog default that every other bench runs with: the first
  6 us at tt took 204 s against 487 s (4,624 against 13,107 accepted timepoints).

## storc_cmp (first cut)
- Hysteresis from the SR latch: with the NAND pair straight on the StrongARM outputs the nominal offset
  read +4.37 mV after a D = 0 decision (cmp bench). Cause: a NAND input's load depends on the latch
  state. Fix: an inverter between each output and its NAND; nominal offset 0.8 uV at tt.
- Bench: `let` vectors vanish between analyses, so the bisection lost its state; kept in the const
  plot. `eq` is an operator in ngspice expressions; renamed. An operating point in the evaluate phase
  converged to the metastable point; `.nodeset` on one side. Clock energy from the source's power read
  near zero (the source takes charge back); counted as the charge drawn on the rising edge.

## storc_ota, storc_cmfb, storc_bias (first cut)
- Top PMOS sources at half current: 6.6 dB with the outputs at the rail (ota bench). Cause: 17 fingers
  of 10 uA, not 20 uA. Fix: 34 fingers.
- Cascode biases from fixed diodes did not track: at ss_hot the folding node fell to 1.30 V and the gain
  at the 1.2 V output was 48.7 dB. Fix: replica diodes over res_high_po drops that track the bias.
- Top PMOS at L = 1 with 0.22 V across it: output conductance held the gain to 64 dB. Fix: L = 2.
- ss_hot gain 65.7 dB at the swing's end with a 200 um PMOS cascode (headroom at 1.71 V). Fix: 300 um,
  67.5 dB.
- Start-up left half on at ss_cold (node X at 0.63 V): the sense device was too weak against the
  pull-up. Fix: 8/1.
- The start-up pull-up 0.42/20 failed the model's parameter check at ss. Fix: L = 10.

## Stage noise at ff_hot (row noise)
- Failed: vn_uv 158.3 uV at ff_hot against 150 (noise bench, schematic); 134.2 uV at tt. The hold
  configuration alone gives 199 uV at ff_hot, above the 180 uV that review R9 allowed for the cascade.
- Cause: the OTA's amplify noise is 140.6 uV at the input (plan: about 85 uV). At tt its 230.8 uV of
  output noise is, per device: each input transistor 87 uV (44 uV of it flicker from 100 Hz, W 96 L 1),
  each NMOS sink MN5-MN8 67-70 uV, each PMOS source MP1/MP2 62 uV, cascodes 30-40 uV, switches at most
  22 uV. The sinks and sources add about as much as the input pair.
- Attempt 1 (first cut, as above): 158.3 uV at ff_hot. An estimate for longer sinks alone (L = 2 um)
  gives about 152 uV: not enough by itself.
- Tries on the way (OTA alone swapped into the signoff decks): own sink diode and sinks 9 x 3/2: 152.4 uV;
  sinks 2/2: 151.1 uV but ss_hot gain 65.4 dB (sink Vdsat 0.30 V against 0.34 V across it); sinks 3/2 with
  the CMFB sinks at 60 uA, PMOS L = 3 and the input pair W 144: 147.4 uV but ff_hot gain 66.4 dB; PMOS
  L = 4: gain 66.0 dB at ss_hot; RN longer with 2/2 sinks: 65.6 dB.
- Fix: fixed sinks MN5/MN6 fed from their own diode (12 fingers of 4.5/3, gm/Id about 8 against 15),
  CMFB sinks MN7/MN8 at 60 uA (6 unit fingers, still the VCMB replica's finger), PMOS unit 20/3, input
  pair W 144 L 1 (18 fingers). Schematic, signoff sim: vn_uv 125.6 / 110.6 / 132.9 / 147.2 uV at tt /
  ss_cold / ss_hot / ff_hot; ota gain_db 71.8 / 71.7 / 66.9 / 68.5 dB; pm_deg >= 71.8; cm_pm_deg >= 75.6;
  output CM within 14.3 mV of VCM; OTA 1.30 mW at tt. The ss_hot gain margin fell from 1.5 to 0.9 dB.

## drv bench: closed latches flipped at the default tolerance
- Failed: in the first run of the drv bench at tt (default reltol 1e-3, steps up to 1 ns), set A's DAC
  latch, shut since PH1 fell, lost its forced 1 when the force latch reopened with PH2 2 ns later:
  A took VREFN in the amplify of a forced D(2) = 1. A -10 mV comparator input also came out D = 1.
- Cause, as far as the drv bench shows: the DAC latch closed only about 2 ns before its input (the
  force selection) could change, and at that tolerance the step across the PH2 edge was 0.3 ns and
  the bistable nodes settled on the wrong side. The kit latch (dlxbp_1) alone holds when D changes
  2 ns after GATE falls, and with reltol 1e-4 the same 1.26 us holds the forced 1 and decides -10 mV
  as 0. Whether it is the simulator's tolerance alone or a margin too thin for the circuit was not
  shown by a converter run: the design must not rest on the tolerance either way (review L3).
- First fix: the drv bench runs at reltol 1e-4 and checks each amplify's reference switch against
  its schedule (dac_errors). The adc bench ran at the default reltol with steps up to 10 ns, where the
  same flip would change a decision or a forced calibration bit; one run of it at tt with reltol 1e-4
  and no bypass (review L3) gave codes within 1 of CI's and W1 22262 against 22274.

## The converter bench, run by run (tt unless named)
- First whole run (first-cut OTA, ten DC inputs, trtol cut to 1 by ngspice): err_lsb 1.07 LSB, power
  1.55 mW, weight ratios 1.926-1.948; 109 minutes beside four other simulations. Working, but too slow
  for CI at four corners: the bench then took eight DC inputs (one side of the second decision's
  transitions) and xtrtol=7.
- CI run on a clean clone with the OTA's noise fix and xtrtol=7: err_lsb 0.44 / 0.83 / 1.07 / 0.88 LSB
  at tt / ss_cold / ss_hot / ff_hot, power 1.56 mW at tt; 44-48 minutes a corner, four at once.

## settle bench: too slow for CI at nine corners
- Failed (cost, not a figure): the settle bench took about 3 CPU-minutes a step at tt (six steps, some
  18 minutes a corner beside other runs; 4,563 timepoints a step): with the converter bench it would
  not let CI fit its time on a 2-core machine, and the crossings add five corners.
- Cause: `tran 0.1n` capped every step at 0.1 ns over the 370 ns; and every step of the six was run
  although one case is the worst everywhere.
- Fix, measured (schematic, signoff sim, tt unless named): `tran 1n` (1,526 timepoints a step,
  about 2.3 CPU-minutes a step beside other runs) moved amp_z1 from 0.0187 to 0.0174 mV at tt and from
  0.141 (CI) to 0.1345 mV at ss_cold. With 1 ns, step by step (amp_z1, amp_z0, amp_p, amp_n, hold_p,
  hold_n): tt 0.0174, 0.0164, 0.0149, 0.0157, 0.009, 0.0094 mV; ss_cold 0.1345, 0.1308, 0.0995,
  0.1025, 0.0366 mV (hold_n not read); ss_hot 0.0917, 0.0897, 0.0788, 0.0807, 0.0177, 0.0186 mV;
  ff_hot all six under 0.0007 mV. The zero-input amplify with D = 1 is the worst wherever the figure
  matters, its mirror next: the settle bench keeps those two. The stage bench (the stage alone, bench
  drives, benches/stage_settle.sp) runs all six steps in about 20 s and stands for the stage at the
  crossings: there `tran 1n` moved amp_z1 from 0.0233 to 0.0221 mV at tt.

## storc_bias: the start-up row could not catch a dead bias (review L5)
- Failed: the bias bench counted from the supply reaching 90 %, clipped negative times to 0 and judged
  IBOTA against its own value at 20 us; the README's "0 us" was such a clipped figure. With the start-up
  device disabled the row failed only because the dead core's leakage still drifted at 20 us.
- Cause: the reference came from the same run, so a dead core defined its own final value.
- Fix: benches/bias.sp takes the operating point from the DC operating point of the same circuit at the
  final supply, the live state forced by .nodeset (VPB, VBN, X) and counted as live above 2 uA. start_us
  runs from the start of the ramp (0 V to VDD in 1 us) to the time from which IBOTA stays within 2 % of
  it; it is the whole run (20 us) when the current never gets there. Planted fault
  tests/faults/bias_no_startup.patch (the start-up injector MS3's drain labelled VBP for VPB): 20 us at
  tt, ss_cold, ss_hot and ff_hot, the dead core carrying 0.75 pA to 0.34 nA (signoff sim on a patched
  copy, schematic). No circuit change was needed: 0.82-1.01 us at the four corners and the five
  crossings; operating point and final current within 0.1 % (signoff sim bias, schematic). With a
  50 us ramp (a run on a scratch copy, not committed) IBOTA is within 2 % before the ramp ends.

## storc_capset, storc_cmfb: each MIM array drew one unit's mismatch
- Failed (read in the netlists): the kit symbol writes MF as m alone, so C1 (27U) and C2 (28U) of each
  set, and the CMFB's 8U and 2U capacitors, each scaled one unit's draw: a relative sigma of 0.12 % for
  a 27U array instead of 0.023 %.
- Cause: the kit's MIM model divides its sigma by sqrt(W L mult); m scales only the value.
- Fix: scripts/gen_schematics.py writes each array of storc_capset with mult = m = MF, and
  storc_cmfb's four arrays carry the same format. Nominal unchanged: noise bench at tt, vn_track_uv
  61.011 uV and vn_uv 125.57 uV before and after the capset change (schematic).

## Stage offset (review R5): first mismatch run, above the plan's aim
- Run: benches/offset.sp, seven clocks of storc_adc's analog part with forced decisions: each set
  amplifies a 0 V sample with D = 1 and with D = 0, and a 0.3 V sample with D = 1. Thirty fixed-seed
  samples at tt (schematic, before the CMFB's arrays drew their own mismatch): input-referred offset
  sigma 0.88 mV (set A) and 0.79 mV (set B), means -0.07 and -0.10 mV; at the output 1.69 and 1.52 mV;
  offset_mv (the larger of the two) mean 0.79 mV, largest 1.96 mV. A and B correlate at 0.93: the
  common part (OTA, its hold switches, CMFB) is 0.82 mV, each set's own about 0.22 mV. G 1.9284 /
  1.9285 (sigma 0.00024 / 0.00020), r 558.07 / 558.10 mV (sigma 0.14 / 0.11); A against B, G sigma
  0.015 %, r 0.032 %. Without mismatch at the four corners: offsets within 1.2 uV, G 1.9283-1.9289.
- Against the plan: the input pair was to hold sigma <= 0.5 mV at the input (<= 1 mV at the output).
  The OTA alone reads 0.56 mV (a scratch .op in unity feedback, 30 samples) and the stage 0.8-0.9 mV.
  Not fixed yet: the plan's fallback is to store the OTA's offset in PH1, when it is idle; the box
  row (model) will show whether 3 sigma of it fits the 1.4 mV budget.
- Tolerance: at the default reltol, sample 15 had set B amplify as with D = 0 (+0.557 V against
  -0.559 V), caught by the bench's check: its forced 1 turned to 0 at the force latch just after B's
  DAC latch shut, the drv bench's latch flip (review L3). The same sample held at reltol 1e-4 and with
  steps up to 0.1 ns. The bench runs at reltol 1e-4 (about 5.5 minutes a corner at tt; printed, no
  row, so CI does not run it). The 30 samples above are 29 at the default reltol and sample 15 at
  1e-4; samples 1 and 2 rerun at 1e-4 moved by at most 2 uV of offset and 0.0015 % of G. The 30 were
  not rerun at 1e-4.

## storc_ota: gain and noise at the crossings (review L1, L2)
- Failed: ota bench gain_db 60.4 dB at x_ff_hot_lv_plo and 60.3 dB at x_ss_hot_plo (limit 66); noise
  bench vn_uv 152.3 uV at x_ss_hot_plo (limit 150). Schematic, signoff run of
  signoff/storc_crossings.toml (60.27 dB and 152.32 uV there).
- Cause: the cascode gates came from res_high_po I*R drops. Where the constant-gm current runs about
  38 % high, the split of the 0.51 V above a 1.2 V output (at 1.71 V) went wrong: MP1 kept 106 mV over
  its Vdsat while MP3 kept 23 mV, and MN5 kept 78 mV (headroom at x_ff_hot_lv_plo, a copy of the ota
  deck). The sum of the Vdsats is the real limit there (MP1 about 0.24 V, MP3 about 0.13 V): with
  60-70 mV each, MP1 sits so near the edge of saturation that its gm*ro is about 55.
- Attempts (the OTA swapped into copies of the ota, noise and loop decks, 100 fF plain capacitors where
  the schematic now has 3 MIM units): (1) wide-swing replicas with the old sizes: every device
  >= 44 mV over Vdsat, but 60.6 dB at x_ss_hot_plo and 61.8 dB at x_ff_hot_lv_plo; (2) PMOS fingers
  40/3: 64.1 dB; (3) folded current 180 -> 140 uA: 67.4 dB but noise 150.9 uV; (4) PMOS cascode W 420
  L 0.7: 67.3 dB but hold phase margin 57.7 deg at tt; W 600 L 1: 69.7 dB but 43.1 deg (the folding
  node's pole); (5) input pair W 288: noise 153.5 uV (more input capacitance, lower feedback factor);
  (6) tail 400 uA: 150.6 uV (the integrated noise follows the bandwidth, not gm); (7) CMFB sinks 4
  fingers: 149.4 uV.
- Fix: each cascode gate comes from a diode replica of that cascode at its current density, standing
  on a triode device gated by the same cascode gate (MA1 PMOS 14/4, MA2 NMOS 2/4): the source or sink
  under the cascode gets the triode device's Vds, which scales with the bias current, and the replica
  carries the cascode's body effect. PMOS finger 30/3; folded current 120 uA (sources 28 fingers,
  fixed sinks 8, CMFB sinks 4); 3 MIM units from each output to VSS (in the copy they took the noise at
  x_ss_hot_plo from 146.4 to 143.6 uV and the hold's at tt from 152.9 to 148.8 uV).
- Figures (signoff sim, schematic, the nine corners of storc.toml and storc_crossings.toml): lowest gain
  67.8 dB (x_ss_hot_plo; 71.0 dB at ss_hot); headroom_min_mv >= 57 mV everywhere (ota bench); vn_uv
  <= 143.9 uV (x_ss_hot_plo; 139.6 uV at ff_hot); pm_deg >= 63.7 deg (x_ss_cold_plo); cm_pm_deg >=
  78.0 deg; settle err_mv 0.208 mV at ss_cold (was 0.141; the slewing current fell from 160 to 120 uA)
  and 0.107 mV at ss_hot; OTA supply 1.09 mW at tt (was 1.30). The output common mode now sits up to
  19.8 mV from VCM at ff_hot (loop bench, printed; plan: within 20 mV): the CMFB sinks' share fell from
  60 to 40 uA.
- The planted OTA fault patched the bias resistor RP, which is gone; it now draws MA1 140 um wide where
  14 was meant: ota gain 53.0 / 53.9 / 48.8 / 46.9 dB at tt / ss_cold / ss_hot / ff_hot (signoff sim on
  a patched copy).

## noise bench: the converter's cascade and the hold (review L4)
- The bench prints vn_conv_uv: vn_conv^2 = vn_track^2 + vn_hold^2 + (vn_amp/h)^2 * sum_{j=0..10}
  G^(-2j), h = 56/57, G = 56/29 (the sum is 1.366): A's sample, the hold, then the eleven later
  amplifies, each referred back through the gains before it. Signoff sim, schematic: 200.9 uV at tt,
  234.4 at ff_hot, 247.0 at x_ss_hot_plo.
- Hold (aim <= 150 uV): 148.7 uV at tt (was 160.7); not met at ss_hot (161.9), ff_hot (171.8),
  x_ss_hot_plo (183.8), x_ff_hot_lv_plo (175.5). Tried: output capacitance 0, 100 and 200 fF a side (in
  an earlier copy the hold at tt read 158.6, 154.2 and 150.3 uV); more costs the settling margin. Not
  tried: a load switched in during the hold alone (no pin tells the OTA it holds).
- The bench reads the noise at the OTA's output node; in a copy at x_ss_hot_plo about 29 % of the
  amplify output noise power lies above 300 MHz, largely the output node's own kT/C, which the next
  set's capacitors behind their switches do not sample: the figure is conservative.

## Settling count after reset (review R6, L6)
- Measured in the adc bench, 0-6 us, at four corners (schematic, supply ramp 0 -> VDD in 1 us), read at
  the end of each PH1: the OTA's bias node is within 1 mV of its final value by 1.56 us at tt, 1.94 us at
  ss_cold, 1.56 us at ss_hot and 1.31 us at ff_hot; the CMFB's node by 2.06, 2.56, 2.19 and 1.81 us; the
  held output common mode by 4.31 us at tt, 4.19 at ss_cold and 3.81 at ss_hot and ff_hot, settling
  with a time constant of about 5 clocks (tt is the slowest, not ss_cold). The bias bench gives the bias
  current within 2 % 0.82-1.01 us from the ramp's start at every corner and crossing.
- Fix: SETTLE_CLOCKS = 32 (was 64; rtl/storc_seq.sv, with its reason). Calibration starts at
  6.125 us, 1.8 us (about three time constants) after the slowest 1 mV point; the count still covers
  that settling when RST_N rises as the ramp ends. The converter bench was 56.4 us long (was 60.4;
  51.15 us since storc_seq skips the discarded calibration clocks).
  Measured with the OTA before its wide-swing bias (previous note); the converter runs of the CI that
  follows are the check with the present OTA.

## The converter bench's cost (review L6)
- Failed: the adc bench cost 27-30 CPU-minutes a corner, four corners at once in CI, the most of CI's
  time; the aim was about 15.
- Measured on the first 6 us of the adc bench at tt (schematic, ngspice's analysis time, three runs at
  once beside other simulations):
  - storc_drv without set B's VIN and hold roles, which storc_seq never uses (756 -> 672 kit MOS):
    195.1 -> 180.5 s (-7.5 %), timepoints unchanged (4,624 against 4,613): the drivers' device count
    is the cost.
  - vntol=1e-5 abstol=1e-10: 180.5 -> 174.2 s (-3.5 %); a whole run at tt 2,181 s against 2,354 s
    (-7.4 %), but code +0.55 V read 973 against 972 and W1-W3 22276/11540/5982 against
    22264/11536/5980. Not taken: codes and weights differ from the slower run's.
  - Settling count 64 -> 32 clocks (previous note): 60.4 -> 56.4 us simulated (-6.6 %). Taken.
  - storc_clkgen's CMPCK and PH1 gates straight on their RC node (four inverters fewer): 181.0 ->
    188.0 s, 4,613 -> 4,830 timepoints (gates switching on a slow ramp take more steps), and kick 1.20
    -> 1.70 ns at tt. Dropped.
  - An RC delay in front of the force latches (for the DAC latches' hold): 4,795 against 4,624
    timepoints, and not needed (the hold is >= 1.8 ns without it). Dropped.
- Whole runs with the machine shared (three to eight simulations at once): 38.4-40.9 CPU-minutes a corner (four at once with other
  work); the aim of 15 CPU-minutes a corner is not met. What remained then: the drivers were still
  most of the kit MOS, their role latches being the R3 rule; and a calibration conversion of W(k)
  spent clocks 1 to k-2 on a residue it discards, 42 clocks (5.25 us) over the 16 conversions. Both
  are taken since: storc_drv of the project's own gates (note "storc_drv: hand-written gates") and
  storc_seq's skip (note "storc_seq: calibration conversions skip their discarded clocks").
- Met with both: CI on clean clones with an empty HOME, commit 04f9d61, 24.4 minutes on all eight
  cores (1,462 s) and then 73.2 minutes on two (taskset -c 0,1; 4,392 s, three single-core
  simulations beside it on other cores), both exit 0 (README). A second eight-core run on commit
  bf122b1 (docs only since) took 30.8 minutes (1,846 s), exit 0: the eight-core aim of at most 30
  minutes is met once and missed once by 0.8 minutes (pending row ci-time); under 100 on two is met; the earlier 105.1 minutes on two cores and 62.2 on four were the kit-cell
  drivers with 16-clock calibration conversions.

## storc_drv: the DAC latches' hold (review L3)
- Failed (review L3): the drv bench at the default reltol flipped a shut DAC latch when the force latch
  reopened 2 ns later, and the adc bench never checked the reference switch of each amplify.
- Cause: the hold comes from storc_clkgen's non-overlap (PH1 falls, then PH2 rises) plus the force
  latch's and the mux's delays, and no bench measured it.
- Fix: the drv bench writes each DAC latch's GATE and its input and prints dac_hold_ns, the time from a
  latch shutting to its input moving: 2.41 ns at tt, 4.15 at ss_cold, 1.83 at ff_hot (signoff sim drv,
  schematic; >= 1 ns asked). Its rows 12-18 include a forced 0 released in front of B's latch. The adc
  bench counts every amplify whose reference switch disagrees with the decision or the forced bit
  (dac_errors, project row, max 0; scripts/adc_codes.py with its tests).
- Open, seen once: with the OTA before its wide-swing bias, the converter bench at ff_hot (signoff sim,
  four corners at once) gave dac_errors 2: set B took REFP with D = 0 through the whole clock and force
  off, at 33.75 and 44.75 us, and codes 495 and 512 read for +2 mV and +290 mV (err_lsb 243). The drv
  bench at ff_hot showed no error, at reltol 1e-4 and with the adc bench's options. The cause was not
  found. With the present OTA the same bench gave dac_errors 0 at all four corners with storc_drv as
  it is, and at the three corners that finished with the earlier storc_drv (B's VIN and hold latches
  back); runs below. The row keeps watching every corner in CI.
- Runs that decided which storc_drv to keep (signoff sim adc, the present OTA, eight at once, schematic):
  the present storc_drv: err_lsb 0.817 / 0.826 / 0.774 / 0.441 LSB, dac_errors 0 at tt / ss_cold /
  ss_hot / ff_hot, 2,298 / 2,520 / 2,238 / 2,302 CPU-seconds; the earlier storc_drv: 0.685 / - / 1.076
  / 0.671 LSB, dac_errors 0 at tt, ss_hot, ff_hot (ss_cold stopped unfinished), 2,608 / - / 2,513 /
  2,645 CPU-seconds.

## The converter with mismatch (outside CI)
- Run: `make adc-mismatch` (sweeps/adc_mismatch.toml: storc.toml and a row main_mismatch with two
  fixed-seed samples at tt), schematic/transistors, beside the two-core CI timing. Sample 1: err_lsb
  0.680 LSB, codes 52, 511, 514, 755, 763, 973, 1023, 596, W1..W8 22223, 11519, 5968, 3095, 1603, 832,
  430, 224, ratios 1.920-1.948, dac_errors 0, 1.292 mW. Sample 2: 0.547 LSB, codes 52, 511, 515, 756,
  765, 974, 1022, 597, W1..W8 22181, 11498, 5955, 3087, 1600, 829, 430, 222, ratios 1.928-1.937,
  dac_errors 0, 1.341 mW. The run without mismatch beside them: 0.817 LSB, W1 22276. Mismatch moves
  the codes by 1-2 and W1 by 0.2-0.4 %; the calibration takes it in. The make target exits 1 because
  the agree row (model) is not built and so not measured; the rows above are its result.

## The residue stage drawn (layout/)
- Built: `make layout` runs Magic on layout/draw.tcl, which sources one script a block: tg.tcl
  (storc_tg, a 2.95 x 34.5 um tile), capbank.tcl (both sets, both sides: 228 MIM units of 4 x 4 um
  in one common-centroid array of 18 x 17 with a ring of dummies and 12 spare dummies, 60 switches in
  two mirrored banks), ota.tcl (input pair ABBA between dummies, matched pairs mirrored about the
  centre line, PMOS sources interleaved in pairs of fingers), cmfb.tcl (capacitors in a ring of
  dummies, switches mirrored), stage.tcl (placement and the wiring between them, the supplies on a
  metal5 VDD bus over a metal4 VSS bus). Devices are the kit's generated devices (magic::gencell);
  every wire is drawn by the scripts. DRC (KLayout's deck and Magic's full rules), LVS (netgen) and
  extraction clean in signoff/storc_stage.toml.
- Failures met while drawing (each block checked alone by `signoff run --only drc,lvs,pex` on a
  scratch configuration): overlapping guard rings of neighbouring devices (licon.1-3: rings now
  0.3 um apart, bridged with tap); 30 um PMOS fingers too far from an n-tap (LU.3: 15 um fingers in
  four rows); via1 on 0.23 um gate pads (via.5a: 0.32 um via1); open diodes at row ends where the
  gate bar stopped short (LVS split VBP, VCN, YP); a VSS rail across a row that shorted every PMOS
  strip of it; MIM spacing to unrelated metal3 (capm.11, 1.34 um: unit pitch 7.0 x 5.6 um); the
  n-wells of two tile rows 0.12 um apart under their shared rail (nwell.2a: the tile's well runs to
  its edge); metal3 minimum area at via stacks (met3.6); the bank's mirror axis on the capm centres,
  not the metal3 (met3.2 on side N only); the stage's vias on the bank's pins inside its metal3
  rows (met3.2: the vias moved outside the bank). And one of the flow: a second draw in the same
  build folder loaded the first draw's .mag under the new one (every port shorted to the
  substrate, 120 switch tiles instead of 60): layout/draw.tcl now removes the old .mag files first.
- Area: storc_stage 92,652 um2 (272.9 x 339.6 um) against the plan's estimate of 150 x 120 um; the
  bank alone is 252.9 x 158.6 um (the MIM pitch that capm.11 sets, and the two 15-tile banks beside the
  array's lower half), the OTA 108 x 106.5 um (its device boxes alone 9,262 um2, of which the L = 3
  PMOS sources 6,761), the CMFB 38.5 x 49.8 um.

## Settling on the extracted stage (rows settle, stage_settle, x_settle)
- Failed: with the stage drawn, the settle bench (converter, set B and the comparator as load) gave
  0.659 mV at ss_cold (limit 0.59; schematic 0.204) and the stage bench 0.592 mV at the crossing
  x_ff_cold_phi (schematic about 0.16); stage_settle itself held at the four corners (0.159 tt,
  0.547 ss_cold, 0.491 ss_hot, 0.032 ff_hot mV, extracted). Signoff sim runs, first drawing.
- Cause: the extraction's loads, far above the schematic's estimates: each summing node 139 fF
  (estimate 20; 54 fF of it to VSS, 11 fF across each open FB switch's tile, 10.6 to the fold node,
  9.4 to the tail), each top plate about 230 fF (estimate 15; about 60 fF to each of its own two
  large bottom plates, 39-51 fF to VSS), each output 306-320 fF (estimate 60). Measured by deleting
  groups of them from the extracted netlist (stage bench, x_ff_cold_phi, base 0.576 mV): summing
  nodes 0.447, top plates' couplings 0.443, their VSS caps 0.524, outputs 0.447, every wiring
  capacitor 0.168 (the schematic's level); deleting the fold nodes' made it worse, 0.626.
- Attempts:
  1. Layout, stage level: a VSS shield between the two outputs' tracks, the CMFB raised beside the
     channel, the outputs labelled where their tracks end (OUTP-OUTN 27.5 -> 15.3 fF): 0.592 ->
     0.580 mV at x_ff_cold_phi.
  2. Layout, stage level: the hold switches moved into the channel beside the summing-node risers
     (summing-node tracks 60 -> 11 um): 139 -> 136 fF, 0.580 -> 0.576 mV. The rest of the load is in
     the bank and the OTA.
  3. Circuit: the same extracted netlist with the OTA's tail 6.25 % wider: 0.576 -> 0.348 mV; 12.5 %:
     0.107 mV (x_ff_cold_phi); the converter's settle bench at ss_cold 0.659 -> 0.137 mV with
     12.5 %. The residue's settling is largely slewing at these corners, set by the tail. On the
     schematic OTA (ota and loop benches, four corners and five crossings) a 12.5 % tail left the
     differential loop margin at 61.0 deg at x_ss_cold_plo (limit 60) and 6.25 % at 62.3 deg; the
     gain rose (least 69.1 dB at the crossings, was 67.8) as the folded current fell to 110 uA.
  4. Layout, OTA (layout/ota.tcl): the kit devices' full-length metal1 on the cascodes' strips ran
     beside each other, a capacitor across each cascode (OUTP-F2 31.7 fF), and the input pair's
     strips, unused gate pads and guard ring carried metal1 beside the input bars. The cascodes'
     bars moved to the strips' ends with the kit's metal1 cut to 10-22 % of each strip; the pair's
     strips and pads in li with an mcon under each via. OTA alone: outputs 75.6 -> 47.3 fF (OUT-F
     31.7 -> 12.8), inputs 39.5 -> 29.3 fF. Stage: 0.580 -> 0.568 mV at x_ff_cold_phi.
  5. Layout, bank (layout/capbank.tcl, tg.tcl): signal lines of the side strips 0.28 um from VSS
     lines on both sides, the top-plate buses between shields 0.8 um away, full-width metal4 strips
     joining each column's top plates across the gaps between units, the switch tile's B spine over
     the whole nfet. Spacing instead of shields (a shield kept only where a side P bus faces a side
     N bus), 0.4 um metal4 bridges between units, the tile's B spine off the nfet, switch-row tracks
     at 0.95 um pitch: sump 139 -> 124 fF, top plate A-P 233 -> 206 fF, OUTP 307 -> 287 fF; stage
     0.580 -> 0.536 mV at x_ff_cold_phi; the converter's settle bench at ss_cold 0.600 mV, still
     over. Tried and dropped: columns joined on metal5 (P-N coupling 11.5 fF), every bus shield
     removed (P-N top coupling 4.1 -> 6.5 fF). What remains on each open switch tile, A to B
     9.35 fF, is mostly the device's own strips.
- Fix: the tail (attempt 3) at 6.25 %: MT W 204 (was 192; 34 unit currents, 340 uA at tt), drawn as
  24 segments of 8.5 um (were 8), with attempts 1, 2, 4 and 5 in the layout. The folded current falls
  to 110 uA; ota and loop benches (schematic OTA) at the four corners and five crossings: least gain
  69.07 dB (x_ss_hot_plo), least differential margin 62.3 deg (x_ss_cold_plo), common-mode margin
  >= 79.9 deg. The output common mode moved: the loop bench's held error 4.7 mV at tt (was 11.7),
  the extracted stage's -20 to -25 mV at ss_cold (was +3). A VCMB replica sized for the CMFB
  devices' new current density (storc_bias MN6 16/1 for 12/1) brought the stage's to -5 to -9 mV
  but the loop bench's to 16.0 mV at tt: not taken; no row holds the common mode.

## noise bench: the noise-alive check on the extraction
- Failed: with the stage extracted (signoff sim noise at tt, ss_cold, ss_hot, ff_hot and two
  crossings), every run was voided by "vector onoise_total.m.xam.xota.xm1... is not available": the
  check that the OTA's input pair makes noise named schematic devices, and the extraction's devices
  are renumbered. Worse, the failed `let` left the previous value in place (ota_pair_uv printed the
  whole amplify output noise).
- Fix: the pair's share is read from a check copy of storc_ota (schematic, unity feedback, its own
  storc_bias) in the same deck, which shows that the kit's MOS noise is alive at the corner; the
  stage's own figures come from its extraction. Extracted (first drawing, tail 32 units): vn_uv 110.0
  tt, 93.6 ss_cold, 115.1 ss_hot, 129.6 ff_hot uV; 132.6 x_ss_hot_plo, 130.2 x_ff_hot_lv_plo; the
  hold 131.0-160.4 uV (lower than the schematic's: more capacitance on the summing nodes and
  outputs narrows the noise bandwidth more than it lowers the feedback factor).

## The converter on the extraction (outside CI)
- One run, `signoff sim` of the adc bench at tt on the first drawing (tail 32 units, before the
  parasitic cuts): err_lsb 0.818 LSB, codes 49, 510, 514, 755, 764, 974, 1023, 596, weight ratios
  1.931-1.948, dac_errors 0, power 1.433 mW, output common mode -2.1 mV from VCM at PH2E; 3,624 s
  of CPU (the schematic's run: 1,960 s): every finger of the extraction is a device, 567 MOS for the
  schematic's 163. Four such corners would take CI on two cores past its limit, so the converter
  configuration keeps the schematic stage with its wiring loads sized from the extraction, and
  `make adc-extracted` runs the converter and settle benches on the extraction (see the README for
  its last run).
- The ngspice options vntol=1e-5 abstol=1e-10 tried again on the whole converter at tt (schematic,
  one run, 1,960 s of CPU on a lightly shared machine): codes equal but +2 mV read 514 against 513,
  weight ratios equal to four digits. Not taken, as before: one code moved.

## Planted layout fault
- tests/faults/stage_cmfb_open.patch drops the riser of the OTA's CMFB pin in layout/stage.tcl:
  the OTA's common-mode control gates float, an open net that LVS reports (signoff/storc_stage.toml,
  faults check: caught in `signoff run signoff/storc_stage.toml`).

## storc_drv: a force latch upset (row dac_errors)
- Failed: CI on the present design (tail 34 units, the stage's schematic with wiring loads from its
  extraction) gave dac_errors 1 of 324 at tt and at ss_cold (0 at ss_hot, ff_hot): "set B in the clock
  from 10.2502 us: REFP off, REFN on, decision 1" (tt; ss_cold the same at 18.2502 us), clock 1 of a
  calibration conversion, where the decision is taken on the held zero and the comparator resolved
  late (D rose 2.4 ns after CLK).
- Seen in a rerun of the converter bench at tt to 10.45 us with storc_drv's nodes saved (the same
  netlist, /tmp run folder): B's DAC latch input dsel followed D until PH2 fell, then dropped to
  FORCE_BIT (0) for the whole PH1: the force-enable latch xlfen (dlxtp_1, D = FORCE_EN, GATE = PH2)
  went to 1 as PH2 fell at 10.2566 us and back to 0 when PH2 reopened, while FORCE_EN stayed at 0 at
  every saved timepoint (it went high only in its own windows, 7.063-7.188 and 9.063-9.188 us).
- Cause, as far as run: the simulator. The same rerun to 10.45 us with reltol=1e-4 and bypass=0
  (for the bench's bypass=1 xtrtol=7; 3.3 times the CPU) shows fen_l high only in FORCE_EN's own
  windows, B's DAC latch taking the decision, and dac_errors 0 of the 29 amplifies to 10.45 us: the
  upset is an artefact of the converter bench's loose tolerance on the kit latch, as the drv bench
  once showed at the default reltol (note above). bypass=0 alone (xtrtol=7 kept), the same window:
  no upset, dac_errors 0 of 29, 533 s of CPU against about 330-360 s for the bench's options (that run
  timed by its wall clock on a shared machine, not alike), 9,361 timepoints against 9,355.
- Options tried against it (the kit-cell storc_drv, schematic stage with its wiring loads, one run
  each on one core of a shared machine): on the 10.45 us window at tt, method=gear for trap (bypass=1,
  xtrtol=7 kept) showed no upset, dac_errors 0 of 29, at 632 s of CPU. The whole converter bench with
  bypass=0 (trap, xtrtol=7) at tt: dac_errors 0 of 324, err_lsb 0.825, codes 51, 510, 514, 755, 763,
  972, 1023, 596, W1..W8 22266, 11540, 5982, 3100, 1606, 832, 432, 224 (CI's W1 22274), power 1.351 mW;
  at ss_cold the same option broke calibration: set B lost a forced 1 at 20.75 and 36.25 us
  (dac_errors 2), W1 and W5 came out 0 and the post stopped on a weight that is not positive, after
  52 minutes on one core. A looser or tighter option moves the kit latches' upsets from one corner to
  another and costs 1.5-1.8 times the CPU: no option was taken.
- Fix: storc_drv of the project's own gates (next note): no kit latch is left in it. With it (and
  storc_seq's skip) the converter bench at the bench's options gave dac_errors 0 at all four corners
  (runs in the next notes and the README); the row dac_errors is met.

## storc_drv: hand-written gates (the converter bench's cost; row dac_errors)
- Failed: the converter bench set CI's time, about 33 CPU-minutes a corner at tt on a quiet machine.
  ngspice's rusage on its first 4 us at tt put 74 % of the CPU in device load (88 of 118 s; 3,583
  timepoints, 863 of them rejected). Of the 983 flattened MOS, storc_drv held 668: each finger of each
  sky130_fd_sc_hd cell is its own BSIM4 instance. Its kit force-enable latch also flipped at the
  bench's options (note before).
- Cause: the kit cells bring a clock inverter inside every latch, two-stage outputs (a22o, and2: a
  gate and an inverter) and a further inverter for each ENB.
- Fix: spice/storc_drv.spice, the project's own gates of nfet_01v8 and pfet_01v8 (L = 0.15), one
  instance a transistor function: 348 MOS. Static latches: a transmission gate, an inverter and a
  keeper on only while the latch is shut, on storc_clkgen's shared PH1/PH1B and PH2/PH2B (two new
  ports). The R3 rule holds: ph2 roles open in PH1, ph1 roles in PH2, each DAC latch open in PH1 with
  its set's AMP. Each ENB from one complex gate (AOI/OAI/NAND) of the phase and role terms, each EN
  from one inverter; widths for the loads of 2, 4 and 6 switches; PMOS on role inputs 1 um, since a
  role only conducts while it is static. xschem/storc_drv.sch and its generator tables are gone.
- Measured, signoff sim, schematic:
  - drv bench: 0 stray pulses and 0 overlap at tt, ss_cold, ss_hot and ff_hot; least gap 1.72 /
    2.78 / 2.36 / 1.28 ns (the kit-cell storc_drv: 1.69 ns at tt, 1.29 ns at ff_hot); dac_hold_ns 2.06
    / 3.63 / 2.94 / 1.54 (kit cells: 2.41 tt, 4.15 ss_cold, 1.83 ff_hot). The hold is mostly
    storc_clkgen's delay from PH1 falling to PH2 rising; the kit latch added its own delay on top.
  - clk bench, tt / ff_hot: track 59.70 / 60.34 ns, kick 1.03 / 0.73 ns (kit cells 1.20 / 0.90),
    decide 5.14 / 3.90 ns, gap 1.91 / 1.44 ns.
  - First 6 us of the adc bench at tt, old and new run at once on two cores: 166.3 against 111.9
    CPU-seconds (analysis 164.6 against 107.5 s; matrix load 121.1 against 78.8 s), 4,561 against
    4,554 accepted timepoints, 5,336 against 3,696 equations: -33 %.
  - Whole converter before storc_seq's skip (one run a corner, five to seven simulations at once):
    err_lsb 1.175 / 0.452 / 0.682 / 0.635 LSB at tt / ss_cold / ss_hot / ff_hot, dac_errors 0 of 324
    at each, power 1.360 / 0.914 / 1.276 / 1.978 mW, W1 22349 / 22234 / 22300 / 22393; codes at tt 50,
    511, 514, 755, 764, 973, 1023, 596 (the kit-cell storc_drv in CI: 51, 510, 513, 755, 763, 973,
    1023, 596, W1 22274, 0.676 LSB); 23-26 minutes a corner.
  - The tt figure 1.175 LSB sits at -2 mV, with the end codes one lower and the middle ones one
    higher: a one-code shift of a noise-free run, while W1 moved by +0.34 % (the switches' edges, and
    so their charge injection, changed). Under the 2 LSB limit; not run down further.
- Attempts on the way (drv bench at tt): the first sizing (TOPVCM PMOS 4 um, FB PMOS 3 um) gave kick
  0.88 ns in the clk bench and least gap 1.41 ns; TOPVCM at 3/8 um and the turn-off PMOS at 6 um gave
  1.03 and 1.69 ns; FB's PMOS at 8 um raised the ff_hot gap from 1.24 to 1.28 ns; the smallest force
  mux with an earlier DAC gate moved dac_hold at ff_hot only from 1.52 to 1.54 ns.

## storc_drv: a latch flips in one time step across PH2's edge (row dac_errors, ss_cold)
- Failed: CI (commit 04f9d61) gave dac_errors 1 of 282 at ss_cold, 0 at tt, ss_hot and ff_hot: set B
  took REFN with D = 1 in clock 11 of the last conversion (50.25 us); D rose 3 ns into the clock and
  stayed high; the code came out right (+100 mV, 596), the error being worth about W11.
- Seen in a rerun of the same run folder to 50.40 us with storc_drv's nodes saved (identical netlist
  and options; the error reproduced at the same clock; 1,303 s of CPU): at 8.64 ns into the clock PH2
  was high and fen_l, the force-enable latch's storage node, at 0 with FORCE_EN at 0; the next accepted
  timepoint came 1.3 ns later, at 9.95 ns, with PH2 already down to 0.22 V, and there fen_l stood at
  1.33 V and fen_lb at 0.03 V; the keeper held that state through PH1, so dsel took FORCE_BIT (0)
  instead of D and B's DAC latch opened on 0 at 12.7 ns. fen_l fell back to 0 only when PH2 rose
  again and the latch passed FORCE_EN.
- Cause: numerical. One accepted step of 1.3 ns spans the whole fall of PH2 at the latch; with its
  transmission gate shutting and its keeper turning on within that step, the implicit step has two
  solutions, the latch's two states, and the solver landed on the wrong one. The step control judges
  truncation error against each capacitor's own charge and current, so a storage node of a few fF
  that swings 1.3 V in one step is not held back. The kit latch of the earlier storc_drv flipped the
  same way (tt and ss_cold); our own latch does so less often (one clock in 282 at one corner). No
  circuit cause: FORCE_EN never moved, and the latch's hold (the drv bench's dac_hold_ns, 3.63 ns at
  ss_cold at reltol 1e-4) is the non-overlap.
- Attempts on this failure, all recorded above: the kit-cell storc_drv's options, bypass=0 (moved
  the upsets to ss_cold) and method=gear (1.8 times the CPU, no upset on a 10.45 us window); storc_drv
  of the project's own gates (the tt and ss_cold upsets of the kit latch gone, this one new). On the
  same 50.40 us window at ss_cold (one run each on one core, beside the two-core CI timing): xtrtol=3
  for 7, no upset, dac_errors 0 of 281, 2,000 s of CPU (1.53 times); chgtol=1e-16 added, no upset, 0
  of 281, 3,106 s (2.38 times). Either would take the converter bench past what CI's time allows
  (next note: 73.2 minutes on two cores with the bench's options), and neither was judged on codes
  and weights at the four corners. The row stays pending with its figure; what remains to try: a
  step cap only where the clock edges fall (breakpoints at the PH1/PH2 edges, which the clock
  source's own breakpoints do not give, being a few ns later), judged on this window first.

## storc_seq: calibration conversions skip their discarded clocks (row ci-time)
- Failed (cost, row ci-time): a calibration conversion measuring W(k) ran all 16 clocks, but its
  clocks 1 .. k-2 amplify a residue that nothing uses: the set that amplifies D(k) is reset in
  clock k-1's ph1 and samples zero there, D(k) is forced in clock k, and storc_recon adds only
  D(k+1 .. 15). With the converter bench setting CI's time, 42 of the 256 calibration clocks were
  spent for nothing (5.25 us of the bench's 56.4 us).
- Cause: storc_seq's clock counter only counted up.
- Fix: a calibration conversion with k >= 3 goes from clock 0 straight to clock k-1
  (rtl/storc_seq.sv); clock 0 stays, since the conversion before completes its Y there (storc_cal's
  take, storc_recon's reset of Y and DOUT). The role, force and zero-injection decodes are keyed on
  the clock number and are unchanged. For both parities of clock k-1 the other set amplifies the
  clock-0 sample with the decision taken on it (a residue in range, discarded). Calibration takes
  214 * 2^AVG clocks instead of 256 * 2^AVG: 26.75 us at AVG = 0, 5.25 us less, and 42 * 2^AVG
  clocks less at any AVG (a product gain: CAL_BUSY falls earlier). The converter bench follows:
  CAL_BUSY falls at 36.125 us, inputs from 33.875 us, the run ends at 51.15 us (was 56.4).
- Checked: the logic bench (Icarus) checks, for each k = 1..8, the clocks run (0, then k-1 .. 15),
  the force in clock k only and the zero sample in clock k-1 only on the right set with its ph1
  reset, and CAL_BUSY's fall to the clock (444 checks, all pass, weights and codes unchanged); a
  planted jump to clock k (tests/logic/seq_jump_to_k.patch, on a copy) fails it (170 failures).
  The cosim test checks clocks 7 and 8 of the first calibration conversion and the conversion
  lengths through Verilator.
- Measured (signoff sim adc at tt, schematic, the kit-cell storc_drv, one run each on one core of a
  shared machine): codes 51, 510, 513, 755, 763, 973, 1023, 596 as before, err_lsb 0.677 (0.676
  before), dac_errors 0 of 282 amplifies (1 of 324 before: the force latch upset of clock 1 at
  10.25 us, a clock the new schedule does not run), power 1.353 mW (1.353), W1..W8 22252, 11526,
  5976, 3096, 1606, 832, 432, 224 (22274, 11538, 5982, 3100, 1606, 832, 432, 224): W4 is 4 units
  (0.09 LSB) lower and W1..W3 follow it with their ratios unchanged, W1 22 units (0.49 LSB of the
  span) lower; each weight's share of full scale is within 0.034 LSB. Output common mode at PH2E
  -8.1 mV (-8.7). CPU 33.3 minutes against 40.2 for main's bench rerun on the same core (-17 %; the
  simulated time is 9.3 % shorter; other load differed between the runs).

## The converter on the extraction fails (final drawing; outside CI)
- Failed: `make adc-extracted` (sweeps/storc_extracted.toml; the final drawing, tail 34 units; the
  adc bench at four corners, two at a time on two cores beside the CI timings). At tt calibration
  broke: one DAC error, set A took REFP in the forced-0 clock of W6's measurement (14.875 us), so W6
  came out 0 (clamped) and the span and every weight above it went wrong (W1 9395 for about 22,300);
  at ss_cold the weights were right (W1 22560) and dac_errors 0, but +0.30 V read 596 (err_lsb 165)
  while +0.29 V read 755. ss_hot and ff_hot converted right: 0.601 and 0.779 LSB, dac_errors 0,
  power 1.342 and 2.044 mW (1.433 mW at tt). The output common mode at PH2E sat 21.5 and 22.0 mV under VCM (the
  schematic with the extraction's wiring loads: 8.7 and 9.3 mV); the first drawing with the tail at
  32 units converted right at tt (0.818 LSB, -2.1 mV).
- What is known: every failure seen sits where the decision or the forced bit enters a DAC latch:
  the force-enable latch upset of the note before (schematic stage, tt and ss_cold), a forced bit
  lost at tt here, and a code at ss_cold that a single wrong decision of about W3 would explain.
  The comparator's decision on a near-zero input arrives 2-3 ns after CLK rises (CMPCK itself rises
  2.1 ns after CLK), the lower output common mode slows it, and the force latches close as PH2 falls
  5.5 ns after CLK rises, in that same stretch. On the schematic stage a tighter tolerance removed
  the latch upset (note before); the extracted runs were not repeated at that tolerance, and how the
  logic's sample of D stands against the DAC latch's is not yet checked.
- Next: the force and DAC latches' timing against the comparator's slowest decision, and the output
  common mode (storc_bias's VCMB replica for the CMFB devices' new current density, tried once and
  not taken; design notes above), before the converter's rows move onto the extraction.
- Fix, as run: with storc_drv of the project's own gates (no kit latch left; note "storc_drv:
  hand-written gates"), the same adc bench of sweeps/storc_extracted.toml (signoff sim, one run a
  corner, four at once beside three or four other simulations, before storc_seq's skip) converted
  right at the four corners: err_lsb 0.829 tt, 0.456 ss_cold, 0.410 ss_hot, 0.787 ff_hot LSB,
  dac_errors 0 of 324 at each, codes at tt 51, 510, 514, 755, 764, 974, 1023, 596, W1 22579 / 22453
  / 22474 / 22762 (tt / ss_cold / ss_hot / ff_hot), power 1.443 / 0.989 / 1.349 / 2.068 mW, about 45 CPU-minutes
  a corner. The settle bench on the extraction with it: 0.081 tt, 0.197 ss_cold, 0.275 ss_hot, 0.004
  ff_hot mV. The failures of the kit-cell drivers' runs (the forced bit lost at tt, the wrong code at
  ss_cold) were not run down to their node: they sat where a kit latch takes the decision or the
  forced bit, and they are gone with those latches.
- Still open: the output common mode at PH2E on the extraction, 21.3 mV (tt) to 26.6 mV (ff_hot)
  under VCM, against the plan's 20 mV (pending row output-cm).

## storc_stage: the benches on its merged extraction (storc.toml)
- Failed: Magic's own `ext2spice merge conservative` (signoff's flat.gds and extract.tcl with that
  line added) writes each MOS's fingers as one device with M=N but keeps one finger's ad/as/pd/ps,
  leaves the 348 MIM units apart and writes no `mult`, so a mismatch run would draw one finger's
  sigma. A rough merge that kept one finger's areas moved the settle figure by 20 % (0.154 against
  0.128 mV unmerged). Not used.
- Cause: end fingers and inner ones differ in their junctions, and alternate fingers swap drain and
  source; with m = N ngspice multiplies the one finger's areas.
- Fix: scripts/merge_extraction.py (`make stage-extracted`, part of `make all`) merges signoff's own
  extraction: MOS of one model, W, L, gate, bulk and unordered drain/source pair into m = mult = N,
  with per-finger ad/as/pd/ps that sum to the fingers' totals on each terminal's net; MIM units of
  one top and one bottom net into m = N, mf = mult = N (the combined models that signoff simulates
  read `mult`, the libs.ref model `mf`); parallel C summed; devices with every terminal on one net
  dropped. 567 MOS to 166, 348 MIM units to 22, 96 shorted dummies dropped, 2,302 C kept. storc.toml,
  storc_stage.toml and storc_crossings.toml give it as storc_stage's `extracted`: `signoff run
  signoff/storc_stage.toml --only drawn` passes lvs (188 devices and 57 ports match) and pex (8,383
  fF, all of Magic's). With the key set, `signoff extract` writes the given netlist back, so the
  target clears it (-D stage_extracted=). storc.toml's settle, adc, noise and offset benches now
  simulate the drawn stage (cells.spice: "storc_stage, extracted by the project", 188 devices; the
  deck's own include of spice/storc_stage.spice dropped); sweeps/storc_extracted.toml and `make
  adc-extracted` are gone.
- Measured (signoff sim ... --corner tt, merged against unmerged, one run each, one core each beside
  other runs; CPU of the ngspice run):
  - settle: err_mv 0.1279 against 0.1279 (amp_z0 0.1279 / 0.1279, amp_z1 0.0807 / 0.0808 mV);
    97 s against 154 s.
  - noise: vn_uv 108.27, vn_conv_uv 176.93, vn_hold_uv 127.5 uV in both; 9 s against 39 s.
  - adc: err_lsb 0.596 against 0.830, codes 50 (51), 510, 514, 755, 764, 974, 1023, 596, W1..W8
    22577, 11676, 6040, 3122 (3124), 1616, 836, 432, 224 (the rest equal), dac_errors 0 of 282 in
    both, power 1.442 mW in both, vocm_err_mv -22.36 against -21.90; 1,130 s against 1,766 s
    (-36 %). The whole of the err_lsb difference is the endpoint code at -549.95 mV, which sits on
    the 50/51 transition. The merge keeps each net's junction area and perimeter, each device's W and
    each MIM pair's area and all C (checked on the netlists), and the dummies it drops have every
    terminal on one net, so the code and W4 differ by ngspice's time steps.

## offset bench: set B never sampled VIN (review D2)
- Failed: with storc_drv of the project's own gates, B_VIN is tied off and B_TRKIN left open, so in
  clock 6 of the old deck set B amplified a sample it never took: -558.2 mV where +20 mV is ideal,
  meas_failed = 1 and no figure. No row ran the deck, so CI did not see it.
- Fix: benches/offset.sp rewritten on the stage alone (the extraction), driven as the stage bench
  drives it; B samples only through TRKZERO or TRKOUT of an A hold, as in a conversion. Ten clocks:
  both sets' zero-input amplifies with D = 1 and D = 0, A's hold of -0.53 V and of zero, B's amplify
  of A's hold, A's amplify of +0.52 V. `zero_only = 1` runs the first five clocks, for mismatch
  samples. The model benches run it at every corner, so CI runs it.
- Run (signoff sim offset --corner tt, extraction): a_g 1.93309, b_g 1.92999, c1 / c0 -559.357 /
  +559.109 mV (A) and -559.346 / +558.155 mV (B), output offsets -0.124 (A) and -0.596 mV (B), h
  0.98457, hold offset 0.536 mV; 50 s of CPU, the zero_only form 16-18 s.
- Found on the way: the amplify's feedback factor on the drawn stage is 0.312 at tt (0.330 at
  ss_hot), not the plan's 0.48. The OTA's input pair (W 144, L 1) puts about 0.8 pF on each summing
  node. The settle rows are met with it; the model takes the measured beta.

## The model and its bench
- model/ holds the stage and the comparator in real numbers (Verilator; Icarus for the tests) around
  the unchanged logic. scripts/model_bench.py runs the block simulations at signoff's corner through
  $SIGNOFF_HEADER and $SIGNOFF_NETLIST (offset, ota, noise, cmp, cmp_noise), writes model.params and
  runs the model: a ramp of 262,144 conversions over +-0.61 V after a calibration with AVG 5 and
  noise (about 256 hits a code), a 4096-point coherent sine of 819 cycles at -1 dBFS, and the residue
  box over 4,801 inputs across +-0.6 V at +20 and -20 mV of comparator offset, noise off. About 50 s
  of CPU a corner, almost all of it ngspice.
- G and the residue constants are read at PH2E, where the next set samples, so they carry the
  settling and the finite gain at their levels. The residue left at 55 ns is the offset deck's signed
  difference between the output 55 ns into PH2 and at PH2E (a few uV on the extraction); the model
  adds it.
- Scatter of the DNL figure (model at tt with the bench's parameters, five noise seeds): 0.375 to
  0.390 LSB; noise off 0.320 LSB. The count's own scatter is far below the 0.5 LSB limit.
- At ss_cold the converter's negative end saturates at code 1: a ramp never reaches code 0. The
  histogram takes the lowest and highest codes reached as its open end bins (scripts/model_metrics.py,
  tested).
- The OTA's gain table is taken about the stage's own output common mode: the offset deck prints
  it (ocm_mv: -9.2 tt, -14.7 ss_cold, -11.9 ss_hot, -4.5 ff_hot mV against VCM) and the ota deck,
  with ocm_set, finds its own common mode at an operating point and moves it there. The converter
  bench reads -21.9 mV at tt, where its drivers and clocks add to the stage's; the table about
  -21.9 mV differs by at most 0.04 dB from the one about -9.2 mV at tt (ota deck run both ways).
- Run (signoff sim model at each corner, extracted stage): dnl 0.380 tt, 0.397 ss_cold, 0.379
  ss_hot, 0.425 ff_hot LSB; inl 0.309, 0.255, 0.307, 0.295 LSB; sndr 59.42, 59.48, 59.23, 58.96 dB;
  sfdr 82.18, 82.45, 83.51, 79.81 dB; residue_v 0.59864, 0.59853, 0.59838, 0.59861 V. Before the
  table was centred on the stage's common mode (CI of commit a62eae9) ff_hot read inl 0.291 LSB,
  sfdr 80.14 dB and residue_v 0.59859 V, the others within 0.00001 V.

## The residue box with the stage's random offset (review D1)
- Failed: the stage's output offset, sampled 30 times at tt on the extraction (model_offset bench),
  has sigma 1.62 mV (A) and 1.67 mV (B), means -0.23 and -0.65 mV; 0.865 mV input-referred against
  the plan's 0.5. With +-3 sigma (5.0 mV) added to both sets' output, the model's residue leaves the
  box at +-20 mV of comparator offset and runs away over the later clocks: residue_3sigma_v 1.77 V.
  The box at the systematic offset alone keeps 1.35 mV of margin at tt.
- Cause: the box at radix 1.93 allows 21.4 mV of comparator offset in all; the stage's offset
  reaches the output about twice (the tops sample VCM), and the systematic output offset of the
  drawn stage (-0.12 mV A, -0.60 mV B at tt, offset deck) comes on top.
- Fix: not built. The plan's fallback (the OTA stores its offset in PH1) and the balanced column
  order of D1 are later work; stretch rows stage_offset and box_3sigma print both figures at tt.

## The model's own circuit fault
- A half-width MIN in storc_cmp (tests/faults/cmp_input_halved.patch) gives a systematic comparator
  offset of 44.3 mV at tt, while the spread of its samples stays 3.6 mV, so row cmp_offset is met.
  The model bench on that copy (signoff sim model --corner tt): dnl 20.3 LSB, sndr 45.1 dB, sfdr
  60.1 dB; the box row, held at +-20 mV by definition, stays at 0.5985 V. It is the fault of
  signoff/storc.toml that fails row dnl.
- Failed first (CI on a clean clone): at ss_cold the faulty copy's cmp_noise deck printed no
  figure, so the model bench gave dnl no value there, which is no catch. The deck ended the
  integration when the outputs' common mode had fallen by |Vtp|; with 44 mV of offset one side
  regenerates first and the common mode stops near half the supply. Fix: the integration ends when
  the lower of OP and ON has fallen by |Vtp|, where the other side's PMOS turns on (balanced, the
  two definitions nearly agree: T_int 343 against 350 ps at tt; 780 against 1,314 ps at ss_cold,
  where the 0.25 mV input already parts the outputs). With it the fault reads dnl 20.3 tt, 21.2
  ss_cold, 23.2 ss_hot, 16.6 ff_hot LSB (signoff run --only faults).

## Planted layout fault with the merged extraction
- Failed (CI on a clean clone): the fault's build `make layout stage-extracted` stops at the
  extraction, since `signoff extract` runs the LVS match and refuses the open CMFB net ("the layout
  does not match the schematic"); signoff counts a failed build as no catch. Built without the
  extraction, the copy would keep the clean stage's merged netlist, which matches.
- Fix: the fault is a command fault of signoff/storc_stage.toml: `make layout stage-extracted`
  must fail with that message, so no netlist is ever written from a layout that does not match
  (signoff run --only faults: caught, 28 s).

## cap_mim_m3_1 takes its mismatch by mult
- Found while merging the extraction: the kit's combined models, which signoff simulates, divide
  cap_mim_m3_1's mismatch by sqrt(wc lc mult); `mf` is read only by the libs.ref model. The team's
  tool notes say mf. The merged extraction writes mult = mf = m = N. Schematic instances written
  MF=N m=N (storc_capset, storc_cmfb, the OTA's CX1/CX2, the decoupling in storc_adc) would draw one
  unit's sigma in a mismatch run; every mismatch run of the stage now simulates the extraction.

## CI's time with the drawn stage and the model
- Run: clean clones with an empty HOME, commit a62eae9 (the converter, settle, noise and model
  benches on the stage's merged extraction): `bash .ci/run` on eight cores 20.6 minutes (1,234 s);
  `taskset -c 0,1 bash .ci/run` 31.0 minutes (1,857 s); commit 58d8028 on cores 2-7 beside the
  two-core run 12.7 minutes (764 s). All exit 0, storc OPEN on the controller's and the flow's rows
  only, storc_crossings and storc_stage PASS. Both aims are met (30 and 100 minutes); row ci-time
  leaves the pending list.
- The earlier configuration (schematic stage with wiring loads) took 24.4 and 30.8 minutes on eight
  cores and 73.2 on two. The merged extraction's converter bench took 1,130 s of CPU at tt against
  1,766 s unmerged (design notes above); storc's rows took 1,665 s on two cores. The spread between
  the eight-core and the six-core runs (storc's rows 1,046 s against 624 s) was not run down; a
  last eight-core run of commit d350807 (docs since 58d8028) took 12.8 minutes (765 s, storc's
  rows 633 s), exit 0; commit a18235d 12.0 minutes (717 s), exit 0.

## The logic's OpenROAD flow (flow/, row flow_route, flow_slow, flow_fast)
- Failed (first run of `make -f $FLOW_HOME/Makefile` on flow/config.mk): synthesis sat in yosys's
  own abc inside synth's fine step for over 2.5 minutes on one core and was stopped. The scaling
  product of storc_recon (20 x 25 bits, signed) went through that generic abc before the flow's
  Liberty mapping. Fix: SYNTH_ARGS = -noabc, which leaves the mapping to the flow's own abc run on
  sky130_fd_sc_hd; synthesis then takes 11 s (4,950 cells before placement).
- Failed (flow/judge.tcl, first cut): both slacks printed 0.0000 at both corners, since
  sta::worst_slack_cmd returns seconds. Fix: sta::format_time; the figure script also refuses a
  slack beyond 10,000 ns, which is what OpenSTA gives when no path is constrained.
- Failed (flow/judge.tcl): sta::max_fanout_violation_count ended openroad with signal 11 on the
  final odb, where neither the SDC nor the Liberty sets a fanout limit. Fix: the judge counts slew
  and capacitance violations only.
- Failed (the datasheet picture): rendered with the kit's sky130A.lyp, the routed block is a solid
  magenta square, the cells' own layers hiding the routing. Fix: scripts/flow_png.py draws li1 to
  met5 and the outline alone.
- Failed (cost): under `signoff sim` with NUM_CORES unset, the flow ran on one thread and took
  17.9 minutes (taskset to two cores). signoff runs a command bench on one core of its own and sets
  OMP_NUM_THREADS=1, which nproc obeys. Fix: flow/run.sh counts the cores it may run on without
  OMP_NUM_THREADS and takes four at most (NUM_CORES overrides); the figures did not change with the
  thread count (1, 2 and 3 threads gave the same slacks, cells and area).
- Run (signoff sim flow --corner tt): violations 0 (route DRC 0, antenna 0, the flow's KLayout DRC
  0, slew and capacitance 0 at both corners); slack_slow_ns 0.7025 (hold; setup 24.39),
  slack_fast_ns 0.1961 (hold; setup 24.81), with the 5 % derate, one openroad run a corner on
  6_final.odb and 6_final.spef; 5,108 cells, 51,897 um2 of cells in a 349 x 349 um block; 886 uW at
  tt. With NUM_CORES=3 (commit fe477b5) 7.9 minutes and 18.3 CPU-minutes; on two cores (taskset,
  two threads) 10.8 minutes and 18.8 CPU-minutes, detailed routing 6.4 minutes of it.
- The vectorless power (power_vectorless_uw, 886 uW) is OpenSTA's propagation from d at 0.5
  toggles a clock, with rst_n, cal and avg still, at tt 1.8 V 25 C on the final SPEF: sequential
  21 %, combinational 59 %, clock tree 20 %. The propagation overstates the adders and counters.

## The logic's power from simulated activity (flow/storc_activity_tb.sv, flow/judge.tcl)
- 6_final.v is simulated under Icarus with the kit's cell models (FUNCTIONAL, a unit delay in the
  flops only) beside the RTL in the model harness, which drives both and fails on any output
  difference or unknown output. The example stage of the model tests converts a -1 dBFS sine at
  99.6 kHz (51 cycles in 256 conversions) with AVG 0 and the model's noise on. One dump covers 200
  normal conversions (3,200 clocks) from the eighth after CAL_BUSY falls, another the calibration
  from reset (275 clocks). The cells are zero-delay, so glitch power is not counted.
- Failed (flow/judge.tcl, first cut): read_vcd keeps activities already set, so a second dump
  that matched no pin (a wrong scope) left the calibration's activity in place and printed it as
  power_uw (400.33 uW) without complaint. Fix: the judge clears the input ports and every cell
  signal pin before each dump and then counts the pins annotated by the dump or by the SDC clock
  (the clock tree). Below 98 % the judge fails. A wrong scope now stops it at 729 of 18,745 pins.
- report_activity_annotation prints its own counts (18,779 from the dump, 2 left over, top ports
  included), so the judge counts cell pins itself. The two left over are antenna diodes.
- Run (signoff sim flow --corner tt, NUM_CORES=2): power_uw 432.02 uW from the sine's dump
  (sequential 39.5 %, combinational 20.1 %, clock tree 40.4 %), power_calibration_uw 400.33 uW,
  power_vectorless_uw 886.16 uW, power_annotated_pct 99.99, at tt 1.8 V 25 C on the final SPEF.
  The clock tree and the flops' clock pins carry most of it, since every flop is clocked every
  cycle. Timing, violations and area did not change. The build and the two dumps take 10.5 s of
  one core and the typical judge run 4.5 s in all, within the 11-minute flow (676.8 s wall,
  19.5 CPU-minutes).

- After storc_recon's tail constant was mended (below), CI (commit 108c7bd) reads 5,198 cells,
  52,334 um2 of cells, slack 0.552 ns slow and 0.182 ns fast (both hold), power_uw 445.97 uW
  (calibration 413.05, vectorless 842.75), annotated 99.99 %, the same with four router threads
  (six-core run) and with two (two-core run).

## ctrl bench: negative over-range does not reach the clamp at 0
- Failed: the first cut of the controller's bench (model/storc_ctrl_tb.sv) expected DOUT = 0 for
  -0.65 V and -0.9 V; the logic gave 1 after the power-up calibration, 2 after the recalibration
  through CAL and 1 for -0.7 V in the AVG sweep (`make ctrl`, Verilator around the model). +0.65 V,
  +0.7 V and +0.9 V gave 1023.
- Cause: a code is 512 + (Y + Yt - Y0) M / 2^S, and an input beyond -0.6 V makes every decision 0,
  so Y = 0. Y0 is the back end's code of set B's zero-input residue; the bench's sets carry a few mV
  of offset and unequal residue constants, so Y0 lies under half the span and Y = 0 maps to code 1
  or 2. The clamp at 0 never acts. The converter's range loses its offset at one end, as in any
  converter whose offset is removed after the quantizer.
- Fix: none in the logic. The bench takes the converter's end codes from the model (the hold output
  where D(12) turns when D(1..11) all agree) and holds the over-range codes to them (model 0.81,
  1.84 and 1.15; read 1, 2 and 1).

## storc_recon's tail constant (ctrl bench)
- Failed: storc_recon added Y_TAIL_HALF = 9 << (F-1), 4.5 units, where its comment and the change
  record say 8.5: half the 17.2 units of the tail after D(12) that a normal conversion leaves
  undecided. The ctrl bench's mean code error over 136 in-range codes read -0.044 LSB (`make ctrl`,
  model), about 0.09 LSB of offset on every code.
- Cause: a slip in the constant (9 for 17); doc/logic.md called the whole tail Yt.
- Fix: 17 << (F-1). The ctrl bench reads +0.007 LSB of mean error; the Icarus logic bench's code for
  -0.45 V at G = 1.93 and +15 mV moves from 134 to 135, and tests/test_model.py follows it. The
  converter's figures in the README and the datasheet come from CI after the fix.

## CI's time with the controller's bench and the flow
- Run: clean clones of commit 108c7bd, empty HOME, two at once on this 8-core machine: `taskset -c
  2-7 bash .ci/run` 1,151 s (19.2 minutes) and `taskset -c 0,1 bash .ci/run` 2,618 s (43.6 minutes),
  exit 0 both, storc, storc_stage and storc_crossings SIGNOFF PASS, values.csv equal in both. The flow
  bench took 9 minutes on four threads and 12 on two; the ctrl bench well under a minute. Both stay
  inside CI's aims (30 minutes on eight cores, 100 on two).
- Run: clean clone of commit ebd4a61 (documents since 108c7bd), `bash .ci/run` on all eight cores
  alone: 980 s (16.3 minutes), exit 0, the same verdicts and values.csv.
- Run: clean clone of commit bd9d40e (wording, and the two PNG scripts sharing one view) with nothing
  beside it, `bash .ci/run` on eight cores beside a second CI of the same commit: exit 0 in about
  28 minutes, storc, storc_stage and storc_crossings SIGNOFF PASS.

## storc_capbank: the column order (review D1)
- Failed: on the extraction, A's side-N top coupled 2.48 / 2.92 fF to B's side-P C1 / C2 bottoms
  and B's side-P top 2.62 / 2.48 fF to A's side-N bottoms, the mirror pairs 0.10 fF or less: the
  column order AP AN BP BN BN BP AN AP from the centre, mirrored, put AN beside BP and AP never
  beside BN. Offset bench on the merged extraction (signoff sim offset, tt / ss_cold / ss_hot /
  ff_hot): output offset A -0.124 / -0.015 / -0.117 / -0.275 mV, B -0.596 / -0.522 / -0.519 /
  -0.712 mV, against the plan's 0.3 mV.
- Cause: a column's top strip couples to its left neighbour's bottom tracks (the tracks sit at each
  unit's right edge), so the coupling has a direction; a mirrored order reverses it, and no mirrored
  order can balance it.
- Fix: layout/capbank.tcl, columns left to right AN AP BN BP BN BP AN AP | AP AN BP BN BP BN AP AN:
  the right half repeats the left with P and N swapped, so every directed pair appears in both
  polarities but one AP-AP pair at the centre (15 pairs cannot all be matched). P and N centroids
  within 0.037 pitch (C1 0.019 / 0.056, C2 0.214 / 0.214). Extraction: A's P top takes 1.38 / 1.61
  fF from B's N bottoms, A's N top 1.20 / 1.39 fF from B's P bottoms; B's P top 1.36 / 1.16 fF from
  A's N bottoms, B's N top 1.32 / 1.36 fF from A's P bottoms. DRC, LVS and extraction clean
  (signoff run signoff/storc_stage.toml --only drc,lvs,pex).
- Run (offset bench, same corners): A -0.128 / -0.128 / -0.096 / -0.125 mV, B -0.492 / -0.422 /
  -0.418 / -0.594 mV. A held 0.3 mV at every corner; B did not.
- Found in B's figure, from scratch netlists at tt (offset bench): with every wiring capacitor averaged
  with its P/N mirror, A -0.028 and B -0.319 mV; the input pair's drain areas and the hold switches'
  orientation made symmetric as well, the same; the capacitors halved, B -0.155 mV; the input vh at
  -5.3 mV for -0.53 V, B -0.003 mV. B's zero amplify with D = 0 (clock 4) ran while A's bottoms
  stepped onto VIN for the hold step, and that step couples into B's held tops: crosstalk from A's
  input, not an offset of B, in the deck since its rewrite (review D2).
- Fix of the bench: benches/offset.sp gains a clock, A tracks vh a clock after B's last zero amplify
  (reads at clocks 1, 2, 3, 4, 6, 7, 8, 10); zero_only (clocks 0-4, the mismatch samples) no longer
  sees the input. Run (signoff sim offset, same corners): A -0.128 / -0.128 / -0.096 / -0.125 mV,
  B -0.174 / -0.148 / -0.145 / -0.220 mV: both sets within 0.3 mV at every corner. The wiring holds
  about 0.1 mV of A's offset and 0.17 mV of B's at tt, spread over the summing-node nets (no single
  pair moved either by more than 0.015 mV); the schematic reads 0.000 mV for both. The converter
  bench simulates the crosstalk as it happens in a conversion, on the extraction.
- Tried and dropped: AP AN BN BP BP BN AN AP | AN AP BP BN BN BP AP AN (one P and one N column at
  the array's ends, the unmatched pair AP-AN at the centre): B +0.751 mV at tt, with the deck before
  its fix.
- The box with the stage's random offset, after the new order and the deck's fix (signoff sim
  model_offset --corner tt, 30 fixed-seed samples, merged extraction): output offset means -0.228
  (A) and -0.241 mV (B, was -0.560 with the crosstalk), sigmas 1.619 and 1.666 mV, 0.863 mV
  input-referred; residue_3sigma_v 1.766 V (before: 1.766 V with the new order and the old deck).
  The random part sets it: 3 sigma is 5.0 mV at the output against the 1.4 mV that the box leaves.
  The plan's fallback, the OTA storing its offset in PH1 (an auxiliary pair on the folding nodes
  whose gates hold, on two capacitors, the output the loop settles to while the OTA idles), is not
  built: it changes the OTA's held state and its layout, and the stage's settle, loop, noise and
  offset benches with it; rows stage_offset and box_3sigma stay printed and pending.

## storc_bias: the converter's output common mode (review D4, ocm bench)
- Failed: the adc bench read the output common mode at PH2E 21.9 (tt), 21.6 (ss_cold), 25.4 (ss_hot)
  and 25.7 (ff_hot) mV under VCM on the stage's merged extraction (CI), against the plan's 20 mV and
  the aim of 10 mV that D4 set for the NMOS cascodes' headroom (37 mV and 68.40 dB at x_ss_hot_plo
  at -27 mV). The loop bench, with the SC CMFB at its ideal DC steady state, read 4.7 mV at tt.
- Runs: the adc bench's deck as signoff writes it, run for its first 8-10 us with the CMFB's nodes
  saved (ngspice alone, one core each, 60-100 s of CPU a run). With y the output CM and X the CMFB
  node, y - VCM at PH2E splits into A = X - VCMB (what the sinks need against the replica), C = the
  held difference y - X at PH1's end less VCM - VCMB (the SC's own error), and B, the change of
  y - X from PH1's end to PH2E. Held clocks of the settling count (4.5-6.1 us):

  | corner | A, mV | C, mV | B, mV | y - VCM at PH2E, mV |
  |---|---|---|---|---|
  | tt | -11.0 | -11.0 | -0.9 | -23.1 |
  | ss_cold | -15.7 | -5.3 | +0.4 | -20.9 |
  | ss_hot | -13.6 | -11.7 | -0.7 | -25.8 |
  | ff_hot | -5.6 | -16.8 | -3.4 | -25.9 |

- Cause, two parts of about equal size at tt:
  - A: the replica MN6 carries 10 uA a 6/1 finger, the CMFB sinks MN7/MN8 8.3 uA (33.3 uA in four
    fingers at tt, an operating point of the extraction in hold with the CMFB at its DC steady
    state: X - VCMB -10.9 mV) since the tail went to 34 units. The schematic's loop bench reads
    -2.75 mV there; what makes the drawn OTA need 8 mV less (its fingers are 15/3 sources and 8.5 um
    tail segments) was not run down.
  - C: the CMFB switches' charge injection. In steady state the SC leaves y - X at PH1's end off
    VCM - VCMB by the net charge that S4 (refresh, to VCMB) leaves on CS's bottom plate as PH2 ends
    less what S2 (to the CMFB node) leaves there as PH1 ends, over 2 CS (136 fF). With CS doubled
    to 4 units (a copy of the extraction, tt) C fell from -11.0 to -6.3 mV and the CM at PH2E from
    -23.1 to -18.3 mV: about 1.5 fC a cycle at tt, more at ff_hot. The extraction's couplings from
    the clock lines to CS's plates are under 0.35 fF. B is the same injection at the CMFB node.
  - The converter bench's own figure is representative: the whole adc bench at tt (ngspice on
    signoff's deck, 8.0 CPU-minutes) read vocm_err_mv -21.88, and the CM at PH2E averaged -22.2 mV
    over 4-8 us and -20.4 to -21.1 mV over each 4 us from 8 to 44 us (the largest residues of the
    over-range inputs after 44 us reach -34.8 mV).
- Fix: VCMB below the sinks' Vgs by the switches' offset, in storc_bias (outside the drawn stage):
  MN6 three 6/1 fingers (was two) at 7 uA each, MP6 21 uA (was 20). Tried on the way, the same runs:
  MN6 18/1 at 20 uA: +7.5 tt, +2.5 ss_cold, +8 ss_hot, +10.5 ff_hot mV held, calibration clocks up
  to +20 mV at ff_hot; with MP6 at 22 uA: -2.2 to +3.1 mV at the corners but -10.2 mV at
  x_ff_hot_lv_plo, where C is -17 mV and B -5 mV. Not taken: CS of 4 units (halves C, but the drawn
  stage changes); the earlier 16/1 replica (A alone).
- ocm bench (benches/ocm.sp, rows output_cm and x_output_cm, max 10 mV): the adc bench's converter
  (its circuit part now in benches/converter.inc, shared) for 8 us; the CM at PH2E of each clock
  from 4.5 us; the figure is the largest |CM - VCM| over held clocks 7-12 of the settling count,
  printed only when the mean of clocks 7-12 has drifted under 2 mV from that of clocks 1-6 (the SC
  settles with a time constant of 6-8 clocks; x_ss_cold_plo and x_ff_cold_phi drift 1.2-1.4 mV) and
  every PH2E fall is found. The calibration clocks 13-28 are printed beside it (vocm_amp_lo_mv,
  _hi_mv, _mean_mv). The adc deck that signoff writes is byte for byte the same with its circuit
  part in the include (compared at tt). Signoff sim, merged extraction, about 95-105 s of CPU a
  corner:

  | corner | held, mV (row) | drift, mV | calibration clocks, mV | before (held) |
  |---|---|---|---|---|
  | tt | +4.12 (5.14) | +0.29 | +3.8 to +6.5 | -23.1 |
  | ss_cold | +0.30 (0.74) | -0.41 | -8.3 to +0.3 | -20.9 |
  | ss_hot | +3.73 (4.32) | -0.60 | +2.2 to +5.9 | -25.8 |
  | ff_hot | +6.67 (7.29) | +0.03 | +6.4 to +11.5 | -25.9 |
  | x_ss_cold_plo | +2.34 (3.74) | -1.23 | -0.3 to +2.7 | -23.4 |
  | x_ss_hot_plo | +5.43 (5.97) | -0.80 | +5.7 to +12.1 | -27.4 |
  | x_ff_hot_lv_plo | -6.05 (6.48) | +0.10 | -6.9 to -0.8 | -37.4 |
  | x_ff_hot_lv_phi | -0.50 (0.86) | -0.02 | -2.0 to +1.1 | -28.5 |
  | x_ff_cold_phi | -1.76 (2.20) | -1.39 | -9.3 to -1.5 | -22.0 |

  "Before" is the same window with the old replica: the runs above at the corners, the ocm deck on a
  copy of the netlist at the crossings (ngspice, 83-124 s of CPU each). The whole adc bench at tt
  with the fix (signoff sim, 12.1 CPU-minutes with its model post): vocm_err_mv +4.43 (was -21.88),
  err_lsb 0.831, codes 51, 510, 514, 755, 764, 974, 1023, 596 as before, W1 22569, dac_errors 0 of
  282, power 1.444 mW, agree 1 LSB. At ss_cold (12.1 CPU-minutes): vocm_err_mv -1.12 (CI -21.6),
  err_lsb 0.684, codes 52, 511, 514, 755, 763, 973, 1023, 596, W1 22310, dac_errors 0, power 0.990
  mW, agree 1 LSB. At ff_hot (11.0 CPU-minutes): vocm_err_mv +7.94 (CI -25.7), err_lsb 0.669, codes
  50, 511, 514, 756, 764, 974, 1023, 596, W1 22704, dac_errors 0, power 2.069 mW, agree 1 LSB.
  ss_hot was not run.
- The ota bench now centres its +-0.3 V a side on VCM - 10 mV by default (ocm_set = 1,
  ocm_target = -0.010), the lowest common mode that row output_cm lets the converter hold, where
  the NMOS cascodes are shortest; it was its own DC steady state, which now sits 10-31 mV above the
  converter's. The model bench still gives the offset deck's common mode. Gain at -10 / +10 mV
  (signoff sim, the second with --at ocm_target=0.010): 75.25 / 75.22 tt, 74.29 / 74.24 ss_cold,
  72.34 / 72.17 ss_hot, 72.63 / 73.27 ff_hot, 69.00 / 69.03 x_ss_hot_plo (NMOS cascodes 56.4 mV over
  Vdsat at -10 mV, 37.0 mV at the old -27 mV), 70.52 / 69.22 x_ff_hot_lv_plo (PMOS cascodes 70.8 mV
  at +10 mV), 72.97 / 72.71 x_ff_hot_lv_phi, 74.21 / 74.12 x_ss_cold_plo, 75.02 / 74.92
  x_ff_cold_phi dB. +10 mV is lower by more than 0.2 dB only at x_ff_hot_lv_plo, where the converter
  sits at -6 mV. The planted fault ota_wide_triode (signoff sim on a patched copy, tt) reads 40.29
  dB: its CMFB cannot reach the target, the common mode sits at -589 mV.
- Other rows with the fix (signoff sim, one core; before: the last CI): loop pm_deg >= 64.41 at the
  corners and >= 62.08 at x_ss_cold_plo (was 62.34), cm_pm_deg >= 79.55; noise vn_uv 109.0 tt, 92.7
  ss_cold, 114.1 ss_hot, 128.5 ff_hot, <= 131.7 at the crossings; start_us <= 1.009; bias_power_mw
  0.150 tt, 0.218 ff_hot (MP6's extra 1 uA); settle err_mv 0.373 at ss_hot (was 0.330); stage_settle
  0.334 at ss_cold (was 0.294); x_settle 0.349 at x_ff_cold_phi (was 0.325); model dnl <= 0.389,
  sndr >= 59.09, box 0.59838 V, inl <= 0.308 LSB. The short stage benches start from the CMFB's DC
  steady state, now 2-30 mV above VCM, which is the likely reason for the settle figures' small
  moves (not run down). `signoff run signoff/storc_stage.toml --only drc,lvs,pex` passes; the drawn
  stage is unchanged.
- The same changes on commit af2a93f (the D1 column order of the capacitor bank, a new extraction):
  ocm vocm_abs_mv 5.32 tt, 0.52 ss_cold, 4.16 ss_hot, 7.17 ff_hot, 6.96 x_ff_hot_lv_plo, 5.99
  x_ss_hot_plo mV (signoff sim, one run each; the other crossings not run).
- Cost: the ocm bench takes 94-104 s of CPU a corner (signoff sim, one core each beside other runs),
  about 15 CPU-minutes for the four corners and five crossings; CI was not timed with it.
- Still open: the calibration amplifies move the CM at PH2E beyond the held figure. After a
  full-scale step at ss_cold the CM rises 28 mV while the pair slews, undershoots to -23 mV and is
  still 10 mV under its held level at PH2E (a scratch run with MP6 at 22 uA; with the fix -8.3 mV at
  ss_cold, -9.3 mV at x_ff_cold_phi): the CM loop's recovery from the slewing current. At ff_hot and
  x_ss_hot_plo the SC settles 3-4 mV higher during calibration than in the settling count (+11.5 and
  +12.1 mV at one clock; the calibration clocks' mean 9.6 and 9.8 mV, and the adc bench at ff_hot
  reads +7.94 mV in a conversion). Neither is held by a row; the PMOS cascodes keep 70.8 mV or more
  over Vdsat at +10 mV (ota bench). Doubling CS would halve C and its spread over the corners; that
  changes the drawn stage.

## The converter bench: breakpoints ahead of the clock edges (review D6; row dac_errors)
- Failed: at the bench's options (trap, KLU, bypass=1, xtrtol=7) PH2's fall at the latches is taken
  in one step at every clock. First 6 us of the adc bench at ss_cold (one run, rusage): 32 of 32
  falls with one timepoint between 10 and 90 %, the step across the mid-point 1.22 ns (median; 1.38
  at most); PH1's rise 0.28 ns (0.66 at most). The first 3 us at reltol=1e-4, bypass=0: 8-9
  timepoints in each fall, 0.03-0.05 ns steps, at the four corners. This is the step in which the
  force latch flipped (notes "storc_drv: a latch flips ..." above). The same loose steps put CMPCK
  0.23 ns early at tt (1.74 against 1.97 ns after CLK; ss_hot 0.33, ss_cold 0.06, ff_hot 0.08), and
  PH2's fall and PH1's rise follow it, since they are timed from CMPCK.
- Cause: ngspice judges a step by each charge's divided differences against reltol times that
  charge's own current; for a charge that jumps within one trapezoidal step after equal steps the
  next step comes out sqrt(144 trtol reltol) times the last, 1.004 at trtol=7 and reltol=1e-3,
  and a step is refused only below 0.9 times. The ratio does not depend on the charge's size.
- Tried, an observer (B-source copies of PH1 and PH2 onto a capacitor to ground, no load on the
  circuit), first 6 us at ss_cold: 100 fF, 4,773 timepoints against 4,703, PH2's fall 1.22 ns and
  one point; 10 pF, 5,240 timepoints, 1.09 ns and one point. As the cause says, no size helps.
  Not taken. xtrtol=5 alone (same window, aside): 0.46 ns and one point, 81.8 s of analysis
  against 48.7 s.
- Fix: bench-only PULSE sources on their own nodes (1 kohm to ground) whose corners are
  breakpoints: a step lands on each and the next is cut to a tenth of the gap, and the truncation
  test then holds about 0.1 ns through the edge that follows. Corners at 1.2, 1.6, 2.1, 2.5 ns
  after CLK rises (CMPCK), 4.25, 4.65, 5.85, 6.3, 8.25, 8.65, 9.3, 9.55 (PH2's fall) and 7.85,
  10.7, 12.1, 12.5 (PH1's rise): 0.1-0.9 ns ahead of the mid-points that the reltol=1e-4 windows
  give at ff_hot / tt / ss_hot / ss_cold (CMPCK 1.55 / 1.97 / 2.68 / 2.91, PH2 falls 5.12 / 6.62 /
  8.85 / 9.69, PH1 rises 6.58 / 8.53 / 11.43 / 12.66 ns). They follow storc_clkgen's delays: a
  change to it or to its loads must move them.
- On the way (6 us windows): one breakpoint 0.3 ns before each edge of the tight windows missed
  PH2's fall at ff_hot (it came 0.4 ns earlier at the loose options: 0.51 ns step); 0.6 ns before
  gave two points and 0.16 ns at ss_cold. Two per PH2 fall: 3-6 points, 0.07-0.13 ns (median) at the
  four corners, PH1's rise 7-15 points; with the CMPCK corners, CMPCK rises at 2.02 ns at tt and
  2.70 at ss_hot, PH2 falls at 6.63 and 8.87 ns, as in the tight windows.
- Checked on the circuit that upset (commit 04f9d61, schematic stage with wiring loads, adc bench at
  ss_cold): as it was, dac_errors 1 of 282 (set B at 50.2502 us, as in CI), 521 s; with the
  breakpoints (without the CMPCK ones) 0 of 282, 579 s.
- Measured, signoff sim adc on the merged extraction, one run each, two or three at once on one
  core each (CPU of the whole command by /usr/bin/time, about 14 s of it signoff's own); codes of
  the eight inputs, W1..W8, err_lsb, vocm_err_mv, power, CPU:
  - ss_cold, reltol=1e-4 bypass=0: 51 510 514 756 764 973 1023 596; 22516 11650 6030 3118 1614
    836 432 224; 0.927 LSB; -17.60 mV; 0.9879 mW; 1,857 s.
  - ss_cold, breakpoints: 51 511 514 755 764 973 1023 596; 22482 11630 6024 3116 1614 836 432
    224; 0.676 LSB; -18.60 mV; 0.9887 mW; 824 s.
  - ss_cold, breakpoints at PH2 and PH1 only (no CMPCK corners): 51 510 514 755 764 973 1023 596;
    22454 11618 6018 3112 1612 834 432 224; 0.542 LSB; -18.00 mV; 0.9890 mW; 827 s.
  - ss_cold, the old options: 51 510 514 755 763 973 1023 596; 22329 11551 5986 3098 1604 830 430
    222; 0.457 LSB; -21.56 mV; 0.9884 mW; 756 s (the codes and weights of main's last run).
  - tt, reltol=1e-4 bypass=0: 50 511 514 756 764 974 1023 596; 22627 11698 6050 3126 1618 836 432
    224; 0.680 LSB; -13.70 mV; 1.4418 mW; 2,171 s.
  - tt, breakpoints: 51 511 514 755 764 974 1023 596; 22587 11680 6042 3124 1616 836 432 224;
    0.830 LSB; -14.69 mV; 1.4439 mW; 754 s.
  - tt, PH2 and PH1 only: 51 510 514 755 764 974 1023 596; 22575 11672 6040 3122 1616 836 432 224;
    0.831 LSB; -14.50 mV; 1.4436 mW; 780 s.
  - tt, the old options: 51 510 514 755 764 974 1023 596; 22581 11680 6042 3124 1616 836 432 224;
    0.830 LSB; -21.88 mV; 1.4420 mW; 681 s (main's last run read 50 for the first code, which
    sits on the 50/51 transition).
- dac_errors 0 of 282 in each. Against the tight run the breakpoints bring ss_cold's W1 from
  -0.83 % to -0.15 % and W4..W8 to within 2 units, and the output common mode at PH2E from 4.0 to
  1.0 mV (ss_cold) and from 8.2 to 1.0 mV (tt) of it (how the steps at the phase edges move the
  common mode was not run down). Codes stay within one of the tight run's
  (two differ at each corner, each by one code). The tt weights sit 0.18 % under the tight run's
  with or without the breakpoints. CPU +9 % at ss_cold and +11 % at tt against the old options
  run beside them; the tight run took 2.5-3.2 times the old options.
- Four corners with the breakpoints (signoff sim signoff/storc.toml adc --corner CORNER, the bench
  as committed, three at once): dac_errors 0 of 282 at each; err_lsb 0.830 / 0.676 / 0.399 / 0.675
  LSB at tt / ss_cold / ss_hot / ff_hot; power 1.444 / 0.989 / 1.350 / 2.065 mW; W1 22587 / 22482 /
  22560 / 22665; codes at ss_hot 50 510 514 756 764 974 1023 596, at ff_hot 50 511 514 756 764 974
  1023 596; 754 / 824 / 809 / 812 s of CPU. The output common mode at PH2E reads 14.7 / 18.6 /
  17.8 / 10.3 mV under VCM, where the old options gave 21.9 / 21.6 / 25.4 / 25.7 (the figures of
  the pending row output-cm).
- Tight runs at ss_hot / ff_hot (reltol=1e-4 bypass=0, the old bench otherwise): codes 50 511 514
  756 765 974 1023 596 / 50 510 514 756 764 975 1023 596; W1..W4 22589 11682 6042 3124 / 22698
  11726 6060 3130, W5..W8 as with the breakpoints; err_lsb 1.001 / 0.818; power 1.349 / 2.063 mW; output common
  mode 17.4 / 12.4 mV under VCM; 2,003 / 1,857 s. Against them W1 sits -0.13 % / -0.15 % with the
  breakpoints (old options -0.20 % / -0.09 %, main's last runs), the common mode 0.4 / 2.0 mV off
  (old options 8.0 / 13.3), and two codes differ by one at each corner with or without them.
- Not done: CI on a clean clone with the new bench.

## The output common mode at resolved clock edges (ocm bench, storc_bias; review D4)
- Failed: the converter bench with its breakpoints (note before) read the output common mode at
  PH2E 3-15 mV higher than at the old options, and the tight runs agree with the breakpoints within
  0.4-2.0 mV. The ocm bench ran at the old options, so storc_bias's MP6 at 21 uA (the D4 note) was
  set on figures 3-15 mV low. The ocm deck at reltol 1e-4 without bypass, that bias (signoff sim,
  one scratch deck): vocm_abs_mv 12.88 tt, 4.09 ss_cold, 12.37 ss_hot, 21.38 ff_hot, 5.38
  x_ss_cold_plo: three corners over 10 mV.
- Cause: the steps across the CMFB switches' clock edges. At the loose options the charge each
  switch leaves on CS's plates came out as an offset of the SC (the D4 note's C); with the edges
  resolved most of it is gone, and the replica is right at the sinks' own density.
- Fix: benches/ocm.sp runs at reltol 1e-4 without bypass (no breakpoints: they are placed for the
  four corners' clock delays, and this bench also runs at the crossings), about 290-300 s of CPU a
  corner; storc_bias's MP6 at 25 uA (W 25), so that MN6's three 6/1 fingers run at 8.3 uA, the
  density of the drawn OTA's CMFB sinks at tt. The design notes' D4 fix with MN6 at 7 uA a finger
  is replaced.
- Runs (signoff sim ocm at reltol 1e-4, the D1 capacitor bank's extraction, eight runs at once; the
  held mean of clocks 7-12, mV, tt / ss_cold / ss_hot / ff_hot / x_ss_cold_plo / x_ss_hot_plo /
  x_ff_hot_lv_plo / x_ff_hot_lv_phi / x_ff_cold_phi):
  - MP6 23 uA: +6.65 / -1.00 / +5.33 / +13.59 / -0.38 / +10.22 / +4.23 / +4.24 / +0.27.
  - MP6 24 uA: +3.64 / -3.32 / +2.00 / +9.90 / -3.05 / +6.33 / +0.48 / +1.00 / -1.97.
  - MP6 25 uA, taken: +0.81 / -5.59 / -1.23 / +6.29 / -5.64 / +2.54 / -3.16 / -2.15 / -4.14; the
    row's figure (largest |CM - VCM| of clocks 7-12) 0.86 / 5.75 / 1.27 / 6.32 / 5.75 / 2.59 / 3.19
    / 2.18 / 4.27 mV; drift under 1 mV everywhere.
- Still open, no row: the calibration amplifies at MP6 25 uA reach -13.9 mV at ss_cold and -10.6 mV
  at x_ff_cold_phi after full-scale steps (the CM loop's recovery from slewing, D4 note), +9.8 mV
  at ff_hot.

## CI's time with the ocm bench and the converter bench's breakpoints
- Run: clean clones with an empty HOME on this 8-core machine. Commit fbf1936: `taskset -c 2-7 bash
  .ci/run` took 32.3 minutes (1,939 s, 170 CPU-minutes) beside `taskset -c 0,1 bash .ci/run`, which
  took 82.9 minutes (4,976 s); commit 2cd6037 (documents since fbf1936) on cores 2-7 beside the same
  two-core run took 31.4 minutes (1,881 s). Each exit 0, storc, storc_stage and storc_crossings
  SIGNOFF PASS, the three runs' values.csv identical.
  Commit 2cd6037 on all eight cores alone: 22.0 minutes (1,318 s), exit 0, the same verdicts and
  values.csv.
- Cost against commit 108c7bd (19.2 minutes on six cores beside 43.6 on two): the ocm bench at
  reltol 1e-4 without bypass, about 5 CPU-minutes at each of the four corners and five crossings,
  and the converter bench's breakpoints, about 10 % on its four runs of 13-14 CPU-minutes. Within
  30 minutes on eight cores and 100 on two; the ocm bench's 8 us could be cut to the held clocks'
  6.2 us if the margin is needed.

## The residue box at 20 mV of comparator offset (rows box, box_forced; storc_capbank, the model)
- Failed: box bench (benches/box.sp, new: storc_adc on transistors from its operating point, the
  logic's roles from PWL sources on storc_seq's edges, the stage's merged extraction, a hold output
  of -19.9 mV with D1 forced to 1): at ff_hot the residues ran -598.8, -599.7, -599.9, -600.4 mV and
  on to -702.6 mV in clock 11. Row box_forced in the bench's first form (both conversions in one
  run): ff_hot 0.7032 V, x_ff_hot_lv_plo 0.7577 V, tt 0.5984, ss_cold 0.5981, ss_hot 0.5980 and
  x_ff_cold_hv_plo 0.5988 V (signoff sim box); in its present form ff_hot 0.7652 V. The model's row
  box read 0.5985 V at worst (CI, commit fbf1936).
- Cause: the column order put each top group beside the other set's opposite side only: A's side-P
  top took 1.38 / 1.61 fF from B's side-N C1 / C2 bottoms and 0.18 / 0.17 fF from B's side-P ones,
  and alike for every top. A charge count of the extraction's capacitances on a set's floating tops,
  from its sample to the end of its amplify (a script run here, not kept), gives: the other set's
  C1 bottoms, which go from VREFP or VREFN to OUT while this set amplifies, act cross-coupled as a
  negative feedback capacitance (G up about 0.11 %) and add a term of the other set's decision; its
  C2 bottoms, from this set's input to OUT, act as a negative C2 (G up about 0.07 %). At a 29 fF unit
  (ff_hot's low MIM) G 1.9357 (A) and 1.9356 (B), the fixed point r/(G-1) 0.5990 V, the decision
  term 0.72 and 0.83 mV: about 19.9 mV of comparator offset stays inside the box.
- Why the model passed: its offset deck ran the stage alone under ideal PWL controls, and in its
  zero-input amplifies the other set tracked zero, where its OUT-connected bottoms carry its +-r
  and cancel the decision's term (-0.06 mV there); it read G 1.9337 and 1.9322 at ff_hot.
- Fix of the model: the offset deck runs storc_adc as the box bench does, two NORM conversions with
  every decision forced as an ideal stage takes it, and scripts/model_bench.py fits each set's G, c1,
  c0 and the decision term p to the amplifies inside the box; the stage model adds +p after the
  other set's D = 1 and -p after D = 0. On the old order at ff_hot: G 1.93572 and 1.93554, p -0.708
  and -0.766 mV, row box 0.9337 V (signoff sim model, the deck's first form with the comparator
  deciding); the forced form gives G 1.93562 and 1.93533, p -0.707 and -0.783 mV.
- Fix: columns AN BN BP AP AP BP BN AN | AP BN BP AN AN BP BN AP, one column of each group beside
  the other set's side P and one beside its side N, each group's centroid on the centre line (found
  by a search over half orders with two columns of each group a half). The same count: G 1.9309 and
  1.9316 at 29 fF and 1.9309 and 1.9315 at 37 fF, decision term 0.004 and 0.065 mV. storc_stage
  DRC, LVS, extraction and stage row met (signoff run signoff/storc_stage.toml).
- Run (signoff sim, extracted, the benches' present form): box_forced tt 0.5971, ss_cold 0.5969,
  ss_hot 0.5969, ff_hot 0.5973 V, x_box_forced 0.5973 (x_ff_hot_lv_plo) and 0.5972 V
  (x_ff_cold_hv_plo); the residue falls from the first amplify on. Model: G 1.9289-1.9316, p under
  0.07 mV, box 0.5974 (ss_hot) to 0.5981 V (ff_hot), dnl 0.358-0.401, inl 0.261-0.336 LSB.
- Tolerance (the model's box mode on the model bench's parameters, the comparator offset searched to
  0.05 mV, run here): ff_hot 19.25 (+) and 19.57 mV (-) on the old order, 20.92 and 21.24 mV on the
  new; tt 21.04 / 21.18, ss_cold 21.21 / 21.30, ss_hot 21.30 / 21.39 mV (CI's parameters, commit
  88f7c1b).
- The offset deck's first form let the comparator decide; with the planted comparator fault (44 mV
  off) its residues ran out of the box and the fit lost a pair of decisions, so the model bench
  stopped before the DNL. Forced decisions keep the constants independent of the comparator: the
  fault reads dnl 19.8 LSB at tt (signoff sim model on a patched copy). The settling table keeps to
  the box too: a residue run out to 1.22 V at ss_cold had given it a 3 mV end point and INL 0.81 LSB.
- The first amplify after the hold, which the fit leaves out, sits 0.03 (ss_cold) to 0.25 mV
  (ff_hot) off it at a 0.33 V input, the others within 0.14 mV (signoff sim model, the four
  corners). The model gives each set one G; the box's worst case starts from a hold near 20 mV, where
  that difference is about 15 uV.

## storc_drv: a force-bit latch that drops a held 1 (found, not mended)
- Found: offset deck, zero-input amplifies with forced decisions, 30 fixed-seed mismatch samples at
  tt (the model_offset bench, extracted stage): in sample 8 the force-bit latch xlfbit (drv_lat, open
  in PH2) falls from 1.81 V to 0.09 V within 0.75 ns as PH2 falls, while FORCE_BIT stays at 1.8 V,
  and set A's DAC takes 0 where 1 is forced. The same at reltol 1e-3, 1e-4 and 1e-5; the other 29
  samples keep their bits.
- Effect: every calibration forces D(k) through this latch, so a part with that draw measures a
  weight with the wrong bit. No row holds it; the converter's two mismatch runs (make adc-mismatch)
  drew other seeds.
- Not mended here. The offset deck counts force_lost, the model_offset bench lists such samples
  (force_lost_samples) and takes the offset's sigma from the others; signoff/pending keeps the row
  drv-force-latch.

## CI's time with the box bench and the converter-driven offset deck
- Failed: commit 88f7c1b on clean clones, `taskset -c 2-7 bash .ci/run` beside `taskset -c 0,1 bash
  .ci/run`: six cores 52.0 minutes (3,117 s), every configuration SIGNOFF PASS; two cores 104.9
  minutes (6,294 s), storc_box FAIL: its run at x_ff_cold_hv_plo passed signoff's 30 minutes a run.
  Fix: the box bench's time-out at 90 minutes (commit 0f40c6b).
- Failed: commit 0f40c6b on all eight cores alone took 34.6 minutes (2,075 s), exit 0, against the
  aim of 30. Cause: the offset deck's two 16-clock conversions on transistors in each of the four
  model runs and the 30 mismatch samples of model_offset, behind which the converter runs waited.
- Fix tried (commit a576086): each offset-deck conversion ends after clock 7, the model bench runs
  its offset, cmp and noise decks side by side, model_offset's rows first of storc.toml's own, and
  the 30 samples on four threads: 38.5 minutes (2,313 s), exit 0; the samples ran beside the
  converter runs and slowed them. Commit f84a10b put the samples one after another and dropped the
  import that the decks' threads still used: CI failed after 1,401 s (model and model_offset exit 1,
  NameError). Commit aea92aa brings the import back with a test of stage_figures on stubbed decks.
- Run: commit aea92aa on all eight cores alone, 28.0 minutes (1,678 s), exit 0, storc, storc_box,
  storc_crossings and storc_stage SIGNOFF PASS; `taskset -c 0,1 bash .ci/run` on a clean clone of
  the same commit, the other cores idle, 109.9 minutes (6,596 s), exit 0, the same verdicts and
  values.csv: inside CI's 120 minutes on two cores with 10 to spare. On two cores the four box runs,
  the ocm runs and the faults come after model_offset and the flow and set the end.
- Failed: commit d023528 (documents only since aea92aa) on all eight cores alone took 30.3 minutes
  (1,817 s), exit 0, every configuration SIGNOFF PASS, values.csv as before: the aim of 30 is met
  once and missed once (pending row ci-time). Cause, from the run folders' times: signoff runs eight
  of storc.toml's jobs at a time; from 454 s on the four converter runs (to 1,402-1,488 s),
  model_offset (to 1,490 s) and the flow (to 1,289 s) hold six, the four box runs (350-460 s each
  under load) and then the four ocm runs take turns in the other two, the last ocm run starts at
  1,402 s and ends at 1,610 s, and the planted comparator fault's model runs take 203 s after it.
  Not mended: moving model_offset or the box rows to a configuration of their own would free
  storc's slots, untried on two cores. Commit 5c048f3 (documents and signoff/pending since) on
  eight cores alone: 29.2 minutes (1,754 s), exit 0, every configuration SIGNOFF PASS, the same values.csv.
- The shorter deck moved the fitted G by up to 0.6 per mille (ss_hot, set B: 1.92957 against
  1.93066 on commit 88f7c1b; ff_hot 1.93056 and 1.93118 against 1.93078 and 1.93159) and the model's
  box to 0.59726-0.59805 V (0.59737-0.59814 V on commit 88f7c1b); the comparator offset it
  tolerates is now 20.97 mV at tt, its worst corner, and 21.03 mV at ff_hot (the model's box mode
  on CI's parameters, searched to 0.05 mV, run here).
