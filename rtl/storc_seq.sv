// STORC sequencer: clock counter, set roles, OTA hold, force, zero injection and the settling count.
module storc_seq #(
  // Whole conversions: rounded up to a multiple of 16. 32 clocks (4 us): in the adc bench, from a
  // 0 V supply ramp of 1 us, the bias node settles within 1 mV by 0.94 us after the ramp and the
  // output common mode within 1 mV by 2.8-3.3 us after it (tt, ss_cold, ss_hot, ff_hot; tt the
  // slowest); 32 clocks from clock 0 cover that even with RST_N released as the ramp ends, and
  // leave about three time constants of the CMFB's settling as margin where the bench releases it.
  parameter int SETTLE_CLOCKS = 32
) (
  input  logic       clk,
  input  logic       rst_n,         // active low, asynchronous assert, synchronous release
  input  logic       cal_req,       // cal pin, synchronised
  input  logic       cal_busy,
  input  logic       cal_run,       // storc_cal asks for another calibration conversion
  input  logic [3:0] cal_k,
  input  logic       cal_f,
  input  logic       cal_last,
  output logic       cal_start,     // one clock: calibration starts (AVG latched by storc_cal)
  output logic       cal_issue,     // one clock: the calibration conversion asked for is issued
  output logic [3:0] n,             // current clock of the conversion
  output logic [1:0] typ,           // current conversion
  output logic [3:0] k,
  output logic [1:0] prev_typ,      // the conversion that ended; its Y is complete in clock 0
  output logic [3:0] prev_k,
  output logic       prev_f,
  output logic       prev_last,
  output logic       prev_vin,      // A tracked VIN before it (the sample is real)
  // ph1 roles (falling edge)
  output logic       a_rst, a_trkin1, b_rst, b_trkin1, force_en, force_bit,
  // ph2 roles (rising edge)
  output logic       a_trkin, a_trkout, a_trkzero, a_hold, a_amp,
  output logic       b_trkin, b_trkout, b_trkzero, b_hold, b_amp,
  output logic       ota_hold2
);
  localparam logic [1:0] T_IDLE = 2'd0, T_NORM = 2'd1, T_CAL = 2'd2;
  localparam int SETTLE_CONV = (SETTLE_CLOCKS + 15) / 16;
  localparam int SW = $clog2(SETTLE_CONV + 1) + 1;

  logic          f, last, vin;
  logic [1:0]    nx_typ;
  logic [3:0]    nx_k;
  logic          nx_f, nx_last, nx_vin;
  logic [SW-1:0] settle_left;
  logic          settling;

  // Clock about to come and the conversion it belongs to.
  logic [3:0] c_n;
  logic [1:0] c_typ;
  logic [3:0] c_k;
  logic       c_f;
  logic       skip;        // clock 0 of a calibration conversion with k >= 3: next is k-1
  assign skip  = (n == 4'd0) && (typ == T_CAL) && (k >= 4'd3);
  assign c_n   = skip ? (k - 4'd1) : (n + 4'd1);
  assign c_typ = (n == 4'd15) ? nx_typ : typ;
  assign c_k   = (n == 4'd15) ? nx_k   : k;
  assign c_f   = (n == 4'd15) ? nx_f   : f;

  // Calibration starts on the rising edge of clock 14, one clock before the next conversion is
  // chosen: after the settling count, or when the cal pin is high and no calibration is running.
  assign cal_start = (n == 4'd13) &&
                     ((settling && settle_left == '0) || (!settling && !cal_busy && cal_req));
  assign cal_issue = (n == 4'd14) && !settling && cal_run;

  // Role decode for clock c_n.
  logic d_a_rst, d_a_trkin1, d_b_rst, d_b_trkin1, d_force_en, d_force_bit;
  logic d_a_trkin, d_a_trkout, d_a_trkzero, d_a_hold, d_a_amp;
  logic d_b_trkin, d_b_trkout, d_b_trkzero, d_b_hold, d_b_amp, d_ota_hold2;
  logic c_odd;       // odd clocks: B amplifies
  assign c_odd = c_n[0];
  logic zero_next;   // the set tracking in clock c_n amplifies D(k) next: it samples zero
  assign zero_next = ({1'b0, c_n} + 5'd1) == {1'b0, c_k};

  always_comb begin
    {d_a_rst, d_a_trkin1, d_b_rst, d_b_trkin1, d_force_en, d_force_bit} = '0;
    {d_a_trkin, d_a_trkout, d_a_trkzero, d_a_hold, d_a_amp} = '0;
    {d_b_trkin, d_b_trkout, d_b_trkzero, d_b_hold, d_b_amp} = '0;
    d_ota_hold2 = 1'b0;
    case (c_typ)
      T_NORM: begin
        if (c_n == 4'd0) begin
          d_b_rst = 1'b1;                    // A keeps its sample
          d_a_hold = 1'b1; d_b_trkout = 1'b1;
        end else if (c_n <= 4'd11) begin
          if (c_odd) begin                  // B amplifies D(n), A samples the residue
            d_a_rst = 1'b1; d_b_amp = 1'b1; d_a_trkout = 1'b1;
          end else begin
            d_b_rst = 1'b1; d_a_amp = 1'b1; d_b_trkout = 1'b1;
          end
        end else begin                       // 12..15: A tracks VIN for the next conversion
          d_a_trkin = 1'b1; d_ota_hold2 = 1'b1;
          d_b_rst = 1'b1;
          if (c_n == 4'd12) d_a_rst = 1'b1;
          else              d_a_trkin1 = 1'b1;
        end
      end
      T_CAL: begin
        if (c_n == 4'd0) begin
          d_b_rst = 1'b1;
          d_a_hold = 1'b1;                   // A holds zero (reset in clock 15 of a calibration
                                             // or idle conversion) or, after a normal one, its
                                             // VIN sample: for k >= 2 amplified in clock k-1
                                             // and discarded
          if (c_k == 4'd1) d_b_trkzero = 1'b1;
          else             d_b_trkout  = 1'b1;
        end else if (c_n <= 4'd14) begin      // k-1 (k >= 3), or 1 (k <= 2), .. 14
          if (c_odd) begin
            d_a_rst = 1'b1; d_b_amp = 1'b1;
            d_a_trkzero = zero_next; d_a_trkout = !zero_next;
          end else begin
            d_b_rst = 1'b1; d_a_amp = 1'b1;
            d_b_trkzero = zero_next; d_b_trkout = !zero_next;
          end
        end else begin                       // 15: no input to track
          d_a_rst = 1'b1; d_b_rst = 1'b1; d_ota_hold2 = 1'b1;
        end
        // D(k) is forced in the ph1 where it loads the amplifying set's DAC latch.
        d_force_en  = (c_n == c_k);
        d_force_bit = (c_n == c_k) && c_f;
      end
      default: begin                         // IDLE: both sets reset, OTA held
        d_a_rst = 1'b1; d_b_rst = 1'b1; d_ota_hold2 = 1'b1;
      end
    endcase
  end

  // Rising edge: clock counter, conversion choice, ph2 roles.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n <= 4'd15;                            // the first rising edge starts clock 0
      typ <= T_IDLE; k <= 4'd0; f <= 1'b0; last <= 1'b0; vin <= 1'b0;
      nx_typ <= T_IDLE; nx_k <= 4'd0; nx_f <= 1'b0; nx_last <= 1'b0; nx_vin <= 1'b0;
      prev_typ <= T_IDLE; prev_k <= 4'd0; prev_f <= 1'b0; prev_last <= 1'b0; prev_vin <= 1'b0;
      settle_left <= SW'(SETTLE_CONV);
      settling <= 1'b1;
      {a_trkin, a_trkout, a_trkzero, a_hold, a_amp} <= '0;
      {b_trkin, b_trkout, b_trkzero, b_hold, b_amp} <= '0;
      ota_hold2 <= 1'b1;
    end else begin
      n <= c_n;
      if (cal_start) settling <= 1'b0;
      if (n == 4'd14) begin
        nx_vin <= (typ == T_NORM);
        if (cal_issue) begin
          nx_typ <= T_CAL; nx_k <= cal_k; nx_f <= cal_f; nx_last <= cal_last;
        end else begin
          nx_typ <= settling ? T_IDLE : T_NORM; nx_k <= 4'd0; nx_f <= 1'b0; nx_last <= 1'b0;
        end
      end
      if (n == 4'd15) begin
        prev_typ <= typ; prev_k <= k; prev_f <= f; prev_last <= last; prev_vin <= vin;
        typ <= nx_typ; k <= nx_k; f <= nx_f; last <= nx_last; vin <= nx_vin;
        if (settle_left != '0) settle_left <= settle_left - SW'(1);
      end
      a_trkin <= d_a_trkin; a_trkout <= d_a_trkout; a_trkzero <= d_a_trkzero;
      a_hold  <= d_a_hold;  a_amp    <= d_a_amp;
      b_trkin <= d_b_trkin; b_trkout <= d_b_trkout; b_trkzero <= d_b_trkzero;
      b_hold  <= d_b_hold;  b_amp    <= d_b_amp;
      ota_hold2 <= d_ota_hold2;
    end
  end

  // Falling edge: ph1 roles of the next clock.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_rst <= 1'b1; b_rst <= 1'b1;
      {a_trkin1, b_trkin1, force_en, force_bit} <= '0;
    end else begin
      a_rst <= d_a_rst; a_trkin1 <= d_a_trkin1;
      b_rst <= d_b_rst; b_trkin1 <= d_b_trkin1;
      force_en <= d_force_en; force_bit <= d_force_bit;
    end
  end
endmodule
