* STORC logic in ngspice: build/logic/storc_logic.so (make logic) through d_cosim. CLK 8 MHz with
* its first rising edge at 125 ns, RST_N released at 280 ns (after 2 clocks, between edges),
* CAL low, AVG = 0, D a fixed square wave. 25 us = 200 clocks: the settling count (32 clocks) and
* the start of calibration. Run from the repository root (the library path is relative to it).
* Prints RESULT lines: CAL_BUSY and OTA hold during settling, the first A hold (clock 0 of the
* first calibration conversion, k = 8, D(8) forced 0) with B's role then, the falling edge that gave
* B its reset; the roles of the two clocks after it (clock 7: B amplifies, A reset and tracking
* zero; clock 8: D(8) forced 0, A amplifies); the second, third and fifth A holds (clock 0 of the
* conversions that follow: k = 8 runs clocks 0, 7..15, ten clocks; k = 7 eleven).
* d_cosim takes and gives vectors most significant bit first: din[6] .. din[0], dout[28] .. dout[0].

vclk clk 0 pulse(0 1.8 125n 0.1n 0.1n 62.4n 125n)
vrst rst_n 0 pwl(0 0 280n 0 280.1n 1.8)
vcal cal 0 0
vavg0 avg0 0 0
vavg1 avg1 0 0
vavg2 avg2 0 0
vd d 0 pulse(0 1.8 300n 0.1n 0.1n 187.4n 375n)

* Bridges and d_cosim with 0.1 ns delays and edges (the 1 ns defaults would skew the phases).
abin [clk rst_n cal avg0 avg1 avg2 d] [i0 i1 i2 i3 i4 i5 i6] bin
.model bin adc_bridge(in_low=0.7 in_high=1.1 rise_delay=0.1n fall_delay=0.1n)

alogic [i6 i5 i4 i3 i2 i1 i0] [q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] storc_logic
.model storc_logic d_cosim(simulation="build/logic/storc_logic.so" delay=0.1n)

about [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28] [a_rst a_trkin1 a_trkin a_trkout a_trkzero a_hold a_amp b_rst b_trkin1 b_trkin b_trkout b_trkzero b_hold b_amp ota_hold2 force_en force_bit drdy cal_busy dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9] bout
.model bout dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.1n t_fall=0.1n)
rl_a_rst a_rst 0 1meg
rl_a_trkin1 a_trkin1 0 1meg
rl_a_trkin a_trkin 0 1meg
rl_a_trkout a_trkout 0 1meg
rl_a_trkzero a_trkzero 0 1meg
rl_a_hold a_hold 0 1meg
rl_a_amp a_amp 0 1meg
rl_b_rst b_rst 0 1meg
rl_b_trkin1 b_trkin1 0 1meg
rl_b_trkin b_trkin 0 1meg
rl_b_trkout b_trkout 0 1meg
rl_b_trkzero b_trkzero 0 1meg
rl_b_hold b_hold 0 1meg
rl_b_amp b_amp 0 1meg
rl_ota_hold2 ota_hold2 0 1meg
rl_force_en force_en 0 1meg
rl_force_bit force_bit 0 1meg
rl_drdy drdy 0 1meg
rl_cal_busy cal_busy 0 1meg
rl_dout0 dout0 0 1meg
rl_dout1 dout1 0 1meg
rl_dout2 dout2 0 1meg
rl_dout3 dout3 0 1meg
rl_dout4 dout4 0 1meg
rl_dout5 dout5 0 1meg
rl_dout6 dout6 0 1meg
rl_dout7 dout7 0 1meg
rl_dout8 dout8 0 1meg
rl_dout9 dout9 0 1meg

.control
tran 0.5n 25u
meas tran cb_1u find v(cal_busy) at=1u
meas tran cb_3u find v(cal_busy) at=3u
meas tran cb_8u find v(cal_busy) at=8u
meas tran cb_12u find v(cal_busy) at=12u
meas tran oh_3u find v(ota_hold2) at=3.03u
meas tran arst_3u find v(a_rst) at=3.01u
meas tran brst_3u find v(b_rst) at=3.01u
meas tran d9_3u find v(dout9) at=3u
meas tran d8_3u find v(dout8) at=3u
meas tran t_hold when v(a_hold)=0.9 rise=1
meas tran t_arst_fall when v(a_rst)=0.9 fall=1
meas tran t_hold2 when v(a_hold)=0.9 rise=2
meas tran t_hold3 when v(a_hold)=0.9 rise=3
meas tran t_hold5 when v(a_hold)=0.9 rise=5
let t1 = t_hold + 30n
let t2 = t_hold + 155n
let t3 = t_hold + 280n
meas tran btrk_0 find v(b_trkout) at=$&t1
meas tran bamp_0 find v(b_amp) at=$&t1
meas tran bamp_1 find v(b_amp) at=$&t2
meas tran atrk_1 find v(a_trkout) at=$&t2
meas tran azero_1 find v(a_trkzero) at=$&t2
meas tran arst_1 find v(a_rst) at=$&t2
meas tran force_1 find v(force_en) at=$&t2
meas tran force_2 find v(force_en) at=$&t3
meas tran fbit_2 find v(force_bit) at=$&t3
meas tran aamp_2 find v(a_amp) at=$&t3
meas tran azero_2 find v(a_trkzero) at=$&t3
echo RESULT cb_1u $&cb_1u
echo RESULT cb_3u $&cb_3u
echo RESULT cb_8u $&cb_8u
echo RESULT cb_12u $&cb_12u
echo RESULT oh_3u $&oh_3u
echo RESULT arst_3u $&arst_3u
echo RESULT brst_3u $&brst_3u
echo RESULT d9_3u $&d9_3u
echo RESULT d8_3u $&d8_3u
echo RESULT t_hold $&t_hold
echo RESULT t_arst_fall $&t_arst_fall
echo RESULT btrk_0 $&btrk_0
echo RESULT bamp_0 $&bamp_0
echo RESULT bamp_1 $&bamp_1
echo RESULT atrk_1 $&atrk_1
echo RESULT azero_1 $&azero_1
echo RESULT arst_1 $&arst_1
echo RESULT force_1 $&force_1
echo RESULT force_2 $&force_2
echo RESULT fbit_2 $&fbit_2
echo RESULT aamp_2 $&aamp_2
echo RESULT azero_2 $&azero_2
echo RESULT t_hold2 $&t_hold2
echo RESULT t_hold3 $&t_hold3
echo RESULT t_hold5 $&t_hold5
.endc
.end
