// STORC converter model: the unchanged logic around the stage and comparator models.
module storc_converter_model #(
  parameter int TABLE_MAX = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal,
  input  logic [2:0] avg,
  input  real        vin,
  output logic       d,
  output wire [28:0] q,
  output real        out,
  output real        residue,
  output bit         driven
);
  storc_logic_top u_top (.din({d, avg, cal, rst_n, clk}), .dout(q));

  storc_stage_model #(.TABLE_MAX(TABLE_MAX)) u_stage (
    .clk, .vin, .d,
    .a_rst(q[0]), .a_trkin1(q[1]), .b_rst(q[7]), .b_trkin1(q[8]),
    .force_en(q[15]), .force_bit(q[16]),
    .a_trkin(q[2]), .a_trkout(q[3]), .a_trkzero(q[4]), .a_hold(q[5]), .a_amp(q[6]),
    .b_trkin(q[9]), .b_trkout(q[10]), .b_trkzero(q[11]), .b_hold(q[12]), .b_amp(q[13]),
    .ota_hold2(q[14]), .out, .residue, .driven
  );

  storc_cmp_model u_cmp (.clk, .v(out), .d);
endmodule
