* settle: residue settling of storc_stage 55 ns into PH2, loaded by set B and storc_cmp
.param tclk=125n tlong=150n vind=0 dbit=1
.param tedge=0.3n tlog=2n tr=0.5n
* reltol 1e-4: amp_z1 within 1 uV of a 1e-5 run
.options reltol=1e-4 method=gear
vdd vdd 0 {vdd}
* references and common mode, decoupled on chip
vrps vrps 0 1.2
rrp vrps vrefp 50
vrns vrns 0 0.6
rrn vrns vrefn 50
vcms vcms 0 0.9
rcm vcms vcm 50
xdrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
xdrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4
* input, 100 ohm a side
vips vips 0 {0.9 + vind/2}
rip vips vinp 100
vins vins 0 {0.9 - vind/2}
rin vins vinn 100
* CLK from PH1; clock 1's PH2 stretched to tlong, then one edge fires the comparator
vclk clks 0 pwl(0 {vdd} {0.5*tclk} {vdd} {0.5*tclk+tedge} 0 {tclk} 0 {tclk+tedge} {vdd}
+ {1.5*tclk} {vdd} {1.5*tclk+tedge} 0 {1.5*tclk+tlong} 0 {1.5*tclk+tlong+tedge} {vdd})
rclk clks clk 100
* logic levels through 1 kohm; hi and lo constant roles
vhi hi 0 {vdd}
vlo lo 0 0
* ph1 role: A tracks VIN in clock 0's PH1
va_trkin1 a_trkin1_s 0 pwl(0 {vdd} {0.5*tclk+tlog} {vdd} {0.5*tclk+tlog+tr} 0)
* ph2 roles: va_amp and va_hold set per step by alter, which repeats their times
va_trkin a_trkin_s 0 pwl(0 {vdd} {tclk+tlog} {vdd} {tclk+tlog+tr} 0)
va_amp a_amp_s 0 pwl(0 0 {tclk+tlog} 0 {tclk+tlog+tr} {vdd})
va_hold a_hold_s 0 pwl(0 0 {tclk+tlog} 0 {tclk+tlog+tr} 0)
vhold2 hold2_s 0 pwl(0 {vdd} {tclk+tlog} {vdd} {tclk+tlog+tr} 0)
vfbit fbit_s 0 {vdd*dbit}
ra_trkin1 a_trkin1_s a_trkin1 1k
ra_trkin a_trkin_s a_trkin 1k
ra_amp a_amp_s a_amp 1k
ra_hold a_hold_s a_hold 1k
rhold2 hold2_s hold2 1k
rfbit fbit_s fbit 1k
rfen hi fen 1k
rb_rst hi b_rst 1k
rb_trkout hi b_trkout 1k
rlo lo lo_r 1k
* clocks and switch drivers
xclk clk ph1 ph1b ph2 ph2b ph2e cmpck vdd 0 storc_clkgen
xdrv ph1 ph1b ph2 ph2b ph2e d hold2 fen fbit
+ lo_r a_trkin1 a_trkin lo_r lo_r a_hold a_amp
+ b_rst lo_r lo_r b_trkout lo_r lo_r lo_r
+ a_topvcm a_topvcmb a_fb a_fbb a_vin a_vinb a_out1 a_out1b a_out2 a_out2b a_bvcm a_bvcmb a_cmvcm a_cmvcmb a_b3vcm a_b3vcmb a_refp a_refpb a_refn a_refnb
+ b_topvcm b_topvcmb b_fb b_fbb b_vin b_vinb b_out1 b_out1b b_out2 b_out2b b_bvcm b_bvcmb b_cmvcm b_cmvcmb b_b3vcm b_b3vcmb b_refp b_refpb b_refn b_refnb
+ hold holdb vdd 0 storc_drv
* the stage, fed by storc_bias
.include "$ROOT/spice/storc_stage.spice"
xbias ibias vcmb vdd 0 storc_bias
xst vinp vinn vrefp vrefn vcm outp outn ibias vcmb ph1 ph1b ph2 ph2b
+ a_topvcm a_topvcmb a_fb a_fbb a_vin a_vinb a_out1 a_out1b a_out2 a_out2b a_bvcm a_bvcmb
+ a_cmvcm a_cmvcmb a_b3vcm a_b3vcmb a_refp a_refpb a_refn a_refnb
+ b_topvcm b_topvcmb b_fb b_fbb b_vin b_vinb b_out1 b_out1b b_out2 b_out2b b_bvcm b_bvcmb
+ b_cmvcm b_cmvcmb b_b3vcm b_b3vcmb b_refp b_refpb b_refn b_refnb
+ hold holdb vdd 0 storc_stage
* comparator, D forced out by FORCE_EN, loads as in the cmp bench
xcmp outp outn cmpck d db vdd 0 storc_cmp
cld d 0 10f
cldb db 0 10f
xlndb ldb db 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.3 nf=2 ad=0.19 as=0.38 pd=1.88 ps=3.76
xlpdb ldb db vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ic v(d)=0 v(db)={vdd}
* CMFB operating point (no DC path): charged as after many clocks
ecmdc cmdc 0 vol='v(vcmb) + (v(outp) + v(outn))/2 - v(vcm)'
rcmdc cmdc xst.cmfb 1G
.control
save v(outp) v(outn) v(vcm) v(ph2) v(d) v(vdd)
* compose reads "0.6 -0.6" as one difference: vind from two non-negative lists
compose s_pos values 0 0
compose s_neg values 0 0
compose s_dbit values 1 0
compose s_amp values 1 1
let vsup = @vdd[dc]
let nfail = 0
let errmax = 0
let k = 0
foreach st amp_z1 amp_z0
  let vind = 0.6 * (s_pos[k] - s_neg[k])
  let vp = 0.9 + vind / 2
  let vn = 0.9 - vind / 2
  * ideal output: amplify 56/29 vind -+ 27/29 (VREFP - VREFN) by D; hold 56/57 vind
  let ideal = s_amp[k] * (56/29 * vind - (2 * s_dbit[k] - 1) * 27/29 * 0.6) + (1 - s_amp[k]) * 56/57 * vind
  let vb = vsup * s_dbit[k]
  let va = vsup * s_amp[k]
  let vh = vsup * (1 - s_amp[k])
  alter vips dc = $&vp
  alter vins dc = $&vn
  alter vfbit dc = $&vb
  alter @va_amp[pwl] = [ 0 0 127n 0 127.5n $&va ]
  alter @va_hold[pwl] = [ 0 0 127n 0 127.5n $&vh ]
  tran 1n 370n
  let vhalf = v(vdd)[0] / 2
  let vd = v(outp) - v(outn)
  let vc = (v(outp) + v(outn)) / 2 - v(vcm)
  * sentinels: a failed meas keeps the old value, so each is reset and checked
  let bad = 0
  let t2 = -1
  meas tran t2 when v(ph2)=vhalf rise=1 td=180n
  if t2 < 0
    let bad = 1
    echo "$st: PH2 of the measured clock not found"
  else
    let t55 = t2 + 55n
    let tfin = t2 + 140n
    let tpre = t2 + 90n
    let tdec = t2 + 160n
    let r55 = 1e9
    let fin = 1e9
    let pre = 1e9
    let cm = 1e9
    let dq = 1e9
    meas tran r55 find vd at=t55
    meas tran fin find vd at=tfin
    meas tran pre find vd at=tpre
    meas tran cm find vc at=t55
    meas tran dq find v(d) at=tdec
    if (r55 > 1e8) | (fin > 1e8) | (pre > 1e8) | (cm > 1e8) | (dq > 1e8)
      let bad = 1
      echo "$st: a measurement failed"
    end
    * a step that was not applied (wrong input, decision or role) ends far from its ideal value
    if abs(fin - ideal) > 0.03
      let bad = 1
      echo "$st: final value off its ideal by more than 30 mV"
    end
    if bad = 0
      let r55_mv = 1e3 * r55
      let fin_mv = 1e3 * fin
      let err = 1e3 * abs(r55 - fin)
      let drift_uv = 1e6 * (fin - pre)
      let cm_mv = 1e3 * cm
      let dout = 0
      if dq > vhalf
        let dout = 1
      end
      echo "{$st}_r55_mv = $&r55_mv"
      echo "{$st}_fin_mv = $&fin_mv"
      echo "{$st}_err_mv = $&err"
      echo "{$st}_drift_uv = $&drift_uv"
      echo "{$st}_cm_mv = $&cm_mv"
      echo "{$st}_d = $&dout"
      let ideal_mv = 1e3 * ideal
      echo "{$st}_ideal_mv = $&ideal_mv"
      if err > errmax
        let errmax = err
      end
    end
  end
  let nfail = nfail + bad
  let k = k + 1
end
echo "meas_failed = $&nfail"
if nfail = 0
  let err_mv = errmax
  echo "err_mv = $&err_mv"
end
.endc
.end
