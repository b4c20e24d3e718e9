* bias: start-up of storc_bias from a 0 V supply ramp (schematic), with the OTA and CMFB as its loads
* VDD ramps 0 to {vdd} in 1 us (from 1 us) through 10 ohm. start_us: from the supply reaching 90 % of its final
* value to the OTA bias current (IBOTA into the OTA's IBIAS) last entering, and then staying within, 10 % of its value
* at 20 us. bias_power_mw: storc_bias's own supply current at 20 us times the supply, IBOTA included.
* ibias_ua: that final current. The CMFB clocks are held in the refresh state (PH2 on).
vsup sup 0 pwl(0 0 1u 0 2u {vdd})
rsup sup vdd 10
vsb vdd vddb 0
vib ibota ibx 0
vcms vcms 0 0.9
rcm vcms vcm 50
vph1 ph1 0 0
vph1b ph1b vdd 0
vph2 ph2 vdd 0
vph2b ph2b 0 0
xb ibota vcmb vddb 0 storc_bias
xo vcm vcm outp outn cmfb ibx vdd 0 storc_ota
xc outp outn cmfb vcm vcmb ph1 ph1b ph2 ph2b vdd 0 storc_cmfb
.control
tran 2n 20u
meas tran vfin find v(vdd) at=20u
meas tran ifin find i(vib) at=20u
meas tran isup find i(vsb) at=20u
let v90 = 0.9 * vfin
meas tran t90 when v(vdd)=v90 rise=1
let ifin = abs(ifin)
let ilo = 0.9 * ifin
let ihi = 1.1 * ifin
let ib = abs(i(vib))
let outside = (ib lt ilo) | (ib gt ihi)
let k = length(outside) - 1
let tlast = 0
while k > 0
  if outside[k] > 0
    let tlast = time[k]
    break
  end
  let k = k - 1
end
let ts = tlast - t90
if ts < 0
  let ts = 0
end
let start_us = ts * 1e6
let ibias_ua = ifin * 1e6
let bias_power_mw = abs(isup) * vfin * 1e3
echo "start_us = $&start_us"
echo "ibias_ua = $&ibias_ua"
echo "bias_power_mw = $&bias_power_mw"
.endc
.end
