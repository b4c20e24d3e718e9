* box: the converter's residue after a wrong first decision, its input held just inside +-20 mV
.include "$ROOT/benches/driven.inc"
.control
* conversion 0 at +target, conversion 1 at -target, each with D1 forced the wrong way
let nidle = 2
let nconv = 2
let target = 19.9m
compose force1 values 0 1
.endc
.include "$ROOT/benches/norm.inc"
.include "$ROOT/benches/roles.inc"
.control
save v(xadc.outp) v(xadc.outn) v(xadc.ph2) v(xadc.ph2e) v(vcm)
+ v(xadc.a_refp) v(xadc.a_refn) v(xadc.b_refp) v(xadc.b_refn)
* RUNS: the first two each stop after a conversion's hold and move its input so that the hold
* output sits on the target, the first from the nominal hold gain; the third runs both whole. The
* second conversion's hold follows the first conversion as the third run has it.
let h0 = 56/57
let vsign = 1 - 2 * force1
let vin = vsign * target / h0
let jlast = nidle + 5
.endc
.include "$ROOT/benches/levels.inc"
.control
tran 1n $&tstop
.endc
.include "$ROOT/benches/reads.inc"
.control
let vin[0] = vin[0] + (target - res[0]) / h0
let nfail1 = nfail
let jlast = nidle + 21
.endc
.include "$ROOT/benches/levels.inc"
.control
tran 1n $&tstop
.endc
.include "$ROOT/benches/reads.inc"
.control
let vin[1] = vin[1] + (-target - res[12]) / h0
let nfail1 = nfail1 + nfail
let jlast = nj
.endc
.include "$ROOT/benches/levels.inc"
.control
tran 1n $&tstop
.endc
.include "$ROOT/benches/reads.inc"
.control
let nfail = nfail + nfail1
echo "meas_failed = $&nfail"
let hold_pos_mv = 1e3 * res[0]
let hold_neg_mv = 1e3 * res[12]
echo "hold_pos_mv = $&hold_pos_mv"
echo "hold_neg_mv = $&hold_neg_mv"
let worst = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11
  let rp = 1e3 * res[$k]
  let rn = 1e3 * res[12 + $k]
  echo "res_pos_{$k}_mv = $&rp"
  echo "res_neg_{$k}_mv = $&rn"
  if abs(rp) > worst
    let worst = abs(rp)
  end
  if abs(rn) > worst
    let worst = abs(rn)
  end
end
* the figure only where both holds sit within 20 uV of their targets
let residue_v = worst / 1e3
if (nfail = 0) & (abs(res[0] - target) < 20u) & (abs(res[12] + target) < 20u)
  echo "residue_v = $&residue_v"
else
  echo "box: no figure, a read failed or a hold output missed its target"
end
.endc
.end
