* bias: start-up of storc_bias from a 0 V supply ramp (schematic), with the OTA and CMFB as its loads
* VDD ramps from 0 V at t = 0 to {vdd} at 1 us, through 10 ohm; the run lasts 20 us.
* Operating point (ibias_ua): the OTA bias current IBOTA (into the OTA's IBIAS) at the DC operating
* point of the same circuit at the final supply (vsup's dc value), with the live state of the core
* forced by .nodeset on VPB, VBN and the start-up node X (the live values at tt). It is taken from
* that operating point, never from the transient, so a core that stays dead cannot define its own
* reference. The operating point counts as live only above 2 uA (a tenth of the design current;
* a dead core carries under 1 nA at the corners run); below that start_us is the whole run.
* start_us: from the start of the supply ramp (t = 0) to the time from which IBOTA stays within 2 %
* of ibias_ua to the end of the run; the whole run (20 us) when it never gets there.
* t90_us: when VDD reaches 90 % of its final value (for the converter's settling count).
* ifin_ua: IBOTA at the end of the run. bias_power_mw: storc_bias's own supply current at the end
* of the run times the supply, IBOTA included. The CMFB clocks are held in the refresh state (PH2 on).
vsup sup 0 dc {vdd} pwl(0 0 1u {vdd})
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
* live state of the core (its operating point at tt): the mirror gate VPB 1.27 V below VDD, VBN
* 0.63 V, X near 0 V (start-up released)
.nodeset v(xb.vpb)={vdd-1.27} v(xb.vbn)=0.63 v(xb.x)=0
.control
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
