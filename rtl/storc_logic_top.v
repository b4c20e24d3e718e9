// STORC logic for ngspice's d_cosim through Verilator (vlnggen): one input vector and one output
// vector, since vlnggen reorders ports.
//   din:  [0] clk  [1] rst_n  [2] cal  [5:3] avg[2:0]  [6] d (comparator, 1 = residue positive)
//   dout: [0] a_rst [1] a_trkin1 (ph1 roles)  [2] a_trkin [3] a_trkout [4] a_trkzero [5] a_hold
//         [6] a_amp (ph2 roles); [7..13] the same seven for set B; [14] ota_hold2; [15] force_en
//         [16] force_bit (ph1); [17] drdy; [18] cal_busy; [28:19] dout[9:0]
module storc_logic_top (
  input  [6:0]  din,
  output [28:0] dout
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
