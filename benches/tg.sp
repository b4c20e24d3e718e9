* tg: on-resistance of storc_tg over 0.6-1.2 V (printed, not locked)
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
va a 0 0.9
vab a b 1m
x1 a b en enb vdd 0 storc_tg
.control
let ronmax = 0
let ronmin = 1e9
foreach v 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter va dc = $v
  op
  let r = 1m / abs(i(vab))
  if r > ronmax
    let ronmax = r
  end
  if r < ronmin
    let ronmin = r
  end
end
print ronmax ronmin
echo "ron_max_ohm = $&ronmax"
echo "ron_min_ohm = $&ronmin"
.endc
.end
