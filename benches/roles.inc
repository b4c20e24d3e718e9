.control
* ROLE WAVEFORMS from r_ROLE, one level a clock from CLK's first rise at tc0: a PH1 role switches
* at CLK's fall in the clock before, a PH2 role at CLK's rise, each tlog after CLK's edge
let vsup = @vdds[dc]
let tlog = 0.35n
let tramp = 0.2n
compose role_ph values 1 1 2 2 2 2 2 1 1 2 2 2 2 2 2 1 1
let nj = length(r_a_rst)
let ri = 0
foreach role a_rst a_trkin1 a_trkin a_trkout a_trkzero a_hold a_amp b_rst b_trkin1 b_trkin b_trkout b_trkzero b_hold b_amp ota_hold2 force_en force_bit
  let lv = r_{$role}
  let early = 0
  if role_ph[ri] < 1.5
    let early = 62.5n
  end
  let pw = vector(4 * nj - 2)
  let pw[0] = 0
  let pw[1] = vsup * lv[0]
  let j = 1
  while j < nj
    let te = tc0 + j * tclk + tlog - early
    let pw[4 * j - 2] = te
    let pw[4 * j - 1] = vsup * lv[j - 1]
    let pw[4 * j] = te + tramp
    let pw[4 * j + 1] = vsup * lv[j]
    let j = j + 1
  end
  alter @vr_{$role}[pwl] = pw
  let ri = ri + 1
end
.endc
