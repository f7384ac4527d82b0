// Tri-level resistor DAC and direct-path switches, with measured level currents and clock-to-DAC delay.
module budra_dac
  import budra_model_pkg::*;
(
  input  logic tick,
  input  logic code_p,
  input  logic code_n,
  output real  current,        // A differential into the v1 nodes, averaged over the substep that ends at the next edge
  output real  direct_level    // tri-level drive of the direct path, same average
);

  real level_current [3];      // at codes -1, 0, +1, with v1 at its common mode
  real delay;                  // rising clock edge to the switches, in substeps

  // STATE
  int  code, previous_code;    // code at the last substep edge, and the one before it changed
  int  since;                  // substep edges since the code changed

  initial begin
    level_current[0] = setting("dac_minus");
    level_current[1] = setting("dac_zero");
    level_current[2] = setting("dac_plus");
    delay = setting("clock_to_dac") / STEP;
    code = 0;
    previous_code = 0;
    since = SUBSTEPS;
  end

  always @(posedge tick) begin
    if (next != code) begin
      previous_code <= code;
      code <= next;
      since <= 1;
    end else if (since < SUBSTEPS) begin
      since <= since + 1;
    end
  end

  // SWITCH
  // The code changes just after a substep edge, at the rising clock edge, and
  // the outputs follow at once. So the substep that starts at the clock edge
  // already holds the share after the switch, 1 - delay, and the substep that
  // starts k edges later holds k + 1 - delay.
  int  next, former;
  real share;
  always_comb begin
    next = code_p ? 1 : (code_n ? -1 : 0);
    if (next != code) begin
      former = code;
      share = 1.0 - delay;
    end else begin
      former = previous_code;
      share = since + 1.0 - delay;
    end
    share = share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
    current = share * level_current[next + 1] + (1.0 - share) * level_current[former + 1];
    direct_level = share * next + (1.0 - share) * former;
  end

endmodule
