* offset: the residues and decisions of two conversions of storc_adc, for the model's stage constants; each set's offset from zero amplifies
* zero_only=1 (a .param after the deck) runs the zero amplifies only, for mismatch samples
.param zero_only=0
.csparam zero_only={zero_only}
.include "$ROOT/benches/driven.inc"
.control
* the first seven amplifies of two conversions, every decision forced as an ideal stage takes it:
* each set amplifies with D = 0 and 1 after the other set's D = 0 and 1 within the first five,
* residues 50 mV or more from a decision's threshold, so that the comparator's offset plays no part
let nidle = 1
let nconv = 2
let nper = 12
compose vin values 0.12 0.34
let vin[1] = -vin[1]
compose forced values 1 0 0 1 1 0 1 1 0 0 0 0 0 1 1 0 1 0 1 0 1 0
let force = 0 * vector(24) - 1
let n = 0
while n < 11
  let force[1 + n] = forced[n]
  let force[13 + n] = forced[11 + n]
  let n = n + 1
end
.endc
.include "$ROOT/benches/norm.inc"
.control
* ZERO AMPLIFIES in place of the conversions: both sets sample zero with the OTA held (clock 1),
* then B, A, B and A amplify zero with D forced to 1, 1, 0, 0 (clocks 2-5), each set sampling zero
* again while the other amplifies
if zero_only > 0.5
  compose r_a_rst     values 1 1 1 0 1 0
  compose r_a_trkin1  values 0 0 0 0 0 0
  compose r_a_trkin   values 0 0 0 0 0 0
  compose r_a_trkout  values 0 0 0 0 0 0
  compose r_a_trkzero values 0 1 1 0 1 0
  compose r_a_hold    values 0 0 0 0 0 0
  compose r_a_amp     values 0 0 0 1 0 1
  compose r_b_rst     values 1 1 0 1 0 1
  compose r_b_trkin1  values 0 0 0 0 0 0
  compose r_b_trkin   values 0 0 0 0 0 0
  compose r_b_trkout  values 0 0 0 0 0 0
  compose r_b_trkzero values 0 1 0 1 0 0
  compose r_b_hold    values 0 0 0 0 0 0
  compose r_b_amp     values 0 0 1 0 1 0
  compose r_ota_hold2 values 1 1 0 0 0 0
  compose r_force_en  values 0 0 1 1 1 1
  compose r_force_bit values 0 0 1 1 0 0
  let nconv = 1
  let nj = 6
  let nseq = vector(nj) - 1
  let conv = 0 * vector(nj)
  let vin = 0 * vector(2)
end
.endc
.include "$ROOT/benches/roles.inc"
.control
save v(xadc.outp) v(xadc.outn) v(xadc.ph2) v(xadc.ph2e) v(vcm)
+ v(xadc.a_refp) v(xadc.a_refn) v(xadc.b_refp) v(xadc.b_refn)
let jlast = nj
* zero_only at the default reltol: about half the CPU
if zero_only > 0.5
  option reltol=1e-3
end
.endc
.include "$ROOT/benches/levels.inc"
.control
tran 1n $&tstop
.endc
.include "$ROOT/benches/reads.inc"
.control
* ZERO AMPLIFIES: the reference switches against the forced bits, then each within 30 mV of -r,
* -r, +r and +r
let force_lost = 0
if (nfail = 0) & (zero_only > 0.5)
  let force_lost = (1 - dec[1]) + (1 - dec[2]) + dec[3] + dec[4]
  echo "force_lost = $&force_lost"
  let r0 = 27/29 * 0.6
  if force_lost = 0
    if (abs(res[1] + r0) > 0.03) | (abs(res[2] + r0) > 0.03) | (abs(res[3] - r0) > 0.03) | (abs(res[4] - r0) > 0.03)
      let nfail = nfail + 1
      echo "offset: a zero amplify more than 30 mV off its ideal"
    end
  end
end
echo "meas_failed = $&nfail"
if (nfail = 0) & (zero_only > 0.5) & (force_lost = 0)
  let a_out_offset_mv = 1e3 * (res[2] + res[4]) / 2
  let b_out_offset_mv = 1e3 * (res[1] + res[3]) / 2
  echo "a_out_offset_mv = $&a_out_offset_mv"
  echo "b_out_offset_mv = $&b_out_offset_mv"
end
* RAW READS for the model bench's fit: residue, decision and error 55 ns into PH2
if (nfail = 0) & (zero_only < 0.5)
  let ocm_mv = 1e3 * mean(ocm)
  echo "ocm_mv = $&ocm_mv"
  foreach c 0 1
    let x = 1e3 * vin[$c]
    echo "vin_{$c}_mv = $&x"
    foreach n 0 1 2 3 4 5 6 7
      let i = 12 * $c + $n
      let x = 1e3 * res[i]
      echo "res_{$c}_{$n}_mv = $&x"
      let x = dec[i]
      echo "dec_{$c}_{$n} = $&x"
      let x = 1e6 * (r55[i] - res[i])
      echo "e55_{$c}_{$n}_uv = $&x"
    end
  end
end
.endc
.end
