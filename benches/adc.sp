* adc: the whole converter on transistors, its logic in d_cosim
.param tclk=125n
* supply ramp through pad, bond wire and package
vdds vdds 0 pwl(0 0 1u {vdd})
rdd vdds vdd 0.2
* off-chip references, 50 ohm out
vrps vrps 0 pwl(0 0 1u 1.2)
vrns vrns 0 pwl(0 0 1u 0.6)
vcms vcms 0 pwl(0 0 1u 0.9)
rrp vrps vrefp 50
rrn vrns vrefn 50
rcm vcms vcm 50
* DC inputs, 100 ohm a side; +-2 mV and 290/300 mV straddle the first two decisions
.param t0=33.875u
.func vd(t) {(t<t0+2u) ? -0.550 : (t<t0+4u) ? -0.002 : (t<t0+6u) ? 0.002 : (t<t0+8u) ? 0.290 :
+ (t<t0+10u) ? 0.300 : (t<t0+12u) ? 0.550 : (t<t0+14u) ? 0.650 : 0.100}
bvip vips 0 v = {min(time/1u, 1)*0.9 + vd(time)/2}
bvin vins 0 v = {min(time/1u, 1)*0.9 - vd(time)/2}
rip vips vinp 100
rin vins vinn 100
* CLK through 100 ohm
vclk clks 0 pulse(0 {vdd} 1.25u 0.3n 0.3n 62.2n {tclk})
rclk clks clk 100
* BREAKPOINTS: a step lands on each pulse corner and the next is cut to a tenth of the gap;
* corners 0.1-0.9 ns ahead of CMPCK's rise, PH2's fall and PH1's rise at each corner of
* storc.toml. Without them one 1.2 ns step spans PH2's fall, where a shutting latch can flip,
* and CMPCK comes up to 0.3 ns early (design notes)
vbpd bpd 0 pulse(0 1 {1.25u+1.2n} 0.4n 0.4n 0.5n {tclk})
rbpd bpd 0 1k
vbpa bpa 0 pulse(0 1 {1.25u+4.25n} 0.4n 0.45n 1.2n {tclk})
rbpa bpa 0 1k
vbpb bpb 0 pulse(0 1 {1.25u+7.85n} 0.4n 0.65n 0.4n {tclk})
rbpb bpb 0 1k
vbpc bpc 0 pulse(0 1 {1.25u+9.55n} 1.15n 0.4n 1.4n {tclk})
rbpc bpc 0 1k
* AVG = 0: devices make no noise in transient
vrst rst_n 0 pwl(0 0 1.78u 0 1.7803u {vdd})
vcal cal 0 0
vavg avg 0 0

.include "$ROOT/spice/storc_stage.spice"
.include "$ROOT/spice/storc_adc.spice"
xadc vinp vinn vrefp vrefn vcm clk d
+ a_rst a_trkin1 a_trkin a_trkout a_trkzero a_hold a_amp
+ b_rst b_trkin1 b_trkin b_trkout b_trkzero b_hold b_amp
+ ota_hold2 force_en force_bit vdd 0 storc_adc

* LOGIC (make logic): bridges 0.1 ns, not the 1 ns default
* d_cosim vectors are most significant bit first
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
* logic outputs into the role latches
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

* trap, KLU and bypass: 2.5 times faster than gear (design notes)
* xtrtol=7 undoes the trtol=1 that ngspice sets beside XSPICE devices
.options method=trap klu bypass=1 xtrtol=7
.tran 10n 51.15u uic
.control
save vdd vdds vinp vinn vrefp vrefn vrps vrns xadc.outp xadc.outn xadc.ph2e drdy cal_busy
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 i(vdds)
+ clk d force_en force_bit a_amp b_amp xadc.a_refp xadc.a_refn xadc.b_refp xadc.b_refn
run
meas tran vsup find v(vdds) at=40u
let h = vsup/2
* POWER, DRDY to DRDY over five conversions
meas tran t_p0 when v(drdy)=$&h rise=1
meas tran t_p1 when v(drdy)=$&h rise=6
meas tran q_dd integ i(vdds) from=$&t_p0 to=$&t_p1
let power_mw = -q_dd*vsup/(t_p1 - t_p0)*1e3
echo "power_mw = $&power_mw"
* CONVERSIONS: input 2.125 us before DRDY, DOUT just after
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
* OUTPUT CM AND REFERENCE ERROR at a PH2E fall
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
* REFERENCE SWITCHES for dac_errors
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata adc_dac.txt clk d force_en force_bit a_amp b_amp xadc.a_refp xadc.a_refn xadc.b_refp xadc.b_refn
.endc
.end
