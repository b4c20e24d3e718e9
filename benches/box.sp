* box: the converter's residue after a wrong first decision, its input held just inside +-20 mV
.include "$ROOT/benches/driven.inc"
.control
save v(xadc.outp) v(xadc.outn) v(xadc.ph2) v(xadc.ph2e) v(vcm)
+ v(xadc.a_refp) v(xadc.a_refn) v(xadc.b_refp) v(xadc.b_refn)
let nidle = 1
let nconv = 1
let nper = 16
let target = 19.9m
let h0 = 56/57
let nfail_all = 0
let res_all = 0 * vector(24)
let vin = 0 * vector(2)
* a conversion held to +target with D1 forced to 0, the way a comparator 20 mV off takes it, the
* comparator deciding after it
let force = 0 * vector(12) - 1
let force[1] = 0
.endc
.include "$ROOT/benches/norm.inc"
.include "$ROOT/benches/roles.inc"
.include "$ROOT/benches/boxrun.inc"
.control
* then one held to -target with D1 forced to 1
let force[1] = 1
.endc
.include "$ROOT/benches/norm.inc"
.include "$ROOT/benches/roles.inc"
.include "$ROOT/benches/boxrun.inc"
.control
echo "meas_failed = $&nfail_all"
let hold_pos_mv = 1e3 * res_all[0]
let hold_neg_mv = 1e3 * res_all[12]
echo "hold_pos_mv = $&hold_pos_mv"
echo "hold_neg_mv = $&hold_neg_mv"
let worst = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11
  let rp = 1e3 * res_all[$k]
  let rn = 1e3 * res_all[12 + $k]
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
if (nfail_all = 0) & (abs(res_all[0] - target) < 20u) & (abs(res_all[12] + target) < 20u)
  echo "residue_v = $&residue_v"
else
  echo "box: no figure, a read failed or a hold output missed its target"
end
.endc
.end
