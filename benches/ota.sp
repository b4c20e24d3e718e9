* ota: open-loop differential gain of storc_ota over its output swing, with storc_bias and storc_cmfb
vdd vdd 0 {vdd}
vso vdd vddo 0
vcms vcms 0 0.9
rcm vcms vcm 50
* CMFB held in refresh (PH2)
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
vid d 0 0
einp inp 0 vol='v(vcm) + v(d)/2'
einn inn 0 vol='v(vcm) - v(d)/2'
xb ibias vcmb vdd 0 storc_bias
xo inp inn outp outn cmfb ibias vddo 0 storc_ota
xc outp outn cmfb vcm vcmb ph1 ph1b ph2 ph2b vdd 0 storc_cmfb
* the sweep is centred on VCM + ocm_target: by default VCM - 10 mV, the lowest output common mode
* that row output_cm allows the converter, where the NMOS cascodes have the least headroom; the
* model bench gives the stage's own common mode
.param ocm_shift=0 ocm_set=1 ocm_target=-0.010
.csparam ocm_set={ocm_set}
.csparam ocm_target={ocm_target}
* CMFB's DC steady state
ecmdc cmdc 0 vol='v(vcmb) + (v(outp) + v(outn))/2 - v(vcm) - ocm_shift'
rcmdc cmdc cmfb 1G
* next stage on each output (no effect at DC)
xl1 outp vcm sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=56 m=56
xl2 outn vcm sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=56 m=56
* gm copy, outputs held at VCM
xb2 ibias2 vcmb2 vdd 0 storc_bias
xo2 inp inn op2 on2 vcmb2 ibias2 vdd 0 storc_ota
vop2 op2 0 0.9
von2 on2 0 0.9
.control
if ocm_set > 0.5
  op
  let ocm_own = (v(outp) + v(outn)) / 2 - v(vcm)
  let shift = ocm_target - ocm_own
  alterparam ocm_shift = $&shift
  reset
end
save all @m.xo.xmp1.msky130_fd_pr__pfet_01v8[vds] @m.xo.xmp1.msky130_fd_pr__pfet_01v8[vdsat] @m.xo.xmp2.msky130_fd_pr__pfet_01v8[vds] @m.xo.xmp2.msky130_fd_pr__pfet_01v8[vdsat] @m.xo.xmp3.msky130_fd_pr__pfet_01v8[vds] @m.xo.xmp3.msky130_fd_pr__pfet_01v8[vdsat] @m.xo.xmp4.msky130_fd_pr__pfet_01v8[vds] @m.xo.xmp4.msky130_fd_pr__pfet_01v8[vdsat] @m.xo.xmn3.msky130_fd_pr__nfet_01v8[vds] @m.xo.xmn3.msky130_fd_pr__nfet_01v8[vdsat] @m.xo.xmn4.msky130_fd_pr__nfet_01v8[vds] @m.xo.xmn4.msky130_fd_pr__nfet_01v8[vdsat] @m.xo.xmn5.msky130_fd_pr__nfet_01v8[vds] @m.xo.xmn5.msky130_fd_pr__nfet_01v8[vdsat] @m.xo.xmn6.msky130_fd_pr__nfet_01v8[vds] @m.xo.xmn6.msky130_fd_pr__nfet_01v8[vdsat] @m.xo.xmn7.msky130_fd_pr__nfet_01v8[vds] @m.xo.xmn7.msky130_fd_pr__nfet_01v8[vdsat] @m.xo.xmn8.msky130_fd_pr__nfet_01v8[vds] @m.xo.xmn8.msky130_fd_pr__nfet_01v8[vdsat]
dc vid -4m 4m 8u
let vod = v(outp) - v(outn)
let a = deriv(vod)
let adb = db(abs(a))
let inw = abs(vod) le 0.6
let nin = mean(inw) * length(inw)
let vodmax = vecmax(vod)
let vodmin = vecmin(vod)
let gmd = deriv(i(vop2) - i(von2))
meas dc gm0 find gmd at=0
meas dc ivdd find i(vso) at=0
* lowest gain within +-0.6 V
let gain = vecmin(adb + 1000 * (1 - inw))
let gm_ms = abs(gm0) * 1e3
meas dc vddv find v(vdd) at=0
let power_mw = abs(ivdd) * vddv * 1e3
if (vodmax > 0.6) & (vodmin < -0.6) & (nin > 10)
  echo "gain_db = $&gain"
else
  echo "sweep did not cover the +-0.6 V output: vod $&vodmin to $&vodmax"
end
meas dc amid find adb at=0
echo "gain_mid_db = $&amid"
let ocm_w = (v(outp) + v(outn)) / 2 - v(vcm)
meas dc ocm_v find ocm_w at=0
let ocm_mv = 1e3 * ocm_v
echo "ocm_mv = $&ocm_mv"
* gain table for the model, vod = -0.6 + 0.1 K V
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
  let vodk = -0.6 + 0.1 * $k
  let gk = 1e9
  meas dc gk find adb when vod=$&vodk
  if gk > 1e8
    echo "ota: no gain at vod = $&vodk V"
  else
    echo "gain_vod_{$k}_db = $&gk"
  end
end
echo "gm_ms = $&gm_ms"
echo "power_mw = $&power_mw"
* HEADROOM, Vds - Vdsat over the swing
let h_xmp1 = vecmin(1e3 * (abs(@m.xo.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo.xmp1.msky130_fd_pr__pfet_01v8[vdsat])) + 1e6 * (1 - inw))
let h_xmp2 = vecmin(1e3 * (abs(@m.xo.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo.xmp2.msky130_fd_pr__pfet_01v8[vdsat])) + 1e6 * (1 - inw))
let hr_src_mv = h_xmp1
if h_xmp2 < hr_src_mv
  let hr_src_mv = h_xmp2
end
let h_xmp3 = vecmin(1e3 * (abs(@m.xo.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo.xmp3.msky130_fd_pr__pfet_01v8[vdsat])) + 1e6 * (1 - inw))
let h_xmp4 = vecmin(1e3 * (abs(@m.xo.xmp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo.xmp4.msky130_fd_pr__pfet_01v8[vdsat])) + 1e6 * (1 - inw))
let hr_pcas_mv = h_xmp3
if h_xmp4 < hr_pcas_mv
  let hr_pcas_mv = h_xmp4
end
let h_xmn3 = vecmin(1e3 * (abs(@m.xo.xmn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmn3.msky130_fd_pr__nfet_01v8[vdsat])) + 1e6 * (1 - inw))
let h_xmn4 = vecmin(1e3 * (abs(@m.xo.xmn4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmn4.msky130_fd_pr__nfet_01v8[vdsat])) + 1e6 * (1 - inw))
let hr_ncas_mv = h_xmn3
if h_xmn4 < hr_ncas_mv
  let hr_ncas_mv = h_xmn4
end
let h_xmn5 = vecmin(1e3 * (abs(@m.xo.xmn5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmn5.msky130_fd_pr__nfet_01v8[vdsat])) + 1e6 * (1 - inw))
let h_xmn6 = vecmin(1e3 * (abs(@m.xo.xmn6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmn6.msky130_fd_pr__nfet_01v8[vdsat])) + 1e6 * (1 - inw))
let hr_sink_mv = h_xmn5
if h_xmn6 < hr_sink_mv
  let hr_sink_mv = h_xmn6
end
let h_xmn7 = vecmin(1e3 * (abs(@m.xo.xmn7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmn7.msky130_fd_pr__nfet_01v8[vdsat])) + 1e6 * (1 - inw))
let h_xmn8 = vecmin(1e3 * (abs(@m.xo.xmn8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xo.xmn8.msky130_fd_pr__nfet_01v8[vdsat])) + 1e6 * (1 - inw))
let hr_cmfb_mv = h_xmn7
if h_xmn8 < hr_cmfb_mv
  let hr_cmfb_mv = h_xmn8
end
let headroom_min_mv = hr_src_mv
if hr_pcas_mv < headroom_min_mv
  let headroom_min_mv = hr_pcas_mv
end
if hr_ncas_mv < headroom_min_mv
  let headroom_min_mv = hr_ncas_mv
end
if hr_sink_mv < headroom_min_mv
  let headroom_min_mv = hr_sink_mv
end
if hr_cmfb_mv < headroom_min_mv
  let headroom_min_mv = hr_cmfb_mv
end
echo "hr_src_mv = $&hr_src_mv"
echo "hr_pcas_mv = $&hr_pcas_mv"
echo "hr_ncas_mv = $&hr_ncas_mv"
echo "hr_sink_mv = $&hr_sink_mv"
echo "hr_cmfb_mv = $&hr_cmfb_mv"
echo "headroom_min_mv = $&headroom_min_mv"
.endc
.end
