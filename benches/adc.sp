* adc: the whole converter on transistors, its logic in d_cosim
.include "$ROOT/benches/converter.inc"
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
