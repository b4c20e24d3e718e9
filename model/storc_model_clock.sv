// Clock for the model harness under Icarus: CLK 8 MHz, high (ph1) first.
`timescale 1ns/1ps
module storc_model_clock;
  bit clk;                       // bit, so that time 0 gives no edge
  storc_model_tb u_tb (.clk);
  initial forever begin
    #62.5 clk = 1'b1;
    #62.5 clk = 1'b0;
  end
endmodule
