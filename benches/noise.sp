* noise: input-referred noise of storc_stage, one sample and one amplify, from .noise (schematic)
* An estimate: ngspice has no periodic noise analysis, and devices are silent in its transient. Each
* operation of the stage is a linear time-invariant network while its switches stand still, so each is a
* copy of that network with its switches (storc_tg) held on or off by DC levels, and its noise is the
* integral of .noise over frequency:
*   trk  set A tracking VIN (storc_capset alone): bottoms on VIN through the VIN switches, tops on VCM
*        through TOPVCM, C3 shorted. What A keeps when TOPVCM opens is the charge on its top plates,
*        Q = sum Ci (Vtop - Vbottom_i); the output is that charge over the 56U that take the signal,
*        (57 V(TOP) - 27 V(B1) - V(BC) - 28 V(B2) - V(B3)) / 56 per side, differential (noiseless
*        behavioural readout). Switch channels and the 100 ohm driver and 50 ohm VCM source make the noise:
*        about kT/C of 56U. Top-plate wiring (15 fF a side) is left out of the charge: 1 % of 57U.
*   amp  the whole stage (spice/storc_stage.spice) in the amplify configuration: set A's tops on the
*        summing nodes, C2 and C3 on OUT, C1's 27U on VREFP (D = 1), its CM unit on VCM; set B tracking
*        OUT (its real load); storc_cmp on OUT in reset (CK low); OTA hold switches off; CMFB in PH2; the
*        OTA and CMFB fed by storc_bias. Output noise V(OUTP, OUTN), integrated, over G = 56/29.
*   hold the same with set A holding: all 57U from OUT to the summing nodes. Over h = 56/57.
* DC bias for .noise only (no effect at signal frequencies, and made noiseless with noisy=0): 1 Gohm from
* each output to its summing node, and the switched-capacitor CMFB's steady state V(CMFB) = V(VCMB) +
* output CM - V(VCM) through 1 Gohm, as in the loop and ota benches.
* Integration 100 Hz to 100 GHz: the model's 4096-point FFT at 500 kS/s spans 8.2 ms (122 Hz a bin),
* so slower OTA flicker noise acts as offset; 100 GHz is far above every pole (a 400 ohm switch on
* 56U corners near 200 MHz).
* Printed (uV rms, differential, at the stage input):
*   vn_track_uv   A's sample
*   vn_amp_uv     amplify output noise / 1.931
*   vn_hold_uv    hold output noise / 0.982 (the first operation, review R9; beside the row)
*   vn_uv         sqrt(vn_track^2 + vn_amp^2): one sample plus one amplify, the locked row
*   vn_conv_uv    the converter's input-referred cascade, for the model's SNDR row: A's sample, then the hold at gain
*                 h = 56/57, then the amplify over G = 56/29 in each of the eleven later cycles, each output referred back
*                 through the gains before it:
*                   vn_conv^2 = vn_track^2 + vn_hold^2 + sum_{k=1..11} (vn_amp_out / (h G^k))^2
*                             = vn_track^2 + vn_hold^2 + (vn_amp / h)^2 * sum_{j=0..10} G^(-2j)
*                 (every amplify taken with the noise of this one, D = 1; the sum is about 1.366)
*   vn_amp_out_uv, vn_hold_out_uv: the output noise itself
* Checks that the noise sources are alive (from ngspice's per-generator totals, amplify copy):
*   ota_pair_uv   the input pair's share of the output noise of a check copy of storc_ota (schematic, unity
*                 feedback, its own bias): the stage is simulated from its extraction, whose devices have no
*                 schematic names, so the copy shows that the kit's MOS noise is alive at this corner
*   poly_uv       the share of the poly resistor (res_high_po RS in storc_bias; storc_ota has none)
*   trk_switch_uv the share of set A's VIN switch on C2, side P, in the sampled noise
* each must be nonzero: noise_dead = 1 if one is zero, and then vn_uv is not printed (the row fails).
* The direct linear solver stays SPARSE (KLU breaks .noise).
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* references and common mode: 50 ohm outside, MIM decoupling on chip as in storc_adc
vrps vrps 0 1.2
rrp vrps vrefp 50
vrns vrns 0 0.6
rrn vrns vrefn 50
vcms vcms 0 0.9
rcm vcms vcm 50
xdrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
xdrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4
* input at 0.9 V through 100 ohm a side (the driver); vin carries the .noise input (AC 1)
vin vips 0 dc 0.9 ac 1
rip vips vinp 100
vinn vins 0 0.9
rin vins vinn 100
* ---- trk: set A tracking VIN; summing nodes and outputs parked on VCM (their switches are off)
xtr vcm vcm vinp vinn vcm vcm vrefp vrefn vcm
+ hi lo lo hi hi lo lo hi lo hi lo hi lo hi hi lo lo hi lo hi vdd 0 storc_capset
bsp sp 0 v = (57*v(xtr.topp) - 27*v(xtr.b1p) - v(xtr.bcp) - 28*v(xtr.b2p) - v(xtr.b3p)) / 56
bsn sn 0 v = (57*v(xtr.topn) - 27*v(xtr.b1n) - v(xtr.bcn) - 28*v(xtr.b2n) - v(xtr.b3n)) / 56
* ---- amp: the stage amplifying with D = 1; set A (TOPVCM FB VIN OUT1 OUT2 BVCM CMVCM B3VCM REFP REFN):
*      FB, OUT2, CMVCM, REFP on; set B tracking OUT: TOPVCM, OUT1, OUT2, B3VCM on; HOLD off
xba iba vcmba vdd 0 storc_bias
xam vinp vinn vrefp vrefn vcm oap oan iba vcmba lo hi hi lo
+ lo hi hi lo lo hi lo hi hi lo lo hi hi lo lo hi hi lo lo hi
+ hi lo lo hi lo hi hi lo hi lo lo hi lo hi hi lo lo hi lo hi
+ lo hi vdd 0 storc_stage
xcma oap oan lo dam dbam vdd 0 storc_cmp
ramp oap xam.sump 1G noisy=0
ramn oan xam.sumn 1G noisy=0
ecma cmdca 0 vol='v(vcmba) + (v(oap) + v(oan))/2 - v(vcm)'
rcma cmdca xam.cmfb 1G noisy=0
* ---- hold: the stage with set A holding: FB, OUT1, OUT2 on; set B tracking OUT as above
xbh ibh vcmbh vdd 0 storc_bias
xho vinp vinn vrefp vrefn vcm ohp ohn ibh vcmbh lo hi hi lo
+ lo hi hi lo lo hi hi lo hi lo lo hi lo hi lo hi lo hi lo hi
+ hi lo lo hi lo hi hi lo hi lo lo hi lo hi hi lo lo hi lo hi
+ lo hi vdd 0 storc_stage
xcmh ohp ohn lo dh dbh vdd 0 storc_cmp
rhop ohp xho.sump 1G noisy=0
rhon ohn xho.sumn 1G noisy=0
ecmh cmdch 0 vol='v(vcmbh) + (v(ohp) + v(ohn))/2 - v(vcm)'
rcmh cmdch xho.cmfb 1G noisy=0
* ---- check copy of the OTA (schematic) in unity feedback, for ota_pair_uv only
xbc ibc vcmbc vdd 0 storc_bias
xoc ocn ocp ocp ocn cmc ibc vdd 0 storc_ota
ecmc cmc 0 vol='v(vcmbc) + (v(ocp) + v(ocn))/2 - v(vcm)'
.include "$ROOT/spice/storc_stage.spice"
.control
op
let ocm_amp_mv = 1e3 * ((v(oap) + v(oan))/2 - v(vcm))
let ocm_hold_mv = 1e3 * ((v(ohp) + v(ohn))/2 - v(vcm))
echo "ocm_amp_mv = $&ocm_amp_mv"
echo "ocm_hold_mv = $&ocm_hold_mv"
* each noise analysis makes its own plots: the figures are carried between them in variables
noise v(sp,sn) vin dec 20 100 100G 10000
let x = 1e6 * onoise_total
set vtrk = "$&x"
let x = 1e6 * onoise_total.m.xtr.xsp11.xmn.msky130_fd_pr__nfet_01v8_lvt
set swtrk = "$&x"
noise v(oap,oan) vin dec 20 100 100G 10000
let x = 1e6 * onoise_total
set vamp = "$&x"
let x = 1e6 * onoise_total_r.xba.xrs.rbody
set vpoly = "$&x"
noise v(ocp,ocn) vin dec 20 100 100G 10000
let x = 1e6 * sqrt(onoise_total.m.xoc.xm1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xoc.xm2.msky130_fd_pr__nfet_01v8^2)
set vpair = "$&x"
noise v(ohp,ohn) vin dec 20 100 100G 10000
let vn_hold_out_uv = 1e6 * onoise_total
let vn_hold_uv = vn_hold_out_uv * 57 / 56
let vn_track_uv = $vtrk
let trk_switch_uv = $swtrk
let vn_amp_out_uv = $vamp
let vn_amp_uv = vn_amp_out_uv * 29 / 56
let ota_pair_uv = $vpair
let poly_uv = $vpoly
let vn_uv = sqrt(vn_track_uv^2 + vn_amp_uv^2)
let gsum = 0
let j = 0
while j < 11
  let gsum = gsum + (29/56)^(2*j)
  let j = j + 1
end
let vn_conv_uv = sqrt(vn_track_uv^2 + vn_hold_uv^2 + (vn_amp_uv * 57/56)^2 * gsum)
let noise_dead = 0
if (ota_pair_uv = 0) | (poly_uv = 0) | (trk_switch_uv = 0)
  let noise_dead = 1
end
echo "vn_track_uv = $&vn_track_uv"
echo "vn_amp_out_uv = $&vn_amp_out_uv"
echo "vn_amp_uv = $&vn_amp_uv"
echo "vn_hold_out_uv = $&vn_hold_out_uv"
echo "vn_hold_uv = $&vn_hold_uv"
echo "ota_pair_uv = $&ota_pair_uv"
echo "poly_uv = $&poly_uv"
echo "trk_switch_uv = $&trk_switch_uv"
echo "noise_dead = $&noise_dead"
if noise_dead = 0
  echo "vn_uv = $&vn_uv"
  echo "vn_conv_uv = $&vn_conv_uv"
end
.endc
.end
