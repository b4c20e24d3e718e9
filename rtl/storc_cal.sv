// STORC calibration: the weights W(1..15), the zero code Y0 and the scale M.
module storc_cal #(
  parameter int F  = 10,             // fraction bits of Y and W
  parameter int YW = 17 + F,         // Y width: 17 integer bits hold the sum of W(1..15) for G < 2
  parameter int S  = 24,             // scale shift of M
  parameter int MW = 24              // quotient bits of M
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             cal_start,
  input  logic             cal_issue,
  input  logic [2:0]       avg,
  input  logic [3:0]       n,
  input  logic [YW-1:0]    y,
  input  logic [1:0]       prev_typ,
  input  logic [3:0]       prev_k,
  input  logic             prev_f,
  input  logic             prev_last,
  output logic             cal_run,
  output logic [3:0]       cal_k,
  output logic             cal_f,
  output logic             cal_last,
  output logic             cal_busy,
  output logic [15*YW-1:0] w_flat,   // W(k) at [(k-1)*YW +: YW]
  output logic [YW-1:0]    y0,
  output logic [MW-1:0]    m
);
  localparam logic [1:0] T_CAL = 2'd2;
  localparam int SUMW = YW + 7;                  // S0, S1: up to 128 codes
  localparam int P = 10 + S + F;                 // M = 2^P / span (span with F fraction bits)
  localparam int R0 = P - MW;                    // first partial remainder 2^R0; needs span > 2^R0
  // Nominal weights 16*1.93^(12-k), rounded; W1..W8 start there so that every register is defined.
  function automatic int nom(input int i);
    case (i)
      1: nom = 22144;  2: nom = 11473;  3: nom = 5945;  4: nom = 3080;  5: nom = 1596;
      6: nom = 827;    7: nom = 428;    8: nom = 222;   9: nom = 115;  10: nom = 60;
      11: nom = 31;   12: nom = 16;    13: nom = 8;    14: nom = 4;    15: nom = 2;
      default: nom = 0;
    endcase
  endfunction
  localparam logic [YW-1:0] SPAN_9_12 = YW'(115 + 60 + 31 + 16) << F;

  logic [YW-1:0]   w [1:8];
  logic [2:0]      avg_l;
  logic [6:0]      icnt, nmax;
  logic [SUMW-1:0] s0, s1;
  logic [YW-1:0]   span;
  logic            div_go, div_run;
  logic [4:0]      div_cnt;
  logic [YW-1:0]   rem;             // < span

  assign nmax = 7'((8'd1 << avg_l) - 8'd1);
  assign cal_last = (icnt == nmax);

  genvar g;
  generate
    for (g = 1; g <= 15; g++) begin : g_w
      if (g <= 8) begin : g_cal
        assign w_flat[(g-1)*YW +: YW] = w[g];
      end else begin : g_nom
        assign w_flat[(g-1)*YW +: YW] = YW'(nom(g)) << F;
      end
    end
  endgenerate

  // The weight from the batch that just ended: (S0 - S1)/N, clamped at 0 and at full width
  // (a broken stage must not wrap into a large weight).
  logic               take, batch_end;
  logic [SUMW-1:0]    s1_fin;
  logic signed [SUMW:0] diff;
  logic [SUMW:0]      wq;
  logic [YW-1:0]      w_new;
  assign take      = (n == 4'd0) && (prev_typ == T_CAL);
  assign batch_end = take && prev_f && prev_last;
  assign s1_fin    = s1 + SUMW'(y);
  assign diff      = $signed({1'b0, s0}) - $signed({1'b0, s1_fin});
  assign wq        = diff[SUMW] ? '0 : ({1'b0, diff[SUMW-1:0]} >> avg_l);
  assign w_new     = (wq > (SUMW+1)'({YW{1'b1}})) ? {YW{1'b1}} : wq[YW-1:0];

  logic [YW:0] rem2;
  assign rem2 = {rem, 1'b0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 1; i <= 8; i++) w[i] <= YW'(nom(i)) << F;
      avg_l <= 3'd0;
      cal_run <= 1'b0; cal_k <= 4'd8; cal_f <= 1'b0; icnt <= '0;
      cal_busy <= 1'b1;
      s0 <= '0; s1 <= '0;
      span <= SPAN_9_12;
      y0 <= YW'(16'd22972) << F;           // nominal: half of the nominal span
      m <= '0;
      div_go <= 1'b0; div_run <= 1'b0; div_cnt <= '0; rem <= '0;
    end else begin
      div_go <= 1'b0;
      if (cal_start) begin
        avg_l <= avg;
        cal_run <= 1'b1; cal_k <= 4'd8; cal_f <= 1'b0; icnt <= '0;
        cal_busy <= 1'b1;
        s0 <= '0; s1 <= '0;
        span <= SPAN_9_12;
        div_run <= 1'b0;
      end else begin
        if (cal_issue) begin
          if (cal_last) begin
            icnt <= '0;
            if (!cal_f) cal_f <= 1'b1;
            else begin
              cal_f <= 1'b0;
              if (cal_k == 4'd1) cal_run <= 1'b0;
              else               cal_k <= cal_k - 4'd1;
            end
          end else begin
            icnt <= icnt + 7'd1;
          end
        end
        if (take) begin
          if (batch_end) begin
            if (prev_k >= 4'd1 && prev_k <= 4'd8) w[prev_k[3:0]] <= w_new;
            span <= span + w_new;
            s0 <= '0; s1 <= '0;
            if (prev_k == 4'd1) begin
              y0 <= YW'(s0 >> avg_l);
              div_go <= 1'b1;
            end
          end else if (prev_f) begin
            s1 <= s1_fin;
          end else begin
            s0 <= s0 + SUMW'(y);
          end
        end
        // M = 2^P / span: the dividend is a single one, so the division starts from the partial
        // remainder 2^R0 and runs MW steps. A span of 2^R0 or less (a dead stage) saturates M.
        if (div_go) begin
          if (span <= YW'(1) << R0) begin
            m <= '1; cal_busy <= 1'b0;
          end else begin
            rem <= YW'(1) << R0; m <= '0; div_cnt <= 5'(MW); div_run <= 1'b1;
          end
        end else if (div_run) begin
          if (rem2 >= {1'b0, span}) begin
            rem <= YW'(rem2 - {1'b0, span}); m <= {m[MW-2:0], 1'b1};
          end else begin
            rem <= rem2[YW-1:0]; m <= {m[MW-2:0], 1'b0};
          end
          div_cnt <= div_cnt - 5'd1;
          if (div_cnt == 5'd1) begin
            div_run <= 1'b0; cal_busy <= 1'b0;
          end
        end
      end
    end
  end

`ifndef SYNTHESIS
  // Simulation report (not synthesised): when calibration ends, print the calibrated weights in
  // units of 1/16 of the last decision, Y0 and M as "name = value" lines, so that a converter
  // bench (ngspice with this logic in d_cosim) shows what the converter measured of itself.
  logic busy_q;
  always_ff @(posedge clk) begin
    busy_q <= cal_busy;
    if (busy_q && !cal_busy) begin
      for (int i = 1; i <= 12; i++)
        $display("cal_w%0d = %0.4f", i, real'(w_flat[(i-1)*YW +: YW]) / real'(1 << F));
      $display("cal_y0 = %0.4f", real'(y0) / real'(1 << F));
      $display("cal_m = %0d", m);
    end
  end
`endif
endmodule
