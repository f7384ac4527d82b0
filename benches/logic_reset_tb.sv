// Reset of budra_logic from unknown flops, in every mode and clock state.
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int CASES = 108;
  localparam int OUTPUTS = 10;
  localparam real HALF = 15.625;

  // TIMELINE
  // The later reset is asserted while the clock is high and released while it
  // is low, so neither edge of rst_n meets a clock edge.
  localparam real ASSERT_AT = 85.0;
  localparam real RELEASE_AT = 220.0;
  localparam real STOP_AT = 320.0;

  // STIMULUS
  logic clock_running = 1'b0;
  logic reset_early = 1'b0;  // asserted from power-up
  logic reset_later = 1'b1;  // asserted after the flops ran unknown
  int checks = 0;
  int unknowns = 0;
  int wrong = 0;

  always #(HALF) clock_running = ~clock_running;

  function automatic logic level(int code);
    return code == 0 ? 1'b0 : code == 1 ? 1'b1 : 1'bx;
  endfunction

  function automatic string level_name(int code);
    return code == 0 ? "0" : code == 1 ? "1" : "x";
  endfunction

  function automatic int test_of(int index);  return (index / 54) % 2; endfunction
  function automatic int hi_of(int index);    return (index / 18) % 3; endfunction
  function automatic int lo_of(int index);    return (index / 6) % 3;  endfunction
  function automatic int clock_of(int index); return (index / 2) % 3;  endfunction
  function automatic int early_of(int index); return index % 2;        endfunction

  // DEVICES
  wire [CASES*OUTPUTS-1:0] outputs;

  for (genvar k = 0; k < CASES; k++) begin : dut
    logic clk, rst_n, test, above_hi, above_lo;
    logic code_p, code_n, c1_short, c2_short, legs_on, tp_on;
    logic element_p1, element_p2, element_n1, element_n2;

    assign clk = clock_of(k) == 0 ? 1'b0 : clock_of(k) == 1 ? 1'b1 : clock_running;
    assign rst_n = early_of(k) ? reset_early : reset_later;
    assign test = level(test_of(k));
    assign above_hi = level(hi_of(k));
    assign above_lo = level(lo_of(k));

    budra_logic logic_under_test (
      .clk(clk), .rst_n(rst_n), .test(test), .above_hi(above_hi), .above_lo(above_lo),
      .code_p(code_p), .code_n(code_n),
      .element_p1(element_p1), .element_p2(element_p2), .element_n1(element_n1), .element_n2(element_n2),
      .c1_short(c1_short), .c2_short(c2_short), .legs_on(legs_on), .tp_on(tp_on)
    );

    assign outputs[k*OUTPUTS +: OUTPUTS] = {code_p, code_n,
                                            element_p1, element_p2, element_n1, element_n2,
                                            c1_short, c2_short, legs_on, tp_on};
  end

  // EXPECTED STATE
  // The code and the element drives after release are left unchecked only where
  // the mode table does not define the code: conversion, a running clock and an
  // unknown decision.
  function automatic string output_name(int bit_index);
    string names [OUTPUTS] = '{"tp_on", "legs_on", "c2_short", "c1_short",
                               "element_n2", "element_n1", "element_p2", "element_p1",
                               "code_n", "code_p"};
    return names[bit_index];
  endfunction

  function automatic logic [1:0] next_code(int index);
    if (test_of(index) == 1) return 2'b00;
    if (hi_of(index) == 1) return 2'b10;
    if (hi_of(index) == 0 && lo_of(index) == 1) return 2'b00;
    if (hi_of(index) == 0 && lo_of(index) == 0) return 2'b01;
    return 2'bxx;
  endfunction

  // Element drives (p1, p2, n1, n2) of a code. Reset clears turn, and a steady
  // code 0 in conversion toggles it at every edge, so the edges after release
  // take the swapped state first.
  function automatic logic [3:0] elements_of(logic [1:0] code, logic test, int edges);
    if (code === 2'b10) return 4'b1100;
    if (code === 2'b01) return 4'b0011;
    if (code === 2'b00) return !test && edges % 2 == 1 ? 4'b1010 : 4'b0101;
    return 4'bxxxx;
  endfunction

  // edges: rising clock edges since release, 0 for none
  task automatic check(string phase, bit in_reset, int edges);
    for (int index = 0; index < CASES; index++) begin
      logic [1:0] code = 2'b00;
      logic [OUTPUTS-1:0] want;
      logic test = level(test_of(index));
      bit clocked = !in_reset && edges > 0 && clock_of(index) == 2;
      if (clocked) code = next_code(index);
      want = {code[1], code[0], elements_of(code, test, clocked ? edges : 0),
              in_reset, in_reset | test, ~test, test};

      for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
        logic got = outputs[index*OUTPUTS + bit_index];
        string clock = clock_of(index) == 0 ? "low" : clock_of(index) == 1 ? "high" : "running";
        string start = early_of(index) ? "power-up" : "later";
        string where = $sformatf("%s: test=%s above_hi=%s above_lo=%s clock=%s reset=%s %s=%b",
                                 phase, level_name(test_of(index)), level_name(hi_of(index)),
                                 level_name(lo_of(index)), clock, start, output_name(bit_index), got);
        if (want[bit_index] === 1'bx) continue;
        checks++;
        if (got === 1'bx || got === 1'bz) begin
          unknowns++;
          $display("unknown %s", where);
        end else if (got !== want[bit_index]) begin
          wrong++;
          $display("wrong %s, want %b", where, want[bit_index]);
        end
      end
    end
  endtask

  // SEQUENCE
  initial begin
    #(ASSERT_AT) reset_later = 1'b0;
    #0.5 check("just after assertion", 1, 0);

    // 2 ns after each rising edge in reset
    for (int edge_index = 3; edge_index < 7; edge_index++) begin
      #(HALF + 2.0 * HALF * edge_index + 2.0 - $realtime);
      check($sformatf("reset, edge %0d", edge_index), 1, 0);
    end

    #(RELEASE_AT - $realtime) begin
      reset_early = 1'b1;
      reset_later = 1'b1;
    end
    #1.0 check("after release, before an edge", 0, 0);

    for (int edge_index = 7; edge_index < 10; edge_index++) begin
      #(HALF + 2.0 * HALF * edge_index + 2.0 - $realtime);
      check($sformatf("after release, edge %0d", edge_index), 0, edge_index - 6);
    end

    #(STOP_AT - $realtime);
    $display("summary: checks = %0d unknowns = %0d wrong = %0d", checks, unknowns, wrong);
    $finish;
  end

endmodule
