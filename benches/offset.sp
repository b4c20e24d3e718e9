* offset: the stage's input-referred offset and each capacitor set's gain G and reference step r (schematic)
* The converter's analog part (spice/storc_adc.spice: storc_clkgen, storc_drv, storc_stage, storc_cmp,
* storc_bias, on-chip decoupling) in one transient of seven clocks of 125 ns. Roles, forced decisions
* and the input come from the bench as logic levels through 1 kohm, 2 ns after the CLK edge of the edge
* rule (review R3): ph2 roles at the rising edge, ph1 roles (RST, TRKIN1, FORCE_BIT) at the falling
* edge before the PH1 they gate. FORCE_EN is high: each amplify takes the forced bit, as in the
* calibration. Each set samples VIN (bottom-plate: its tops open first, at PH2E) and amplifies it in
* the next clock while the other set samples; the two sets take turns as in a conversion:
*   clock  amplifies  D  its sample     measured output (ideal)
*   1      A          1  0              mA1 = -rA + oA             (-0.559 V)
*   2      B          1  0              mB1 = -rB + oB
*   3      A          0  0              mA0 = +rA + oA             (+0.559 V)
*   4      B          0  0              mB0 = +rB + oB
*   5      A          1  v1 = 0.3 V     mAv = GA v1 - rA + oA      (+0.020 V)
*   6      B          1  v1             mBv = GB v1 - rB + oB
* Clock 0 has A sample 0 V. Each output is read at the CLK source's rising edge that ends the amplify
* (PH2E, which opens the other set's tops, falls later through storc_clkgen), after 60 ns of amplify.
* From these, for each set X:  oX = (mX1 + mX0)/2, the output offset (the OTA's input offset, about
* twice at the output, and the charge that opening switches leave on the floating top plates: the
* sampling set's TOPVCM at PH2E, the OTA hold switches at the end of PH1), rX = (mX0 - mX1)/2,
* GX = (mXv - mX1)/v1; the input-referred offset is oX / GX.
* Printed: a_offset_mv, b_offset_mv (input-referred, signed); offset_mv, the larger magnitude of the
* two (the stage offset for the box row's model); a_g, b_g; a_r_mv, b_r_mv; g_diff_pct = 100 (GA-GB)/GB,
* r_diff_pct = 100 (rA-rB)/rB (the two sets' spread). Mismatch: each kit device draws its own sample
* when signoff runs samples (OTA input pair XM1/XM2 separate instances; every switch of storc_tg; each
* MIM array with mult = its unit count); a run without samples gives the systematic part.
* Every measurement starts from a sentinel and each output must lie within 30 mV of its ideal (else an
* operation was not applied): meas_failed counts what failed, and then no figure is printed.
* Sources: VREFP, VREFN, VCM through 50 ohm (decoupled on chip inside storc_adc), VINP, VINN through
* 100 ohm, CLK with 0.3 ns edges through 100 ohm.
* Tolerance: reltol 1e-4 (as the drv bench), steps up to 1 ns, gear. At the default reltol, one of 30
* mismatch samples at tt (seed 15) had set B amplify clock 2 as with D = 0 (+0.557 V against -0.559 V;
* the output check caught it). That forced 1 turns to 0 at the force latch when PH2 opens it, just
* after B's DAC latch shut: the case of the drv bench's numerical latch flip. The same sample held the
* bit at reltol 1e-4 (324 s) and at the default reltol with steps up to 0.1 ns (362 s), the two within
* 1 uV of offset. At tt without mismatch the default reltol took 162 s against 298 s, outputs within
* 6 uV of each other.
.param tclk=125n tedge=0.3n tlog=2n tr=0.5n v1=0.3
.options reltol=1e-4 method=gear
vdd vdd 0 {vdd}
vrps vrps 0 1.2
rrp vrps vrefp 50
vrns vrns 0 0.6
rrn vrns vrefn 50
vcms vcms 0 0.9
rcm vcms vcm 50
* input: 0 V differential, v1 from the PH1 of clock 4 (A samples it in clock 4, B in clock 5)
vips vips 0 pwl(0 0.9 {4*tclk+tlog} 0.9 {4*tclk+tlog+tr} {0.9+v1/2})
rip vips vinp 100
vins vins 0 pwl(0 0.9 {4*tclk+tlog} 0.9 {4*tclk+tlog+tr} {0.9-v1/2})
rin vins vinn 100
* CLK: high (PH1) from t = 0, 0.3 ns edges, 125 ns period, eight rising edges
vclk clks 0 pulse({vdd} 0 {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
rclk clks clk 100
vhi hi 0 {vdd}
vlo lo 0 0
* ph2 roles, value for the PH2 of clock k, changing at k*tclk + tlog:
*   A_TRKIN 1 0 1 0 1 0 0   A_AMP 0 1 0 1 0 1 0   B_TRKIN 1 1 0 1 0 1 0   B_AMP 0 0 1 0 1 0 1
va_trkin a_trkin_s 0 pwl(0 {vdd} {1*tclk+tlog} {vdd} {1*tclk+tlog+tr} 0 {2*tclk+tlog} 0 {2*tclk+tlog+tr} {vdd}
+ {3*tclk+tlog} {vdd} {3*tclk+tlog+tr} 0 {4*tclk+tlog} 0 {4*tclk+tlog+tr} {vdd} {5*tclk+tlog} {vdd} {5*tclk+tlog+tr} 0)
va_amp a_amp_s 0 pwl(0 0 {1*tclk+tlog} 0 {1*tclk+tlog+tr} {vdd} {2*tclk+tlog} {vdd} {2*tclk+tlog+tr} 0
+ {3*tclk+tlog} 0 {3*tclk+tlog+tr} {vdd} {4*tclk+tlog} {vdd} {4*tclk+tlog+tr} 0
+ {5*tclk+tlog} 0 {5*tclk+tlog+tr} {vdd} {6*tclk+tlog} {vdd} {6*tclk+tlog+tr} 0)
vb_trkin b_trkin_s 0 pwl(0 {vdd} {2*tclk+tlog} {vdd} {2*tclk+tlog+tr} 0 {3*tclk+tlog} 0 {3*tclk+tlog+tr} {vdd}
+ {4*tclk+tlog} {vdd} {4*tclk+tlog+tr} 0 {5*tclk+tlog} 0 {5*tclk+tlog+tr} {vdd} {6*tclk+tlog} {vdd} {6*tclk+tlog+tr} 0)
vb_amp b_amp_s 0 pwl(0 0 {2*tclk+tlog} 0 {2*tclk+tlog+tr} {vdd} {3*tclk+tlog} {vdd} {3*tclk+tlog+tr} 0
+ {4*tclk+tlog} 0 {4*tclk+tlog+tr} {vdd} {5*tclk+tlog} {vdd} {5*tclk+tlog+tr} 0 {6*tclk+tlog} 0 {6*tclk+tlog+tr} {vdd})
* ph1 roles, value for the PH1 of clock k, changing at the falling edge before it, (k-0.5)*tclk + tlog:
*   A_TRKIN1 1 0 ...   A_RST 0 0 1 0 1 0 1   B_RST 1 1 0 1 0 1 0
*   FORCE_BIT (the bit of clock k's amplify) - 1 1 0 0 1 1
va_trkin1 a_trkin1_s 0 pwl(0 {vdd} {0.5*tclk+tlog} {vdd} {0.5*tclk+tlog+tr} 0)
va_rst a_rst_s 0 pwl(0 0 {1.5*tclk+tlog} 0 {1.5*tclk+tlog+tr} {vdd} {2.5*tclk+tlog} {vdd} {2.5*tclk+tlog+tr} 0
+ {3.5*tclk+tlog} 0 {3.5*tclk+tlog+tr} {vdd} {4.5*tclk+tlog} {vdd} {4.5*tclk+tlog+tr} 0 {5.5*tclk+tlog} 0 {5.5*tclk+tlog+tr} {vdd})
vb_rst b_rst_s 0 pwl(0 {vdd} {1.5*tclk+tlog} {vdd} {1.5*tclk+tlog+tr} 0 {2.5*tclk+tlog} 0 {2.5*tclk+tlog+tr} {vdd}
+ {3.5*tclk+tlog} {vdd} {3.5*tclk+tlog+tr} 0 {4.5*tclk+tlog} 0 {4.5*tclk+tlog+tr} {vdd} {5.5*tclk+tlog} {vdd} {5.5*tclk+tlog+tr} 0)
vfbit fbit_s 0 pwl(0 {vdd} {2.5*tclk+tlog} {vdd} {2.5*tclk+tlog+tr} 0 {4.5*tclk+tlog} 0 {4.5*tclk+tlog+tr} {vdd})
ra_trkin a_trkin_s a_trkin 1k
ra_amp a_amp_s a_amp 1k
rb_trkin b_trkin_s b_trkin 1k
rb_amp b_amp_s b_amp 1k
ra_trkin1 a_trkin1_s a_trkin1 1k
ra_rst a_rst_s a_rst 1k
rb_rst b_rst_s b_rst 1k
rfbit fbit_s fbit 1k
rfen hi fen 1k
rlo lo lo_r 1k
.include "$ROOT/spice/storc_stage.spice"
.include "$ROOT/spice/storc_adc.spice"
* pins: VINP VINN VREFP VREFN VCM CLK D, A_ and B_ roles (RST TRKIN1 TRKIN TRKOUT TRKZERO HOLD AMP),
* OTA_HOLD2 FORCE_EN FORCE_BIT VDD VSS
xadc vinp vinn vrefp vrefn vcm clk d
+ a_rst a_trkin1 a_trkin lo_r lo_r lo_r a_amp
+ b_rst lo_r b_trkin lo_r lo_r lo_r b_amp
+ lo_r fen fbit vdd 0 storc_adc
* D: 10 fF of route to the logic (FORCE_EN takes the forced bit in its place); the comparator's
* latch starts from a defined state
cld d 0 10f
.ic v(d)=0 v(xadc.db)={vdd}
* Operating point of the switched-capacitor CMFB (its node has no DC path), as in the settle bench:
* V(CMFB) = V(VCMB) + output CM - V(VCM) through 1 Gohm (10 pA per 10 mV over the 0.9 us run).
ecmdc cmdc 0 vol='v(xadc.vcmb) + (v(xadc.outp) + v(xadc.outn))/2 - v(vcm)'
rcmdc cmdc xadc.xstage.cmfb 1G
.control
save v(xadc.outp) v(xadc.outn) v(vdd)
tran 1n 880n
let vd = v(xadc.outp) - v(xadc.outn)
let nfail = 0
* clock k's amplify (k = 1..6) is read at (k+1)*tclk; ideal outputs of the table in the header:
* -r0, -r0, +r0, +r0, G0 v1 - r0, G0 v1 - r0 with G0 = 56/29, r0 = 27/29 x 0.6 V, v1 = 0.3 V
let r0 = 27/29 * 0.6
let g0 = 56/29
let v1 = 0.3
let m = vector(6)
let j = 0
while j < 6
  let ck = j + 1
  let tread = (ck + 1) * 125n
  let mi = -r0
  if j > 1
    let mi = r0
  end
  if j > 3
    let mi = g0 * v1 - r0
  end
  let vout_read = 1e9
  meas tran vout_read find vd at=tread
  if vout_read > 1e8
    let nfail = nfail + 1
    echo "offset: output of clock $&ck not read"
  else
    if abs(vout_read - mi) > 0.03
      let nfail = nfail + 1
      echo "offset: output of clock $&ck ($&vout_read V) off its ideal by more than 30 mV"
    end
  end
  let m[j] = vout_read
  let j = j + 1
end
echo "meas_failed = $&nfail"
if nfail = 0
  let oa = (m[0] + m[2]) / 2
  let ob = (m[1] + m[3]) / 2
  let ra = (m[2] - m[0]) / 2
  let rb = (m[3] - m[1]) / 2
  let ga = (m[4] - m[0]) / v1
  let gb = (m[5] - m[1]) / v1
  let a_offset_mv = 1e3 * oa / ga
  let b_offset_mv = 1e3 * ob / gb
  let offset_mv = abs(a_offset_mv)
  if abs(b_offset_mv) > offset_mv
    let offset_mv = abs(b_offset_mv)
  end
  let a_out_offset_mv = 1e3 * oa
  let b_out_offset_mv = 1e3 * ob
  let a_r_mv = 1e3 * ra
  let b_r_mv = 1e3 * rb
  let g_diff_pct = 100 * (ga - gb) / gb
  let r_diff_pct = 100 * (ra - rb) / rb
  echo "a_offset_mv = $&a_offset_mv"
  echo "b_offset_mv = $&b_offset_mv"
  echo "offset_mv = $&offset_mv"
  echo "a_out_offset_mv = $&a_out_offset_mv"
  echo "b_out_offset_mv = $&b_out_offset_mv"
  echo "a_g = $&ga"
  echo "b_g = $&gb"
  echo "a_r_mv = $&a_r_mv"
  echo "b_r_mv = $&b_r_mv"
  echo "g_diff_pct = $&g_diff_pct"
  echo "r_diff_pct = $&r_diff_pct"
end
.endc
.end
