* noise: input-referred noise of storc_stage, one sample and one amplify, from .noise
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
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
* input, 100 ohm a side; vin carries the AC input
vin vips 0 dc 0.9 ac 1
rip vips vinp 100
vinn vins 0 0.9
rin vins vinn 100
* TRK: set A tracking VIN, other nodes parked on VCM
xtr vcm vcm vinp vinn vcm vcm vrefp vrefn vcm
+ hi lo lo hi hi lo lo hi lo hi lo hi lo hi hi lo lo hi lo hi vdd 0 storc_capset
* charge that A keeps, over the 56U that take the signal
bsp sp 0 v = (57*v(xtr.topp) - 27*v(xtr.b1p) - v(xtr.bcp) - 28*v(xtr.b2p) - v(xtr.b3p)) / 56
bsn sn 0 v = (57*v(xtr.topn) - 27*v(xtr.b1n) - v(xtr.bcn) - 28*v(xtr.b2n) - v(xtr.b3n)) / 56
* AMP: set A amplifies with D = 1, set B tracks OUT
xba iba vcmba vdd 0 storc_bias
xam vinp vinn vrefp vrefn vcm oap oan iba vcmba lo hi hi lo
+ lo hi hi lo lo hi lo hi hi lo lo hi hi lo lo hi hi lo lo hi
+ hi lo lo hi lo hi hi lo hi lo lo hi lo hi hi lo lo hi lo hi
+ lo hi vdd 0 storc_stage
xcma oap oan lo dam dbam vdd 0 storc_cmp
* DC bias only, noiseless
ramp oap xam.sump 1G noisy=0
ramn oan xam.sumn 1G noisy=0
* AC current into the outputs for the feedback factor
ibeta oan oap dc 0 ac 1u
ecma cmdca 0 vol='v(vcmba) + (v(oap) + v(oan))/2 - v(vcm)'
rcma cmdca xam.cmfb 1G noisy=0
* HOLD: set A holds, set B tracks OUT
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
* CHECK COPY of the OTA, for ota_pair_uv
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
* figures carried between plots in variables; no KLU, it breaks .noise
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
* cascade over the eleven later amplifies
let gsum = 0
let j = 0
while j < 11
  let gsum = gsum + (29/56)^(2*j)
  let j = j + 1
end
let vn_conv_uv = sqrt(vn_track_uv^2 + vn_hold_uv^2 + (vn_amp_uv * 57/56)^2 * gsum)
* noise sources alive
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
* FEEDBACK FACTOR of the amplify at 1 MHz, the input source quiet
alter vin acmag=0
ac lin 1 1Meg 1Meg
let beta = real((v(xam.sump) - v(xam.sumn)) / (v(oap) - v(oan)))
if (beta > 0.2) & (beta < 0.8)
  echo "beta = $&beta"
else
  echo "noise: beta not measured ($&beta)"
end
.endc
.end
