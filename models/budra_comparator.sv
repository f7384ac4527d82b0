// StrongARM comparator: decides on its adder node at the falling clock edge, with its input offset.
module budra_comparator
  import budra_model_pkg::*;
#(
  parameter string OFFSET = "offset_hi"
) (
  input  logic tick,
  input  logic clk,
  input  real  node,
  output logic above
);

  real offset;                 // trip point: the node at which the output goes high
  real previous;               // node at the last substep edge
  logic clk_seen;

  initial begin
    offset = setting(OFFSET);
    previous = 0.0;
    clk_seen = 1'b0;
    above = 1'b0;
  end

  // The clock changes just after a substep edge, so the falling edge is seen one
  // substep late and the node is taken from that edge.
  always @(posedge tick) begin
    clk_seen <= clk;
    previous <= node;
    if (clk_seen && !clk) above <= previous > offset;
  end

endmodule
