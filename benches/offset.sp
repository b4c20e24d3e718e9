* offset: each capacitor set's offset, gain and reference step, set A's hold and the settling of each amplify (storc_stage)
.param tclk=125n toff=-50n te=0.5n rdrv=300 va=0.52 vh=-0.53
* zero_only=1 (a .param after the deck) runs clocks 0-4 only, for mismatch samples
.param zero_only=0
.csparam zero_only={zero_only}
.csparam va={va}
.csparam vh={vh}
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
* input, 100 ohm a side: vh from clock 5, 0 from clock 7, va from clock 9
* (A tracks vh a clock after B's last zero amplify: the step on its bottoms couples into B's held tops)
vips vips 0 pwl(0 0.9 595n 0.9 595.5n {0.9+vh/2} 845n {0.9+vh/2} 845.5n 0.9 1095n 0.9 1095.5n {0.9+va/2})
rip vips vinp 100
vins vins 0 pwl(0 0.9 595n 0.9 595.5n {0.9-vh/2} 845n {0.9-vh/2} 845.5n 0.9 1095n 0.9 1095.5n {0.9-va/2})
rin vins vinn 100
* CONTROLS: EN and ENB through 300 ohm, their PWLs set in .control
vw_ph1 w_ph1 0 pwl(0 0 1u 0)
vw_ph1b w_ph1b 0 pwl(0 0 1u 0)
vw_ph2 w_ph2 0 pwl(0 0 1u 0)
vw_ph2b w_ph2b 0 pwl(0 0 1u 0)
vw_hold w_hold 0 pwl(0 0 1u 0)
vw_holdb w_holdb 0 pwl(0 0 1u 0)
vw_a_topvcm w_a_topvcm 0 pwl(0 0 1u 0)
vw_a_topvcmb w_a_topvcmb 0 pwl(0 0 1u 0)
vw_a_fb w_a_fb 0 pwl(0 0 1u 0)
vw_a_fbb w_a_fbb 0 pwl(0 0 1u 0)
vw_a_vin w_a_vin 0 pwl(0 0 1u 0)
vw_a_vinb w_a_vinb 0 pwl(0 0 1u 0)
vw_a_out1 w_a_out1 0 pwl(0 0 1u 0)
vw_a_out1b w_a_out1b 0 pwl(0 0 1u 0)
vw_a_out2 w_a_out2 0 pwl(0 0 1u 0)
vw_a_out2b w_a_out2b 0 pwl(0 0 1u 0)
vw_a_bvcm w_a_bvcm 0 pwl(0 0 1u 0)
vw_a_bvcmb w_a_bvcmb 0 pwl(0 0 1u 0)
vw_a_cmvcm w_a_cmvcm 0 pwl(0 0 1u 0)
vw_a_cmvcmb w_a_cmvcmb 0 pwl(0 0 1u 0)
vw_a_b3vcm w_a_b3vcm 0 pwl(0 0 1u 0)
vw_a_b3vcmb w_a_b3vcmb 0 pwl(0 0 1u 0)
vw_a_refp w_a_refp 0 pwl(0 0 1u 0)
vw_a_refpb w_a_refpb 0 pwl(0 0 1u 0)
vw_a_refn w_a_refn 0 pwl(0 0 1u 0)
vw_a_refnb w_a_refnb 0 pwl(0 0 1u 0)
vw_b_topvcm w_b_topvcm 0 pwl(0 0 1u 0)
vw_b_topvcmb w_b_topvcmb 0 pwl(0 0 1u 0)
vw_b_fb w_b_fb 0 pwl(0 0 1u 0)
vw_b_fbb w_b_fbb 0 pwl(0 0 1u 0)
vw_b_vin w_b_vin 0 pwl(0 0 1u 0)
vw_b_vinb w_b_vinb 0 pwl(0 0 1u 0)
vw_b_out1 w_b_out1 0 pwl(0 0 1u 0)
vw_b_out1b w_b_out1b 0 pwl(0 0 1u 0)
vw_b_out2 w_b_out2 0 pwl(0 0 1u 0)
vw_b_out2b w_b_out2b 0 pwl(0 0 1u 0)
vw_b_bvcm w_b_bvcm 0 pwl(0 0 1u 0)
vw_b_bvcmb w_b_bvcmb 0 pwl(0 0 1u 0)
vw_b_cmvcm w_b_cmvcm 0 pwl(0 0 1u 0)
vw_b_cmvcmb w_b_cmvcmb 0 pwl(0 0 1u 0)
vw_b_b3vcm w_b_b3vcm 0 pwl(0 0 1u 0)
vw_b_b3vcmb w_b_b3vcmb 0 pwl(0 0 1u 0)
vw_b_refp w_b_refp 0 pwl(0 0 1u 0)
vw_b_refpb w_b_refpb 0 pwl(0 0 1u 0)
vw_b_refn w_b_refn 0 pwl(0 0 1u 0)
vw_b_refnb w_b_refnb 0 pwl(0 0 1u 0)
rph1 w_ph1 ph1 {rdrv}
rph1b w_ph1b ph1b {rdrv}
rph2 w_ph2 ph2 {rdrv}
rph2b w_ph2b ph2b {rdrv}
rhold w_hold hold {rdrv}
rholdb w_holdb holdb {rdrv}
ra1 w_a_topvcm a_topvcm {rdrv}
ra1b w_a_topvcmb a_topvcmb {rdrv}
ra2 w_a_fb a_fb {rdrv}
ra2b w_a_fbb a_fbb {rdrv}
ra3 w_a_vin a_vin {rdrv}
ra3b w_a_vinb a_vinb {rdrv}
ra4 w_a_out1 a_out1 {rdrv}
ra4b w_a_out1b a_out1b {rdrv}
ra5 w_a_out2 a_out2 {rdrv}
ra5b w_a_out2b a_out2b {rdrv}
ra6 w_a_bvcm a_bvcm {rdrv}
ra6b w_a_bvcmb a_bvcmb {rdrv}
ra7 w_a_cmvcm a_cmvcm {rdrv}
ra7b w_a_cmvcmb a_cmvcmb {rdrv}
ra8 w_a_b3vcm a_b3vcm {rdrv}
ra8b w_a_b3vcmb a_b3vcmb {rdrv}
ra9 w_a_refp a_refp {rdrv}
ra9b w_a_refpb a_refpb {rdrv}
ra10 w_a_refn a_refn {rdrv}
ra10b w_a_refnb a_refnb {rdrv}
rb1 w_b_topvcm b_topvcm {rdrv}
rb1b w_b_topvcmb b_topvcmb {rdrv}
rb2 w_b_fb b_fb {rdrv}
rb2b w_b_fbb b_fbb {rdrv}
rb3 w_b_vin b_vin {rdrv}
rb3b w_b_vinb b_vinb {rdrv}
rb4 w_b_out1 b_out1 {rdrv}
rb4b w_b_out1b b_out1b {rdrv}
rb5 w_b_out2 b_out2 {rdrv}
rb5b w_b_out2b b_out2b {rdrv}
rb6 w_b_bvcm b_bvcm {rdrv}
rb6b w_b_bvcmb b_bvcmb {rdrv}
rb7 w_b_cmvcm b_cmvcm {rdrv}
rb7b w_b_cmvcmb b_cmvcmb {rdrv}
rb8 w_b_b3vcm b_b3vcm {rdrv}
rb8b w_b_b3vcmb b_b3vcmb {rdrv}
rb9 w_b_refp b_refp {rdrv}
rb9b w_b_refpb b_refpb {rdrv}
rb10 w_b_refn b_refn {rdrv}
rb10b w_b_refnb b_refnb {rdrv}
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
vcmpck cmpck 0 0
xcmp outp outn cmpck d db vdd 0 storc_cmp
cld d 0 10f
cldb db 0 10f
* CMFB operating point: its node has no DC path
ecmdc cmdc 0 vol='v(vcmb) + (v(outp) + v(outn))/2 - v(vcm)'
rcmdc cmdc xst.cmfb 1G
* DC paths for beta: 1e15 ohm in the transient, 1 Gohm in the AC run
rbsp outp xst.sump 1e15
rbsn outn xst.sumn 1e15
ibeta outn outp dc 0 ac 1u
.control
save v(outp) v(outn) v(vcm) v(ph2) v(vdd) v(xst.sump) v(xst.sumn)
* phases in which a control is on, per clock: 1 PH1, 2 PH2, 4 PH2E
compose c_a_topvcm values 5 0 5 0 5 5 0 5 0 5 0
compose c_a_fb     values 0 2 0 2 0 0 2 0 2 0 2
compose c_a_vin    values 0 0 0 0 0 2 0 2 0 2 0
compose c_a_out1   values 0 0 0 0 0 0 2 0 2 0 0
compose c_a_out2   values 0 2 0 2 0 0 2 0 2 0 2
compose c_a_bvcm   values 3 0 3 0 3 1 0 1 0 1 0
compose c_a_cmvcm  values 3 2 3 2 3 1 0 1 0 1 2
compose c_a_b3vcm  values 3 0 3 0 3 3 0 3 0 3 0
compose c_a_refp   values 0 2 0 0 0 0 0 0 0 0 2
compose c_a_refn   values 0 0 0 2 0 0 0 0 0 0 0
compose c_b_topvcm values 1 5 0 5 0 5 5 0 1 0 0
compose c_b_fb     values 0 0 2 0 2 0 0 2 0 0 0
compose c_b_vin    values 0 0 0 0 0 0 0 0 0 0 0
compose c_b_out1   values 0 0 0 0 0 0 2 0 0 0 0
compose c_b_out2   values 0 0 2 0 2 0 2 2 0 0 0
compose c_b_bvcm   values 1 3 0 3 0 3 1 0 1 0 0
compose c_b_cmvcm  values 1 3 2 3 2 3 1 2 1 0 0
compose c_b_b3vcm  values 1 3 0 3 0 3 3 0 1 0 0
compose c_b_refp   values 0 0 2 0 0 0 0 0 0 0 0
compose c_b_refn   values 0 0 0 0 2 0 0 2 0 0 0
* the OTA held in every PH1 and in PH2 of clocks 0, 5 and 9; the CMFB's phases every clock
compose c_hold     values 3 1 1 1 1 3 1 1 1 3 1
compose c_ph1      values 1 1 1 1 1 1 1 1 1 1 1
compose c_ph2      values 2 2 2 2 2 2 2 2 2 2 2
let vsup = @vdd[dc]
let tclk = 125n
let toff = -50n
* edges of clock k from its base k tclk + toff: PH1 7-62.5 ns, PH2 64-130 ns, PH2E falls at 125 ns
compose tgrid values 7n 7.5n 62.5n 63n 64n 64.5n 125n 125.5n 130n 130.5n
let ncl = 11
foreach ctl ph1 ph2 hold a_topvcm a_fb a_vin a_out1 a_out2 a_bvcm a_cmvcm a_b3vcm a_refp a_refn b_topvcm b_fb b_vin b_out1 b_out2 b_bvcm b_cmvcm b_b3vcm b_refp b_refn
  let code = c_{$ctl}
  let pw = vector(20 * ncl)
  let pwb = vector(20 * ncl)
  let k = 0
  while k < ncl
    let c = code[k]
    let f1 = c - 2 * floor(c / 2)
    let f2 = floor(c / 2) - 2 * floor(c / 4)
    let f2e = floor(c / 4)
    let f2a = f2 + f2e - f2 * f2e
    compose lv values 0 $&f1 $&f1 0 0 $&f2a $&f2a $&f2 $&f2 0
    let j = 0
    while j < 10
      let tp = k * tclk + toff + tgrid[j]
      let lvl = lv[j]
      * clock 0 starts at t = 0 in its PH1: its first two points move to 0 and 1 ps
      if (k = 0) & (j < 2)
        let tp = j * 1p
        let lvl = f1
      end
      let pw[20 * k + 2 * j] = tp
      let pw[20 * k + 2 * j + 1] = vsup * lvl
      let pwb[20 * k + 2 * j] = tp
      let pwb[20 * k + 2 * j + 1] = vsup * (1 - lvl)
      let j = j + 1
    end
    let k = k + 1
  end
  alter @vw_{$ctl}[pwl] = pw
  alter @vw_{$ctl}b[pwl] = pwb
end
* reads: clock, ideal value in V
let g0 = 56/29
let r0 = 27/29 * 0.6
let h0 = 56/57
let nop = 8
if zero_only > 0.5
  let nop = 4
end
compose op_clock values 1 2 3 4 6 7 8 10
let ideal = vector(8)
let ideal[0] = -r0
let ideal[1] = -r0
let ideal[2] = r0
let ideal[3] = r0
let ideal[4] = h0 * vh
let ideal[5] = g0 * h0 * vh + r0
let ideal[6] = 0
let ideal[7] = g0 * va - r0
let tstop = (op_clock[nop - 1] * tclk + toff + 125.5n)
* zero_only at the default reltol: about half the CPU, offsets within 2.6 uV
if zero_only > 0.5
  option reltol=1e-3
end
tran 1n $&tstop
let vhalf = v(vdd)[0] / 2
let vd = v(outp) - v(outn)
let nfail = 0
let fin = vector(8)
let r55 = vector(8)
* output common mode at each read
let vcm_w = (v(outp) + v(outn)) / 2 - v(vcm)
let ocm_sum = 0
let ocm_n = 0
let i = 0
foreach st a_z1 b_z1 a_z0 b_z0 a_hv b_v a_hz a_v
  if i < nop
    let kc = op_clock[i]
    let tb = kc * tclk + toff
    let tfin = tb + 125n
    let tsearch = tb + 63n
    let t2 = -1
    meas tran t2 when v(ph2)=vhalf rise=1 td=$&tsearch
    let t55 = t2 + 55n
    let vfin = 1e9
    let v55 = 1e9
    meas tran vfin find vd at=$&tfin
    let vcx = 1e9
    meas tran vcx find vcm_w at=$&tfin
    if vcx < 1e8
      let ocm_sum = ocm_sum + vcx
      let ocm_n = ocm_n + 1
    end
    if t2 > 0
      meas tran v55 find vd at=$&t55
    end
    if (vfin > 1e8) | (v55 > 1e8)
      let nfail = nfail + 1
      echo "offset: $st (clock $&kc) not read"
    else
      if abs(vfin - ideal[i]) > 0.03
        let nfail = nfail + 1
        echo "offset: $st (clock $&kc, $&vfin V) off its ideal by more than 30 mV"
      end
    end
    let fin[i] = vfin
    let r55[i] = v55
  end
  let i = i + 1
end
if ocm_n < nop
  let nfail = nfail + 1
  echo "offset: the output common mode was not read at every step"
end
echo "meas_failed = $&nfail"
if nfail = 0
  let ocm_mv = 1e3 * ocm_sum / ocm_n
  echo "ocm_mv = $&ocm_mv"
  let a_c1_mv = 1e3 * fin[0]
  let b_c1_mv = 1e3 * fin[1]
  let a_c0_mv = 1e3 * fin[2]
  let b_c0_mv = 1e3 * fin[3]
  let a_out_offset_mv = (a_c1_mv + a_c0_mv) / 2
  let b_out_offset_mv = (b_c1_mv + b_c0_mv) / 2
  let a_r_mv = (a_c0_mv - a_c1_mv) / 2
  let b_r_mv = (b_c0_mv - b_c1_mv) / 2
  let ga = g0
  let gb = g0
  if zero_only < 0.5
    * B's input is A's hold output as B sampled it (read at the same PH2E edge)
    let ga = (fin[7] - fin[0]) / va
    let gb = (fin[5] - fin[3]) / fin[4]
    let h = (fin[4] - fin[6]) / vh
    let hold_c_mv = 1e3 * fin[6]
  end
  let a_offset_mv = a_out_offset_mv / ga
  let b_offset_mv = b_out_offset_mv / gb
  let offset_mv = abs(a_offset_mv)
  if abs(b_offset_mv) > offset_mv
    let offset_mv = abs(b_offset_mv)
  end
  let r_diff_pct = 100 * (a_r_mv - b_r_mv) / b_r_mv
  echo "a_c1_mv = $&a_c1_mv"
  echo "a_c0_mv = $&a_c0_mv"
  echo "b_c1_mv = $&b_c1_mv"
  echo "b_c0_mv = $&b_c0_mv"
  echo "a_out_offset_mv = $&a_out_offset_mv"
  echo "b_out_offset_mv = $&b_out_offset_mv"
  echo "a_r_mv = $&a_r_mv"
  echo "b_r_mv = $&b_r_mv"
  echo "a_offset_mv = $&a_offset_mv"
  echo "b_offset_mv = $&b_offset_mv"
  echo "offset_mv = $&offset_mv"
  echo "r_diff_pct = $&r_diff_pct"
  if zero_only < 0.5
    let g_diff_pct = 100 * (ga - gb) / gb
    echo "a_g = $&ga"
    echo "b_g = $&gb"
    echo "g_diff_pct = $&g_diff_pct"
    echo "h = $&h"
    echo "hold_c_mv = $&hold_c_mv"
  end
end
if nfail = 0
  let i = 0
  foreach st a_z1 b_z1 a_z0 b_z0 a_hv b_v a_hz a_v
    if (i < nop) & (abs(i - 6) > 0.5)
      let fin_mv = 1e3 * fin[i]
      let e55_uv = 1e6 * (r55[i] - fin[i])
      echo "{$st}_fin_mv = $&fin_mv"
      echo "{$st}_e55_uv = $&e55_uv"
    end
    let i = i + 1
  end
end
* BETA: switches as in clock 1's PH2, AC current into the outputs
if (nfail = 0) & (zero_only < 0.5)
  compose lvl_amp values 0 1 0 0 1 0 0 1 0 1 0 1 0 1 0 0 1 1 0 0 1 0 0
  let k = 0
  foreach ctl ph1 ph2 hold a_topvcm a_fb a_vin a_out1 a_out2 a_bvcm a_cmvcm a_b3vcm a_refp a_refn b_topvcm b_fb b_vin b_out1 b_out2 b_bvcm b_cmvcm b_b3vcm b_refp b_refn
    let l = vsup * lvl_amp[k]
    let lb = vsup - l
    alter @vw_{$ctl}[pwl] = [ 0 $&l 1 $&l ]
    alter @vw_{$ctl}b[pwl] = [ 0 $&lb 1 $&lb ]
    let k = k + 1
  end
  alter rbsp = 1G
  alter rbsn = 1G
  ac lin 1 1Meg 1Meg
  let bv = (v(xst.sump) - v(xst.sumn)) / (v(outp) - v(outn))
  let beta = real(bv)
  if (beta > 0.2) & (beta < 0.8)
    echo "beta = $&beta"
  else
    echo "offset: beta not measured ($&beta)"
  end
end
.endc
.end
