.control
* SCHEDULE: nidle idle clocks, then nconv conversions from their clock 12 as storc_seq's NORM
* runs them, nper clocks each (16, or 12 to end after clock 7); conversion c takes D(n) from the
* comparator where force[12 c + n] < 0, else forced to it through FORCE_EN and FORCE_BIT
compose t_a_rst     values 1 1 0 0 1 1 0
compose t_a_trkin1  values 0 0 1 0 0 0 0
compose t_a_trkin   values 0 1 1 0 0 0 0
compose t_a_trkout  values 0 0 0 0 1 1 0
compose t_a_trkzero values 0 0 0 0 0 0 0
compose t_a_hold    values 0 0 0 1 0 0 0
compose t_a_amp     values 0 0 0 0 0 0 1
compose t_b_rst     values 1 1 1 1 0 0 1
compose t_b_trkin1  values 0 0 0 0 0 0 0
compose t_b_trkin   values 0 0 0 0 0 0 0
compose t_b_trkout  values 0 0 0 1 0 0 1
compose t_b_trkzero values 0 0 0 0 0 0 0
compose t_b_hold    values 0 0 0 0 0 0 0
compose t_b_amp     values 0 0 0 0 1 1 0
compose t_ota_hold2 values 1 1 1 0 0 0 0
* a role's level in each class of clock: idle, 12, 13-15, 0, 1, 3-11 odd, 2-10 even
let nj = nidle + nper * nconv
let nseq = vector(nj)
let conv = vector(nj)
let cls = 0 * vector(nj)
let j = 0
while j < nj
  let nseq[j] = -1
  let conv[j] = -1
  if j >= nidle
    let m = j - nidle
    let c = floor(m / nper)
    let mm = m - nper * c
    let n = mm + 12 - 16 * floor((mm + 12) / 16)
    let odd = n - 2 * floor(n / 2)
    let nseq[j] = n
    let conv[j] = c
    let cls[j] = 6
    if n = 12
      let cls[j] = 1
    end
    if n > 12
      let cls[j] = 2
    end
    if n = 0
      let cls[j] = 3
    end
    if n = 1
      let cls[j] = 4
    end
    if (n > 1) & (n < 12) & (odd > 0.5)
      let cls[j] = 5
    end
  end
  let j = j + 1
end
foreach role a_rst a_trkin1 a_trkin a_trkout a_trkzero a_hold a_amp b_rst b_trkin1 b_trkin b_trkout b_trkzero b_hold b_amp ota_hold2
  let tab = t_{$role}
  let r_{$role} = vector(nj)
  let j = 0
  while j < nj
    let k = cls[j]
    let r_{$role}[j] = tab[k]
    let j = j + 1
  end
end
let r_force_en = 0 * vector(nj)
let r_force_bit = 0 * vector(nj)
let j = 0
while j < nj
  let n = nseq[j]
  if (n > 0.5) & (n < 11.5)
    let c = conv[j]
    let f = force[12 * c + n]
    if f > -0.5
      let r_force_en[j] = 1
      let r_force_bit[j] = f
    end
  end
  let j = j + 1
end
.endc
