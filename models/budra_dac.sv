// Tri-level resistor DAC and direct-path switches, with measured level currents and clock-to-DAC delay.
module budra_dac
  import budra_model_pkg::*;
(
  input  logic tick,
  input  logic code_p,
  input  logic code_n,
  output real  current,        // A differential into the v1 nodes, averaged over the next substep
  output real  direct_level    // tri-level drive of the direct path, same average
);

  real level_current [3];      // at codes -1, 0, +1, with v1 at its common mode
  real delay;                  // rising clock edge to the switches

  // STATE
  int  code, previous_code;
  int  since;                  // substep edges since the code changed

  initial begin
    level_current[0] = setting("dac_minus");
    level_current[1] = setting("dac_zero");
    level_current[2] = setting("dac_plus");
    delay = setting("clock_to_dac");
    code = 0;
    previous_code = 0;
    since = SUBSTEPS;
    current = level_current[1];
    direct_level = 0.0;
  end

  // The code changes just after substep edge 0 and is first seen at edge 1.
  // At edge m the outputs cover the substep from edge m + 1 to m + 2, so the
  // share of it after the switch is (m + 2) - delay/STEP.
  real share;
  int  next;
  always @(posedge tick) begin
    next = code_p ? 1 : (code_n ? -1 : 0);
    if (next != code) begin
      previous_code = code;
      code = next;
      since = 1;
    end else if (since < SUBSTEPS) begin
      since = since + 1;
    end
    share = (since + 2) - delay / STEP;
    share = share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
    current <= share * level_current[code + 1] + (1.0 - share) * level_current[previous_code + 1];
    direct_level <= share * code + (1.0 - share) * previous_code;
  end

endmodule
