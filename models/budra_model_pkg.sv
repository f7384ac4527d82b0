// Constants and settings shared by the modules of the Budra real-number model.
`ifndef BUDRA_SUBSTEPS
`define BUDRA_SUBSTEPS 100
`endif

package budra_model_pkg;

  localparam real PERIOD = 31.25e-9;           // 32 MHz clock
  localparam int  SUBSTEPS = `BUDRA_SUBSTEPS;  // continuous-time substeps a clock period
  localparam real STEP = PERIOD / SUBSTEPS;
  localparam real FULL_SCALE = 0.5;            // V differential amplitude at 0 dBFS

  // Every setting comes from a plusarg (+name=value), because the values are
  // measured at the corner by the block benches. A missing one stops the run.
  function automatic real setting(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model setting +%s is missing", name);
    return value;
  endfunction

  // Each side of a node stays between the rails, so the difference stays within
  // the supply. The circuits compress well before that, which the model leaves out.
  function automatic real clip(real level, real limit);
    return level > limit ? limit : (level < -limit ? -limit : level);
  endfunction

endpackage
