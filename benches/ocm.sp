* ocm: the converter's output common mode at PH2E once its CMFB has converged
.include "$ROOT/benches/converter.inc"

* reltol 1e-4 without bypass: at the adc bench's looser options the steps across the switches'
* clock edges put the common mode 4-15 mV low (design notes)
.options method=trap klu bypass=0 xtrtol=7 reltol=1e-4
.tran 10n 8u uic
.control
save vdds vcm xadc.outp xadc.outn xadc.ph2e
run
meas tran vsup find v(vdds) at=7u
let h = vsup/2
let vocm_w = (v(xadc.outp) + v(xadc.outn))/2 - v(vcm)
* PH2E FALLS 4.5-7.9 us: clocks 1-12 held (settling count), then the first calibration clocks
* the SC CMFB settles with a time constant of 6-8 clocks, so a drift under 2 mV between the means
* of clocks 1-6 and 7-12 leaves about 2 mV or less to go
let k = 1
let t_last = 0
let missing = 0
let sum_a = 0
let sum_b = 0
let sum_c = 0
let held = 0
let lo = 1
let hi = -1
while k <= 28
  let t_e = 0
  meas tran t_e when v(xadc.ph2e)=$&h fall=$&k td=4.45u
  if t_e <= t_last
    let missing = missing + 1
  end
  let t_last = t_e
  meas tran e_k find vocm_w at=$&t_e
  if k <= 6
    let sum_a = sum_a + e_k
  end
  if (k > 6) & (k <= 12)
    let sum_b = sum_b + e_k
    if abs(e_k) > held
      let held = abs(e_k)
    end
  end
  if k > 12
    let sum_c = sum_c + e_k
    if e_k < lo
      let lo = e_k
    end
    if e_k > hi
      let hi = e_k
    end
  end
  let k = k + 1
end
let vocm_held_mv = 1e3 * sum_b / 6
let vocm_drift_mv = 1e3 * (sum_b - sum_a) / 6
let vocm_abs_mv = 1e3 * held
* calibration clocks, printed: they add the CM loop's recovery from a slewing step
let vocm_amp_mean_mv = 1e3 * sum_c / 16
let vocm_amp_lo_mv = 1e3 * lo
let vocm_amp_hi_mv = 1e3 * hi
let t_last_us = t_last * 1e6
echo "vocm_held_mv = $&vocm_held_mv"
echo "vocm_drift_mv = $&vocm_drift_mv"
echo "vocm_amp_mean_mv = $&vocm_amp_mean_mv"
echo "vocm_amp_lo_mv = $&vocm_amp_lo_mv"
echo "vocm_amp_hi_mv = $&vocm_amp_hi_mv"
echo "t_last_us = $&t_last_us"
* the figure only from a converged CMFB with every PH2E fall found
if (missing < 0.5) & (abs(vocm_drift_mv) <= 2)
  echo "vocm_abs_mv = $&vocm_abs_mv"
else
  echo "ocm: no figure, $&missing PH2E falls missing, drift $&vocm_drift_mv mV"
end
.endc
.end
