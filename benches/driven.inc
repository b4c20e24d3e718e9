.param tclk=125n tc0=125n
* supply, references and common mode as in the converter bench, from the operating point
vdds vdds 0 {vdd}
rdd vdds vdd 0.2
vrps vrps 0 1.2
rrp vrps vrefp 50
vrns vrns 0 0.6
rrn vrns vrefn 50
vcms vcms 0 0.9
rcm vcms vcm 50
* input, 100 ohm a side, its levels set in .control
vips vips 0 pwl(0 0.9 1u 0.9)
rip vips vinp 100
vins vins 0 pwl(0 0.9 1u 0.9)
rin vins vinn 100
* CLK through 100 ohm, its first rise at tc0
vclk clks 0 pulse(0 {vdd} {tc0} 0.3n 0.3n 62.2n {tclk})
rclk clks clk 100
* ROLES: the logic's outputs through 500 ohm, their levels set by roles.inc
vr_a_rst w_a_rst 0 pwl(0 0 1u 0)
vr_a_trkin1 w_a_trkin1 0 pwl(0 0 1u 0)
vr_a_trkin w_a_trkin 0 pwl(0 0 1u 0)
vr_a_trkout w_a_trkout 0 pwl(0 0 1u 0)
vr_a_trkzero w_a_trkzero 0 pwl(0 0 1u 0)
vr_a_hold w_a_hold 0 pwl(0 0 1u 0)
vr_a_amp w_a_amp 0 pwl(0 0 1u 0)
vr_b_rst w_b_rst 0 pwl(0 0 1u 0)
vr_b_trkin1 w_b_trkin1 0 pwl(0 0 1u 0)
vr_b_trkin w_b_trkin 0 pwl(0 0 1u 0)
vr_b_trkout w_b_trkout 0 pwl(0 0 1u 0)
vr_b_trkzero w_b_trkzero 0 pwl(0 0 1u 0)
vr_b_hold w_b_hold 0 pwl(0 0 1u 0)
vr_b_amp w_b_amp 0 pwl(0 0 1u 0)
vr_ota_hold2 w_ota_hold2 0 pwl(0 0 1u 0)
vr_force_en w_force_en 0 pwl(0 0 1u 0)
vr_force_bit w_force_bit 0 pwl(0 0 1u 0)
r1 w_a_rst a_rst 500
r2 w_a_trkin1 a_trkin1 500
r3 w_a_trkin a_trkin 500
r4 w_a_trkout a_trkout 500
r5 w_a_trkzero a_trkzero 500
r6 w_a_hold a_hold 500
r7 w_a_amp a_amp 500
r8 w_b_rst b_rst 500
r9 w_b_trkin1 b_trkin1 500
r10 w_b_trkin b_trkin 500
r11 w_b_trkout b_trkout 500
r12 w_b_trkzero b_trkzero 500
r13 w_b_hold b_hold 500
r14 w_b_amp b_amp 500
r15 w_ota_hold2 ota_hold2 500
r16 w_force_en force_en 500
r17 w_force_bit force_bit 500
* CONVERTER
.include "$ROOT/spice/storc_stage.spice"
.include "$ROOT/spice/storc_adc.spice"
xadc vinp vinn vrefp vrefn vcm clk d
+ a_rst a_trkin1 a_trkin a_trkout a_trkzero a_hold a_amp
+ b_rst b_trkin1 b_trkin b_trkout b_trkzero b_hold b_amp
+ ota_hold2 force_en force_bit vdd 0 storc_adc
* CMFB operating point: its node has no DC path
ecmdc cmdc 0 vol='v(xadc.vcmb) + (v(xadc.outp) + v(xadc.outn))/2 - v(vcm)'
rcmdc cmdc xadc.xstage.cmfb 1G
* reltol 1e-4 without bypass, as the ocm bench
.options method=trap klu bypass=0 xtrtol=7 reltol=1e-4
.csparam tclk={tclk}
.csparam tc0={tc0}
