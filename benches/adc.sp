* adc: the whole converter on transistors, with its logic (storc_logic, SystemVerilog through
* Verilator) in d_cosim. From a supply ramp at 0 V with uncharged capacitors (uic): reset, the
* settling count, self-calibration with AVG = 0, then one conversion of each DC input below.
* The post script (scripts/adc_codes.py) reads the CONV rows printed here and prints err_lsb
* (largest |code - endpoint line| of the in-range inputs) and the codes, and from adc_dac.txt
* written here dac_errors (amplifies whose reference switch disagrees with the decision or the
* forced bit; review L3). This deck prints power_mw, the output common mode and the reference
* error at PH2E; the logic prints the calibrated weights (cal_w1 .. cal_w12, in 1/16 of the last
* decision) when calibration ends.
*
* Timing (storc_logic, rtl/storc_seq.sv): RST_N rises at 1.78 us; clock 0 of the first conversion
* is the third rising CLK edge after it (2.125 us); 32 settling clocks; from 6.125 us the 16
* calibration conversions, 214 clocks (26.75 us: those measuring k >= 3 skip clocks 1 .. k-2),
* then the division; CAL_BUSY falls at 36.125 us. The conversion that starts at 34.875 + 2i us
* holds the input sampled at its start (PH2E of the clock before) and its DOUT is latched with
* DRDY at 37.0 + 2i us. Input i is applied from 33.875 + 2i us (clock 8 of the conversion before,
* when no set tracks the input) for 2 us. The eighth DRDY rises at 51.0 us; the run ends 0.15 us
* later.
.param tclk=125n
* supply: 0 to vdd in 1 us, through 0.2 ohm (the pad, bond wire and package)
vdds vdds 0 pwl(0 0 1u {vdd})
rdd vdds vdd 0.2
* references and common mode: an off-chip reference that powers up with the supply, 50 ohm out
vrps vrps 0 pwl(0 0 1u 1.2)
vrns vrns 0 pwl(0 0 1u 0.6)
vcms vcms 0 pwl(0 0 1u 0.9)
rrp vrps vrefp 50
rrn vrns vrefn 50
rcm vcms vcm 50
* input: differential DC levels about 0.9 V, from a 100 ohm driver per side.
* in mV: -550, -2 and +2 (either side of the first decision), +290 and +300 (either side of the
* second decision's transition at r/(G h) = 295 mV), +550, +650 (over range), then +100
.param t0=33.875u
.func vd(t) {(t<t0+2u) ? -0.550 : (t<t0+4u) ? -0.002 : (t<t0+6u) ? 0.002 : (t<t0+8u) ? 0.290 :
+ (t<t0+10u) ? 0.300 : (t<t0+12u) ? 0.550 : (t<t0+14u) ? 0.650 : 0.100}
bvip vips 0 v = {min(time/1u, 1)*0.9 + vd(time)/2}
bvin vins 0 v = {min(time/1u, 1)*0.9 - vd(time)/2}
rip vips vinp 100
rin vins vinn 100
* CLK: 8 MHz, 50 %, 0.3 ns edges, from 1.25 us, through 100 ohm
vclk clks 0 pulse(0 {vdd} 1.25u 0.3n 0.3n 62.2n {tclk})
rclk clks clk 100
* RST_N from the bench, CAL low, AVG = 0 (transistor runs: devices are silent in transient)
vrst rst_n 0 pwl(0 0 1.78u 0 1.7803u {vdd})
vcal cal 0 0
vavg avg 0 0

.include "$ROOT/spice/storc_stage.spice"
.include "$ROOT/spice/storc_adc.spice"
xadc vinp vinn vrefp vrefn vcm clk d
+ a_rst a_trkin1 a_trkin a_trkout a_trkzero a_hold a_amp
+ b_rst b_trkin1 b_trkin b_trkout b_trkzero b_hold b_amp
+ ota_hold2 force_en force_bit vdd 0 storc_adc

* The logic: d_cosim with Verilator (make logic). Bridges 0.1 ns, never the 1 ns defaults.
* d_cosim takes and gives vectors most significant bit first.
abin [clk rst_n cal avg avg avg d] [i0 i1 i2 i3 i4 i5 i6] bin
.model bin adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.1n fall_delay=0.1n)
alogic [i6 i5 i4 i3 i2 i1 i0] [q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] storc_logic
.model storc_logic d_cosim(simulation="$ROOT/build/logic/storc_logic.so" delay=0.1n)
about [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16]
+ [l_a_rst l_a_trkin1 l_a_trkin l_a_trkout l_a_trkzero l_a_hold l_a_amp
+ l_b_rst l_b_trkin1 l_b_trkin l_b_trkout l_b_trkzero l_b_hold l_b_amp l_ota_hold2 l_force_en l_force_bit] bout
aobs [q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28]
+ [drdy cal_busy dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9] bout
.model bout dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
* the logic's output drivers: 500 ohm into the role latches of storc_drv
r1 l_a_rst a_rst 500
r2 l_a_trkin1 a_trkin1 500
r3 l_a_trkin a_trkin 500
r4 l_a_trkout a_trkout 500
r5 l_a_trkzero a_trkzero 500
r6 l_a_hold a_hold 500
r7 l_a_amp a_amp 500
r8 l_b_rst b_rst 500
r9 l_b_trkin1 b_trkin1 500
r10 l_b_trkin b_trkin 500
r11 l_b_trkout b_trkout 500
r12 l_b_trkzero b_trkzero 500
r13 l_b_hold b_hold 500
r14 l_b_amp b_amp 500
r15 l_ota_hold2 ota_hold2 500
r16 l_force_en force_en 500
r17 l_force_bit force_bit 500

* trapezoidal integration, KLU and device bypass: the transient runs about 2.5 times faster than with
* gear and the sparse solver (design notes); the step is capped at 10 ns between edges. ngspice cuts
* trtol from 7 to 1 wherever an XSPICE 'A' device is present (here only the logic's d_cosim and its
* bridges); xtrtol=7 keeps the plain analog default, as in every other bench: 2.4 times fewer
* timepoints (design notes)
.options method=trap klu bypass=1 xtrtol=7
.tran 10n 51.15u uic
.control
save vdd vdds vinp vinn vrefp vrefn vrps vrns xadc.outp xadc.outn xadc.ph2e drdy cal_busy
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 i(vdds)
+ clk d force_en force_bit a_amp b_amp xadc.a_refp xadc.a_refn xadc.b_refp xadc.b_refn
run
meas tran vsup find v(vdds) at=40u
let h = vsup/2
* power: VDD over whole normal conversions, DRDY to DRDY (five conversions, 10 us)
meas tran t_p0 when v(drdy)=$&h rise=1
meas tran t_p1 when v(drdy)=$&h rise=6
meas tran q_dd integ i(vdds) from=$&t_p0 to=$&t_p1
let power_mw = -q_dd*vsup/(t_p1 - t_p0)*1e3
echo "power_mw = $&power_mw"
* one CONV row a conversion: the input sampled for it (differential, at the start of the
* conversion, 2.125 us before its DRDY) and DOUT just after DRDY rises
let vin_w = v(vinp) - v(vinn)
let k = 1
while k <= 8
  meas tran t_dr when v(drdy)=$&h rise=$&k
  let t_rd = t_dr + 30n
  let t_in = t_dr - 2.125u
  meas tran v_in find vin_w at=$&t_in
  meas tran b0 find v(dout0) at=$&t_rd
  meas tran b1 find v(dout1) at=$&t_rd
  meas tran b2 find v(dout2) at=$&t_rd
  meas tran b3 find v(dout3) at=$&t_rd
  meas tran b4 find v(dout4) at=$&t_rd
  meas tran b5 find v(dout5) at=$&t_rd
  meas tran b6 find v(dout6) at=$&t_rd
  meas tran b7 find v(dout7) at=$&t_rd
  meas tran b8 find v(dout8) at=$&t_rd
  meas tran b9 find v(dout9) at=$&t_rd
  echo "CONV $&k $&t_dr $&v_in $&b9 $&b8 $&b7 $&b6 $&b5 $&b4 $&b3 $&b2 $&b1 $&b0"
  let k = k + 1
end
* output common mode and reference error at PH2E (the sampling edge), in a normal conversion:
* the first PH2E fall after 40.85 us, in clock 15 of input 2's conversion, where A samples input 3
let vocm_w = (v(xadc.outp) + v(xadc.outn))/2
let vref_w = v(vrefp) - v(vrefn) - (v(vrps) - v(vrns))
meas tran t_e when v(xadc.ph2e)=$&h fall=1 td=40.85u
meas tran vocm find vocm_w at=$&t_e
meas tran vref_e find vref_w at=$&t_e
let vocm_err_mv = (vocm - 0.9)*1e3
let vref_err_mv = vref_e*1e3
echo "vocm_v = $&vocm"
echo "vocm_err_mv = $&vocm_err_mv"
echo "vref_err_mv = $&vref_err_mv"
* each amplify's reference switch against the decision or the forced bit (review L3): the roles,
* the decision and the reference drives, for scripts/adc_codes.py (dac_errors)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata adc_dac.txt clk d force_en force_bit a_amp b_amp xadc.a_refp xadc.a_refn xadc.b_refp xadc.b_refn
.endc
.end
