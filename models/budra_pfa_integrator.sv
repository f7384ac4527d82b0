// First integrator: the v1 node with R1, C1, the PFA, the DAC, R2, the resonator leg and the damping network.
module budra_pfa_integrator
  import budra_model_pkg::*;
(
  input  logic tick,
  input  real  vin,            // V differential, at the source
  input  real  dac_current,    // A differential, Norton current of the DAC
  input  real  sum,            // second integrator's summing node
  input  real  sum_slope,      // its slope over the last substep, V/s
  input  real  out,            // second integrator's output, -v2
  input  logic legs_on,
  input  logic c1_short,
  output real  v1,
  output real  v1_slope
);

  // SETTINGS
  real rin;                    // source and R1
  real c1;                     // C1, across v1p and v1n
  real cz, r2, rg, rg_load;
  real r_damp, c_damp;         // series network across v1
  real c_parasitic;            // PFA devices and wiring on each side
  real rail;                   // supply, the most that v1 can swing differentially
  real req;                    // the trim's nominal Req, in which Gm*R1 is read
  real swing [5];              // V differential at which Gm*R1 was read
  real gmr1 [5];
  real even;                   // 1/V: the DC input's term in v1 squared, from mismatch

  // STATE
  real damp;                   // voltage on the damping capacitor

  // NODE CURRENT TABLE
  localparam int POINTS = 301;
  localparam real SPACING = 1e-3;
  real table_current [POINTS];

  initial begin
    rin = setting("rin");
    c1 = setting("c1");
    cz = setting("cz");
    r2 = setting("r2");
    rg = setting("rg");
    rg_load = setting("rg_load");
    r_damp = setting("r_damp");
    c_damp = setting("c_damp");
    c_parasitic = setting("c_v1_parasitic");
    rail = setting("rail");
    req = setting("req");
    swing = '{0.0, 0.05, 0.1, 0.2, 0.3};
    gmr1[0] = setting("gmr1");
    gmr1[1] = setting("gmr1_50mv");
    gmr1[2] = setting("gmr1_100mv");
    gmr1[3] = setting("gmr1_200mv");
    gmr1[4] = setting("gmr1_300mv");
    even = setting("pfa_even");
    table_current[0] = 0.0;
    for (int k = 1; k < POINTS; k++)
      table_current[k] = table_current[k - 1]
                         - 0.5 * SPACING * (conductance((k - 1) * SPACING) + conductance(k * SPACING));
    v1 = 0.0;
    v1_slope = 0.0;
    damp = 0.0;
  end

  // The node conductance (1 - Gm*R1)/Req is read at five swings and taken as
  // piecewise linear in v1 squared, which an odd current that compresses
  // smoothly starts out as. Beyond the last reading it is held.
  function automatic real conductance(real level);
    real square = level * level;
    for (int k = 0; k < 4; k++)
      if (square < swing[k + 1] * swing[k + 1])
        return ((1.0 - gmr1[k]) + (gmr1[k] - gmr1[k + 1]) * (square - swing[k] * swing[k])
                / (swing[k + 1] * swing[k + 1] - swing[k] * swing[k])) / req;
    return (1.0 - gmr1[4]) / req;
  endfunction

  // i(v1) = -(integral of G from 0 to v1), odd in v1
  function automatic real node_current(real level);
    real magnitude = level < 0 ? -level : level;
    real position = magnitude / SPACING;
    int  below = int'($floor(position));
    real total;
    if (below >= POINTS - 1)
      total = table_current[POINTS - 1] - conductance(swing[4]) * (magnitude - swing[4]);
    else
      total = table_current[below] + (table_current[below + 1] - table_current[below]) * (position - below);
    return level < 0 ? -total : total;
  endfunction

  // DIFFERENTIAL NODE EQUATION
  // (2 C1 + Cz + Cp) dv1/dt = vin/Rin + Idac - G(v1) v1 - a2 v1^2/Rin - (v1 - sum)/R2
  //                           + out/Rg - v1/Rg_load - 2 (v1 - damp)/Rd + Cz dsum/dt
  real current, damp_current, slope;
  always @(posedge tick) begin
    if (c1_short) begin
      v1 <= 0.0;
      v1_slope <= 0.0;
      damp <= 0.0;
    end else begin
      damp_current = (v1 - damp) / r_damp;
      current = vin / rin + dac_current + node_current(v1) - even * v1 * v1 / rin - 2.0 * damp_current;
      current += cz * sum_slope;
      if (legs_on) current += (sum - v1) / r2 + out / rg - v1 / rg_load;
      slope = current / (2.0 * c1 + cz + c_parasitic);
      v1 <= clip(v1 + STEP * slope, rail);
      v1_slope <= slope;
      damp <= damp + STEP * damp_current / c_damp;
    end
  end

endmodule
