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
  logic code_p, code_n, c1_short, c2_short, legs_on, tp_on;
  logic element_p1, element_p2, element_n1, element_n2;
  real v1, v2;

  budra_analog analog (
    .tick(tick), .clk(clk), .vin(vin),
    .element_p1(element_p1), .element_p2(element_p2), .element_n1(element_n1), .element_n2(element_n2),
    .c1_short(c1_short), .c2_short(c2_short), .legs_on(legs_on), .tp_on(tp_on),
    .above_hi(above_hi), .above_lo(above_lo), .v1(v1), .v2(v2)
  );

  budra_logic dut (
    .clk(clk), .rst_n(rst_n), .test(test), .above_hi(above_hi), .above_lo(above_lo),
    .code_p(code_p), .code_n(code_n),
    .element_p1(element_p1), .element_p2(element_p2), .element_n1(element_n1), .element_n2(element_n2),
    .c1_short(c1_short), .c2_short(c2_short), .legs_on(legs_on), .tp_on(tp_on)
  );

  // REFERENCE
  // The code is the decision registered at the rising edge: +1 above the upper
  // threshold, -1 below the lower one, 0 between. Test and reset hold code 0.
  // turn toggles at every code 0 in conversion and code 0 takes the state that
  // the new turn selects, the swapped one on turn. Test clears turn at once.
  localparam logic [3:0] PLUS = 4'b1100;   // element_p1, element_p2, element_n1, element_n2
  localparam logic [3:0] MINUS = 4'b0011;
  localparam logic [3:0] ZERO = 4'b0101;
  localparam logic [3:0] ZERO_SWAPPED = 4'b1010;

  int code = 0;
  logic swap = 1'b0;           // turn
  logic [3:0] elements = ZERO;
  int swaps_cleared_by_test = 0, swaps_cleared_by_reset = 0;

  always @(posedge clk or negedge rst_n) begin
    int next;
    if (!rst_n) begin
      if (swap) swaps_cleared_by_reset++;
      code <= 0;
      swap <= 1'b0;
      elements <= ZERO;
    end else begin
      if (test) next = 0;
      else if (above_hi) next = 1;
      else if (above_lo) next = 0;
      else next = -1;
      if (test && swap) swaps_cleared_by_test++;
      code <= next;
      elements <= next == 1 ? PLUS : next == -1 ? MINUS : (!test && !swap) ? ZERO_SWAPPED : ZERO;
      swap <= !test && (swap ^ (next == 0));
    end
  end

  function automatic logic [9:0] expected();
    logic in_reset = !rst_n;
    return {code == 1, code == -1, elements, in_reset, in_reset || test, !test, test};
  endfunction

  // COMPARISON
  int errors = 0;
  int checks = 0;
  int cycles_conversion = 0, cycles_test = 0, cycles_reset = 0;
  int codes_plus = 0, codes_zero = 0, codes_minus = 0;
  int zeros_unswapped = 0, zeros_swapped = 0;
  int trace;                             // per-cycle record in cycles.txt

  task automatic compare(string when);
    string names [10] = '{"tp_on", "legs_on", "c2_short", "c1_short",
                          "element_n2", "element_n1", "element_p2", "element_p1", "code_n", "code_p"};
    logic [9:0] got = {code_p, code_n, element_p1, element_p2, element_n1, element_n2,
                       c1_short, c2_short, legs_on, tp_on};
    logic [9:0] want = expected();
    checks++;
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      if (got[bit_index] !== want[bit_index]) begin
        errors++;
        if (errors <= REPORTED)
          $display("mismatch at %0.3f ns, cycle %0d, %s: %s = %b, want %b (rst_n = %b, test = %b, code %0d, swap %b)",
                   $realtime, cycle, when, names[bit_index], got[bit_index], want[bit_index],
                   rst_n, test, code, swap);
      end
    end
  endtask

  // A quarter period after each rising edge
  always @(posedge clk) begin
    #(PERIOD_NS / 4.0);
    compare("cycle");
    $fdisplay(trace, "%0d %b %b %0d %b%b%b%b %.6f %.6f", cycle, rst_n, test,
              code_p ? 1 : (code_n ? -1 : 0), element_p1, element_p2, element_n1, element_n2, v1, v2);
    if (!rst_n) cycles_reset++;
    else if (test) cycles_test++;
    else begin
      cycles_conversion++;
      if (code_p && !code_n) codes_plus++;
      else if (!code_p && code_n) codes_minus++;
      else if (!code_p && !code_n) begin
        codes_zero++;
        if ({element_p1, element_p2, element_n1, element_n2} == ZERO) zeros_unswapped++;
        if ({element_p1, element_p2, element_n1, element_n2} == ZERO_SWAPPED) zeros_swapped++;
      end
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

  // Test and the reset pulse wait for the next cycle with swap set, at most
  // SWAP_WAIT cycles, so that both have a swap to clear.
  localparam int SWAP_WAIT = 40;
  task automatic at_swap(longint first, real fraction);
    at_cycle(first, fraction);
    for (int waited = 0; !swap; waited++) begin
      if (waited == SWAP_WAIT) $fatal(1, "no swap within %0d cycles of cycle %0d", SWAP_WAIT, first);
      at_cycle(cycle + 1, fraction);
    end
  endtask

  initial begin
    trace = $fopen("cycles.txt", "w");
    if (trace == 0) $fatal(1, "can't write cycles.txt");
    $fdisplay(trace, "# cycle rst_n test code elements v1 v2");

    at_cycle(16, 0.3);      rst_n = 1'b1;   // power-up reset released into conversion
    at_swap(1100, 0.6);     test = 1'b1;    // conversion to test
    at_cycle(1200, 0.3);    rst_n = 1'b0;   // reset in test
    at_cycle(1216, 0.7);    rst_n = 1'b1;   // reset released in test
    at_cycle(1300, 0.4);    test = 1'b0;    // test released into conversion
    at_swap(1800, 0.1);     rst_n = 1'b0;   // reset pulse between two edges
    at_cycle(cycle, 0.35);  rst_n = 1'b1;
    at_cycle(2300, 0.2);    rst_n = 1'b0;   // reset in conversion
    at_cycle(2305, 0.6);    test = 1'b1;    // test raised during reset
    at_cycle(2310, 0.3);    rst_n = 1'b1;   // reset released in test
    at_cycle(2400, 0.8);    test = 1'b0;    // test released into conversion
    at_cycle(2401, 0.2);    test = 1'b1;    // test held for less than a period
    at_cycle(2401, 0.45);   test = 1'b0;
    wait (cycle == 3400);
    $fclose(trace);
    $display("summary: checks = %0d errors = %0d cycles_conversion = %0d cycles_test = %0d cycles_reset = %0d codes_plus = %0d codes_zero = %0d codes_minus = %0d zeros_unswapped = %0d zeros_swapped = %0d swaps_cleared_by_test = %0d swaps_cleared_by_reset = %0d",
             checks, errors, cycles_conversion, cycles_test, cycles_reset, codes_plus, codes_zero, codes_minus,
             zeros_unswapped, zeros_swapped, swaps_cleared_by_test, swaps_cleared_by_reset);
    $finish;
  end

endmodule
