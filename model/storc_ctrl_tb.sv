// STORC controller bench: the unchanged logic around the stage and comparator models, self-checking.
module storc_ctrl_tb import storc_rng::*; (
  input logic clk
);
  localparam int YW = 27, F = 10, MW = 24;
  localparam int SETTLE_CLOCKS = 32;                // storc_logic's default
  localparam int SETTLE_CONVERSIONS = (SETTLE_CLOCKS + 15) / 16;
  localparam int PASS_CLOCKS = 214;                 // one pass over k = 8..1, both forced values
  localparam int MAX_CLOCKS = 300000;
  localparam int PRINT_MAX = 10;                    // failure lines printed of each kind
  localparam logic [1:0] IDLE = 2'd0, NORM = 2'd1, CAL = 2'd2;
  localparam logic [16:0] PH1_BITS = 17'h18183;     // rst, trkin1 of each set; force_en, force_bit
  localparam logic [16:0] PH2_BITS = 17'h07E7C;     // trkin, trkout, trkzero, hold, amp; ota_hold2
  localparam logic [28:0] RESET_Q = (29'd512 << 19) | (29'd1 << 18) | (29'd1 << 14) | (29'd1 << 7) | 29'd1;

  // DUT AND MODELS
  /* verilator lint_off SYNCASYNCNET */
  logic       rst_n;                                // read on both edges by the monitors
  /* verilator lint_on SYNCASYNCNET */
  logic       cal;
  logic [2:0] avg;
  wire [28:0] q;
  real        vin;
  /* verilator lint_off UNUSEDSIGNAL */
  logic       d;
  real        out, residue;
  bit         driven;
  /* verilator lint_on UNUSEDSIGNAL */

  storc_converter_model u_conv (.clk, .rst_n, .cal, .avg, .vin, .d, .q, .out, .residue, .driven);

  wire       drdy = q[17];
  wire       cal_busy = q[18];
  wire [9:0] code = q[28:19];

  // PINS
  // The bench steps set these; they reach the pins on the next falling edge (or rising, when
  // on_rising is set) through nonblocking assignments, so no register or monitor races them.
  logic       rst_n_set, cal_set, on_rising;
  logic [2:0] avg_set;
  real        vin_set;

  always @(clk) begin
    if (clk == on_rising) begin
      rst_n <= rst_n_set; cal <= cal_set; avg <= avg_set; vin <= vin_set;
    end
  end

  // CHECK COUNTS
  int checks, failures;
  int printed [string];

  task automatic check(input bit ok, input string kind, input string what);
    checks++;
    if (ok) return;
    failures++;
    if (!printed.exists(kind)) printed[kind] = 0;
    printed[kind]++;
    if (printed[kind] <= PRINT_MAX) $display("FAIL %s: %s", kind, what);
    else if (printed[kind] == PRINT_MAX + 1) $display("FAIL %s: further failures of this kind not printed", kind);
  endtask

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // STAGE SETTINGS
  // Flat OTA gain and no settling error, so the weights follow from G and r of each set alone.
  task automatic stage(input real a_g, input real a_c1, input real a_c0, input real b_g,
                       input real b_c1, input real b_c0, input real a_offset, input real b_offset,
                       input real hold_c, input real cmp_offset, input bit noise, input int seed);
    u_conv.u_stage.a_g = a_g; u_conv.u_stage.a_c1 = a_c1; u_conv.u_stage.a_c0 = a_c0;
    u_conv.u_stage.b_g = b_g; u_conv.u_stage.b_c1 = b_c1; u_conv.u_stage.b_c0 = b_c0;
    u_conv.u_stage.a_offset = a_offset; u_conv.u_stage.b_offset = b_offset;
    u_conv.u_stage.a_p = 0.0; u_conv.u_stage.b_p = 0.0;
    u_conv.u_stage.h = 56.0 / 57.0; u_conv.u_stage.hold_c = hold_c;
    u_conv.u_stage.beta = 0.5; u_conv.u_stage.out_clip = 0.9;
    u_conv.u_stage.ota_n = 2;
    u_conv.u_stage.ota_vout[0] = -0.9; u_conv.u_stage.ota_gain_db[0] = 80.0;
    u_conv.u_stage.ota_vout[1] = 0.9;  u_conv.u_stage.ota_gain_db[1] = 80.0;
    u_conv.u_stage.settle_n = 2;
    u_conv.u_stage.settle_vout[0] = -0.9; u_conv.u_stage.settle_err[0] = 0.0;
    u_conv.u_stage.settle_vout[1] = 0.9;  u_conv.u_stage.settle_err[1] = 0.0;
    u_conv.u_stage.vn_track = 80e-6; u_conv.u_stage.vn_hold_out = 120e-6; u_conv.u_stage.vn_amp_out = 150e-6;
    u_conv.u_stage.mim_unit_sigma = 0.0;
    u_conv.u_stage.noise_on = noise;
    u_conv.u_stage.state = start(64'(seed), 64'd1);
    u_conv.u_cmp.offset = cmp_offset;
    u_conv.u_cmp.vn = 400e-6;
    u_conv.u_cmp.noise_on = noise;
    u_conv.u_cmp.state = start(64'(seed), 64'd2);
    u_conv.u_stage.ready = 1'b0;                          // derived again at the next falling edge
    u_conv.u_stage.configured = 1'b1;
  endtask

  // WHAT THE MODEL IMPLIES
  // Set B amplifies in odd clocks, A in even ones; r is half the step between D = 0 and D = 1.
  function automatic real gain_of(input int clock);
    return (clock % 2 == 1) ? u_conv.u_stage.gb : u_conv.u_stage.ga;
  endfunction

  function automatic real r_of(input int clock);
    return (clock % 2 == 1) ? 0.5 * (u_conv.u_stage.c0b - u_conv.u_stage.c1b) : 0.5 * (u_conv.u_stage.c0a - u_conv.u_stage.c1a);
  endfunction

  // weight of D(j) in volts at the hold output
  function automatic real weight_volts(input int j);
    real p;
    p = 1.0;
    for (int i = 1; i <= j; i++) p = p * gain_of(i);
    return 2.0 * r_of(j) / p;
  endfunction

  function automatic real nominal(input int j);
    return real'($rtoi(16.0 * (1.93 ** (12 - j)) + 0.5));
  endfunction

  // W1..W8 are measured against W9, W9..W12 stay nominal: the span in volts that the code scales by
  function automatic real span_volts();
    real s;
    s = 0.0;
    for (int j = 1; j <= 8; j++) s = s + weight_volts(j);
    for (int j = 9; j <= 12; j++) s = s + nominal(j) / nominal(9) * weight_volts(9);
    return s;
  endfunction

  function automatic real c_of(input int clock, input bit decision);
    if (clock % 2 == 1) return decision ? u_conv.u_stage.c1b : u_conv.u_stage.c0b;
    return decision ? u_conv.u_stage.c1a : u_conv.u_stage.c0a;
  endfunction

  // Hold output at which D(12) changes when D(1..11) all equal decision: beyond it Y stays at 0 or
  // at the sum of the weights, the converter's own end codes.
  function automatic real end_volts(input bit decision);
    real x;
    x = -u_conv.u_cmp.offset;
    for (int j = 11; j >= 1; j--) x = (x - c_of(j, decision)) / gain_of(j);
    return x;
  endfunction

  function automatic real code_of(input real v0);
    return 512.0 + 1024.0 * v0 / span_volts();
  endfunction

  // A code's hold output sits mid-way in the tail after D(12), 8.6 units of 1/16 of D(12)'s weight.
  function automatic real expected_code(input real v);
    real c, tail, lowest, highest;
    tail = 8.6 / nominal(9) * weight_volts(9);
    lowest = code_of(end_volts(1'b0) - tail);
    highest = code_of(end_volts(1'b1) + tail);
    c = code_of(u_conv.u_stage.h * v + u_conv.u_stage.hold_c);
    c = (c < lowest) ? lowest : (c > highest) ? highest : c;
    return (c < 0.0) ? 0.0 : (c > 1023.0) ? 1023.0 : c;
  endfunction

  // ROLE REFERENCE
  // Each set's role in the clock's PH1 and PH2, from the conversion table of doc/logic.md; the
  // clock's output bits follow from the two sets' roles.
  typedef enum logic [1:0] {P1_NONE, P1_RESET, P1_VIN} ph1_t;
  typedef enum logic [2:0] {P2_NONE, P2_VIN, P2_OUT, P2_ZERO, P2_HOLD, P2_AMP} ph2_t;

  typedef struct packed {
    logic [1:0] typ;
    logic [3:0] k;
    logic       f;
    logic [3:0] n;
    int         index;        // conversion since reset
  } slot_t;

  function automatic logic [6:0] set_bits(input ph1_t p1, input ph2_t p2);
    logic [6:0] b;             // rst, trkin1, trkin, trkout, trkzero, hold, amp
    b = '0;
    b[0] = (p1 == P1_RESET);
    b[1] = (p1 == P1_VIN);
    b[2] = (p2 == P2_VIN);
    b[3] = (p2 == P2_OUT);
    b[4] = (p2 == P2_ZERO);
    b[5] = (p2 == P2_HOLD);
    b[6] = (p2 == P2_AMP);
    return b;
  endfunction

  /* verilator lint_off UNUSEDSIGNAL */
  function automatic logic [16:0] expected_roles(input slot_t s);   // s.index unused
    ph1_t a1, b1;
    ph2_t a2, b2, tracking;
    bit   held, force_en, force_bit, b_amplifies;
    a1 = P1_RESET; b1 = P1_RESET; a2 = P2_NONE; b2 = P2_NONE;
    held = 1'b1; force_en = 1'b0; force_bit = 1'b0;
    b_amplifies = (s.n % 2 == 1);
    if (s.typ == NORM || s.typ == CAL) begin
      // clock 0: A holds its sample, B is reset and samples the output (zero for k = 1)
      if (s.n == 0) begin
        a1 = P1_NONE; a2 = P2_HOLD; held = 1'b0;
        b2 = (s.typ == CAL && s.k == 1) ? P2_ZERO : P2_OUT;
      // amplify clocks: one set amplifies, the other is reset and samples the residue (zero in
      // clock k-1 of a calibration conversion, for the set that amplifies D(k))
      end else if ((s.typ == NORM && s.n <= 11) || (s.typ == CAL && s.n <= 14)) begin
        held = 1'b0;
        tracking = (s.typ == CAL && s.n + 1 == s.k) ? P2_ZERO : P2_OUT;
        if (b_amplifies) begin a1 = P1_RESET; a2 = tracking; b1 = P1_NONE; b2 = P2_AMP; end
        else             begin b1 = P1_RESET; b2 = tracking; a1 = P1_NONE; a2 = P2_AMP; end
      // normal conversion, 12..15: A is reset in 12, then tracks VIN through both phases
      end else if (s.typ == NORM) begin
        a1 = (s.n == 12) ? P1_RESET : P1_VIN;
        a2 = P2_VIN;
      end
      if (s.typ == CAL && s.n == s.k) begin force_en = 1'b1; force_bit = s.f; end
    end
    return {force_bit, force_en, held, set_bits(b1, b2), set_bits(a1, a2)};
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  function automatic string role_names(input logic [16:0] bits);
    string names [0:16] = '{"a_rst", "a_trkin1", "a_trkin", "a_trkout", "a_trkzero", "a_hold", "a_amp",
                            "b_rst", "b_trkin1", "b_trkin", "b_trkout", "b_trkzero", "b_hold", "b_amp",
                            "ota_hold2", "force_en", "force_bit"};
    string s;
    s = "";
    for (int i = 0; i <= 16; i++)
      if (bits[i]) s = {s, (s == "") ? "" : " ", names[i]};
    return (s == "") ? "none" : s;
  endfunction

  function automatic string slot_name(input slot_t s);
    string t;
    t = (s.typ == NORM) ? "NORM" : (s.typ == CAL) ? $sformatf("CAL k=%0d f=%0d", s.k, s.f) : "IDLE";
    return $sformatf("conversion %0d (%s) clock %0d", s.index, t, s.n);
  endfunction

  // REFERENCE SEQUENCER
  // Two flops on RST_N and on CAL; the first clock 0 on the third rising edge after RST_N rises;
  // SETTLE_CONVERSIONS idle conversions, calibration starting on the rising edge of clock 14 of
  // the last; per k = 8 down to 1, N conversions with D(k) forced 0, then N forced 1; then normal
  // conversions. CAL_BUSY falls MW + 2 clocks after the first clock 0 that follows calibration.
  int    clocks;                      // rising edges since time 0
  bit    rst_s0, rst_s1, cal_s0, cal_s1;
  bit    live;                        // the sequencer has left reset
  slot_t cur, nxt;
  int    conversion;
  bit    settling;
  bit    calibrating;                 // calibration conversions still to issue
  int    cal_k, cal_f, cal_i, cal_n;
  int    avg_latched;
  bit    last_was_cal_end;            // the conversion just begun follows the last calibration one
  bit    busy;
  int    busy_left;                   // clocks to CAL_BUSY falling, 0 when not counting
  logic [1:0] typ_history [0:2];      // the current conversion and the two before it
  real   vin_sampled [0:2];           // VIN that A sampled at the end of each of those
  bit    word;                        // DRDY high in this clock
  real   word_vin, word_previous_vin;
  bit    cal_started;                 // calibration started on the last rising edge
  int    cal_starts;

  // run by the bench, read by the monitors
  real   code_tolerance, worst_code, worst_weight, sum_code_error;
  int    in_range_codes;
  bit    codes_on;
  int    words;
  real   last_word_vin;
  int    released_at;                 // first rising edge with RST_N high
  int    busy_rose_at, busy_fell_at;
  bit    busy_seen;

  function automatic slot_t after(input slot_t s);
    slot_t t;
    t = s;
    t.n = (s.typ == CAL && s.n == 0 && s.k >= 3) ? s.k - 4'd1 : s.n + 4'd1;
    return t;
  endfunction

  // The conversion after the current one, chosen on the rising edge of its clock 15.
  function automatic slot_t choose();
    slot_t t;
    t.n = 4'd0;
    t.index = conversion + 1;
    t.k = 4'd0; t.f = 1'b0;
    if (calibrating) begin
      t.typ = CAL; t.k = 4'(cal_k); t.f = cal_f[0];
    end else begin
      t.typ = settling ? IDLE : NORM;
    end
    return t;
  endfunction

  // the calibration conversion after this one
  task automatic issue_next();
    cal_i++;
    if (cal_i < cal_n) return;
    cal_i = 0;
    if (cal_f == 0) begin cal_f = 1; return; end
    cal_f = 0;
    if (cal_k == 1) calibrating = 1'b0;
    else            cal_k--;
  endtask

  task automatic reference_reset();
    rst_s0 = 1'b0; rst_s1 = 1'b0; cal_s0 = 1'b0; cal_s1 = 1'b0;
    live = 1'b0;
    cur = '0; cur.typ = IDLE; cur.n = 4'd15;
    nxt = '0; nxt.typ = IDLE;
    conversion = -1;
    settling = 1'b1; calibrating = 1'b0;
    busy = 1'b1; busy_left = 0;
    last_was_cal_end = 1'b0;
    for (int i = 0; i < 3; i++) begin typ_history[i] = IDLE; vin_sampled[i] = 0.0; end
    word = 1'b0;
    cal_started = 1'b0;
  endtask

  // Advance the reference over one rising edge, from the pins as they were before it.
  task automatic reference_rise();
    bit req, start_now;
    word = 1'b0;
    cal_started = 1'b0;
    if (!rst_n) begin reference_reset(); return; end
    if (!rst_s1) begin                               // synchroniser
      rst_s1 = rst_s0; rst_s0 = 1'b1;
      return;
    end
    req = cal_s1;
    cal_s1 = cal_s0; cal_s0 = cal;

    if (live) begin
      // edges that end clock 13, 0 and 15 of the current conversion
      if (cur.n == 13) begin
        start_now = settling ? (conversion == SETTLE_CONVERSIONS - 1) : (!busy && req);
        if (start_now) begin
          settling = 1'b0; calibrating = 1'b1;
          cal_k = 8; cal_f = 0; cal_i = 0;
          avg_latched = int'(avg); cal_n = 1 << avg_latched;
          busy = 1'b1; busy_left = 0;
          cal_started = 1'b1; cal_starts++;
        end
      end
      if (cur.n == 0 && typ_history[1] == NORM && typ_history[2] == NORM && !busy) begin
        word = 1'b1;
        word_vin = vin_sampled[2];
        word_previous_vin = last_word_vin;
      end
      if (cur.n == 15 && cur.typ == NORM) vin_sampled[0] = vin;
      if (busy_left > 0) begin
        busy_left--;
        if (busy_left == 0) busy = 1'b0;
      end
    end

    cur = live ? nxt : choose();
    live = 1'b1;
    if (cur.n == 0) begin
      conversion = cur.index;
      last_was_cal_end = (typ_history[0] == CAL) && (cur.typ != CAL);
      typ_history[2] = typ_history[1]; typ_history[1] = typ_history[0]; typ_history[0] = cur.typ;
      vin_sampled[2] = vin_sampled[1]; vin_sampled[1] = vin_sampled[0]; vin_sampled[0] = 0.0;
      if (last_was_cal_end) busy_left = MW + 2;
    end
    if (cur.n == 15) begin
      nxt = choose();
      if (calibrating) issue_next();
    end else begin
      nxt = after(cur);
    end
  endtask

  // MONITORS
  // Each edge sees the logic's outputs from before that edge's updates (nonblocking registers).
  // At a falling edge the PH1 roles of the clock and its PH2 roles are both in place; at a rising
  // edge the PH2 roles are still this clock's and the PH1 roles already the next clock's.
  bit    conv_open, conv_ok, status_ok;
  string conv_what, conv_fail, status_fail;
  logic [9:0] dout_held;
  bit    in_reset, reset_ok;
  string reset_what;

  task automatic close_conversion();
    if (!conv_open) return;
    check(conv_ok, "roles", {conv_what, ": ", conv_fail});
    check(status_ok, "status", {conv_what, ": ", status_fail});
    conv_open = 1'b0;
  endtask

  task automatic open_conversion(input slot_t s);
    close_conversion();
    conv_open = 1'b1; conv_ok = 1'b1; status_ok = 1'b1;
    conv_what = slot_name(s);
    conv_what = conv_what.substr(0, conv_what.len() - 9);     // without " clock 0"
    conv_fail = ""; status_fail = "";
  endtask

  task automatic compare_roles(input logic [16:0] want, input logic [16:0] mask, input string where);
    logic [16:0] got, wrong;
    got = q[16:0];
    wrong = (got ^ want) & mask;
    if (wrong != '0 && conv_ok) begin
      conv_ok = 1'b0;
      conv_fail = $sformatf("%s: high %s, expected %s", where, role_names(got & mask), role_names(want & mask));
    end
  endtask

  task automatic compare_status(input string where);
    string bad;
    bad = "";
    if (cal_busy !== busy) bad = $sformatf("CAL_BUSY %0b, expected %0b", cal_busy, busy);
    else if (drdy !== word) bad = $sformatf("DRDY %0b, expected %0b", drdy, word);
    else if (busy && code !== 10'd512) bad = $sformatf("DOUT %0d while CAL_BUSY", code);
    if (bad != "" && status_ok) begin
      status_ok = 1'b0;
      status_fail = {where, ": ", bad};
    end
  endtask

  // From RST_N low to the first clock 0 after it: the reset values at every edge. Verilator has
  // no unknowns and no edge on a RST_N that is low from time 0, so the bench starts with RST_N
  // high and asserts it on the first falling edge (the Icarus reset test covers time 0).
  bit armed;

  task automatic watch_reset(input string edge_name);
    if (!rst_n) armed = 1'b1;
    if (!armed) return;
    if (!rst_n || !live) begin
      if (!in_reset) begin
        close_conversion();
        in_reset = 1'b1; reset_ok = 1'b1;
        reset_what = $sformatf("reset asserted before the %s edge of clock %0d, %s", edge_name, clocks,
                               live ? slot_name(cur) : "before the first conversion");
      end
      if (q !== RESET_Q && reset_ok) begin
        reset_ok = 1'b0;
        reset_what = {reset_what, $sformatf(": outputs %h at the %s edge of clock %0d, expected %h",
                                            q, edge_name, clocks, RESET_Q)};
      end
    end else if (in_reset) begin
      check(reset_ok, "reset", reset_what);
      if (reset_ok) $display("%s: outputs at their reset values", reset_what);
      in_reset = 1'b0;
    end
  endtask

  always @(negedge clk) begin
    watch_reset("falling");
    if (rst_n && live) begin
      compare_roles(expected_roles(cur), PH1_BITS | PH2_BITS, $sformatf("clock %0d, PH1 end", cur.n));
      compare_status($sformatf("clock %0d, PH1 end", cur.n));
      if (cal_started && code !== 10'd512 && status_ok) begin
        status_ok = 1'b0; status_fail = $sformatf("DOUT %0d after calibration start", code);
      end
      if (word && codes_on) begin
        words++;
        last_word_vin = word_vin;
        if (magnitude(real'(code) - expected_code(word_vin)) > worst_code) worst_code = magnitude(real'(code) - expected_code(word_vin));
        if (word_vin > -0.57 && word_vin < 0.57) begin
          sum_code_error += real'(code) - expected_code(word_vin);
          in_range_codes++;
        end
        if (word_vin < -0.6 || word_vin > 0.6) $display("over-range %0.3f V: %0d (model %0.2f)", word_vin, code, expected_code(word_vin));
        check((real'(code) - expected_code(word_vin)) <= code_tolerance &&
              (expected_code(word_vin) - real'(code)) <= code_tolerance, "code",
              $sformatf("%0.4f V (after %0.4f V) read %0d, model %0.2f +-%0.1f", word_vin,
                        word_previous_vin, code, expected_code(word_vin), code_tolerance));
      end
      if (!word && !cal_started && code !== dout_held && status_ok) begin
        status_ok = 1'b0; status_fail = $sformatf("DOUT changed to %0d without DRDY", code);
      end
    end
    dout_held = code;
    if (cal_busy && !busy_seen) busy_rose_at = clocks;
    if (!cal_busy && busy_seen) busy_fell_at = clocks;
    busy_seen = cal_busy;
  end

  always @(posedge clk) begin
    clocks++;
    if (clocks > MAX_CLOCKS) $fatal(1, "time-out: %0d clocks", clocks);
    watch_reset("rising");
    if (rst_n && released_at < 0) released_at = clocks;
    if (!rst_n) released_at = -1;
    if (rst_n && live) begin
      compare_roles(expected_roles(cur), PH2_BITS, $sformatf("clock %0d, PH2 end", cur.n));
      compare_roles(expected_roles(nxt), PH1_BITS, (nxt.n == 0) ? "PH1 of the next conversion's clock 0, ahead of it" :
                    $sformatf("PH1 of clock %0d, ahead of it", nxt.n));
      compare_status($sformatf("clock %0d, PH2 end", cur.n));
    end
    reference_rise();
    if (live && cur.n == 0 && rst_n) open_conversion(cur);
  end

  // BENCH STEPS
  // A step that waits in vain for the logic counts a failure and ends the run with its figures.
  task automatic finish();
    close_conversion();
    $display("worst code error %0.3f LSB, worst weight error %0.3f LSB, %0d codes, %0d clocks", worst_code,
             worst_weight, words, clocks);
    $display("mean code error %0.3f LSB over %0d codes within +-0.57 V", sum_code_error / real'(in_range_codes),
             in_range_codes);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
    forever @(posedge clk);                          // nothing more runs after the figures
  endtask

  task automatic give_up(input string what);
    check(1'b0, "stuck", what);
    finish();
  endtask

  task automatic wait_calibrated(input string tag, input int a, input bit after_reset);
    int waited, length;
    waited = 0;
    do begin @(negedge clk); waited++; end
    while (cal_busy && waited < SETTLE_CLOCKS + PASS_CLOCKS * (1 << a) + MW + 100);
    if (cal_busy) give_up($sformatf("%s: CAL_BUSY still high after %0d clocks", tag, waited));
    @(negedge clk);                                  // the monitor has seen it fall
    // from the rising edge that starts the first calibration conversion to CAL_BUSY falling
    if (after_reset) length = busy_fell_at - (released_at + 2 + SETTLE_CLOCKS);
    else             length = busy_fell_at - (busy_rose_at + 2);
    check(length == PASS_CLOCKS * (1 << a) + MW + 2, "length",
          $sformatf("%s: calibration of %0d clocks, expected 214*2^%0d + %0d + 2, %0d", tag, length, a,
                    MW, PASS_CLOCKS * (1 << a) + MW + 2));
  endtask

  real w [1:12];

  task automatic read_weights();
    for (int i = 1; i <= 12; i++)
      w[i] = real'(u_conv.u_top.u_logic.u_cal.w_flat[(i-1)*YW +: YW]) / real'(1 << F);
  endtask

  // W(k) against G and r of the sets that amplify in clocks k and k+1: W(k) = G(k+1) r(k)/r(k+1)
  // W(k+1), the error in LSB of the output
  task automatic check_weights(input string tag, input real tolerance_lsb);
    real span, ratio, error;
    read_weights();
    span = 0.0;
    for (int i = 1; i <= 12; i++) span = span + w[i];
    $display("%s: W1..W9 %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f", tag,
             w[1], w[2], w[3], w[4], w[5], w[6], w[7], w[8], w[9]);
    for (int k = 1; k <= 8; k++) begin
      ratio = gain_of(k + 1) * r_of(k) / r_of(k + 1);
      error = (w[k] - ratio * w[k + 1]) * 1024.0 / span;
      if (magnitude(error) > worst_weight) worst_weight = magnitude(error);
      check(error <= tolerance_lsb && -error <= tolerance_lsb, "weight",
            $sformatf("%s: W%0d %0.2f, model %0.2f (G(%0d) r(%0d)/r(%0d) W%0d), %0.3f LSB off, tolerance %0.2f",
                      tag, k, w[k], ratio * w[k + 1], k + 1, k, k + 1, k + 1, error, tolerance_lsb));
    end
    for (int j = 9; j <= 12; j++)
      check(w[j] == nominal(j), "weight", $sformatf("%s: W%0d %0.2f, nominal %0.0f", tag, j, w[j], nominal(j)));
  endtask

  task automatic convert(input real v);
    int waited, seen;
    vin_set = v;
    waited = 0;
    seen = words;
    do begin @(negedge clk); waited++; end
    while (!(words > seen && last_word_vin == v) && waited < 80);
    if (waited >= 80) give_up($sformatf("no code of %0.4f V within 80 clocks", v));
  endtask

  task automatic convert_sweep(input int count);
    for (int i = 0; i < count; i++) convert(-0.57 + 1.14 * real'(i) / real'(count - 1));
    convert(0.0);
    convert(0.013);
    convert(-0.013);
  endtask

  task automatic over_range();
    convert(0.65);  convert(0.3);
    convert(-0.65); convert(-0.3);
    convert(0.9);   convert(0.013);
    convert(-0.9);  convert(-0.013);
  endtask

  task automatic release_reset();
    on_rising = 1'b0;
    rst_n_set = 1'b1;                                // mid-clock
  endtask

  // reset in clock n of a conversion of type typ (and k, for CAL), on the chosen edge
  task automatic reset_in(input logic [1:0] typ, input logic [3:0] k, input logic [3:0] n,
                         input bit edge_rising);
    int waited;
    waited = 0;
    do begin @(posedge clk); waited++; end
    while (!(live && cur.typ == typ && (typ != CAL || cur.k == k) && cur.n == n) && waited < 40000);
    if (waited >= 40000) give_up($sformatf("no clock %0d of a conversion of type %0d to reset in", n, typ));
    on_rising = edge_rising;
    rst_n_set = 1'b0;
    repeat (4) @(posedge clk);
    release_reset();
  endtask

  real w_first [1:8];

  initial begin
    rst_n = 1'b1; cal = 1'b0; avg = 3'd5; vin = 0.0;
    armed = 1'b0;
    rst_n_set = 1'b1; cal_set = 1'b0; avg_set = 3'd5; vin_set = 0.0; on_rising = 1'b0;
    checks = 0; failures = 0; clocks = 0; cal_starts = 0; words = 0; last_word_vin = 0.0;
    code_tolerance = 1.0; codes_on = 1'b0; worst_code = 0.0; worst_weight = 0.0;
    sum_code_error = 0.0; in_range_codes = 0;
    released_at = -1; busy_rose_at = -1; busy_fell_at = -1; busy_seen = 1'b1;
    conv_open = 1'b0; in_reset = 1'b0;
    reference_reset();
    // unequal sets, offsets, noise
    stage(1.925, -0.553, 0.561, 1.937, -0.562, 0.556, 0.003, -0.002, 0.001, 0.012, 1'b1, 11);
    @(posedge clk);
    rst_n_set = 1'b0;
    repeat (4) @(posedge clk);
    release_reset();

    // POWER-UP CALIBRATION, AVG = 5, WITH NOISE
    // tolerances: 0.1 LSB of the output a weight; a code 1.0 LSB without noise (rounding, the tail
    // and the nominal weights of D(9..12)) and 1.5 LSB with it
    wait_calibrated("power-up AVG=5", 5, 1'b1);
    check_weights("power-up AVG=5", 0.1);
    code_tolerance = 1.5;
    codes_on = 1'b1;
    convert_sweep(15);
    over_range();

    // RECALIBRATION THROUGH CAL, the stage's gains changed when it starts
    begin
      int waited, starts;
      real w1_before;
      read_weights();
      w1_before = w[1];
      waited = 0;
      do begin @(posedge clk); waited++; end
      while (!(cur.typ == NORM && cur.n == 5) && waited < 40);
      if (waited >= 40) give_up("no normal conversion to raise CAL in");
      cal_set = 1'b1;
      starts = cal_starts;
      waited = 0;
      while (cal_starts == starts && waited < 40) begin @(posedge clk); waited++; end
      check(cal_starts > starts, "recalibration", $sformatf("CAL high %0d clocks, no calibration start", waited));
      stage(1.912, -0.548, 0.552, 1.941, -0.566, 0.560, -0.004, 0.001, -0.002, -0.015, 1'b1, 12);
      @(negedge clk);
      check(cal_busy === 1'b1 && code === 10'd512, "recalibration",
            $sformatf("CAL_BUSY %0b, DOUT %0d after calibration start", cal_busy, code));
      cal_set = 1'b0;
      wait_calibrated("CAL pin AVG=5", 5, 1'b0);
      check_weights("CAL pin AVG=5", 0.1);
      read_weights();
      check(w[1] - w1_before > 100.0 || w1_before - w[1] > 100.0, "recalibration",
            $sformatf("W1 %0.2f after the gains changed, %0.2f before", w[1], w1_before));
    end
    convert_sweep(9);
    over_range();

    // AVG 0..7, NO NOISE: calibration length, AVG latched at the start, weights independent of N
    codes_on = 1'b0;
    code_tolerance = 1.0;
    stage(1.928, -0.556, 0.560, 1.934, -0.559, 0.557, 0.002, -0.003, 0.0, 0.008, 1'b0, 13);
    for (int a = 0; a <= 7; a++) begin
      string tag;
      tag = $sformatf("AVG=%0d", a);
      avg_set = 3'(a);
      if (a == 0) reset_in(NORM, 0, 7, 1'b0);                 // mid-conversion
      else        reset_in(NORM, 0, 3, 1'b1);
      if (a == 1) reset_in(CAL, 5, 9, 1'b1);                  // mid-calibration: it starts again
      // AVG changes after a third of the calibration; the latched value holds
      begin
        int waited;
        waited = 0;
        while (!(calibrating && cal_k == 6) && waited < SETTLE_CLOCKS + PASS_CLOCKS * (1 << a))
          begin @(posedge clk); waited++; end
        if (!calibrating) give_up($sformatf("%s: no calibration of k 6", tag));
        avg_set = 3'((a + 3) % 8);
      end
      wait_calibrated(tag, a, 1'b1);
      check_weights(tag, 0.1);
      read_weights();
      if (a == 0) for (int i = 1; i <= 8; i++) w_first[i] = w[i];
      else
        for (int i = 1; i <= 8; i++)
          check(w[i] == w_first[i], "average", $sformatf("%s: W%0d %0.4f, AVG=0 gave %0.4f", tag, i, w[i], w_first[i]));
      codes_on = 1'b1;
      convert(-0.4); convert(0.2); convert(0.013); convert(-0.013);
      if (a == 1) begin convert(0.7); convert(-0.5); convert(-0.7); convert(0.5); end
      codes_on = 1'b0;
    end

    check(words >= 100, "codes", $sformatf("%0d codes checked", words));
    finish();
  end
endmodule
