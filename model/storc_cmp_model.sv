// STORC comparator model: D = (v + offset + noise) > 0, decided at the end of ph2.
module storc_cmp_model import storc_rng::*; (
  input  logic clk,
  input  real  v,
  output logic d
);
  // set by the harness at time 0 (no initial block here, which could run after it)
  real         offset;                 // V, input referred
  real         vn;                     // V rms, input referred
  bit          noise_on;
  logic [63:0] state;                  // seeded by the harness

  // d is read by the logic on the falling edge, half a clock later
  always @(posedge clk) begin
    real g;
    g = 0.0;
    if (noise_on) begin g = normal(state); state = advance(state); end
    d <= (v + offset + vn * g) > 0.0;
  end
endmodule
