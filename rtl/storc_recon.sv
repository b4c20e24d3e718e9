// STORC reconstruction: Y = sum D(k)W(k), DOUT and DRDY.
module storc_recon #(
  parameter int F  = 10,
  parameter int YW = 17 + F,
  parameter int S  = 24,
  parameter int MW = 24,
  parameter int FO = 2               // fraction bits of Y kept for the scaling product
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             d,
  input  logic [3:0]       n,
  input  logic [1:0]       typ,
  input  logic [3:0]       k,
  input  logic [1:0]       prev_typ,
  input  logic             prev_vin,
  input  logic             cal_start,
  input  logic             cal_busy,
  input  logic [15*YW-1:0] w_flat,
  input  logic [YW-1:0]    y0,
  input  logic [MW-1:0]    m,
  output logic [YW-1:0]    y,
  output logic [9:0]       dout,
  output logic             drdy
);
  localparam logic [1:0] T_NORM = 2'd1, T_CAL = 2'd2;
  localparam logic [YW-1:0] Y_TAIL_HALF = YW'(17) << (F - 1);  // 8.5 units
  localparam int DW = YW + 1;                  // Y - Y0, signed
  localparam int TW = DW - (F - FO);           // after dropping F-FO fraction bits
  localparam int PW = TW + MW + 1;             // product, signed

  logic d_s;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) d_s <= 1'b0;
    else        d_s <= d;
  end

  logic          use_d;
  logic [YW-1:0] w_n;
  assign use_d = d_s && (((typ == T_NORM) && (n <= 4'd12)) || ((typ == T_CAL) && (n > k)));
  logic [YW-1:0] w_sel [0:15];
  assign w_sel[0] = '0;
  for (genvar i = 1; i <= 15; i++) begin : g_w
    assign w_sel[i] = w_flat[(i-1)*YW +: YW];
  end
  assign w_n   = w_sel[n];

  // Code of the finished conversion.
  logic signed [DW-1:0] yd;
  logic signed [TW-1:0] yt;
  logic signed [PW-1:0] prod, prod_r;
  logic signed [PW-S-FO-1:0] lsb;
  logic [9:0]           code;
  assign yd     = $signed({1'b0, y + Y_TAIL_HALF}) - $signed({1'b0, y0});
  assign yt     = TW'(yd >>> (F - FO));
  assign prod   = PW'(yt) * $signed({1'b0, m});
  assign prod_r = prod + (PW'(1) <<< (S + FO - 1));
  assign lsb    = (PW-S-FO)'(prod_r >>> (S + FO));
  assign code   = (lsb < -512) ? 10'd0 : (lsb > 511) ? 10'd1023 : 10'(lsb + 512);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      y <= '0;
      dout <= 10'd512;
      drdy <= 1'b0;
    end else begin
      if (n == 4'd0) y <= '0;
      else if (use_d) y <= y + w_n;
      drdy <= 1'b0;
      if (cal_start) begin
        dout <= 10'd512;
      end else if (n == 4'd0 && prev_typ == T_NORM && prev_vin && !cal_busy) begin
        dout <= code;
        drdy <= 1'b1;
      end
    end
  end
endmodule
