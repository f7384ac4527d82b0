// Second integrator: summing node and amplifier with finite gain and bandwidth, C2 and Cz.
module budra_integrator2
  import budra_model_pkg::*;
(
  input  logic tick,
  input  real  v1,
  input  real  v1_slope,
  input  logic legs_on,
  input  logic c2_short,
  output real  sum,
  output real  sum_slope,
  output real  out             // amplifier output, -v2
);

  real r2, c2, cz, c_sum;
  real gain;                   // amplifier DC gain with the adders as load
  real pole;                   // amplifier pole, GBW / gain, rad/s
  real rail;                   // supply, the most that the outputs can swing differentially

  initial begin
    r2 = setting("r2");
    c2 = setting("c2");
    cz = setting("cz");
    c_sum = setting("c_sum");
    gain = 10.0 ** (setting("int2_gain_db") / 20.0);
    pole = 2.0 * 3.14159265358979 * setting("int2_gbw") / gain;
    rail = setting("rail");
    sum = 0.0;
    sum_slope = 0.0;
    out = 0.0;
  end

  // AMPLIFIER AND SUMMING NODE
  // dout/dt = pole (-gain sum - out)
  // (Cz + C2 + Cs) dsum/dt = (v1 - sum)/R2 + Cz dv1/dt + C2 dout/dt
  real out_slope, slope;
  always @(posedge tick) begin
    if (c2_short) begin
      // reset and test short sum_p to sum_n and v2p to v2n
      sum <= 0.0;
      sum_slope <= 0.0;
      out <= 0.0;
    end else begin
      out_slope = pole * (-gain * sum - out);
      slope = c2 * out_slope + cz * v1_slope;
      if (legs_on) slope += (v1 - sum) / r2;
      slope /= cz + c2 + c_sum;
      sum <= sum + STEP * slope;
      sum_slope <= slope;
      out <= clip(out + STEP * out_slope, rail);
    end
  end

endmodule
