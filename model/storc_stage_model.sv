// STORC residue stage model: sets A and B, the shared OTA and its output, in real numbers.
module storc_stage_model import storc_rng::*; #(
  parameter int TABLE_MAX = 64,
  parameter logic [63:0] MISMATCH_SEED = 64'd7    // one fixed capacitor draw for every run
) (
  input  logic clk,
  input  real  vin,
  input  logic d,                                  // comparator, 1 = residue positive
  // ph1 roles
  input  logic a_rst, a_trkin1, b_rst, b_trkin1, force_en, force_bit,
  // ph2 roles
  input  logic a_trkin, a_trkout, a_trkzero, a_hold, a_amp,
  input  logic b_trkin, b_trkout, b_trkzero, b_hold, b_amp,
  input  logic ota_hold2,
  output real  out,                                // differential output at the end of ph2
  output real  residue,                            // the same before clipping
  output bit   driven                              // a hold or an amplify this ph2
);
  // MEASURED VALUES (set by the harness before reset is released)
  real a_g, b_g;                 // amplify gain
  real a_c1, a_c0, b_c1, b_c0;   // amplify output for zero input, D = 1 and D = 0
  real a_offset, b_offset;       // added output offset
  real a_p, b_p;                 // added when the other set's amplify before took D = 1, taken off for 0
  real h, hold_c;                // hold gain and output offset
  real beta;                     // feedback factor while amplifying
  real out_clip;
  int  ota_n, settle_n;
  real ota_vout [0:TABLE_MAX-1];
  real ota_gain_db [0:TABLE_MAX-1];
  real settle_vout [0:TABLE_MAX-1];
  real settle_err [0:TABLE_MAX-1];   // settled at 55 ns minus final
  real vn_track, vn_hold_out, vn_amp_out;
  real mim_unit_sigma;
  bit  noise_on;
  logic [63:0] state;            // seeded by the harness
  bit  configured;               // the harness has set every value above

  // No initial block: the harness sets the values above at time 0, and an initial block here
  // could run after it.
  real ga, gb, c1a, c0a, c1b, c0b;   // each set after capacitor mismatch
  bit  ready;
  real cap_a, cap_b;                 // sampled differential voltage
  bit  dac_a, dac_b;                 // DAC latch
  bit  after_amp, prev_d;            // the clock before was an amplify, and its decision

  // TABLES
  // Linear between points, held at the ends, x ascending (checked by the harness). Module arrays
  // are indexed directly: Icarus does not pass unpacked arrays to functions.
  localparam bit OTA_TABLE = 1'b0, SETTLE_TABLE = 1'b1;

  function automatic real x_of(input bit which, input int i);
    if (i < 0 || i >= TABLE_MAX) $fatal(1, "table index %0d", i);
    return which ? settle_vout[i] : ota_vout[i];
  endfunction

  function automatic real y_of(input bit which, input int i);
    if (i < 0 || i >= TABLE_MAX) $fatal(1, "table index %0d", i);
    return which ? settle_err[i] : ota_gain_db[i];
  endfunction

  function automatic real lookup(input bit which, input real x);
    int n;
    n = which ? settle_n : ota_n;
    if (x <= x_of(which, 0)) return y_of(which, 0);
    for (int i = 1; i < n; i++)
      if (x <= x_of(which, i))
        return y_of(which, i-1) + (y_of(which, i) - y_of(which, i-1))
               * (x - x_of(which, i-1)) / (x_of(which, i) - x_of(which, i-1));
    return y_of(which, n-1);
  endfunction

  // gain error 1/(beta A) at output y
  function automatic real gain_error(input real y);
    return 1.0 / (beta * (10.0 ** (lookup(OTA_TABLE, y) / 20.0)));
  endfunction

  function automatic real clip(input real y);
    return (y > out_clip) ? out_clip : (y < -out_clip) ? -out_clip : y;
  endfunction

  // CAPACITOR MISMATCH
  logic [63:0] mismatch_state;

  function automatic real draw();
    real z;
    z = normal(mismatch_state);
    mismatch_state = advance(mismatch_state);
    return z;
  endfunction

  // One side: C1 = 28U (27U switched to the reference), C2 = 28U, C3 = 1U. Each group's relative
  // error has sigma mim_unit_sigma/sqrt(units); returns G and r relative to their nominal values.
  task automatic side_mismatch(output real g_ratio, output real r_ratio);
    real z1r, z1x, z2, z3;
    real c1r, c1x, c2, c3;
    z1r = draw(); z1x = draw(); z2 = draw(); z3 = draw();
    c1r = 27.0 * (1.0 + z1r * mim_unit_sigma / $sqrt(27.0));
    c1x =  1.0 * (1.0 + z1x * mim_unit_sigma);
    c2  = 28.0 * (1.0 + z2  * mim_unit_sigma / $sqrt(28.0));
    c3  =  1.0 * (1.0 + z3  * mim_unit_sigma);
    g_ratio = ((c1r + c1x + c2) / (c2 + c3)) / (56.0 / 29.0);
    r_ratio = (c1r / (c2 + c3)) / (27.0 / 29.0);
  endtask

  // The differential stage takes the mean of its two sides.
  task automatic set_mismatch(input real g, input real c1, input real c0,
                              input real offset, output real g_eff, output real c1_eff,
                              output real c0_eff);
    real gp, rp, gn, rn, mid, r;
    side_mismatch(gp, rp);
    side_mismatch(gn, rn);
    mid = 0.5 * (c1 + c0);
    r = 0.5 * (c0 - c1) * 0.5 * (rp + rn);
    g_eff = g * 0.5 * (gp + gn);
    c1_eff = mid - r + offset;
    c0_eff = mid + r + offset;
  endtask

  task automatic derive();
    mismatch_state = start(MISMATCH_SEED, 64'd0);
    set_mismatch(a_g, a_c1, a_c0, a_offset, ga, c1a, c0a);
    set_mismatch(b_g, b_c1, b_c0, b_offset, gb, c1b, c0b);
    ready = 1'b1;
  endtask

  function automatic real amplify(input real g, input real v, input real c);
    real y;
    y = g * v + c;
    y = y - y * (gain_error(y) - gain_error(0.0));              // droop over the swing
    return y + lookup(SETTLE_TABLE, y);                                  // left at 55 ns
  endfunction

  // After a hold, or an idle clock, no decision moved the other set's bottoms.
  function automatic real memory(input real p);
    if (!after_amp) return 0.0;
    return prev_d ? p : -p;
  endfunction

  function automatic real hold(input real v);
    real y;
    y = h * v + hold_c;
    return y + lookup(SETTLE_TABLE, y);
  endfunction

  // VIN as a set samples it, with A's sampling noise
  function automatic real track_vin();
    real n;
    n = 0.0;
    if (noise_on) begin n = normal(state); state = advance(state); end
    return vin + vn_track * n;
  endfunction

  // END OF PH1
  // Resets, VIN in ph1, the DAC latch of the amplifying set; then the output this ph2 settles to.
  // The output is computed here, at the start of ph2, so that the tracking set and the comparator
  // (its own block on the rising edge) read one settled value whichever of them runs first.
  always @(negedge clk) begin
    real v_track, n_out;
    if (configured && !ready) derive();
    if (a_rst) cap_a = 0.0;
    if (b_rst) cap_b = 0.0;
    if (a_trkin1 || b_trkin1) begin
      v_track = track_vin();
      if (a_trkin1) cap_a = v_track;
      if (b_trkin1) cap_b = v_track;
    end
    if (a_amp) dac_a = force_en ? force_bit : d;
    if (b_amp) dac_b = force_en ? force_bit : d;

    n_out = 0.0;
    driven = !ota_hold2 && (a_hold || b_hold || a_amp || b_amp);
    if (driven && noise_on) begin n_out = normal(state); state = advance(state); end
    if (!driven)    residue = 0.0;
    else if (a_hold) residue = hold(cap_a) + vn_hold_out * n_out;
    else if (b_hold) residue = hold(cap_b) + vn_hold_out * n_out;
    else if (a_amp)  residue = amplify(ga, cap_a, dac_a ? c1a : c0a) + memory(a_p) + vn_amp_out * n_out;
    else             residue = amplify(gb, cap_b, dac_b ? c1b : c0b) + memory(b_p) + vn_amp_out * n_out;
    out = clip(residue);

    // this clock's decision, for the next amplify's memory term
    after_amp = driven && !a_hold && !b_hold;
    prev_d = a_amp ? dac_a : dac_b;
  end

  // END OF PH2
  always @(posedge clk) begin
    real v_track;
    if (a_trkout) cap_a = out;
    if (b_trkout) cap_b = out;
    if (a_trkzero) cap_a = 0.0;
    if (b_trkzero) cap_b = 0.0;
    if (a_trkin || b_trkin) begin
      v_track = track_vin();
      if (a_trkin) cap_a = v_track;
      if (b_trkin) cap_b = v_track;
    end
  end
endmodule
