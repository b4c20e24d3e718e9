* clk: edge order at the switches (printed, not locked)
.param tclk=125n
vdd vdd 0 {vdd}
* CLK through the pad and wire
vclk clks 0 pulse(0 {vdd} 62.5n 0.3n 0.3n 62.2n {tclk})
rclk clks clk 100
vvcm vcm 0 0.9
vrp vrefp 0 1.2
vrn vrefn 0 0.6
* static roles, 1 kohm logic outputs
vhi hi 0 {vdd}
rone one hi 1k
rzero zero 0 1k
xclk clk ph1 ph1b ph2 ph2b ph2e cmpck vdd 0 storc_clkgen
* roles held: A tracks and resets, B amplifies and resets
xdrv ph1 ph1b ph2 ph2b ph2e one zero zero zero
+ one zero zero one zero zero zero
+ one zero zero zero zero zero one
+ a_topvcm a_topvcmb a_fb a_fbb a_vin a_vinb a_out1 a_out1b a_out2 a_out2b a_bvcm a_bvcmb a_cmvcm a_cmvcmb a_b3vcm a_b3vcmb a_refp a_refpb a_refn a_refnb
+ b_topvcm b_topvcmb b_fb b_fbb b_vin b_vinb b_out1 b_out1b b_out2 b_out2b b_bvcm b_bvcmb b_cmvcm b_cmvcmb b_b3vcm b_b3vcmb b_refp b_refpb b_refn b_refnb
+ hold holdb vdd 0 storc_drv
xca sump sumn vcm vcm outp outn vrefp vrefn vcm
+ a_topvcm a_topvcmb a_fb a_fbb a_vin a_vinb a_out1 a_out1b a_out2 a_out2b a_bvcm a_bvcmb a_cmvcm a_cmvcmb a_b3vcm a_b3vcmb a_refp a_refpb a_refn a_refnb
+ vdd 0 storc_capset
xcb sump sumn vcm vcm outp outn vrefp vrefn vcm
+ b_topvcm b_topvcmb b_fb b_fbb b_vin b_vinb b_out1 b_out1b b_out2 b_out2b b_bvcm b_bvcmb b_cmvcm b_cmvcmb b_b3vcm b_b3vcmb b_refp b_refpb b_refn b_refnb
+ vdd 0 storc_capset
rsp sump vcm 1k
rsn sumn vcm 1k
rop outp vcm 1k
ron outn vcm 1k
.tran 0.2n 460n
.control
run
let h = vdd/2
* switch gates, fourth period
meas tran t_ck     when v(clk)=h      rise=1 td=430n
meas tran t_sample when v(a_topvcm)=h fall=1 td=430n
meas tran t_cmp    when v(cmpck)=h    rise=1 td=430n
meas tran t_ph2end when v(b_fb)=h     fall=1 td=430n
meas tran t_trkend when v(a_out1)=h   fall=1 td=430n
meas tran t_ph1    when v(a_bvcm)=h   rise=1 td=430n
meas tran t_ph1end when v(a_bvcm)=h   fall=1 td=370n
meas tran t_ph2    when v(a_out1)=h   rise=1 td=370n
let track_ns = (t_sample - t_ph2)*1e9
let kick_ns  = (t_cmp - t_sample)*1e9
let decide_ns = (t_ph2end - t_cmp)*1e9
let gap_ns   = (t_ph1 - max(t_ph2end, t_trkend))*1e9
let nov_ns   = (t_ph2 - t_ph1end)*1e9
let delay_ns = (t_ph1 - t_ck)*1e9
echo "track_ns = $&track_ns"
echo "kick_ns = $&kick_ns"
echo "decide_ns = $&decide_ns"
echo "gap_ns = $&gap_ns"
echo "nov_ns = $&nov_ns"
echo "ph1_delay_ns = $&delay_ns"
.endc
.end
