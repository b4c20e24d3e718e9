* stage: residue settling of storc_stage alone, 55 ns into amplify
.param tclk=125n vind=0 dbit=1
.param t1f=62.5n t2r=64n tef=125n t2f=130n t1r=132n t1f2=187.5n t2r2=189n tend=340n
.param te=0.5n rdrv=300
.options reltol=1e-4 method=gear
vdd vdd 0 {vdd}
* references and common mode, decoupled as in storc_adc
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
* CONTROL WAVEFORMS, each pin through its own 300 ohm
* on in both PH1
vw_p1 w_p1 0 pwl(0 {vdd} {t1f} {vdd} {t1f+te} 0 {t1r} 0 {t1r+te} {vdd} {t1f2} {vdd} {t1f2+te} 0)
vw_p1b w_p1b 0 pwl(0 0 {t1f} 0 {t1f+te} {vdd} {t1r} {vdd} {t1r+te} 0 {t1f2} 0 {t1f2+te} {vdd})
* on in both PH2
vw_p2 w_p2 0 pwl(0 0 {t2r} 0 {t2r+te} {vdd} {t2f} {vdd} {t2f+te} 0 {t2r2} 0 {t2r2+te} {vdd})
vw_p2b w_p2b 0 pwl(0 {vdd} {t2r} {vdd} {t2r+te} 0 {t2f} 0 {t2f+te} {vdd} {t2r2} {vdd} {t2r2+te} 0)
* OTA held until the amplify starts
vw_hold w_hold 0 pwl(0 {vdd} {t2r2-1.5n} {vdd} {t2r2-1.5n+te} 0)
vw_holdb w_holdb 0 pwl(0 0 {t2r2-1.5n} 0 {t2r2-1.5n+te} {vdd})
* A's tops on VCM until the sampling edge
vw_atop w_atop 0 pwl(0 {vdd} {tef} {vdd} {tef+te} 0)
vw_atopb w_atopb 0 pwl(0 0 {tef} 0 {tef+te} {vdd})
* A's bottoms on VIN and C3 shorted until PH2 falls
vw_atrk w_atrk 0 pwl(0 {vdd} {t2f} {vdd} {t2f+te} 0)
vw_atrkb w_atrkb 0 pwl(0 0 {t2f} 0 {t2f+te} {vdd})
* A in clock 1 PH2: amplify or hold, set per step by alter, which repeats the times
vw_aamp w_aamp 0 pwl(0 0 189n 0 189.5n {vdd})
vw_aampb w_aampb 0 pwl(0 {vdd} 189n {vdd} 189.5n 0)
vw_ahld w_ahld 0 pwl(0 0 189n 0 189.5n 0)
vw_ahldb w_ahldb 0 pwl(0 {vdd} 189n {vdd} 189.5n {vdd})
* FB and OUT2 in clock 1 PH2
vw_afb w_afb 0 pwl(0 0 {t2r2} 0 {t2r2+te} {vdd})
vw_afbb w_afbb 0 pwl(0 {vdd} {t2r2} {vdd} {t2r2+te} 0)
* D selects REFP or REFN, set per step by alter
vw_arp w_arp 0 pwl(0 0 189n 0 189.5n {vdd})
vw_arpb w_arpb 0 pwl(0 {vdd} 189n {vdd} 189.5n 0)
vw_arn w_arn 0 pwl(0 0 189n 0 189.5n 0)
vw_arnb w_arnb 0 pwl(0 {vdd} 189n {vdd} 189.5n {vdd})
* B's tops on VCM in reset and tracking
vw_btop w_btop 0 pwl(0 {vdd} {tef} {vdd} {tef+te} 0 {t1r} 0 {t1r+te} {vdd})
vw_btopb w_btopb 0 pwl(0 0 {tef} 0 {tef+te} {vdd} {t1r} {vdd} {t1r+te} 0)
* B's C3 shorted but around the sampling edge
vw_bb3 w_bb3 0 pwl(0 {vdd} {t2f} {vdd} {t2f+te} 0 {t1r} 0 {t1r+te} {vdd})
vw_bb3b w_bb3b 0 pwl(0 0 {t2f} 0 {t2f+te} {vdd} {t1r} {vdd} {t1r+te} 0)
vw_off w_off 0 0
vw_on w_on 0 {vdd}
* STAGE PINS through the drive's output resistance
* CMFB phases
rph1 w_p1 ph1 {rdrv}
rph1b w_p1b ph1b {rdrv}
rph2 w_p2 ph2 {rdrv}
rph2b w_p2b ph2b {rdrv}
rhold w_hold hold {rdrv}
rholdb w_holdb holdb {rdrv}
* set A
ra1 w_atop a_topvcm {rdrv}
ra1b w_atopb a_topvcmb {rdrv}
ra2 w_afb a_fb {rdrv}
ra2b w_afbb a_fbb {rdrv}
ra3 w_atrk a_vin {rdrv}
ra3b w_atrkb a_vinb {rdrv}
ra4 w_ahld a_out1 {rdrv}
ra4b w_ahldb a_out1b {rdrv}
ra5 w_afb a_out2 {rdrv}
ra5b w_afbb a_out2b {rdrv}
ra6 w_off a_bvcm {rdrv}
ra6b w_on a_bvcmb {rdrv}
ra7 w_aamp a_cmvcm {rdrv}
ra7b w_aampb a_cmvcmb {rdrv}
ra8 w_atrk a_b3vcm {rdrv}
ra8b w_atrkb a_b3vcmb {rdrv}
ra9 w_arp a_refp {rdrv}
ra9b w_arpb a_refpb {rdrv}
ra10 w_arn a_refn {rdrv}
ra10b w_arnb a_refnb {rdrv}
* set B: resets in PH1, tracks OUT in PH2
rb1 w_btop b_topvcm {rdrv}
rb1b w_btopb b_topvcmb {rdrv}
rb2 w_off b_fb {rdrv}
rb2b w_on b_fbb {rdrv}
rb3 w_off b_vin {rdrv}
rb3b w_on b_vinb {rdrv}
rb4 w_p2 b_out1 {rdrv}
rb4b w_p2b b_out1b {rdrv}
rb5 w_p2 b_out2 {rdrv}
rb5b w_p2b b_out2b {rdrv}
rb6 w_p1 b_bvcm {rdrv}
rb6b w_p1b b_bvcmb {rdrv}
rb7 w_p1 b_cmvcm {rdrv}
rb7b w_p1b b_cmvcmb {rdrv}
rb8 w_bb3 b_b3vcm {rdrv}
rb8b w_bb3b b_b3vcmb {rdrv}
rb9 w_off b_refp {rdrv}
rb9b w_on b_refpb {rdrv}
rb10 w_off b_refn {rdrv}
rb10b w_on b_refnb {rdrv}
* STAGE, its bias and the comparator as load
xst vinp vinn vrefp vrefn vcm outp outn ibias vcmb ph1 ph1b ph2 ph2b
+ a_topvcm a_topvcmb a_fb a_fbb a_vin a_vinb a_out1 a_out1b a_out2 a_out2b a_bvcm a_bvcmb
+ a_cmvcm a_cmvcmb a_b3vcm a_b3vcmb a_refp a_refpb a_refn a_refnb
+ b_topvcm b_topvcmb b_fb b_fbb b_vin b_vinb b_out1 b_out1b b_out2 b_out2b b_bvcm b_bvcmb
+ b_cmvcm b_cmvcmb b_b3vcm b_b3vcmb b_refp b_refpb b_refn b_refnb
+ hold holdb vdd 0 storc_stage
.include "$ROOT/spice/storc_stage.spice"
.include "$ROOT/build/netlist/storc_bias.spice"
.include "$ROOT/build/netlist/storc_cmp.spice"
xbias ibias vcmb vdd 0 storc_bias
rck w_off cmpck {rdrv}
xcmp outp outn cmpck d db vdd 0 storc_cmp
cld d 0 10f
cldb db 0 10f
* CMFB operating point (no DC path)
ecmdc cmdc 0 vol='v(vcmb) + (v(outp) + v(outn))/2 - v(vcm)'
rcmdc cmdc xst.cmfb 1G
.control
save v(outp) v(outn) v(vcm) v(ph2) v(vdd)
* steps; vind from two non-negative lists
compose s_pos values 0 0 1 0 1 0
compose s_neg values 0 0 0 1 0 1
compose s_dbit values 1 0 1 0 1 0
compose s_amp values 1 1 1 1 0 0
let vsup = @vdd[dc]
let nfail = 0
let errmax = 0
let k = 0
foreach st amp_z1 amp_z0 amp_p amp_n hold_p hold_n
  let vind = 0.6 * (s_pos[k] - s_neg[k])
  let vp = 0.9 + vind / 2
  let vn = 0.9 - vind / 2
  * ideal output: amplify 56/29 vind -+ 27/29 (VREFP - VREFN) by D; hold 56/57 vind
  let ideal = s_amp[k] * (56/29 * vind - (2 * s_dbit[k] - 1) * 27/29 * 0.6) + (1 - s_amp[k]) * 56/57 * vind
  let va = vsup * s_amp[k]
  let vab = vsup - va
  let vh = vsup - va
  let vhb = vsup - vh
  let vrp = va * s_dbit[k]
  let vrpb = vsup - vrp
  let vrn = va * (1 - s_dbit[k])
  let vrnb = vsup - vrn
  alter vips dc = $&vp
  alter vins dc = $&vn
  alter @vw_aamp[pwl] = [ 0 0 189n 0 189.5n $&va ]
  alter @vw_aampb[pwl] = [ 0 $&vsup 189n $&vsup 189.5n $&vab ]
  alter @vw_ahld[pwl] = [ 0 0 189n 0 189.5n $&vh ]
  alter @vw_ahldb[pwl] = [ 0 $&vsup 189n $&vsup 189.5n $&vhb ]
  alter @vw_arp[pwl] = [ 0 0 189n 0 189.5n $&vrp ]
  alter @vw_arpb[pwl] = [ 0 $&vsup 189n $&vsup 189.5n $&vrpb ]
  alter @vw_arn[pwl] = [ 0 0 189n 0 189.5n $&vrn ]
  alter @vw_arnb[pwl] = [ 0 $&vsup 189n $&vsup 189.5n $&vrnb ]
  tran 1n 340n
  let vhalf = v(vdd)[0] / 2
  let vd = v(outp) - v(outn)
  * for the datasheet's settling plot
  wrdata settle_{$st}.txt vd
  let vc = (v(outp) + v(outn)) / 2 - v(vcm)
  let bad = 0
  let t2 = -1
  meas tran t2 when v(ph2)=vhalf rise=1 td=170n
  if t2 < 0
    let bad = 1
    echo "$st: PH2 of the amplify not found"
  else
    let t55 = t2 + 55n
    let tfin = t2 + 140n
    let r55 = 1e9
    let fin = 1e9
    let cm = 1e9
    meas tran r55 find vd at=t55
    meas tran fin find vd at=tfin
    meas tran cm find vc at=t55
    if (r55 > 1e8) | (fin > 1e8) | (cm > 1e8)
      let bad = 1
      echo "$st: a measurement failed"
    end
    if abs(fin - ideal) > 0.03
      let bad = 1
      echo "$st: final value off its ideal by more than 30 mV"
    end
    if bad = 0
      let fin_mv = 1e3 * fin
      let err = 1e3 * abs(r55 - fin)
      let cm_mv = 1e3 * cm
      let ideal_mv = 1e3 * ideal
      echo "{$st}_err_mv = $&err"
      echo "{$st}_fin_mv = $&fin_mv"
      echo "{$st}_ideal_mv = $&ideal_mv"
      echo "{$st}_cm_mv = $&cm_mv"
      let t2_ns = 1e9 * t2
      echo "{$st}_t2_ns = $&t2_ns"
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
