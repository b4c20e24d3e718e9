// STORC logic for ngspice's d_cosim, one input and one output vector since vlnggen reorders ports.
module storc_logic_top (
  input  [6:0]  din,    // {d, avg[2:0], cal, rst_n, clk}
  output [28:0] dout    // {dout[9:0], cal_busy, drdy, force_bit, force_en, ota_hold2, B roles, A roles}
);
  storc_logic u_logic (
    .clk(din[0]), .rst_n(din[1]), .cal(din[2]), .avg(din[5:3]), .d(din[6]),
    .a_rst(dout[0]), .a_trkin1(dout[1]), .a_trkin(dout[2]), .a_trkout(dout[3]),
    .a_trkzero(dout[4]), .a_hold(dout[5]), .a_amp(dout[6]),
    .b_rst(dout[7]), .b_trkin1(dout[8]), .b_trkin(dout[9]), .b_trkout(dout[10]),
    .b_trkzero(dout[11]), .b_hold(dout[12]), .b_amp(dout[13]),
    .ota_hold2(dout[14]), .force_en(dout[15]), .force_bit(dout[16]),
    .drdy(dout[17]), .cal_busy(dout[18]), .dout(dout[28:19])
  );
endmodule
