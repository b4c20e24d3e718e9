// Seeded random numbers for the model (xorshift64* and Box-Muller), the same in Icarus and Verilator.
package storc_rng;
  localparam logic [63:0] GOLDEN = 64'h9E3779B97F4A7C15;
  localparam real TWO_PI = 6.283185307179586;
  localparam real TWO_53 = 9007199254740992.0;

  // splitmix64 of seed and stream, never zero
  function automatic logic [63:0] start(input logic [63:0] seed, input logic [63:0] stream);
    logic [63:0] z;
    z = seed + GOLDEN * (stream + 64'd1);
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (z == '0) ? 64'd1 : z;
  endfunction

  function automatic logic [63:0] step(input logic [63:0] s);
    logic [63:0] x;
    x = s;
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    return x;
  endfunction

  // open interval (0, 1): 53 bits of the scrambled state and half a step
  function automatic real uniform(input logic [63:0] s);
    /* verilator lint_off UNUSEDSIGNAL */
    logic [63:0] m;                 // low bits dropped
    /* verilator lint_on UNUSEDSIGNAL */
    m = s * 64'h2545F4914F6CDD1D;
    return (real'(m[63:11]) + 0.5) / TWO_53;
  endfunction

  // Standard normal from the two states after s, by Box-Muller; advance(s) moves past them.
  // Plain functions: Icarus functions take inputs only, and Verilator 5.046 lost the state passed
  // to a task's inout argument.
  function automatic real normal(input logic [63:0] s);
    logic [63:0] s1, s2;
    s1 = step(s);
    s2 = step(s1);
    return $sqrt(-2.0 * $ln(uniform(s1))) * $cos(TWO_PI * uniform(s2));
  endfunction

  function automatic logic [63:0] advance(input logic [63:0] s);
    return step(step(s));
  endfunction
endpackage
