* cmp_noise: storc_cmp's input-referred noise from .noise in its integration phase
.param vcm_in=0.9
.csparam vcm_in={vcm_in}
vdd vdd 0 {vdd}
* TRANSIENT COPY
vck ckp 0 pulse(0 {vdd} 2n 100p 100p 10n 20n)
rck ckp ck 50
vtp tinp 0 {vcm_in + 0.25m}
vtn tinn 0 {vcm_in - 0.25m}
xdt tinp tinn ck dt dtb vdd 0 storc_cmp
cldt dt 0 10f
cldtb dtb 0 10f
.ic v(dt)=0 v(dtb)={vdd}
* NOISE COPY, HELD AT THE START OF INTEGRATION
vdif dif 0 dc 0 ac 1
einp ninp 0 vol='vcm_in + v(dif)/2'
einn ninn 0 vol='vcm_in - v(dif)/2'
vckn ckn 0 {vdd}
xdn ninp ninn ckn dn dnb vdd 0 storc_cmp
cldn dn 0 10f
cldnb dnb 0 10f
* 1 H: open in band, noiseless
lxp xdn.xp vdd 1
lxn xdn.xn vdd 1
lop xdn.op vdd 1
lon xdn.on vdd 1
.control
let ok = 1
* values carried across plots by variables
op
let vthp = abs(@m.xdn.xmpp.msky130_fd_pr__pfet_01v8[vth])
let vsup = v(vdd)
set vtpv = $&vthp
set vsupv = $&vsup
tran 5p 6n
let vthp = $vtpv
let vsup = $vsupv
let vh = vsup / 2
* lower output: one side may regenerate early
let vlow = (v(xdt.op) + v(xdt.on) - abs(v(xdt.op) - v(xdt.on))) / 2
let vend = vsup - vthp
let tck = -1
let tend = -1
meas tran tck when v(ck)=vh rise=1
meas tran tend when vlow=vend fall=1
if (tck < 0) | (tend < 0)
  let ok = 0
  echo "cmp_noise: integration time not measured"
end
let tint = tend - tck
set tintv = $&tint
set okv = $&ok
noise v(xdn.xp, xdn.xn) vdif dec 20 1k 1T
setplot noise1
let tint = $tintv
let ok = $okv
let f = frequency
let sin2 = inoise_spectrum * inoise_spectrum
let fc = 1 / (pi * tint)
* single pole of noise bandwidth 1/(2 T_int)
let w = sin2 / (1 + (f / fc) * (f / fc))
let n = length(f)
let acc = 0
let j = 1
while j < n
  let acc = acc + 0.5 * (w[j] + w[j-1]) * (f[j] - f[j-1])
  let j = j + 1
end
* density at 1 GHz
let s1g = -1
let j = 0
while j < n
  if abs(f[j] / 1e9 - 1) < 1e-6
    let s1g = inoise_spectrum[j]
  end
  let j = j + 1
end
if s1g < 0
  let ok = 0
  echo "cmp_noise: density at 1 GHz not read"
end
if ok > 0.5
  let cmp_vn_uv = 1e6 * sqrt(acc)
  let cmp_tint_ps = 1e12 * tint
  let cmp_vn_1g_nv = 1e9 * s1g
  echo "cmp_vn_uv = $&cmp_vn_uv"
  echo "cmp_tint_ps = $&cmp_tint_ps"
  echo "cmp_vn_1g_nv = $&cmp_vn_1g_nv"
end
.endc
.end
