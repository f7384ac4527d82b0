// Quantizer code register, DAC element drives and loop mode decode for the Budra modulator.
module budra_logic (
  input  logic clk,
  input  logic rst_n,
  input  logic test,
  input  logic above_hi,
  input  logic above_lo,
  output logic code_p,
  output logic code_n,
  output logic element_p1,     // high: DAC element at VREFN
  output logic element_p2,
  output logic element_n1,
  output logic element_n2,
  output logic c1_short,
  output logic c2_short,
  output logic legs_on,
  output logic tp_on
);

  logic plus_next;
  logic minus_next;
  logic zero_next;
  logic turn;
  logic turn_next;

  // NEXT CODE
  assign plus_next  = above_hi & ~test;
  assign minus_next = ~above_lo & ~above_hi & ~test;
  assign zero_next  = ~plus_next & ~minus_next;

  // DAC ELEMENTS
  // Code 0 takes one element of each side to VREFP and the other to VREFN. Their
  // mismatch puts an error on every code 0, which folds the signal into its even
  // harmonics, so the two elements of a side trade places at every code 0 and
  // the error alternates. turn picks the pair and changes at every code 0 in
  // conversion. It is cleared in test, so that the trim sees one state.
  assign turn_next = ~test & (turn ^ zero_next);

  // Two registers hold the code and the pair: element_p1 is high for +1 and for
  // code 0 on turn, element_n1 for -1 and for code 0 on turn. The other element
  // of each side is the complement of the first one of the other side, so all
  // four drives leave flops and the logic keeps three of them.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      element_p1 <= 1'b0;
      element_n1 <= 1'b0;
      turn <= 1'b0;
    end else begin
      element_p1 <= plus_next | (zero_next & turn_next);
      element_n1 <= minus_next | (zero_next & turn_next);
      turn <= turn_next;
    end
  end

  assign element_p2 = ~element_n1;
  assign element_n2 = ~element_p1;

  // CODE
  // +1 is the one state with element_p1 high and element_n1 low. The code only
  // leaves the macro, because the element drives switch the DAC and the direct path.
  assign code_p = element_p1 & ~element_n1;
  assign code_n = element_n1 & ~element_p1;

  // MODE DECODE
  assign c1_short = ~rst_n;
  assign c2_short = ~rst_n | test;
  assign legs_on  = ~test;
  assign tp_on    = test;

endmodule
