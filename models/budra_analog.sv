// Analog part of the Budra modulator: integrators, adders, comparators, DAC and input noise.
module budra_analog (
  input  logic tick,           // substep strobe, budra_model_pkg::SUBSTEPS a clock period
  input  logic clk,
  input  real  vin,            // V differential
  input  logic element_p1, element_p2, element_n1, element_n2,
  input  logic c1_short, c2_short, legs_on, tp_on,
  output logic above_hi, above_lo,
  output real  v1, v2
);

  real noise, v1_slope, sum, sum_slope, out;
  real dac_current, direct_level, node_hi, node_lo;

  budra_noise noise_source (.tick, .clk, .noise);

  budra_pfa_integrator first (
    .tick, .vin(vin + noise), .dac_current, .sum, .sum_slope, .out,
    .legs_on, .c1_short, .v1, .v1_slope
  );

  // The adders' v2 legs return to the comparator nodes, not to the fixed level
  // of the int2 bench, so the nodes pull v2 through its output impedance.
  real adder_v2_leg, load;
  initial adder_v2_leg = budra_model_pkg::setting("adder_v2_leg");
  assign load = (node_hi + node_lo) / adder_v2_leg;

  budra_integrator2 second (
    .tick, .v1, .v1_slope, .legs_on, .c2_short, .load, .sum, .sum_slope, .out
  );

  budra_adder #(.SIDE(1.0)) adder_hi (.tick, .clk, .out, .direct_level, .node(node_hi));
  budra_adder #(.SIDE(-1.0)) adder_lo (.tick, .clk, .out, .direct_level, .node(node_lo));

  real taken_hi, taken_lo;
  budra_comparator #(.OFFSET("offset_hi")) comparator_hi (
    .tick, .clk, .node(node_hi), .above(above_hi), .taken(taken_hi)
  );
  budra_comparator #(.OFFSET("offset_lo")) comparator_lo (
    .tick, .clk, .node(node_lo), .above(above_lo), .taken(taken_lo)
  );

  budra_dac dac (
    .tick, .element_p1, .element_p2, .element_n1, .element_n2, .current(dac_current), .direct_level
  );

  assign v2 = -out;

endmodule
