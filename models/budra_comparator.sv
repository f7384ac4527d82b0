// StrongARM comparator: decides on its adder node at the falling clock edge, with its input offset.
module budra_comparator
  import budra_model_pkg::*;
#(
  parameter string OFFSET = "offset_hi"
) (
  input  logic tick,
  input  logic clk,
  input  real  node,
  output logic above,
  output real  taken           // node of the last decision
);

  real offset;                 // trip point: the node at which the output goes high
  logic clk_seen;

  initial begin
    offset = setting(OFFSET);
    clk_seen = 1'b0;
    above = 1'b0;
    taken = 0.0;
  end

  // The clock changes just after a substep edge, so the falling edge is seen
  // at the next edge, where the node read is still the one of the edge at
  // which the clock fell.
  always @(posedge tick) begin
    clk_seen <= clk;
    if (clk_seen && !clk) begin
      above <= node > offset;
      taken <= node;
    end
  end

endmodule
