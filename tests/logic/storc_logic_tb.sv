// Self-checking bench of storc_logic_top around a behavioural stage (real numbers, this file only).
//
// Stage per clock, from the logic's roles: hold gives h*Vin (h = 56/57); amplify gives
// G*v - (2D-1)*r with r = (G-1)*0.6 V; a set that tracks zero amplifies G*0 - (2D-1)*r; the OTA
// output clips at +-0.9 V; the comparator is sign(out + offset), decided at the end of ph2 and seen
// by the logic just after the next rising edge. A reset in ph1 empties a set, so a role in the
// wrong clock or on the wrong set gives wrong codes.
//
// Runs: G = 1.93, 1.92, 1.935, each with comparator offset +15 mV and -15 mV (AVG = 0); G = 1.93
// with AVG = 3 (noise-free, so its weights equal the AVG = 0 ones: checks the division by N);
// then a recalibration through the cal pin after G changes to 1.92. Each run checks the settling
// count, the clock on which CAL_BUSY falls, the weights (W(k) within 2 % of G*W(k+1)), 12 DC inputs
// within 1 LSB of the line through the end codes, 0 V at 512, the end-code span, an over-range
// input and the one after it, DRDY.
// Each run also checks the schedule of the calibration conversions, for each k = 1..8 (both
// parities of clock k-1): N conversions with D(k) forced 0 and N forced 1; each runs clock 0 and
// then clocks k-1 .. 15 (k >= 3) or 1 .. 15 (k <= 2), read from storc_seq's clock counter, so
// 18-k or 16 clocks from one A hold (clock 0) to the next; FORCE_EN is high in the ph1 of clock k
// only (FORCE_BIT = the forced value), the clock after the one after clock 0 for k >= 3; and a
// zero-tracking role is high in clock k-1 only, on the set that amplifies in clock k (A for even
// k, B for odd k), that set reset in the same clock's ph1.
// All the time: no X/Z after reset, ph2 roles change only on rising edges and ph1 roles only on
// falling edges, no role conflicts, DOUT = 512 and no DRDY while CAL_BUSY.
// +d_invert inverts the comparator: the bench must then fail.
// Run (tests/test_logic.py does this, in a temporary folder):
//   iverilog -g2012 -o tb.vvp rtl/storc_logic_top.v rtl/storc_seq.sv rtl/storc_cal.sv \
//     rtl/storc_recon.sv rtl/storc_logic.sv tests/logic/storc_logic_tb.sv && vvp -n tb.vvp
// Arrays are module-level: Icarus 13's vvp crashed on automatic arrays passed to a task.
`timescale 1ns/1ps
module storc_logic_tb;
  localparam int YW = 27, F = 10;
  localparam int SETTLE = 32;                      // storc_seq's settling count (clocks)
  // Clocks of the 16 calibration conversions of one pass (k = 8..1, D(k) forced 0 and 1): 16 each,
  // less clocks 1 .. k-2 of those with k >= 3, which storc_seq skips: 256 - 2*(1+2+..+6) = 214.
  localparam int CAL_CLOCKS = 16 * 16 - 2 * 21;
  // From the rising edge after RST_N rises to CAL_BUSY falling, besides the settling count and the
  // calibration conversions: the reset synchroniser and the first clock 0 (3 clocks), the clock 0
  // where the last Y is taken, and the division of M (MW = 24 steps and 2 clocks to start it).
  localparam int CAL_EXTRA = 3 + 1 + 24 + 1;
  localparam logic [28:0] PH1_MASK = 29'h18183;    // a_rst a_trkin1 b_rst b_trkin1 force_en/bit
  localparam logic [28:0] PH2_MASK = 29'h07E7C;    // a/b trkin trkout trkzero hold amp, ota_hold2
  localparam logic [28:0] RESET_Q  = (29'd512 << 19) | (29'd1 << 18) | (29'd1 << 14)
                                     | (29'd1 << 7) | 29'd1;

  logic clk = 1'b0, rst_n = 1'b1, cal = 1'b0, d = 1'b0;
  logic [2:0] avg = 3'd0;
  wire  [28:0] q;
  storc_logic_top dut (.din({d, avg, cal, rst_n, clk}), .dout(q));

  wire a_rst = q[0], a_trkin1 = q[1], a_trkin = q[2], a_trkout = q[3], a_trkzero = q[4];
  wire a_hold = q[5], a_amp = q[6];
  wire b_rst = q[7], b_trkin1 = q[8], b_trkin = q[9], b_trkout = q[10], b_trkzero = q[11];
  wire b_hold = q[12], b_amp = q[13];
  wire ota_hold2 = q[14], force_en = q[15], force_bit = q[16], drdy = q[17], cal_busy = q[18];
  wire [9:0] code = q[28:19];

  real G = 1.93, off = 0.015, vin = 0.0;
  real h = 56.0 / 57.0;
  real capA = 0.0, capB = 0.0, out = 0.0;
  logic dacA = 1'b0, dacB = 1'b0, dcmp = 1'b0;
  bit   d_invert = 1'b0;

  int n_pass = 0, n_fail = 0;
  int role_err = 0, edge_err = 0, x_err = 0, busy_err = 0;
  bit armed = 1'b0;                                  // after the first reset

  task automatic check(input bit ok, input string what);
    if (ok) n_pass++;
    else begin n_fail++; $display("FAIL: %s", what); end
  endtask

  // CLK: rising edges at 125 ns steps; high (ph1) first.
  initial begin
    #125;
    forever begin clk = 1'b1; #62.5; clk = 1'b0; #62.5; end
  end
  realtime t_rise = -1.0, t_fall = -1.0;
  always @(posedge clk) t_rise = $realtime;
  always @(negedge clk) t_fall = $realtime;

  function automatic real r_of(input real g);
    return (g - 1.0) * 0.6;
  endfunction

  // Late ph1 (3 ns before the falling edge): resets, VIN on A in ph1, the DAC latch of the set
  // that amplifies in this clock's ph2 (D or the forced bit).
  always @(posedge clk) begin
    #59.5;
    if (armed && rst_n) begin
      if ((a_rst && a_trkin1) || (b_rst && b_trkin1)) role_err++;
      if (force_en && !(a_amp || b_amp)) role_err++;
    end
    if (a_rst) capA = 0.0;
    if (b_rst) capB = 0.0;
    if (a_trkin1) capA = vin;
    if (b_trkin1) capB = vin;
    if (a_amp) dacA = force_en ? force_bit : d;
    if (b_amp) dacB = force_en ? force_bit : d;
  end

  // Late ph2: OTA output, the tracking set samples it, the comparator decides.
  always @(negedge clk) begin
    int na, nb, drv;
    #59.5;
    na = a_trkin + a_trkout + a_trkzero + a_hold + a_amp;
    nb = b_trkin + b_trkout + b_trkzero + b_hold + b_amp;
    drv = a_hold + a_amp + b_hold + b_amp;
    if (armed && rst_n && (na > 1 || nb > 1 || drv > 1 || (drv > 0 && ota_hold2))) role_err++;
    if (ota_hold2 || drv == 0) out = 0.0;
    else if (a_hold) out = h * capA;
    else if (b_hold) out = h * capB;
    else if (a_amp)  out = G * capA - (dacA ? r_of(G) : -r_of(G));
    else             out = G * capB - (dacB ? r_of(G) : -r_of(G));
    if (out > 0.9) out = 0.9;
    if (out < -0.9) out = -0.9;
    if (a_trkout) capA = out;
    if (b_trkout) capB = out;
    if (a_trkzero) capA = 0.0;
    if (b_trkzero) capB = 0.0;
    if (a_trkin) capA = vin;
    if (b_trkin) capB = vin;
    dcmp = ((out + off) > 0.0) ^ d_invert;
  end
  always @(posedge clk) begin
    #2;
    d = dcmp;
  end

  // Edge rule, unknowns, and the code while calibrating.
  logic [28:0] q_last = '0;
  always @(q) begin
    if (armed && rst_n) begin
      if ((((q ^ q_last) & PH2_MASK) != 0) && !(clk === 1'b1 && $realtime == t_rise)) edge_err++;
      if ((((q ^ q_last) & PH1_MASK) != 0) && !(clk === 1'b0 && $realtime == t_fall)) edge_err++;
    end
    if (armed && $isunknown(q)) x_err++;
    q_last = q;
  end
  always @(posedge clk) begin
    #1;
    if (armed && $isunknown(q)) x_err++;
    if (armed && cal_busy && (code != 10'd512 || drdy)) busy_err++;
  end

  // Schedule monitor of the calibration conversions. Clock 0 of a normal or calibration
  // conversion is the clock where A holds; the conversion's type, k and forced value are read from
  // storc_seq (typ, k, f) there, its clock counter every clock. Tallies by k, cleared by
  // check_schedule.
  int  sc_conv [0:1][1:8];                        // conversions seen, by forced value and k
  int  sc_clk_err [1:8], sc_force_err [1:8], sc_zero_err [1:8];
  int  sc_cut = 0;                                // calibration conversions cut by a reset
  string sc_seen [1:8];                           // the counter's clocks, first conversion of each k
  bit  sc_open = 1'b0;
  int  sc_k, sc_f, sc_pos, sc_bad_n, sc_nforce, sc_force_pos, sc_bad_force;
  int  sc_nzero, sc_zero_pos, sc_zero_set, sc_zero_rst;
  string sc_ns;

  task automatic sc_close();
    int pf;
    pf = (sc_k >= 3) ? 2 : sc_k;                  // position of clock k in the conversion
    sc_conv[sc_f][sc_k]++;
    if (sc_pos + 1 != ((sc_k >= 3) ? 18 - sc_k : 16) || sc_bad_n != 0) sc_clk_err[sc_k]++;
    if (sc_nforce != 1 || sc_force_pos != pf || sc_bad_force != 0) sc_force_err[sc_k]++;
    if (sc_nzero != 1 || sc_zero_pos != pf - 1 || sc_zero_set != (sc_k % 2 == 0 ? 0 : 1) ||
        !sc_zero_rst) sc_zero_err[sc_k]++;
    if (sc_seen[sc_k] == "") sc_seen[sc_k] = sc_ns;
    sc_open = 1'b0;
  endtask

  always @(posedge clk) begin
    int want_n;
    #1;                                           // the counter and the ph2 roles of this clock
    if (armed && !rst_n) begin
      if (sc_open) sc_cut++;
      sc_open = 1'b0;
    end else if (armed) begin
      if (a_hold === 1'b1) begin
        if (sc_open) sc_close();
        if (dut.u_logic.u_seq.typ == 2'd2) begin
          sc_open = 1'b1;
          sc_k = int'(dut.u_logic.u_seq.k); sc_f = int'(dut.u_logic.u_seq.f);
          if (sc_k < 1 || sc_k > 8) begin sc_cut++; sc_open = 1'b0; end
          sc_pos = 0; sc_bad_n = 0; sc_nforce = 0; sc_force_pos = -1; sc_bad_force = 0;
          sc_nzero = 0; sc_zero_pos = -1; sc_zero_set = -1; sc_zero_rst = 0; sc_ns = "";
        end
      end else if (sc_open) sc_pos++;
      if (sc_open) begin
        want_n = (sc_pos == 0) ? 0 : (sc_k >= 3) ? sc_k - 2 + sc_pos : sc_pos;
        if (int'(dut.u_logic.u_seq.n) != want_n) sc_bad_n++;
        sc_ns = {sc_ns, $sformatf(" %0d", dut.u_logic.u_seq.n)};
        if (a_trkzero || b_trkzero) begin            // ph2 role: the zero sample of this clock
          sc_nzero++; sc_zero_pos = sc_pos;
          sc_zero_set = (a_trkzero && b_trkzero) ? 2 : a_trkzero ? 0 : 1;
        end
      end
    end
    #58.5;                                        // late ph1: this clock's ph1 roles
    if (sc_open) begin
      if (force_en) begin
        sc_nforce++; sc_force_pos = sc_pos;
        if (int'(force_bit) != sc_f) sc_bad_force++;
      end
      if (sc_zero_pos == sc_pos)
        sc_zero_rst = (sc_zero_set == 0) ? a_rst : (sc_zero_set == 1) ? b_rst : 0;
    end
  end

  task automatic check_schedule(input string tag, input int n_avg);
    string runs;
    for (int kk = 1; kk <= 8; kk++) begin
      if (kk >= 3) runs = $sformatf(" 0, %0d..15", kk - 1);
      else         runs = " 0..15";
      check(sc_conv[0][kk] == n_avg && sc_conv[1][kk] == n_avg && sc_clk_err[kk] == 0,
            $sformatf("%s: k=%0d: %0d+%0d conversions (expect %0d each), %0d not running clocks%s",
                      tag, kk, sc_conv[0][kk], sc_conv[1][kk], n_avg, sc_clk_err[kk], runs));
      check(sc_conv[0][kk] > 0 && sc_force_err[kk] == 0,
            $sformatf("%s: k=%0d: %0d conversions not forcing D(k) = f in clock k only (clock %0d of those run)",
                      tag, kk, sc_force_err[kk], (kk >= 3) ? 3 : kk + 1));
      check(sc_conv[0][kk] > 0 && sc_zero_err[kk] == 0,
            $sformatf("%s: k=%0d: %0d conversions without the zero sample in clock k-1 only (set %s)",
                      tag, kk, sc_zero_err[kk], (kk % 2 == 0) ? "A" : "B"));
      sc_conv[0][kk] = 0; sc_conv[1][kk] = 0;
      sc_clk_err[kk] = 0; sc_force_err[kk] = 0; sc_zero_err[kk] = 0;
    end
  endtask

  real w_now [1:9];
  real w_ref [1:8];
  int  c_ref_mid;

  task automatic read_weights();
    for (int i = 1; i <= 9; i++)
      w_now[i] = real'(dut.u_logic.u_cal.w_flat[(i-1)*YW +: YW]) / real'(1 << F);
  endtask

  // Wait for the settling count and the calibration after a reset or a cal request.
  task automatic wait_cal(input string tag, input int n_avg, input bit after_reset);
    int clocks, first_hold, busy_fall;
    bit early;
    clocks = 0; first_hold = -1; busy_fall = -1; early = 1'b0;
    while (busy_fall < 0 && clocks < 16 * (16 * n_avg + 12)) begin
      @(posedge clk); #1; clocks++;
      if (first_hold < 0 && a_hold) first_hold = clocks;
      if (after_reset && clocks <= SETTLE && (!cal_busy || a_amp || b_amp || a_hold || force_en))
        early = 1'b1;
      if (!cal_busy) busy_fall = clocks;
    end
    if (after_reset) begin
      check(!early, $sformatf("%s: settling: CAL_BUSY high, no hold, amplify or force for %0d clocks", tag, SETTLE));
      check(first_hold >= SETTLE + 1 && first_hold <= SETTLE + 4,
            $sformatf("%s: first hold %0d clocks after reset release (expect %0d-%0d)", tag, first_hold,
                      SETTLE + 1, SETTLE + 4));
    end
    // After a reset: the settling count, CAL_CLOCKS*N, and CAL_EXTRA, to the clock. After the cal
    // pin: CAL_CLOCKS*N and the division, and 0-18 clocks more (the pin's synchroniser and the wait
    // for clock 13 of the conversion under way) instead of the reset's synchroniser and settling.
    if (after_reset)
      check(busy_fall == SETTLE + CAL_CLOCKS * n_avg + CAL_EXTRA,
            $sformatf("%s: CAL_BUSY fell after %0d clocks (expect %0d)", tag, busy_fall,
                      SETTLE + CAL_CLOCKS * n_avg + CAL_EXTRA));
    else
      check(busy_fall >= CAL_CLOCKS * n_avg + CAL_EXTRA - 3 &&
            busy_fall <= CAL_CLOCKS * n_avg + CAL_EXTRA - 3 + 18,
            $sformatf("%s: CAL_BUSY fell after %0d clocks (expect %0d-%0d)", tag, busy_fall,
                      CAL_CLOCKS * n_avg + CAL_EXTRA - 3, CAL_CLOCKS * n_avg + CAL_EXTRA + 15));
    check_schedule(tag, n_avg);
  endtask

  task automatic convert(input real v, output int c);
    vin = v;
    repeat (3) @(posedge drdy);
    @(negedge clk);
    c = code;
  endtask

  // DC inputs, volts differential (full scale +-0.6 V); +-13 mV straddles decisions 1 and 2.
  real pts [0:11] = '{-0.55, -0.45, -0.3, -0.2, -0.1, -0.013, 0.0, 0.013, 0.1, 0.25, 0.4, 0.55};
  int  c [0:11];

  task automatic check_codes(input string tag);
    int  c_over, c_after, c_under;
    real line, t0, t1, t2;
    for (int i = 0; i < 12; i++) begin
      convert(pts[i], c_over);
      c[i] = c_over;
    end
    $display("%s: codes %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", tag, c[0], c[1], c[2], c[3],
             c[4], c[5], c[6], c[7], c[8], c[9], c[10], c[11]);
    for (int i = 0; i < 12; i++) begin
      line = c[0] + (pts[i] - pts[0]) / (pts[11] - pts[0]) * (c[11] - c[0]);
      check((c[i] - line) <= 1.0 && (line - c[i]) <= 1.0,
            $sformatf("%s: %0.3f V -> %0d, line %0.2f", tag, pts[i], c[i], line));
    end
    check(c[6] >= 511 && c[6] <= 513, $sformatf("%s: 0 V -> %0d (512)", tag, c[6]));
    // +-0.55 V of +-0.6 V full scale through the hold gain: 1024*h*1.1/1.2 = 922
    check(c[11] - c[0] >= 916 && c[11] - c[0] <= 928,
          $sformatf("%s: span -0.55..0.55 V = %0d codes (922)", tag, c[11] - c[0]));
    convert(0.65, c_over);
    check(c_over >= 1020, $sformatf("%s: +0.65 V -> %0d (clamps)", tag, c_over));
    convert(0.3, c_after);
    line = c[0] + (0.3 - pts[0]) / (pts[11] - pts[0]) * (c[11] - c[0]);
    check((c_after - line) <= 1.0 && (line - c_after) <= 1.0,
          $sformatf("%s: 0.3 V after over-range -> %0d, line %0.2f", tag, c_after, line));
    convert(-0.65, c_under);
    check(c_under <= 3, $sformatf("%s: -0.65 V -> %0d (clamps)", tag, c_under));
    c_ref_mid = c[6];
    // DRDY: one clock wide, one word per 16 clocks
    @(posedge drdy); t0 = $realtime;
    @(negedge drdy); t1 = $realtime;
    @(posedge drdy); t2 = $realtime;
    check(t1 - t0 == 125.0 && t2 - t0 == 2000.0,
          $sformatf("%s: DRDY width %0.1f ns, period %0.1f ns", tag, t1 - t0, t2 - t0));
  endtask

  task automatic check_weights(input string tag);
    read_weights();
    $display("%s: W1..W9 = %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f", tag,
             w_now[1], w_now[2], w_now[3], w_now[4], w_now[5], w_now[6], w_now[7], w_now[8], w_now[9]);
    for (int i = 1; i <= 8; i++)
      check(w_now[i] / (G * w_now[i+1]) > 0.98 && w_now[i] / (G * w_now[i+1]) < 1.02,
            $sformatf("%s: W%0d/(G*W%0d) = %0.4f", tag, i, i + 1, w_now[i] / (G * w_now[i+1])));
  endtask

  task automatic run_reset(input real g, input real o, input int a, input string tag);
    G = g; off = o; avg = 3'(a);
    @(posedge clk); #20;
    rst_n = 1'b0;
    #1;
    check(q === RESET_Q, $sformatf("%s: outputs in reset = %h (expect %h)", tag, q, RESET_Q));
    repeat (2) @(posedge clk);
    #30 rst_n = 1'b1;                                // released mid-clock, 2 clocks on
    wait_cal(tag, 1 << a, 1'b1);
    check_weights(tag);
    check_codes(tag);
  endtask

  initial begin
    string tag;
    int waited;
    if ($test$plusargs("d_invert")) d_invert = 1'b1;
    #5 rst_n = 1'b0;
    armed = 1'b1;
    #1 check(q === RESET_Q, $sformatf("outputs right after the first reset = %h", q));

    run_reset(1.93, 0.015, 0, "G=1.93 off=+15mV");
    for (int i = 1; i <= 8; i++) w_ref[i] = w_now[i];
    run_reset(1.93, -0.015, 0, "G=1.93 off=-15mV");
    run_reset(1.92, 0.015, 0, "G=1.92 off=+15mV");
    run_reset(1.92, -0.015, 0, "G=1.92 off=-15mV");
    run_reset(1.935, 0.015, 0, "G=1.935 off=+15mV");
    run_reset(1.935, -0.015, 0, "G=1.935 off=-15mV");
    run_reset(1.93, 0.015, 3, "G=1.93 off=+15mV AVG=3");
    for (int i = 1; i <= 8; i++)
      check(w_now[i] == w_ref[i], $sformatf("AVG=3: W%0d = %0.4f, AVG=0 gave %0.4f", i, w_now[i], w_ref[i]));

    // Recalibration through the cal pin after the stage changes.
    tag = "cal pin, G=1.92 off=-15mV";
    G = 1.92; off = -0.015; avg = 3'd0;
    @(negedge clk); cal = 1'b1;
    begin
      waited = 0;
      while (!cal_busy && waited < 40) begin @(posedge clk); #1; waited++; end
      check(cal_busy && waited <= 36, $sformatf("%s: CAL_BUSY rose %0d clocks after CAL", tag, waited));
    end
    cal = 1'b0;
    wait_cal(tag, 1, 1'b0);
    check_weights(tag);
    check_codes(tag);

    check(role_err == 0, $sformatf("role conflicts: %0d", role_err));
    check(edge_err == 0, $sformatf("outputs changing on the wrong CLK edge: %0d", edge_err));
    check(x_err == 0, $sformatf("X/Z on the outputs after reset: %0d", x_err));
    check(busy_err == 0, $sformatf("DOUT != 512 or DRDY while CAL_BUSY: %0d", busy_err));
    check(sc_cut == 0, $sformatf("calibration conversions cut by a reset or of k outside 1..8: %0d", sc_cut));
    for (int kk = 1; kk <= 8; kk++) $display("k=%0d: clocks%s", kk, sc_seen[kk]);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", n_pass, n_fail + 1);
    $finish;
  end
endmodule
