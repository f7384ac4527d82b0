// Second integrator: summing node and an amplifier fitted to the integrator's measured response, C2 and Cz.
module budra_integrator2
  import budra_model_pkg::*;
(
  input  logic tick,
  input  real  v1,
  input  real  v1_slope,
  input  logic legs_on,
  input  logic c2_short,
  input  real  load,           // A differential into v2 from the adders, beyond what the int2 bench's legs draw
  output real  sum,
  output real  sum_slope,
  output real  out             // -v2
);

  real r2, c2, cz, c_sum;
  real gain;                   // amplifier DC gain with the adders as load
  real coupling_pull;          // share of the way to its target that each pole covers in a substep
  real first_pull;
  real second_pull;
  real coupling_ratio;         // the coupling step's pole over its zero
  real direct;                 // share of the zero's feedthrough, second pole / zero
  real rail;                   // supply, the most that the outputs can swing differentially
  real zout;                   // output impedance at DC of its fitted form
  real zout_low_ratio, zout_zero_ratio;
  real zout_low_pull, zout_first_pull, zout_second_pull;
  // output at each linear output of INT2_SWINGS (budra/model.py), V differential
  localparam int SWINGS = 10;
  real swing [SWINGS];
  real compressed [SWINGS];

  // STATE
  real coupling, first, second;    // outputs of the amplifier's pole sections
  real amplified;                  // the amplifier's share of -v2
  real pulled_low, pulled_first, pulled_second;  // sections of the output impedance

  // The amplifier is A(s) = -gain (1 + s/zc)/(1 + s/pc) (1 + s/z) / ((1 + s/p1)(1 + s/p2))
  // with p1 = 2 pi GBW / gain, each term fitted to the integrator's measured
  // response. zc and pc are the step that the first stage's coupling capacitors
  // give. A term (1 + s/z)/(1 + s/p) passes p/z of its input at once and the rest
  // through the pole. Each pole is advanced exactly over a substep, because p2 is
  // close to it.
  initial begin
    real first_pole, second_pole, coupling_pole;
    r2 = setting("r2");
    c2 = setting("c2");
    cz = setting("cz");
    c_sum = setting("c_sum");
    gain = 10.0 ** (setting("int2_gain_db") / 20.0);
    first_pole = 2.0 * 3.14159265358979 * setting("int2_gbw") / gain;
    second_pole = 2.0 * 3.14159265358979 * setting("int2_pole2");
    coupling_pole = 2.0 * 3.14159265358979 * setting("int2_coupling_pole");
    coupling_ratio = setting("int2_coupling_pole") / setting("int2_coupling_zero");
    coupling_pull = 1.0 - $exp(-STEP * coupling_pole);
    first_pull = 1.0 - $exp(-STEP * first_pole);
    second_pull = 1.0 - $exp(-STEP * second_pole);
    direct = second_pole * setting("int2_zero_inverse") / (2.0 * 3.14159265358979);
    rail = setting("rail");
    swing = '{0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2};
    for (int k = 0; k < SWINGS; k++)
      compressed[k] = setting($sformatf("int2_out_%0dmv", $rtoi(swing[k] * 1000.0 + 0.5)));
    zout = setting("int2_zout");
    zout_low_ratio = setting("int2_zout_low_pole") / setting("int2_zout_low_zero");
    zout_zero_ratio = setting("int2_zout_pole1") / setting("int2_zout_zero");
    zout_low_pull = 1.0 - $exp(-STEP * 2.0 * 3.14159265358979 * setting("int2_zout_low_pole"));
    zout_first_pull = 1.0 - $exp(-STEP * 2.0 * 3.14159265358979 * setting("int2_zout_pole1"));
    zout_second_pull = 1.0 - $exp(-STEP * 2.0 * 3.14159265358979 * setting("int2_zout_pole2"));
    amplified = 0.0;
    pulled_low = 0.0;
    pulled_first = 0.0;
    pulled_second = 0.0;
    sum = 0.0;
    sum_slope = 0.0;
    out = 0.0;
    coupling = 0.0;
    first = 0.0;
    second = 0.0;
  end

  // OUTPUT COMPRESSION
  // The amplifier's output is its linear output passed through the measured DC
  // transfer, piecewise linear between the readings and held beyond the last.
  function automatic real compress(real linear);
    real magnitude, below, below_out;
    magnitude = linear < 0.0 ? -linear : linear;
    below = 0.0;
    below_out = 0.0;
    for (int k = 0; k < SWINGS; k++) begin
      if (magnitude <= swing[k])
        return (linear < 0.0 ? -1.0 : 1.0)
               * (below_out + (compressed[k] - below_out) * (magnitude - below) / (swing[k] - below));
      below = swing[k];
      below_out = compressed[k];
    end
    return linear < 0.0 ? -below_out : below_out;
  endfunction

  // OUTPUT IMPEDANCE
  // v2 moves by Z(s) times the adders' current, Z(s) = R0 (1 + s/zl)/(1 + s/pl)
  // (1 + s/z)/((1 + s/p1)(1 + s/p2)) fitted to the int2 bench's reading. The
  // summing node sees only the amplifier's share through C2, because the fitted
  // impedance already holds C2's feedback.
  real drive, low_next, first_pulled_next, zeroed, second_pulled_next;

  // AMPLIFIER AND SUMMING NODE
  // (Cz + C2 + Cs) dsum/dt = (v1 - sum)/R2 + Cz dv1/dt + C2 d(amplified)/dt
  real coupling_next, coupled, first_next, second_next, out_next, slope;
  always @(posedge tick) begin
    if (c2_short) begin
      // reset and test short sum_p to sum_n and v2p to v2n
      sum <= 0.0;
      sum_slope <= 0.0;
      out <= 0.0;
      amplified <= 0.0;
      pulled_low <= 0.0;
      pulled_first <= 0.0;
      pulled_second <= 0.0;
      coupling <= 0.0;
      first <= 0.0;
      second <= 0.0;
    end else begin
      coupling_next = coupling + coupling_pull * (-gain * sum - coupling);
      coupled = coupling_ratio * (-gain * sum) + (1.0 - coupling_ratio) * coupling_next;
      first_next = first + first_pull * (coupled - first);
      second_next = second + second_pull * (first - second);
      out_next = clip(compress(direct * first_next + (1.0 - direct) * second_next), rail);
      drive = zout * load;
      low_next = pulled_low + zout_low_pull * (drive - pulled_low);
      first_pulled_next = pulled_first + zout_first_pull
                          * (zout_low_ratio * drive + (1.0 - zout_low_ratio) * low_next - pulled_first);
      zeroed = zout_zero_ratio * (zout_low_ratio * drive + (1.0 - zout_low_ratio) * low_next)
               + (1.0 - zout_zero_ratio) * first_pulled_next;
      second_pulled_next = pulled_second + zout_second_pull * (zeroed - pulled_second);
      slope = c2 * (out_next - amplified) / STEP + cz * v1_slope;
      if (legs_on) slope += (v1 - sum) / r2;
      slope /= cz + c2 + c_sum;
      sum <= sum + STEP * slope;
      sum_slope <= slope;
      coupling <= coupling_next;
      first <= first_next;
      second <= second_next;
      amplified <= out_next;
      pulled_low <= low_next;
      pulled_first <= first_pulled_next;
      pulled_second <= second_pulled_next;
      out <= clip(out_next - second_pulled_next, rail);
    end
  end

endmodule
