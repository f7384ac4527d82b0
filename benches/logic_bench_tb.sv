// Self-checking testbench of budra_logic in the loop of the real-number model.

module logic_bench_tb;

  localparam int SUBSTEPS = budra_model_pkg::SUBSTEPS;
  localparam real PERIOD_NS = budra_model_pkg::PERIOD * 1.0e9;
  localparam real SUBSTEP_NS = PERIOD_NS / SUBSTEPS;
  localparam real PI = 3.141592653589793;
  localparam real AMPLITUDE = 0.35;      // V differential, 0.7 of full scale
  localparam real SINE_CYCLES = 1024.0;  // clock periods per input period
  localparam int REPORTED = 20;          // mismatches printed in full

  // CLOCKS AND INPUT
  // As in the model's own testbench, the clock and the input change just after a
  // substep edge, once the analog modules have read them. The input is held at
  // zero in test, as the trim holds it near the null, because the model has no
  // rails and v1 would otherwise grow to volts with the legs open.
  logic tick = 1'b0;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  longint substep = 0;
  longint cycle = 0;
  realtime rise_time = 0.0;
  real vin = 0.0;

  always #(SUBSTEP_NS / 2.0) tick = ~tick;

  always @(posedge tick) begin
    substep <= substep + 1;
    clk <= (substep + 1) % SUBSTEPS < SUBSTEPS / 2;
    vin <= test ? 0.0 : AMPLITUDE * $sin(2.0 * PI * (substep + 1) / (SINE_CYCLES * SUBSTEPS));
  end

  always @(posedge clk) begin
    cycle++;
    rise_time = $realtime;
  end

  // DEVICES
  logic above_hi, above_lo;
  logic code_p, code_p_b, code_n, code_n_b, c1_short, c2_short, legs_on, tp_on;
  real v1, v2;

  budra_analog analog (
    .tick(tick), .clk(clk), .vin(vin),
    .code_p(code_p), .code_p_b(code_p_b), .code_n(code_n), .code_n_b(code_n_b),
    .c1_short(c1_short), .c2_short(c2_short), .legs_on(legs_on), .tp_on(tp_on),
    .above_hi(above_hi), .above_lo(above_lo), .v1(v1), .v2(v2)
  );

  budra_logic dut (
    .clk(clk), .rst_n(rst_n), .test(test), .above_hi(above_hi), .above_lo(above_lo),
    .code_p(code_p), .code_p_b(code_p_b), .code_n(code_n), .code_n_b(code_n_b),
    .c1_short(c1_short), .c2_short(c2_short), .legs_on(legs_on), .tp_on(tp_on)
  );

  // REFERENCE
  // The code is the decision registered at the rising edge: +1 above the upper
  // threshold, -1 below the lower one, 0 between. Test and reset hold code 0.
  int code = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= 0;
    else if (test) code <= 0;
    else if (above_hi) code <= 1;
    else if (above_lo) code <= 0;
    else code <= -1;
  end

  function automatic logic [7:0] expected();
    logic in_reset = !rst_n;
    return {code == 1, code != 1, code == -1, code != -1,
            in_reset, in_reset || test, !test, test};
  endfunction

  // COMPARISON
  int errors = 0;
  int checks = 0;
  int cycles_conversion = 0, cycles_test = 0, cycles_reset = 0;
  int codes_plus = 0, codes_zero = 0, codes_minus = 0;

  task automatic compare(string when);
    string names [8] = '{"tp_on", "legs_on", "c2_short", "c1_short",
                         "code_n_b", "code_n", "code_p_b", "code_p"};
    logic [7:0] got = {code_p, code_p_b, code_n, code_n_b, c1_short, c2_short, legs_on, tp_on};
    logic [7:0] want = expected();
    checks++;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      if (got[bit_index] !== want[bit_index]) begin
        errors++;
        if (errors <= REPORTED)
          $display("mismatch at %0.3f ns, cycle %0d, %s: %s = %b, want %b (rst_n = %b, test = %b, code %0d)",
                   $realtime, cycle, when, names[bit_index], got[bit_index], want[bit_index],
                   rst_n, test, code);
      end
    end
  endtask

  // A quarter period after each rising edge
  always @(posedge clk) begin
    #(PERIOD_NS / 4.0);
    compare("cycle");
    if (!rst_n) cycles_reset++;
    else if (test) cycles_test++;
    else begin
      cycles_conversion++;
      if (code_p && !code_n) codes_plus++;
      else if (!code_p && code_n) codes_minus++;
      else if (!code_p && !code_n) codes_zero++;
    end
  end

  // Just after every edge of rst_n and test
  always @(rst_n or test) begin
    #0.01;
    compare(rst_n ? (test ? "test or reset edge, in test" : "test or reset edge, in conversion")
                  : "test or reset edge, in reset");
  end

  // SEQUENCE
  // Pins move at a fraction of a period after a rising edge, a third of a
  // substep off the substep grid, so never with a clock or substep edge.
  task automatic at_cycle(longint target, real fraction);
    if (cycle > target) $fatal(1, "sequence step for cycle %0d reached at cycle %0d", target, cycle);
    wait (cycle == target);
    #(rise_time + (fraction + 1.0 / (3.0 * SUBSTEPS)) * PERIOD_NS - $realtime);
  endtask

  initial begin
    at_cycle(16, 0.3);      rst_n = 1'b1;   // power-up reset released into conversion
    at_cycle(1100, 0.6);    test = 1'b1;    // conversion to test
    at_cycle(1200, 0.3);    rst_n = 1'b0;   // reset in test
    at_cycle(1216, 0.7);    rst_n = 1'b1;   // reset released in test
    at_cycle(1300, 0.4);    test = 1'b0;    // test released into conversion
    at_cycle(1800, 0.1);    rst_n = 1'b0;   // reset pulse between two edges
    at_cycle(1800, 0.35);   rst_n = 1'b1;
    at_cycle(2300, 0.2);    rst_n = 1'b0;   // reset in conversion
    at_cycle(2305, 0.6);    test = 1'b1;    // test raised during reset
    at_cycle(2310, 0.3);    rst_n = 1'b1;   // reset released in test
    at_cycle(2400, 0.8);    test = 1'b0;    // test released into conversion
    at_cycle(2401, 0.2);    test = 1'b1;    // test held for less than a period
    at_cycle(2401, 0.45);   test = 1'b0;
    wait (cycle == 3400);
    $display("summary: checks = %0d errors = %0d cycles_conversion = %0d cycles_test = %0d cycles_reset = %0d codes_plus = %0d codes_zero = %0d codes_minus = %0d",
             checks, errors, cycles_conversion, cycles_test, cycles_reset, codes_plus, codes_zero, codes_minus);
    $finish;
  end

endmodule
