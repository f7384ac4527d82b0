// Passive adder node in front of one comparator: v2, the direct DAC path and the threshold.
module budra_adder
  import budra_model_pkg::*;
#(
  parameter real SIDE = 1.0    // +1 for the upper threshold, -1 for the lower
) (
  input  logic tick,
  input  logic clk,
  input  real  out,            // second integrator's output, -v2
  input  real  direct_level,   // direct-path switches, tri-level, averaged over the substep
  output real  node            // V differential at the comparator
);

  real v2_weight, direct_weight, threshold, swing;
  real v2_pull, direct_pull;   // share of a step that arrives in one substep
  real kick_gain, kick_decay;  // precharge kick over the node's difference, and its decay in a substep
  real fall_gain, fall_decay;  // the same for the evaluation at the falling edge

  // STATE
  real from_v2, from_direct;
  real kick;                   // the comparator's precharge kick, still on the node
  real fall_kick;              // its evaluation kick, still on the node
  logic clk_seen;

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
    kick_gain = setting("adder_kick_area") / setting("adder_kick_time");
    kick_decay = $exp(-STEP / setting("adder_kick_time"));
    fall_gain = setting("adder_fall_kick_area") / setting("adder_fall_kick_time");
    fall_decay = $exp(-STEP / setting("adder_fall_kick_time"));
    fall_kick = 0.0;
    from_v2 = 0.0;
    from_direct = 0.0;
    kick = 0.0;
    clk_seen = 1'b0;
  end

  // v2 = -out, and code +1 pulls the node down by 2 x swing x the direct weight.
  // The comparator's precharge at the rising edge moves the node's difference in
  // proportion to itself, and the move dies away with the time that the adder
  // bench measures, as an exponential of the same area. The evaluation at the
  // falling edge does the same with its own area, after the decision.
  always @(posedge tick) begin
    from_v2 <= from_v2 + v2_pull * (-v2_weight * out - from_v2);
    from_direct <= from_direct + direct_pull * (-2.0 * swing * direct_weight * direct_level - from_direct);
    clk_seen <= clk;
    kick <= (clk && !clk_seen) ? kick_gain * node : kick * kick_decay;
    fall_kick <= (!clk && clk_seen) ? fall_gain * node : fall_kick * fall_decay;
  end

  assign node = from_v2 + from_direct - SIDE * threshold + kick + fall_kick;

endmodule
