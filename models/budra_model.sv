// Budra modulator: the analog model around the quantizer logic.
module budra_model (
  input  logic tick,
  input  logic clk,
  input  logic rst_n,
  input  logic test,
  input  real  vin,
  input  logic open_loop,      // decisions from decision_hi and decision_lo, not from the comparators
  input  logic decision_hi,
  input  logic decision_lo,
  output logic code_p,
  output logic code_n,
  output real  v1,
  output real  v2
);

  logic above_hi, above_lo;
  logic element_p1, element_p2, element_n1, element_n2;
  logic c1_short, c2_short, legs_on, tp_on;

  budra_logic logic_block (
    .clk, .rst_n, .test,
    .above_hi(open_loop ? decision_hi : above_hi), .above_lo(open_loop ? decision_lo : above_lo),
    .code_p, .code_n, .element_p1, .element_p2, .element_n1, .element_n2,
    .c1_short, .c2_short, .legs_on, .tp_on
  );

  budra_analog analog (
    .tick, .clk, .vin, .element_p1, .element_p2, .element_n1, .element_n2,
    .c1_short, .c2_short, .legs_on, .tp_on, .above_hi, .above_lo, .v1, .v2
  );

endmodule
