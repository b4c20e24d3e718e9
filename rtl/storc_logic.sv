// STORC logic: sequencer, calibration and reconstruction, every output a register reset by RST_N.
module storc_logic #(
  parameter int SETTLE_CLOCKS = 32,     // storc_seq: the bias and the output common mode settle first
  parameter int F  = 10,
  parameter int YW = 17 + F,
  parameter int S  = 24,
  parameter int MW = 24
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal,
  input  logic [2:0] avg,
  input  logic       d,
  // set A roles: ph1 (falling edge) then ph2 (rising edge)
  output logic       a_rst, a_trkin1, a_trkin, a_trkout, a_trkzero, a_hold, a_amp,
  // set B roles, the same seven
  output logic       b_rst, b_trkin1, b_trkin, b_trkout, b_trkzero, b_hold, b_amp,
  output logic       ota_hold2,
  output logic       force_en,
  output logic       force_bit,
  output logic       drdy,
  output logic       cal_busy,
  output logic [9:0] dout
);
  // Reset: asserted at once, released on a rising edge through two flops, so no register sees
  // RST_N rise near its clock edge. The cal pin is asynchronous too: two flops.
  logic [1:0] rst_sync, cal_sync;
  logic       rst_i;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_i = rst_sync[1];
  always_ff @(posedge clk or negedge rst_i) begin
    if (!rst_i) cal_sync <= 2'b00;
    else        cal_sync <= {cal_sync[0], cal};
  end

  logic [3:0]       n, k, prev_k, cal_k;
  logic [1:0]       typ, prev_typ;
  logic             prev_f, prev_last, prev_vin;
  logic             cal_run, cal_f, cal_last, cal_start, cal_issue;
  logic [15*YW-1:0] w_flat;
  logic [YW-1:0]    y, y0;
  logic [MW-1:0]    m;

  storc_seq #(.SETTLE_CLOCKS(SETTLE_CLOCKS)) u_seq (
    .clk, .rst_n(rst_i), .cal_req(cal_sync[1]), .cal_busy,
    .cal_run, .cal_k, .cal_f, .cal_last, .cal_start, .cal_issue,
    .n, .typ, .k, .prev_typ, .prev_k, .prev_f, .prev_last, .prev_vin,
    .a_rst, .a_trkin1, .b_rst, .b_trkin1, .force_en, .force_bit,
    .a_trkin, .a_trkout, .a_trkzero, .a_hold, .a_amp,
    .b_trkin, .b_trkout, .b_trkzero, .b_hold, .b_amp, .ota_hold2
  );

  storc_cal #(.F(F), .YW(YW), .S(S), .MW(MW)) u_cal (
    .clk, .rst_n(rst_i), .cal_start, .cal_issue, .avg, .n, .y,
    .prev_typ, .prev_k, .prev_f, .prev_last,
    .cal_run, .cal_k, .cal_f, .cal_last, .cal_busy, .w_flat, .y0, .m
  );

  storc_recon #(.F(F), .YW(YW), .S(S), .MW(MW)) u_recon (
    .clk, .rst_n(rst_i), .d, .n, .typ, .k, .prev_typ, .prev_vin, .cal_start, .cal_busy,
    .w_flat, .y0, .m, .y, .dout, .drdy
  );
endmodule
