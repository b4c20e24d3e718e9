// Reset test of storc_logic_top in Icarus: output bits that are unknown once RST_N is low.
`timescale 1ns/1ps
module storc_reset_tb;
  localparam int RESET_CLOCKS = 8;
  // the settling count, one calibration at AVG = 0 and its division, then normal conversions
  localparam int RUN_CLOCKS = 3 + 32 + 214 + 26 + 16 * 6;

  logic       clk, rst_n, cal, d;
  logic [2:0] avg;
  wire [28:0] q;
  storc_logic_top dut (.din({d, avg, cal, rst_n, clk}), .dout(q));

  // Every input is driven from time 0; RST_N is low from time 0 and D follows a fixed sequence.
  initial begin
    clk = 1'b0; rst_n = 1'b0; cal = 1'b0; avg = 3'd0; d = 1'b0;
  end

  logic [28:0] unknown_bits;
  int          samples, unknown_samples;
  logic [15:0] lfsr;

  function automatic string bit_name(input int i);
    case (i)
      0: return "a_rst";      1: return "a_trkin1";   2: return "a_trkin";    3: return "a_trkout";
      4: return "a_trkzero";  5: return "a_hold";     6: return "a_amp";      7: return "b_rst";
      8: return "b_trkin1";   9: return "b_trkin";    10: return "b_trkout";  11: return "b_trkzero";
      12: return "b_hold";    13: return "b_amp";     14: return "ota_hold2"; 15: return "force_en";
      16: return "force_bit"; 17: return "drdy";      18: return "cal_busy";
      default: return $sformatf("dout[%0d]", i - 19);
    endcase
  endfunction

  task automatic sample();
    logic [28:0] now;
    for (int i = 0; i < 29; i++) now[i] = (q[i] === 1'bx) || (q[i] === 1'bz);
    samples++;
    if (now != '0) unknown_samples++;
    unknown_bits = unknown_bits | now;
  endtask

  // Samples just after each edge and in the middle of each phase, from 1 ns on.
  initial begin
    unknown_bits = '0; samples = 0; unknown_samples = 0; lfsr = 16'hACE1;
    #1 sample();
    #30 sample();
    repeat (RESET_CLOCKS + RUN_CLOCKS) begin
      #31.5 clk = 1'b1;
      #1 sample();
      #1 d = lfsr[0];
      lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
      #29 sample();
      #31.5 clk = 1'b0;
      #1 sample();
      #30 sample();
    end
    for (int i = 0; i < 29; i++)
      if (unknown_bits[i]) $display("FAIL unknown: %s, in %0d of %0d samples with any unknown", bit_name(i),
                                    unknown_samples, samples);
    $display("samples = %0d", samples);
    $display("unknown = %0d", $countones(unknown_bits));
    $finish;
  end

  // RST_N rises in the middle of a clock, after RESET_CLOCKS
  initial begin
    #(125.0 * RESET_CLOCKS + 31.0);
    rst_n = 1'b1;
  end
endmodule
