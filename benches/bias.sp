* bias: start-up of storc_bias from a 0 V supply ramp, OTA and CMFB as loads
vsup sup 0 dc {vdd} pwl(0 0 1u {vdd})
rsup sup vdd 10
vsb vdd vddb 0
vib ibota ibx 0
vcms vcms 0 0.9
rcm vcms vcm 50
* CMFB held in refresh (PH2)
vph1 ph1 0 0
vph1b ph1b vdd 0
vph2 ph2 vdd 0
vph2b ph2b 0 0
xb ibota vcmb vddb 0 storc_bias
xo vcm vcm outp outn cmfb ibx vdd 0 storc_ota
xc outp outn cmfb vcm vcmb ph1 ph1b ph2 ph2b vdd 0 storc_cmfb
* live core at tt, start-up released
.nodeset v(xb.vpb)={vdd-1.27} v(xb.vbn)=0.63 v(xb.x)=0
.control
* IBOTA from the forced op, never the transient: a dead core must not set its own reference
op
let iop = abs(i(vib))
set iopv = $&iop
tran 2n 20u
let tend = 20u
meas tran vfin find v(vdd) at=20u
meas tran ifin find i(vib) at=20u
meas tran isup find i(vsb) at=20u
let v90 = 0.9 * vfin
meas tran t90 when v(vdd)=v90 rise=1
let iop = $iopv
let ilo = 0.98 * iop
let ihi = 1.02 * iop
let ib = abs(i(vib))
let outside = (ib lt ilo) | (ib gt ihi)
let n = length(outside)
let k = n - 1
let tin = tend
if outside[k] = 0
  let tin = 0
  while k > 0
    if outside[k - 1] > 0
      let tin = time[k]
      break
    end
    let k = k - 1
  end
end
* live above a tenth of the design current
if iop < 2e-6
  echo "operating point not live: IBOTA $&iop A at the final supply"
  let tin = tend
end
let start_us = tin * 1e6
let ibias_ua = iop * 1e6
let ifin_ua = abs(ifin) * 1e6
let t90_us = t90 * 1e6
let bias_power_mw = abs(isup) * vfin * 1e3
echo "start_us = $&start_us"
echo "ibias_ua = $&ibias_ua"
echo "ifin_ua = $&ifin_ua"
echo "t90_us = $&t90_us"
echo "bias_power_mw = $&bias_power_mw"
.endc
.end
