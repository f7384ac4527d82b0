// Input-referred thermal noise from the .noise estimate, as a seeded white sequence held for a clock period.
module budra_noise
  import budra_model_pkg::*;
(
  input  logic tick,
  input  logic clk,
  output real  noise           // V differential, added to the input
);

  real sigma;
  longint unsigned state;      // xorshift64 generator
  logic clk_seen;

  // Held for a period, a sequence of variance s^2 has a density of 2 s^2 T at low
  // frequency, so s = density / sqrt(2 T), and the density spreads the estimate
  // evenly over its 250 kHz band.
  initial begin
    sigma = setting("noise_vrms") / $sqrt(setting("noise_band")) / $sqrt(2.0 * PERIOD);
    state = 64'h9E3779B97F4A7C15 ^ longint'(setting("seed"));
    clk_seen = 1'b0;
    noise = 0.0;
  end

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller
  always @(posedge tick) begin
    clk_seen <= clk;
    if (clk && !clk_seen)
      noise <= sigma * $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
  end

endmodule
