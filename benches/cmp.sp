* cmp: storc_cmp offset, decision time, power and input capacitance
.param vdd=1.8
vdd vdd 0 {vdd}
vck ckp 0 pulse(0 {vdd} 62.5n 100p 100p 62.4n 125n)
vckdc cks ckp dc 0
rck cks ck 50
vcm cm 0 0.9
vo von 0 0
va van 0 50m
* tog flips D before the judged decision
vtog tog 0 pulse(-1 1 135n 200p 200p 124.6n 250n)
binp inps 0 v = v(cm) + 0.5*(v(von) + v(van)*v(tog))
binn inns 0 v = v(cm) - 0.5*(v(von) + v(van)*v(tog))
vacp inpr inps dc 0 ac 0
vacn innr inns dc 0 ac 0
rinp inpr inp 1k
rinn innr inn 1k
xdut inp inn ck d db vdd 0 storc_cmp
* next stage on D, DB: route and twice inv_1's input
cld d 0 10f
cldb db 0 10f
xlnd ld d 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.3 nf=2 ad=0.19 as=0.38 pd=1.88 ps=3.76
xlpd ld d vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xlndb ldb db 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.3 nf=2 ad=0.19 as=0.38 pd=1.88 ps=3.76
xlpdb ldb db vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* defined start of the output latch
.ic v(d)=0 v(db)={vdd}
* guess that leads the held evaluate op to its decided state
.nodeset v(xdut.on)=0 v(xdut.xn)=0
.control
set num_threads=1
save v(vdd) v(d) v(ck) v(inp) v(inn) v(xdut.op) v(xdut.on) i(vdd) i(vck) i(vacp) i(vacn)
* state in the const plot; each measure preset and checked
setplot const
let ok = 1
* OFFSET: bisection over -50..+50 mV, 16 steps
alter va dc = 50m
alter vo dc = -100m
tran 50p 245n 0 1n
let dend = v(d)[length(v(d))-1]
let vsup = v(vdd)[0]
set dlo = $&dend
set vsupv = $&vsup
alter vo dc = 0
tran 50p 245n 0 1n
let dend = v(d)[length(v(d))-1]
set dhi = $&dend
setplot const
let vh = $vsupv/2
let dlo = $dlo
let dhi = $dhi
if dlo > vh
  let ok = 0
  echo "cmp: D = 1 at -50 mV: the offset is outside the search range"
end
if dhi < vh
  let ok = 0
  echo "cmp: D = 0 at +50 mV: the offset is outside the search range"
end
let lo = -50m
let hi = 50m
let n = 0
while n < 16
  let mid = (lo + hi)/2
  let vov = mid - 50m
  alter vo dc = $&vov
  tran 50p 245n 0 1n
  let dend = v(d)[length(v(d))-1]
  set dm = $&dend
  setplot const
  let dm = $dm
  if dm > vh
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let off = (lo + hi)/2
let off_mv = off*1000
* DECISION TIME, 0.5 mV beyond the offset
let vov = off + 0.5m - 50m
alter vo dc = $&vov
tran 50p 300n 0 1n
let tck = 0
let tdx = 0
meas tran tck when v(ck)=$&vh rise=2
meas tran tdx when v(d)=$&vh rise=1 td=150n
set tckv = $&tck
set tdv = $&tdx
setplot const
let tckr = $tckv
let tdr = $tdv
alter va dc = -50m
let vov = off - 0.5m + 50m
alter vo dc = $&vov
tran 50p 300n 0 1n
let tck = 0
let tdx = 0
meas tran tck when v(ck)=$&vh rise=2
meas tran tdx when v(d)=$&vh fall=1 td=150n
set tckv = $&tck
set tdv = $&tdx
setplot const
let tckf = $tckv
let tdf = $tdv
if tckr < 150n or tdr < tckr or tckf < 150n or tdf < tckf
  let ok = 0
  echo "cmp: a decision-time measurement did not run"
end
let tdr_ns = (tdr - tckr)*1e9
let tdf_ns = (tdf - tckf)*1e9
let tdec = tdr_ns
if tdf_ns > tdr_ns
  let tdec = tdf_ns
end
* POWER: D toggling, four cycles; CK's share is its edge charge times VDD
alter vo dc = 0
alter va dc = 10m
tran 50p 625n 0 1n
let qsup = 0
let qck = 0
meas tran qsup integ i(vdd) from=125n to=625n
meas tran qck integ i(vck) from=187.5n to=189.5n
set qsupv = $&qsup
set qckv = $&qck
setplot const
let qsup = $qsupv
let qck = $qckv
if qsup >= 0 or qck >= 0
  let ok = 0
  echo "cmp: a power measurement did not run"
end
let psup_uw = -qsup*2*vh/500n*1e6
let pck_uw = -qck*2*vh*8meg*1e6
* INPUT CAPACITANCE at 10 MHz: reset, then decided (INN in triode)
alter va dc = 0
alter vacp ac = 1
ac lin 1 10meg 10meg
let c = imag(-i(vacp)/v(inp))/(2*pi*10meg)*1e15
set cv = $&c
alter vacp ac = 0
alter vacn ac = 1
ac lin 1 10meg 10meg
let c = imag(-i(vacn)/v(inn))/(2*pi*10meg)*1e15
set cnv = $&c
setplot const
let cinp = $cv
let cinn = $cnv
let vckh = 2*vh
alter vckdc dc = $&vckh
alter va dc = 50m
op
let lat = v(xdut.op) - v(xdut.on)
set latv = $&lat
ac lin 1 10meg 10meg
let c = imag(-i(vacn)/v(inn))/(2*pi*10meg)*1e15
set cev = $&c
setplot const
let lat = $latv
let cine = $cev
if lat < vh
  let ok = 0
  echo "cmp: the held evaluate state did not decide"
end
if ok > 0.5
  echo "offset_mv = $&off_mv"
  echo "tdec_ns = $&tdec"
  echo "tdec_rise_ns = $&tdr_ns"
  echo "tdec_fall_ns = $&tdf_ns"
  echo "power_uw = $&psup_uw"
  echo "ck_drive_uw = $&pck_uw"
  echo "cin_reset_p_ff = $&cinp"
  echo "cin_reset_n_ff = $&cinn"
  echo "cin_eval_ff = $&cine"
end
.endc
.end
