.control
* ONE CONVERSION in two runs: the first stops after the hold and moves the input so that the hold
* output sits on the target, of D1's right sign, from the nominal hold gain; the second runs the
* conversion whole
let sgn = 1 - 2 * force[1]
let vin[0] = sgn * target / h0
let jlast = nidle + 5
.endc
.include "$ROOT/benches/levels.inc"
.control
tran 1n $&tstop
.endc
.include "$ROOT/benches/reads.inc"
.control
let vin[0] = vin[0] + (sgn * target - res[0]) / h0
let nfail_all = nfail_all + nfail
let jlast = nj
.endc
.include "$ROOT/benches/levels.inc"
.control
tran 1n $&tstop
.endc
.include "$ROOT/benches/reads.inc"
.control
let nfail_all = nfail_all + nfail
let k = force[1]
let n = 0
while n < 12
  let res_all[12 * k + n] = res[n]
  let n = n + 1
end
.endc
