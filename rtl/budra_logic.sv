// Quantizer code register, DAC element drives and loop mode decode for the Budra modulator.
module budra_logic (
  input  logic clk,
  input  logic rst_n,
  input  logic test,
  input  logic above_hi,
  input  logic above_lo,
  output logic code_p,
  output logic code_p_b,
  output logic code_n,
  output logic code_n_b,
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
  logic swap;

  // NEXT CODE
  assign plus_next  = above_hi & ~test;
  assign minus_next = ~above_lo & ~above_hi & ~test;
  assign zero_next  = ~plus_next & ~minus_next;

  // CODE REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_p <= 1'b0;
      code_n <= 1'b0;
    end else begin
      code_p <= plus_next;
      code_n <= minus_next;
    end
  end

  // The complements feed the direct-path switches and are taken from the flops'
  // Q_N after mapping, so they never see a combinational path.
  assign code_p_b = ~code_p;
  assign code_n_b = ~code_n;

  // DAC ELEMENTS
  // Code 0 takes one element of each side to VREFP and the other to VREFN. Their
  // mismatch puts an error on every code 0, which folds the signal into its even
  // harmonics, so the two elements of a side trade places at every code 0 and
  // the error alternates. swap is cleared in test, so that the trim sees one state.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      swap <= 1'b0;
      element_p1 <= 1'b0;
      element_p2 <= 1'b1;
      element_n1 <= 1'b0;
      element_n2 <= 1'b1;
    end else begin
      swap <= ~test & (swap ^ zero_next);
      element_p1 <= plus_next | (zero_next & swap);
      element_p2 <= plus_next | (zero_next & ~swap);
      element_n1 <= minus_next | (zero_next & swap);
      element_n2 <= minus_next | (zero_next & ~swap);
    end
  end

  // MODE DECODE
  assign c1_short = ~rst_n;
  assign c2_short = ~rst_n | test;
  assign legs_on  = ~test;
  assign tp_on    = test;

endmodule
