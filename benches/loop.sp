* loop: stability of storc_ota with storc_cmfb and storc_bias in the stage's three configurations
vdd vdd 0 {vdd}
vcms vcms 0 0.9
rcm vcms vcm 50
vph1 ph1 0 0
vph1b ph1b vdd 0
vph2 ph2 vdd 0
vph2b ph2b 0 0
* COPY H: hold
xbh ibiash vcmbh vdd 0 storc_bias
xoh inph innh oahp oahn cmfbh ibiash vdd 0 storc_ota
vxhp obhp oahp dc 0 ac 0
ixhp 0 oahp dc 0 ac 0
vxhn obhn oahn dc 0 ac 0
ixhn 0 oahn dc 0 ac 0
* CMFB's DC steady state, without its switches' charge injection: the output CM printed here sits
* 10-31 mV above the converter's, which the ocm bench reads
ecmh cmdch 0 vol='v(vcmbh) + (v(obhp) + v(obhn))/2 - v(vcm)'
rcmh cmdch cmfbh 1G
xfhp inph obhn sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=57 m=57
xfhn innh obhp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=57 m=57
xlhp vcm obhp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=56 m=56
xlhn vcm obhn sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=56 m=56
cbhp obhp 0 {57f+56f+50f}
cbhn obhn 0 {57f+56f+50f}
cshp inph 0 20f
cshn innh 0 20f
* DC path, bias only
rdhp obhn inph 1G
rdhn obhp innh 1G
xch obhp obhn cmfbh vcm vcmbh ph1 ph1b ph2 ph2b vdd 0 storc_cmfb
* COPY A: amplify
xba ibiasa vcmba vdd 0 storc_bias
xoa inpa inna oaap oaan cmfba ibiasa vdd 0 storc_ota
vxap obap oaap dc 0 ac 0
ixap 0 oaap dc 0 ac 0
vxan oban oaan dc 0 ac 0
ixan 0 oaan dc 0 ac 0
ecma cmdca 0 vol='v(vcmba) + (v(obap) + v(oban))/2 - v(vcm)'
rcma cmdca cmfba 1G
xfap inpa oban sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=29 m=29
xfan inna obap sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=29 m=29
xrap inpa vcm sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=28 m=28
xran inna vcm sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=28 m=28
xlap vcm obap sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=56 m=56
xlan vcm oban sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=56 m=56
cbap obap 0 {29f+56f+50f}
cban oban 0 {29f+56f+50f}
csap inpa 0 20f
csan inna 0 20f
rdap oban inpa 1G
rdan obap inna 1G
xca obap oban cmfba vcm vcmba ph1 ph1b ph2 ph2b vdd 0 storc_cmfb
* COPY P: held (PH1)
xbp ibiasp vcmbp vdd 0 storc_bias
xop inpp innp oapp oapn cmfbp ibiasp vdd 0 storc_ota
vxpp obpp oapp dc 0 ac 0
ixpp 0 oapp dc 0 ac 0
vxpn obpn oapn dc 0 ac 0
ixpn 0 oapn dc 0 ac 0
ecmp cmdcp 0 vol='v(vcmbp) + (v(obpp) + v(obpn))/2 - v(vcm)'
rcmp cmdcp cmfbp 1G
xsp1 inpp vcm vdd 0 vdd 0 storc_tg
xsp2 innp vcm vdd 0 vdd 0 storc_tg
xsp3 obpp obpn vdd 0 vdd 0 storc_tg
cbpp obpp 0 50f
cbpn obpn 0 50f
cspp inpp 0 20f
cspn innp 0 20f
xcp obpp obpn cmfbp vcm vcmbp ph1b ph1 ph2b ph2 vdd 0 storc_cmfb
.control
op
let vocm_a = (v(obap) + v(oban))/2
let vocm_h = (v(obhp) + v(obhn))/2
let vocm_p = (v(obpp) + v(obpn))/2
let e1 = abs(vocm_a - v(vcm))
let e2 = abs(vocm_h - v(vcm))
let e3 = abs(vocm_p - v(vcm))
let vocm_err_mv = 1e3 * e1
if e2 > e1
  let vocm_err_mv = 1e3 * e2
end
if 1e3 * e3 > vocm_err_mv
  let vocm_err_mv = 1e3 * e3
end
let vocm_v = vocm_a
echo "vocm_v = $&vocm_v"
echo "vocm_err_mv = $&vocm_err_mv"
* DIFFERENTIAL, VOLTAGE INJECTION
alter @vxhp[acmag] = 0.5
alter @vxhp[acphase] = 0
alter @ixhp[acmag] = 0
alter @ixhp[acphase] = 0
alter @vxhn[acmag] = 0.5
alter @vxhn[acphase] = 180
alter @ixhn[acmag] = 0
alter @ixhn[acphase] = 180
alter @vxap[acmag] = 0.5
alter @vxap[acphase] = 0
alter @ixap[acmag] = 0
alter @ixap[acphase] = 0
alter @vxan[acmag] = 0.5
alter @vxan[acphase] = 180
alter @ixan[acmag] = 0
alter @ixan[acphase] = 180
alter @vxpp[acmag] = 0.5
alter @vxpp[acphase] = 0
alter @ixpp[acmag] = 0
alter @ixpp[acphase] = 0
alter @vxpn[acmag] = 0.5
alter @vxpn[acphase] = 180
alter @ixpn[acmag] = 0
alter @ixpn[acphase] = 180
ac dec 40 10k 10G
* DIFFERENTIAL, CURRENT INJECTION
alter @vxhp[acmag] = 0
alter @vxhp[acphase] = 0
alter @ixhp[acmag] = 0.5
alter @ixhp[acphase] = 0
alter @vxhn[acmag] = 0
alter @vxhn[acphase] = 180
alter @ixhn[acmag] = 0.5
alter @ixhn[acphase] = 180
alter @vxap[acmag] = 0
alter @vxap[acphase] = 0
alter @ixap[acmag] = 0.5
alter @ixap[acphase] = 0
alter @vxan[acmag] = 0
alter @vxan[acphase] = 180
alter @ixan[acmag] = 0.5
alter @ixan[acphase] = 180
alter @vxpp[acmag] = 0
alter @vxpp[acphase] = 0
alter @ixpp[acmag] = 0.5
alter @ixpp[acphase] = 0
alter @vxpn[acmag] = 0
alter @vxpn[acphase] = 180
alter @ixpn[acmag] = 0.5
alter @ixpn[acphase] = 180
ac dec 40 10k 10G
* COMMON MODE, VOLTAGE INJECTION
alter @vxhp[acmag] = 0.5
alter @vxhp[acphase] = 0
alter @ixhp[acmag] = 0
alter @ixhp[acphase] = 0
alter @vxhn[acmag] = 0.5
alter @vxhn[acphase] = 0
alter @ixhn[acmag] = 0
alter @ixhn[acphase] = 0
alter @vxap[acmag] = 0.5
alter @vxap[acphase] = 0
alter @ixap[acmag] = 0
alter @ixap[acphase] = 0
alter @vxan[acmag] = 0.5
alter @vxan[acphase] = 0
alter @ixan[acmag] = 0
alter @ixan[acphase] = 0
alter @vxpp[acmag] = 0.5
alter @vxpp[acphase] = 0
alter @ixpp[acmag] = 0
alter @ixpp[acphase] = 0
alter @vxpn[acmag] = 0.5
alter @vxpn[acphase] = 0
alter @ixpn[acmag] = 0
alter @ixpn[acphase] = 0
ac dec 40 10k 10G
* COMMON MODE, CURRENT INJECTION
alter @vxhp[acmag] = 0
alter @vxhp[acphase] = 0
alter @ixhp[acmag] = 0.5
alter @ixhp[acphase] = 0
alter @vxhn[acmag] = 0
alter @vxhn[acphase] = 0
alter @ixhn[acmag] = 0.5
alter @ixhn[acphase] = 0
alter @vxap[acmag] = 0
alter @vxap[acphase] = 0
alter @ixap[acmag] = 0.5
alter @ixap[acphase] = 0
alter @vxan[acmag] = 0
alter @vxan[acphase] = 0
alter @ixan[acmag] = 0.5
alter @ixan[acphase] = 0
alter @vxpp[acmag] = 0
alter @vxpp[acphase] = 0
alter @ixpp[acmag] = 0.5
alter @ixpp[acphase] = 0
alter @vxpn[acmag] = 0
alter @vxpn[acphase] = 0
alter @ixpn[acmag] = 0.5
alter @ixpn[acphase] = 0
ac dec 40 10k 10G
* the AC runs are plots ac1 (dm, voltage), ac2 (dm, current), ac3 (cm, voltage), ac4 (cm, current)
* T = (Tv Ti - 1) / (Tv + Ti + 2)
let va = ac1.v(oahp) - ac1.v(oahn)
let vb = ac1.v(obhp) - ac1.v(obhn)
let tv = -va / vb
let ib = -(ac2.i(vxhp) - ac2.i(vxhn))
let ia = ib - 1
let ti = -ia / ib
let tl = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
meas ac fc_dm_h when tdb=0 fall=1
meas ac ph_dm_h find tph at=fc_dm_h
meas ac t0_dm_h find tdb at=10e3
let pm_dm_h = 180 + ph_dm_h
let fc_dm_h_mhz = fc_dm_h / 1e6
let va = ac1.v(oaap) - ac1.v(oaan)
let vb = ac1.v(obap) - ac1.v(oban)
let tv = -va / vb
let ib = -(ac2.i(vxap) - ac2.i(vxan))
let ia = ib - 1
let ti = -ia / ib
let tl = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
meas ac fc_dm_a when tdb=0 fall=1
meas ac ph_dm_a find tph at=fc_dm_a
meas ac t0_dm_a find tdb at=10e3
let pm_dm_a = 180 + ph_dm_a
let fc_dm_a_mhz = fc_dm_a / 1e6
let va = ac3.v(oahp) + ac3.v(oahn)
let vb = ac3.v(obhp) + ac3.v(obhn)
let tv = -va / vb
let ib = -(ac4.i(vxhp) + ac4.i(vxhn))
let ia = ib - 1
let ti = -ia / ib
let tl = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
meas ac fc_cm_h when tdb=0 fall=1
meas ac ph_cm_h find tph at=fc_cm_h
meas ac t0_cm_h find tdb at=10e3
let pm_cm_h = 180 + ph_cm_h
let fc_cm_h_mhz = fc_cm_h / 1e6
let va = ac3.v(oaap) + ac3.v(oaan)
let vb = ac3.v(obap) + ac3.v(oban)
let tv = -va / vb
let ib = -(ac4.i(vxap) + ac4.i(vxan))
let ia = ib - 1
let ti = -ia / ib
let tl = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
meas ac fc_cm_a when tdb=0 fall=1
meas ac ph_cm_a find tph at=fc_cm_a
meas ac t0_cm_a find tdb at=10e3
let pm_cm_a = 180 + ph_cm_a
let fc_cm_a_mhz = fc_cm_a / 1e6
let va = ac3.v(oapp) + ac3.v(oapn)
let vb = ac3.v(obpp) + ac3.v(obpn)
let tv = -va / vb
let ib = -(ac4.i(vxpp) + ac4.i(vxpn))
let ia = ib - 1
let ti = -ia / ib
let tl = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
meas ac fc_cm_p when tdb=0 fall=1
meas ac ph_cm_p find tph at=fc_cm_p
meas ac t0_cm_p find tdb at=10e3
let pm_cm_p = 180 + ph_cm_p
let fc_cm_p_mhz = fc_cm_p / 1e6
echo "pm_hold_deg = $&pm_dm_h"
echo "pm_amp_deg = $&pm_dm_a"
echo "cm_pm_hold_deg = $&pm_cm_h"
echo "cm_pm_amp_deg = $&pm_cm_a"
echo "cm_pm_held_deg = $&pm_cm_p"
echo "ugf_hold_mhz = $&fc_dm_h_mhz"
echo "ugf_amp_mhz = $&fc_dm_a_mhz"
echo "ugf_cm_held_mhz = $&fc_cm_p_mhz"
let pm_deg = pm_dm_h
if pm_dm_a < pm_deg
  let pm_deg = pm_dm_a
end
let cm_pm_deg = pm_cm_h
if pm_cm_a < cm_pm_deg
  let cm_pm_deg = pm_cm_a
end
if pm_cm_p < cm_pm_deg
  let cm_pm_deg = pm_cm_p
end
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
