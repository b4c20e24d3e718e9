* drv: stray switch pulses and overlaps of the switch drives (printed, not locked)
.param tclk=125n
vdd vdd 0 {vdd}
* CLK through the pad and wire
vclk clks 0 pulse(0 {vdd} 62.5n 0.3n 0.3n 62.2n {tclk})
rclk clks clk 100
* references and common mode, decoupled as in storc_adc
vvcm vcms 0 0.9
vrp vrps 0 1.2
vrn vrns 0 0.6
rcm vcms vcm 50
rrp vrps vrefp 50
rrn vrns vrefn 50
cdcm vcm 0 7p
cdrp vrefp 0 14p
cdrn vrefn 0 14p
* input, 100 ohm a side
vip vips 0 1.0
vin vins 0 0.8
rip vips vinp 100
rin vins vinn 100
* ROLES as the logic drives them, 0.2-0.5 ns after the edges
va_rst s_a_rst 0 pwl(0 {vdd} 125.35n {vdd} 125.55n 0 250.35n 0 250.55n {vdd} 500.35n {vdd} 500.55n 0 1000.35n 0 1000.55n {vdd} 1125.35n {vdd} 1125.55n 0 1250.35n 0 1250.55n {vdd} 1375.35n {vdd} 1375.55n 0 1500.35n 0 1500.55n {vdd} 1625.35n {vdd} 1625.55n 0 1750.35n 0 1750.55n {vdd} 1875.35n {vdd} 1875.55n 0 2000.35n 0 2000.55n {vdd} 2125.35n {vdd} 2125.55n 0 2250.35n 0 2250.55n {vdd})
va_trkin1 s_a_trkin1 0 pwl(0 0 500.45n 0 500.65n {vdd} 875.45n {vdd} 875.65n 0)
va_trkin s_a_trkin 0 pwl(0 0 438.05n 0 438.25n {vdd} 938.05n {vdd} 938.25n 0)
va_trkout s_a_trkout 0 pwl(0 {vdd} 188.15n {vdd} 188.35n 0 313.15n 0 313.35n {vdd} 438.15n {vdd} 438.35n 0 1313.15n 0 1313.35n {vdd} 1438.15n {vdd} 1438.35n 0 1813.15n 0 1813.35n {vdd} 1938.15n {vdd} 1938.35n 0 2063.15n 0 2063.35n {vdd} 2188.15n {vdd} 2188.35n 0 2313.15n 0 2313.35n {vdd})
va_trkzero s_a_trkzero 0 pwl(0 0 1062.85n 0 1063.05n {vdd} 1187.85n {vdd} 1188.05n 0)
va_hold s_a_hold 0 pwl(0 0 937.95n 0 938.15n {vdd} 1062.95n {vdd} 1063.15n 0 1687.95n 0 1688.15n {vdd} 1812.95n {vdd} 1813.15n 0)
va_amp s_a_amp 0 pwl(0 0 188.05n 0 188.25n {vdd} 313.05n {vdd} 313.25n 0 1188.05n 0 1188.25n {vdd} 1313.05n {vdd} 1313.25n 0 1438.05n 0 1438.25n {vdd} 1563.05n {vdd} 1563.25n 0 1938.05n 0 1938.25n {vdd} 2063.05n {vdd} 2063.25n 0 2188.05n 0 2188.25n {vdd} 2313.05n {vdd} 2313.25n 0)
vb_rst s_b_rst 0 pwl(0 0 125.65n 0 125.85n {vdd} 250.65n {vdd} 250.85n 0 375.65n 0 375.85n {vdd} 1000.65n {vdd} 1000.85n 0 1125.65n 0 1125.85n {vdd} 1250.65n {vdd} 1250.85n 0 1375.65n 0 1375.85n {vdd} 1750.65n {vdd} 1750.85n 0 1875.65n 0 1875.85n {vdd} 2000.65n {vdd} 2000.85n 0 2125.65n 0 2125.85n {vdd} 2250.65n {vdd} 2250.85n 0)
vb_trkin1 s_b_trkin1 0 pwl(0 0)
vb_trkin s_b_trkin 0 pwl(0 0)
vb_trkout s_b_trkout 0 pwl(0 0 188.05n 0 188.25n {vdd} 313.05n {vdd} 313.25n 0 938.05n 0 938.25n {vdd} 1063.05n {vdd} 1063.25n 0 1188.05n 0 1188.25n {vdd} 1313.05n {vdd} 1313.25n 0 1438.05n 0 1438.25n {vdd} 1563.05n {vdd} 1563.25n 0 1688.05n 0 1688.25n {vdd} 1813.05n {vdd} 1813.25n 0 2188.05n 0 2188.25n {vdd} 2313.05n {vdd} 2313.25n 0)
vb_trkzero s_b_trkzero 0 pwl(0 0 1938.15n 0 1938.35n {vdd} 2063.15n {vdd} 2063.35n 0)
vb_hold s_b_hold 0 pwl(0 0)
vb_amp s_b_amp 0 pwl(0 {vdd} 187.95n {vdd} 188.15n 0 312.95n 0 313.15n {vdd} 437.95n {vdd} 438.15n 0 1062.95n 0 1063.15n {vdd} 1187.95n {vdd} 1188.15n 0 1312.95n 0 1313.15n {vdd} 1437.95n {vdd} 1438.15n 0 1812.95n 0 1813.15n {vdd} 1937.95n {vdd} 1938.15n 0 2062.95n 0 2063.15n {vdd} 2187.95n {vdd} 2188.15n 0 2312.95n 0 2313.15n {vdd})
vota_hold2 s_ota_hold2 0 pwl(0 0 438.05n 0 438.25n {vdd} 938.05n {vdd} 938.25n 0 1563.05n 0 1563.25n {vdd} 1688.05n {vdd} 1688.25n 0)
vforce_en s_force_en 0 pwl(0 0 1125.65n 0 1125.85n {vdd} 1250.65n {vdd} 1250.85n 0 2000.65n 0 2000.85n {vdd} 2125.65n {vdd} 2125.85n 0)
vforce_bit s_force_bit 0 pwl(0 0 1125.35n 0 1125.55n {vdd} 1250.35n {vdd} 1250.55n 0)
* logic outputs into the role latches
ra_rst s_a_rst a_rst 500
ra_trkin1 s_a_trkin1 a_trkin1 500
ra_trkin s_a_trkin a_trkin 500
ra_trkout s_a_trkout a_trkout 500
ra_trkzero s_a_trkzero a_trkzero 500
ra_hold s_a_hold a_hold 500
ra_amp s_a_amp a_amp 500
rb_rst s_b_rst b_rst 500
rb_trkin1 s_b_trkin1 b_trkin1 500
rb_trkin s_b_trkin b_trkin 500
rb_trkout s_b_trkout b_trkout 500
rb_trkzero s_b_trkzero b_trkzero 500
rb_hold s_b_hold b_hold 500
rb_amp s_b_amp b_amp 500
rota_hold2 s_ota_hold2 ota_hold2 500
rforce_en s_force_en force_en 500
rforce_bit s_force_bit force_bit 500

xclk clk ph1 ph1b ph2 ph2b ph2e cmpck vdd 0 storc_clkgen
xdrv ph1 ph1b ph2 ph2b ph2e d ota_hold2 force_en force_bit
+ a_rst a_trkin1 a_trkin a_trkout a_trkzero a_hold a_amp
+ b_rst b_trkin1 b_trkin b_trkout b_trkzero b_hold b_amp
+ a_topvcm a_topvcmb a_fb a_fbb a_vin a_vinb a_out1 a_out1b a_out2 a_out2b a_bvcm a_bvcmb a_cmvcm a_cmvcmb a_b3vcm a_b3vcmb a_refp a_refpb a_refn a_refnb
+ b_topvcm b_topvcmb b_fb b_fbb b_vin b_vinb b_out1 b_out1b b_out2 b_out2b b_bvcm b_bvcmb b_cmvcm b_cmvcmb b_b3vcm b_b3vcmb b_refp b_refpb b_refn b_refnb
+ hold holdb vdd 0 storc_drv
* LOADS as in storc_stage
xca sump sumn vinp vinn outp outn vrefp vrefn vcm
+ a_topvcm a_topvcmb a_fb a_fbb a_vin a_vinb a_out1 a_out1b a_out2 a_out2b a_bvcm a_bvcmb a_cmvcm a_cmvcmb a_b3vcm a_b3vcmb a_refp a_refpb a_refn a_refnb
+ vdd 0 storc_capset
xcb sump sumn vinp vinn outp outn vrefp vrefn vcm
+ b_topvcm b_topvcmb b_fb b_fbb b_vin b_vinb b_out1 b_out1b b_out2 b_out2b b_bvcm b_bvcmb b_cmvcm b_cmvcmb b_b3vcm b_b3vcmb b_refp b_refpb b_refn b_refnb
+ vdd 0 storc_capset
xhp sump vcm hold holdb vdd 0 storc_tg
xhn sumn vcm hold holdb vdd 0 storc_tg
xho outp outn hold holdb vdd 0 storc_tg
xcmfb outp outn cmfb vcm vcmb ph1 ph1b ph2 ph2b vdd 0 storc_cmfb
vvcmb vcmb 0 0.9
rcmfb cmfb vcm 1meg
* OTA nodes held near VCM
rsp sump vcm 1k
rsn sumn vcm 1k
rop outp vcm 1k
ron outn vcm 1k
* comparator input, 1 kohm into 2 pF as the stage drives it
vcmpd dcmp 0 pwl(0 -10m 217.5n -10m 218.5n 10m 342.5n 10m 343.5n -10m 467.5n -10m 468.5n 10m 592.5n 10m 593.5n -10m 717.5n -10m 718.5n 10m 967.5n 10m 968.5n -10m 1217.5n -10m 1218.5n 10m 1467.5n 10m 1468.5n -10m 1592.5n -10m 1593.5n 10m 1717.5n 10m 1718.5n -10m 1967.5n -10m 1968.5n 10m 2217.5n 10m 2218.5n -10m)
bcp cps 0 v = 0.9 + v(dcmp)/2
bcn cns 0 v = 0.9 - v(dcmp)/2
rcp cps cmpp 1k
rcn cns cmpn 1k
ccp cmpp 0 2p
ccn cmpn 0 2p
xcmp cmpp cmpn cmpck d db vdd 0 storc_cmp
* D to a bridge input, DB to a route
cd d 0 5f
cdb db 0 10f
* reltol 1e-4: at 1e-3 closed latches flipped (design notes)
.options reltol=1e-4
.tran 0.1n 2410n 0 1n
.control
save vdd clk ph1 ph2 ph2e cmpck d xdrv.dsel xdrv.a_dgate xdrv.b_dgate hold a_topvcm a_fb a_vin a_out1 a_out2 a_bvcm a_cmvcm a_b3vcm a_refp a_refn
+ b_topvcm b_fb b_vin b_out1 b_out2 b_bvcm b_cmvcm b_b3vcm b_refp b_refn
run
* EN waveforms for drv_pulses.py
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata drv_en.txt hold a_topvcm a_fb a_vin a_out1 a_out2 a_bvcm a_cmvcm a_b3vcm a_refp a_refn
+ b_topvcm b_fb b_vin b_out1 b_out2 b_bvcm b_cmvcm b_b3vcm b_refp b_refn
* DAC latch gates and inputs, for dac_hold_ns
wrdata drv_dac.txt xdrv.a_dgate xdrv.b_dgate xdrv.dsel
* expected reference mid-PH2 of clock j: 1 = REFP, 0 = REFN
compose ja values 1 9 11 15 17
compose ea values 0 1 1 0 1
compose jb values 2 8 10 14 16 18
compose eb values 1 0 1 0 0 0
let h = mean(vdd)/2
let dac_errors = 0
let i = 0
while i < 5
  let jj = ja[i]
  let tm = (62.5 + 125*jj + 95)*1e-9
  let refp_v = -1
  let refn_v = -1
  meas tran refp_v find v(a_refp) at=$&tm
  meas tran refn_v find v(a_refn) at=$&tm
  let hp = refp_v gt h
  let hn = refn_v gt h
  if (refp_v lt -0.5) or (refn_v lt -0.5) or (hp eq hn) or (hp ne ea[i])
    let dac_errors = dac_errors + 1
    echo "DAC error: set A in clock j $&jj: REFP $&refp_v V, REFN $&refn_v V"
  end
  let i = i + 1
end
let i = 0
while i < 6
  let jj = jb[i]
  let tm = (62.5 + 125*jj + 95)*1e-9
  let refp_v = -1
  let refn_v = -1
  meas tran refp_v find v(b_refp) at=$&tm
  meas tran refn_v find v(b_refn) at=$&tm
  let hp = refp_v gt h
  let hn = refn_v gt h
  if (refp_v lt -0.5) or (refn_v lt -0.5) or (hp eq hn) or (hp ne eb[i])
    let dac_errors = dac_errors + 1
    echo "DAC error: set B in clock j $&jj: REFP $&refp_v V, REFN $&refn_v V"
  end
  let i = i + 1
end
echo "dac_errors = $&dac_errors"
.endc
.end
