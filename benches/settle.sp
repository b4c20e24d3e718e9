* settle: residue settling of storc_stage, 55 ns into PH2, loaded by set B and storc_cmp (schematic)
* The stage (spice/storc_stage.spice) with storc_bias feeding the OTA and the CMFB, storc_clkgen making
* PH1, PH2, PH2E and CMPCK from CLK, storc_drv latching the roles and the decision into the switch
* gates (kit cells at transistor level), and storc_cmp on the outputs, clocked by CMPCK, its D back into
* storc_drv as in storc_adc. Roles, force and levels come from the bench as logic levels through 1 kohm
* (a logic output), changing 2 ns after the CLK edge of the edge rule (review R3): ph2 roles at the
* rising edge, ph1 roles at the falling edge.
*
* Clocks (CLK high = PH1, the first half of each 125 ns clock; the run starts in PH1):
*   0   PH1: A tracks VIN, B resets, OTA held (the operating point). PH2: A tracks VIN, B tracks OUT,
*       OTA held (as in clocks 12-15). A samples when PH2E falls at the next rising CLK edge.
*   1   PH1: OTA held, B resets, the forced decision (FORCE_EN, FORCE_BIT) loads A's DAC latch.
*       PH2: A amplifies with D = dbit or holds; B tracks OUT (the real load), storc_cmp on OUT.
* The PH2 of clock 1 is extended: CLK stays low for tlong = 150 ns instead of 62.5 ns, so the same run
* gives the residue 55 ns after PH2 rises and, later in the same phase, its final value. Up to the
* normal end of PH2 (PH2E falls at the CLK edge, >= 57 ns after PH2 rises) the circuit sees exactly the
* clocks of the 125 ns period: nothing can respond to the later edge before it comes, so the 55 ns
* reading is that of 8 MHz operation. The comparator fires at the delayed edge (decision printed).
* The ph1 role latches are opaque in the first PH1 (the operating point); the roles they gate only
* connect plates to VCM or VIN, and they are defined from the first PH2 on.
*
* Steps (one transient each; sources changed by alter, no re-parse): vind is the differential input.
*   amp_z1  vind = 0,     D = 1: held 0 V to -27/29*0.6 = -0.559 V
*   amp_z0  vind = 0,     D = 0: held 0 V to +0.559 V
* These two are the worst of six: the bench once ran also amp_p (+0.6 V, D = 1, to +0.600 V), amp_n
* (-0.6 V, D = 0), hold_p and hold_n (+-0.6 V held to +-0.589 V), and amp_z1 was the worst at tt,
* ss_cold and ss_hot, amp_z0 next (ss_cold: 0.135, 0.131, 0.100, 0.103, 0.037 mV for amp_z1, amp_z0,
* amp_p, amp_n, hold_p; at ff_hot all six under 0.001 mV); design notes, "settle bench". The stage
* bench (benches/stage_settle.sp, the stage alone) still runs all six.
* Printed for each step S: S_r55_mv (residue 55 ns after PH2 rises at storc_clkgen's output),
* S_fin_mv (final value, 140 ns into the extended PH2), S_err_mv (|difference|), S_drift_uv (final
* value minus the value 50 ns earlier: small if settled), S_cm_mv (output common mode minus VCM at
* 55 ns), S_d (comparator decision at the delayed edge: 1 if OUTP > OUTN), S_ideal_mv (the ideal
* output of the step).
* err_mv: the largest S_err_mv, a magnitude. Every measurement is checked (a failed meas keeps its old
* value, so each starts from a sentinel), and each final value must lie within 30 mV of its ideal one
* (else the step was not applied): meas_failed counts what failed, and then err_mv is not printed.
*
* Sources: VREFP, VREFN, VCM from the bench through 50 ohm, decoupled on chip with MIM as in storc_adc
* (8, 8 and 4 units of 30 x 30 um); VINP, VINN through 100 ohm (the driver); CLK with 0.3 ns edges
* through 100 ohm. reltol 1e-4, ten times tighter than the default: step amp_z1 at tt read a residue
* error of 0.0146 mV with it and 0.0154 mV at reltol 1e-5 (schematic, runs made while writing this bench,
* the first with two warm-up clocks before the input clock).
* Time step: `tran 1n` caps the step at 1 ns and leaves the rest to the truncation-error control;
* the bench first capped it at 0.1 ns (three times the points): amp_z1 read 0.0187 mV at tt and
* 0.141 mV at ss_cold with 0.1 ns, 0.0174 and 0.1345 mV with 1 ns (schematic, signoff sim).
.param tclk=125n tlong=150n vind=0 dbit=1
.param tedge=0.3n tlog=2n tr=0.5n
.options reltol=1e-4 method=gear
vdd vdd 0 {vdd}
* references and common mode: 50 ohm outside, MIM decoupling on chip
vrps vrps 0 1.2
rrp vrps vrefp 50
vrns vrns 0 0.6
rrn vrns vrefn 50
vcms vcms 0 0.9
rcm vcms vcm 50
xdrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
xdrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4
* input: constant differential level vind about 0.9 V, through 100 ohm each side
vips vips 0 {0.9 + vind/2}
rip vips vinp 100
vins vins 0 {0.9 - vind/2}
rin vins vinn 100
* CLK: high (PH1) from t = 0, 0.3 ns edges; the PH2 of clock 1 is stretched to tlong, then one more
* rising edge fires the comparator on the settled residue.
vclk clks 0 pwl(0 {vdd} {0.5*tclk} {vdd} {0.5*tclk+tedge} 0 {tclk} 0 {tclk+tedge} {vdd}
+ {1.5*tclk} {vdd} {1.5*tclk+tedge} 0 {1.5*tclk+tlong} 0 {1.5*tclk+tlong+tedge} {vdd})
rclk clks clk 100
* logic levels through 1 kohm; hi, lo: constant roles
vhi hi 0 {vdd}
vlo lo 0 0
* ph1 role (changes at the falling CLK edge before the PH1 it gates): A tracks VIN in PH1 of clock 0
va_trkin1 a_trkin1_s 0 pwl(0 {vdd} {0.5*tclk+tlog} {vdd} {0.5*tclk+tlog+tr} 0)
* ph2 roles (change at the rising CLK edge before the PH2 they gate); va_amp and va_hold are set
* per step by alter (amplify: va_amp rises, va_hold stays low; hold: the reverse); the alter lines
* below repeat their times, tclk + tlog and tclk + tlog + tr (127 ns, 127.5 ns)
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
* the comparator on the outputs; D back into storc_drv (forced out by FORCE_EN here), 10 fF route
* on D and DB and a kit-sized inverter on DB (the logic's input), as in the cmp bench
xcmp outp outn cmpck d db vdd 0 storc_cmp
cld d 0 10f
cldb db 0 10f
xlndb ldb db 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.3 nf=2 ad=0.19 as=0.38 pd=1.88 ps=3.76
xlpdb ldb db vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ic v(d)=0 v(db)={vdd}
* Operating point of the switched-capacitor CMFB (its node has no DC path): as in the ota and loop
* benches, its DC steady state V(CMFB) = V(VCMB) + output CM - V(VCM) through 1 Gohm, so the run
* starts with the CMFB capacitors charged to VCM - VCMB as after many clocks. In the transient the
* 1 Gohm carries 10 pA per 10 mV of difference: over the 0.35 us run, microvolts of common mode on
* the CMFB capacitors, nothing differential.
ecmdc cmdc 0 vol='v(vcmb) + (v(outp) + v(outn))/2 - v(vcm)'
rcmdc cmdc xst.cmfb 1G
.control
save v(outp) v(outn) v(vcm) v(ph2) v(d) v(vdd)
* steps (order as in the header). compose reads "0.6 -0.6" as one difference, so the input is
* vind = 0.6 (s_pos - s_neg) from non-negative lists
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
