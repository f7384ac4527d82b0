// Passive adder node in front of one comparator: v2, the direct DAC path and the threshold.
module budra_adder
  import budra_model_pkg::*;
#(
  parameter real SIDE = 1.0    // +1 for the upper threshold, -1 for the lower
) (
  input  logic tick,
  input  real  out,            // second integrator's output, -v2
  input  real  direct_level,   // direct-path switches, tri-level, averaged over the substep
  output real  node            // V differential at the comparator
);

  real v2_weight, direct_weight, threshold, swing;
  real v2_pull, direct_pull;   // share of a step that arrives in one substep

  // STATE
  real from_v2, from_direct;

  // The node settles a v2 step with the measured time constant. The direct legs
  // are distributed lines, so their step gets its own time constant, the one
  // that leaves the measured share settled at the next decision.
  initial begin
    real available, settled;
    v2_weight = setting("adder_v2_weight");
    direct_weight = setting("adder_direct_weight");
    threshold = setting("adder_threshold");
    swing = setting("dac_swing");
    available = PERIOD / 2.0 - setting("adder_clock_to_code");
    settled = setting("adder_direct_settled");
    v2_pull = 1.0 - $exp(-STEP / setting("adder_tau"));
    direct_pull = 1.0 - $exp(-STEP * $ln(1.0 / (1.0 - settled)) / available);
    from_v2 = 0.0;
    from_direct = 0.0;
  end

  // v2 = -out, and code +1 pulls the node down by 2 x swing x the direct weight
  always @(posedge tick) begin
    from_v2 <= from_v2 + v2_pull * (-v2_weight * out - from_v2);
    from_direct <= from_direct + direct_pull * (-2.0 * swing * direct_weight * direct_level - from_direct);
  end

  assign node = from_v2 + from_direct - SIDE * threshold;

endmodule
