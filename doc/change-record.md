# STORC change record

Each departure from the thesis design (A. N. Karanicolas, "Digital Self-Calibration Techniques for
High-Accuracy, High-Speed Analog-to-Digital Converters", PhD thesis, MIT, 1994) and from the plan
(architecture.md), with its reason.

## From the thesis
| thesis | STORC | reason |
|---|---|---|
| 15-bit pipeline of 1-bit stages behind a sample-and-hold (sections 3.1, 6.1.1) | one stage reused every clock: a cyclic converter, two capacitor sets alternating; set A's hold into set B in clock 0 is the sample-and-hold | 500 kS/s at 10 bits needs 12 decisions in 2 us: one stage at 8 MHz does it with one OTA's power and area |
| 2.4 um BiCMOS, bipolar amplifiers (chapter 6) | SKY130 1.8 V CMOS: NMOS-input folded cascode with SC common-mode feedback | the kit; a folded cascode holds >= 66 dB over +-0.3 V per side without a second stage once its cascode gates come from wide-swing replicas: least 69.1 dB over the four corners and five crossings (ota bench, schematic, CI; the first cut, with I*R cascode biases, fell to 60.3 dB at a crossing, review L1) |
| larger swing and reference (section 6.1) | +-0.6 V differential (1.2 Vpp), VREFP 1.2 V, VREFN 0.6 V, VCM 0.9 V | the cascodes' headroom at 1.71 V |
| C1 = C2, DAC step G*Vref/2 (sections 6.3, 4.7) | C1 = 27U on the reference + 1U to VCM, C2 = 28U, C3 = 1U; r = (G-1)*Vref (plan, P1) | the box row's comparator-offset tolerance: with ideal ratios the residue stays inside ±0.6 V up to (2 - G) Vref/G = 21.4 mV, the most radix 1.93 allows (plan, P1); the drawn stage with its wiring keeps 20.97 mV at tt, its worst corner, 21.03 mV at ff_hot and 21.16-21.47 mV at ss_cold and ss_hot (the model on CI's parameters of commit aea92aa, the offset searched to 0.05 mV) |
| capacitors sized for 15 bits (section 6.4.3) | 57U per side of 4 x 4 um MIM (about 1.9 pF), sized for kT/C at 85 C: 72 uV for A's sample | 10 bits: the stage's 150 uV row and the cascade's 180 uV budget in the SNDR row (plan, Noise); larger sets cost the OTA settling current |
| comparator offset handled by redundancy (section 4.5) | the same, plus three extra decisions in calibration conversions and averaging over 2^AVG | plan, R7 and R8 |

## From the plan
| plan | as built | reason |
|---|---|---|
| storc_capset ports TOPP TOPN and BOTP/BOTN controls | ports SUMP SUMN (the OTA's summing nodes); the top-plate switches are inside the set; ten control pairs (EN, ENB) named by function: TOPVCM FB VIN OUT1 OUT2 BVCM CMVCM B3VCM REFP REFN | one cell holds everything that the set switches; the stage joins two sets to one pair of summing nodes |
| each leaf cell hand-drawn in xschem | storc_capset and storc_clkgen are written by scripts/gen_schematics.py from tables of instances, each with its reason | rows of near-identical instances (30 switches, about 70 kit cells); the tables keep each device's reason beside it and a check refuses an inner net spelt like a port |
| CMPCK and PH2 delays from any delay element | RC delays of res_high_po_0p35 and cap_mim_m3_1 between kit inverters | a chain of kit delay cells made the converter's transient too slow for CI (design notes) |
| logic: one input vector, one output vector | storc_logic_top: din[6:0] = {d, avg[2:0], cal, rst_n, clk}; dout[28:0] = {dout[9:0], cal_busy, drdy, force_bit, force_en, ota_hold2, set B's seven roles, set A's seven roles (rst, trkin1, trkin, trkout, trkzero, hold, amp)} | the roles are decoded into switches in storc_drv, so the logic stays free of the switch network |
| logic: reset and CAL straight in | a two-flop synchroniser on RST_N (asynchronous assert) and on CAL | both come from outside the converter's clock |
| DOUT scale from the Y span of +-0.6 V | M = 2^(10+S) / sum of W(1..12): the span of +-Vref at the first decision's input; with the hold gain h = 56/57 the +-0.6 V input spans about 9 to 1015 | the logic has no measure of h; a 1.75 % gain error, no linearity error |
| calibration-only decisions 13-15 | Y of a normal conversion adds half the range of the whole tail after D12 (16 (1/1.93 + 1/1.93^2 + ...) = 17.2 units, taken as 17: 8.5 units) | Y0 is measured with 15 decisions, normal conversions make 12: without it 0 V reads 0.2 LSB off |
| VREFP, VREFN, VCM decoupled on chip | 8 + 8 + 4 MIM units of 30 x 30 um (about 14, 14 and 7 pF) in storc_adc | review R10: each amplify draws up to 0.6 pC from a reference line |
| storc_ota cascode gates from I*R drops of res_high_po (first cut) | each cascode gate from a diode replica of the cascode on a triode device gated by the same node; folded current 120 uA; 3 MIM units on each output | review L1, L2: headroom and noise at the crossings (design notes) |
| settling count 64 clocks after reset | 32 clocks (SETTLE_CLOCKS) | the bias and the output common mode settle within 1 mV by 4.3 us at the slowest corner (adc bench); the converter bench is 4 us shorter for CI (review L6) |
| one `settle` bench at every corner | settle (the two worst steps, with clocks and drivers) at the four corners; `stage` (the stage alone, six steps) at the corners of signoff/storc_stage.toml and at the crossings | the worst steps are known (design notes); CI's time (review L6) |
| storc_ota tail 32 unit currents (320 uA at tt), folded current 120 uA | tail 34 units (W 204, 340 uA at tt), folded current 110 uA | the drawn stage's extraction settles slew-bound: 0.659 -> 0.289 mV at ss_cold (settle bench, extracted), with the gain and loop margins still met at every corner and crossing (design notes) |
| storc_stage about 150 x 120 um | 281.7 x 345.4 um (97,274 um2), the bank alone 261.7 x 164.4 um | the MIM units' pitch that capm.11 sets (7.0 x 5.6 um), the two switch banks beside the array, the spacing that cut the summing nodes' and top plates' wiring, the hold switches in the channel beside the summing-node risers |
| the drawn stage in the converter's configuration, with its extraction as Magic writes it | signoff/storc.toml, storc_stage.toml and storc_crossings.toml simulate the project's own merge of Magic's extraction (scripts/merge_extraction.py): parallel fingers and MIM units as one device each, m = mult = N, their junctions summed, every capacitance kept | the converter bench on the unmerged extraction took 1,766 s of CPU at tt against 1,130 s merged, with the same codes but one that sits on a transition (design notes) |
| beta about 0.48 and CL about 2.8 pF in amplify (plan, Settling) | beta 0.312 on the drawn stage's extraction (offset deck, tt): the summing nodes carry the OTA's input pair, the top-plate switches' junctions and the wiring across the bank | the drawn stage's loads; the settling at 55 ns is kept by the OTA's tail at 34 units: 0.330 mV at ss_hot against 0.59 (settle bench, extracted, CI) |
| storc_drv of kit cells at transistor level (xschem) | spice/storc_drv.spice, hand-written: the project's own static latches (transmission gate, inverter, keeper on while shut) on storc_clkgen's shared PH1/PH1B and PH2/PH2B, and one complex gate and one inverter per switch pair, one device a transistor function (348 MOS for 668) | every finger of a kit cell was its own device in the converter's transient (a third of its CPU), and a kit latch in it flipped at the converter bench's options (row dac_errors; design notes) |
| calibration conversions of 16 clocks | a calibration conversion measuring W(k), k >= 3, runs clock 0 and then clocks k-1 .. 15 (storc_seq) | clocks 1 .. k-2 only amplify a residue that nothing uses; calibration is 42 * 2^AVG clocks shorter (5.25 us at AVG = 0), and so is the converter bench |
| every logic output reaches the analog blocks through a kit cell (inverter or buffer) | through a role latch of storc_drv's own gates (its transmission gate into an inverter), still never straight from a bridge; the bench's 500 ohm stands for the logic's output driver | the kit cells left storc_drv (row above) |
| CAL starts a recalibration | CAL is a level, read through two flops at the end of clock 13 of each conversion; it must stay high until CAL_BUSY rises (up to 19 clocks) | the next conversion is chosen in clock 14 (storc_seq), so a request is taken at one place in the schedule |
| the logic's power not budgeted (plan: 2.1 mW of analog blocks) | storc_logic on sky130_fd_sc_hd, its power from a gate-level simulation of the routed netlist (flow bench) | the power row judges the analog part on transistors, with the logic in d_cosim; the logic's figure is reported beside it in the datasheet |
| sets A and B and sides P and N interleaved in the array (plan, Layout) | columns AN BN BP AP AP BP BN AN \| AP BN BP AN AN BP BN AP: each group has one column beside the other set's side P and one beside its side N, its centroid on the centre line | a column's top plates couple to its left neighbour's bottom tracks, about 1.4 fF a track, and the other set's bottoms move with its decision while a set amplifies: coupled from both sides they cancel in the differential output, where from the opposite side alone they raised G by 0.2 % and added 0.7-0.8 mV by that decision (review D1, design notes) |
| the model's parameters from block simulations of the stage (plan, Verification map) | the stage's gains, residue constants and the other set's decision term fitted to two conversions of storc_adc on transistors driven as the logic drives it (offset bench, every decision forced); the OTA's table, noise and comparator from block simulations | the stage alone under ideal controls read G about 0.1 % low at ff_hot and could not show the other set's decision, so the model held a box that the converter left (design notes) |
| VCMB from a replica of the CMFB sinks (plan, storc_cmfb) | three 6/1 fingers at 8.3 uA (25 uA at tt), the density of the drawn OTA's sinks | the sinks run at 8.3 uA a finger since the tail went to 34 units; the output common mode stays within 6.3 mV of VCM at the corners and crossings (ocm bench, review D4) |
