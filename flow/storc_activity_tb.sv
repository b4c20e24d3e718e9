// Routed storc_logic beside the RTL in the model harness, its nets dumped over normal conversions.
`timescale 1ns/1ps
module storc_activity_tb;
  localparam int CLOCKS = 16;         // a conversion
  localparam int SKIP = 8;            // conversions after calibration before the window
  localparam int WINDOW = 200;        // conversions dumped

  bit clk;                            // bit, so that time 0 gives no edge
  initial forever begin
    #62.5 clk = 1'b1;
    #62.5 clk = 1'b0;
  end

  storc_model_tb u_tb (.clk);

  // ROUTED NETLIST
  // inputs of the RTL in the harness, so the comparator answers both
  wire [28:0] q;
  storc_logic_routed u_gate (
    .clk, .rst_n(u_tb.rst_n), .cal(u_tb.cal), .avg(u_tb.avg), .d(u_tb.d),
    .a_rst(q[0]), .a_trkin1(q[1]), .a_trkin(q[2]), .a_trkout(q[3]),
    .a_trkzero(q[4]), .a_hold(q[5]), .a_amp(q[6]),
    .b_rst(q[7]), .b_trkin1(q[8]), .b_trkin(q[9]), .b_trkout(q[10]),
    .b_trkzero(q[11]), .b_hold(q[12]), .b_amp(q[13]),
    .ota_hold2(q[14]), .force_en(q[15]), .force_bit(q[16]),
    .drdy(q[17]), .cal_busy(q[18]), .dout(q[28:19])
  );

  // EQUIVALENCE
  // sampled between edges, after the cells' unit delay
  int mismatches;
  always @(clk) begin
    #20;
    if (q !== u_tb.q) begin
      mismatches++;
      if (mismatches <= 5) $display("mismatch at %0t: routed %h, RTL %h", $time, q, u_tb.q);
    end
  end

  // WINDOW
  // normal: WINDOW conversions, SKIP after CAL_BUSY falls; calibration: CAL_BUSY high after reset
  string   vcd_file, window;
  realtime window_start;
  int      clocks;
  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file)) $fatal(1, "+vcd=FILE is required");
    if (!$value$plusargs("window=%s", window)) window = "normal";
    if (window == "normal") begin
      wait (u_tb.converting);
      repeat (SKIP * CLOCKS) @(posedge clk);
    end else if (window == "calibration") begin
      wait (u_tb.rst_n === 1'b1 && u_tb.cal_busy === 1'b1);
      @(posedge clk);
    end else begin
      $fatal(1, "+window=%s: normal or calibration", window);
    end
    window_start = $realtime;
    $dumpfile(vcd_file);
    $dumpvars(0, u_gate);
    clocks = 0;
    if (window == "normal") begin
      repeat (WINDOW * CLOCKS) @(posedge clk);
      clocks = WINDOW * CLOCKS;
    end else begin
      while (u_tb.cal_busy === 1'b1) begin
        @(posedge clk);
        clocks++;
      end
    end
    if (mismatches != 0) $fatal(1, "routed netlist and RTL differ on %0d samples", mismatches);
    if ($isunknown(q)) $fatal(1, "routed netlist outputs %b", q);
    $display("activity_window = %s", window);
    $display("activity_start_us = %.3f", window_start / 1000.0);
    $display("activity_clocks = %0d", clocks);
    $finish;
  end
endmodule
