// Tri-level resistor DAC and direct-path switches, with measured element-state currents and clock-to-DAC delay.
module budra_dac
  import budra_model_pkg::*;
(
  input  logic tick,
  input  logic element_p1, element_p2, element_n1, element_n2,   // high: element and direct leg at VREFN
  output real  current,        // A differential into the v1 nodes, averaged over the substep that ends at the next edge
  output real  direct_level    // tri-level drive of the direct path, same average
);

  // Element states, as element_p1, element_p2, element_n1, element_n2 read as a
  // 4-bit number. Code 0 has two states, which the logic alternates.
  localparam int MINUS = 32'b0011;
  localparam int ZERO = 32'b0101;
  localparam int ZERO_SWAPPED = 32'b1010;
  localparam int PLUS = 32'b1100;

  real state_current [16];     // with v1 at its common mode
  real delay;                  // rising clock edge to the switches, in substeps

  // STATE
  int  state, previous_state;  // element state at the last substep edge, and the one before it changed
  int  since;                  // substep edges since it changed

  initial begin
    state_current[MINUS] = setting("dac_minus");
    state_current[ZERO] = setting("dac_zero");
    state_current[ZERO_SWAPPED] = setting("dac_zero_swapped");
    state_current[PLUS] = setting("dac_plus");
    delay = setting("clock_to_dac") / STEP;
    state = ZERO;
    previous_state = state;
    since = SUBSTEPS;
  end

  always @(posedge tick) begin
    if (next != state) begin
      previous_state <= state;
      state <= next;
      since <= 1;
    end else if (since < SUBSTEPS) begin
      since <= since + 1;
    end
  end

  // The flops start at 0 until reset meets a clock edge, and before that the
  // drives sit at 0101 or, with the complements unknown, at 0000 or 1111. Both
  // sides then carry equal currents but for their mismatch, which the mean of the
  // code-0 states stands for.
  function automatic real element_current(int elements);
    if (elements == 0 || elements == 15) return 0.5 * (state_current[ZERO] + state_current[ZERO_SWAPPED]);
    if (elements != MINUS && elements != ZERO && elements != ZERO_SWAPPED && elements != PLUS)
      $fatal(1, "DAC element drives %b belong to no code", elements[3:0]);
    return state_current[elements];
  endfunction

  // Tri-level drive of the direct path, whose legs switch with the elements: +1
  // with both v1p drives high, -1 with both v1n drives high, 0 otherwise.
  function automatic int direct_code(int elements);
    return elements == PLUS ? 1 : (elements == MINUS ? -1 : 0);
  endfunction

  // SWITCH
  // The code changes just after a substep edge, at the rising clock edge, and
  // the outputs follow at once. So the substep that starts at the clock edge
  // already holds the share after the switch, 1 - delay, and the substep that
  // starts k edges later holds k + 1 - delay.
  int  next, former;
  real share;
  always_comb begin
    next = {28'd0, element_p1, element_p2, element_n1, element_n2};
    if (next != state) begin
      former = state;
      share = 1.0 - delay;
    end else begin
      former = previous_state;
      share = since + 1.0 - delay;
    end
    share = share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
    current = share * element_current(next) + (1.0 - share) * element_current(former);
    direct_level = share * direct_code(next) + (1.0 - share) * direct_code(former);
  end

endmodule
