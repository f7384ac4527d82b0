// Runs the Budra model on a sine or DC input, or open at the quantizer with a code pulse.
module budra_model_tb
  import budra_model_pkg::*;
(
  input logic strobe           // flips once a substep, from budra_model_main.cpp
);

  localparam int RESET_CYCLES = 8;

  // SUBSTEP TICK
  // Each flip of the strobe gives one tick pulse that ends within the same
  // evaluation, so the model costs one evaluation a substep instead of two.
  logic tick, done_phase = 1'b0;
  assign tick = strobe != done_phase;
  always @(posedge tick) done_phase <= strobe;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  real vin = 0.0;
  logic code_p, code_n;
  real v1, v2;

  real amplitude, frequency, offset;
  int  settle, samples, record;
  string path;
  real peak_v1 = 0.0, peak_v2 = 0.0;

  // open-loop pulse mode
  logic open_loop = 1'b0;
  logic decision_hi = 1'b0, decision_lo = 1'b1;
  int  level, pulse_at;
  int  level_after = 0;        // decision after the pulse, for a pulse and its opposite

  budra_model dut (.tick, .clk, .rst_n, .test, .vin, .open_loop, .decision_hi, .decision_lo,
                   .code_p, .code_n, .v1, .v2);

  initial begin
    amplitude = setting("amplitude");       // of full scale
    frequency = setting("frequency");
    offset = setting("dc");                 // of full scale
    settle = int'(setting("settle"));
    samples = int'(setting("samples"));
    if ($value$plusargs("pulse=%d", level)) begin
      open_loop = 1'b1;
      pulse_at = int'(setting("pulse_at"));
      void'($value$plusargs("pulse_after=%d", level_after));
      if (!$value$plusargs("nodes=%s", path)) $fatal(1, "+nodes=FILE is missing");
    end else if (!$value$plusargs("codes=%s", path)) begin
      $fatal(1, "+codes=FILE is missing");
    end
    record = $fopen(path, "w");
    if (record == 0) $fatal(1, "can't write %s", path);
  end

  // SUBSTEPS AND CLOCK
  // The clock and the input change at substep edges, after the analog modules
  // have read them, so every module sees one consistent set of values. Reset is
  // released at a falling edge, and the input starts there, as in the whole-circuit
  // benches.
  localparam longint CYCLE = longint'(SUBSTEPS);
  localparam longint RELEASE = RESET_CYCLES * CYCLE + CYCLE / 2;
  longint count = 0;
  real since;
  always @(posedge tick) begin
    count <= count + 1;
    clk <= (count + 1) % CYCLE < CYCLE / 2;
    if (count + 1 == RELEASE) rst_n <= 1'b1;
    since = (count + 1 - RELEASE) * STEP;
    if (count + 1 >= RELEASE)
      vin <= FULL_SCALE * (offset + amplitude * $sin(2.0 * 3.14159265358979 * frequency * since));
  end

  // RECORD
  // The first code is the one registered at the first rising edge after release.
  int cycle = -1;
  always @(negedge clk) begin
    if (rst_n && !open_loop) begin
      cycle <= cycle + 1;
      if (cycle >= settle) begin
        $fdisplay(record, "%0d", code_p ? 1 : (code_n ? -1 : 0));
        if ((v1 < 0 ? -v1 : v1) > peak_v1) peak_v1 = v1 < 0 ? -v1 : v1;
        if ((v2 < 0 ? -v2 : v2) > peak_v2) peak_v2 = v2 < 0 ? -v2 : v2;
      end
      if (cycle + 1 == settle + samples) begin
        $fclose(record);
        if (trace != 0) $fclose(trace);
        $display("peak_v1 = %.4f", peak_v1);
        $display("peak_v2 = %.4f", peak_v2);
        $finish;
      end
    end
  end

  // OPEN-LOOP PULSE
  // With +pulse=LEVEL the comparators only watch: decision k after release
  // (k = 0 at release) is code 0, except decision pulse_at, which is LEVEL, and
  // decision pulse_at + 1, which is +pulse_after (0 unless given). The logic
  // registers them as in conversion. One line a decision goes to +nodes=FILE
  // with the upper and lower adder nodes that the comparators took, from the
  // rising edge after it, where the comparators have long settled.
  function automatic int forced(int decision);
    if (decision == pulse_at) return level;
    if (decision == pulse_at + 1) return level_after;
    return 0;
  endfunction

  always @(negedge clk) begin
    if (rst_n && open_loop) begin
      cycle <= cycle + 1;
      decision_hi <= forced(cycle + 1) > 0;
      decision_lo <= forced(cycle + 1) >= 0;
    end
  end

  always @(posedge clk) begin
    if (rst_n && open_loop) begin
      $fdisplay(record, "%0d %.9e %.9e", cycle, dut.analog.taken_hi, dut.analog.taken_lo);
      if (cycle + 1 == samples) begin
        $fclose(record);
        if (trace != 0) $fclose(trace);
        $finish;
      end
    end
  end

  // TRACE
  // With +trace=FILE, one line a substep: the substep edge that starts it, the
  // clock and the code over it, v1, v2 and the adder nodes at its start, and
  // the input, the DAC current and the direct path's level over it.
  int trace = 0;
  string trace_path;
  initial begin
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "can't write %s", trace_path);
    end
  end

  always @(posedge tick) begin
    if (trace != 0)
      $fdisplay(trace, "%0d %0d %0d %.9e %.9e %.9e %.9e %.9e %.9e %.9e", count, clk,
                code_p ? 1 : (code_n ? -1 : 0), v1, v2, dut.analog.node_hi, dut.analog.node_lo,
                vin, dut.analog.dac_current, dut.analog.direct_level);
  end

endmodule
