// Offset search bench
`timescale 1ns/1ps

module offset_search_bench;

  // Analog side
  // One LSB is 71.4 nA, and a 1 bit sources current into out, as the trim DAC
  // bench shows (code 0 near -1.13 uA, code 31 near +1.07 uA at tt). The
  // half-LSB current is a sink on si. cmp is 1 when si is below the reference.
  localparam real lsb         = 71.4e-9;
  localparam real capacitance = 1e-12;
  localparam real reference   = 0.9;
  localparam real low_rail    = 0.33;
  localparam real high_rail   = 1.44;
  localparam real product     = -3.2e-6;
  localparam real settle_tau  = 1800.0;
  localparam real bias_trip   = 500.0;
  localparam real time_step   = 5.0;
  localparam real decide_time = 20.0;

  logic       clk, rst_n, cal, bias_ok, cmp, clock_run;
  logic [4:0] code_pin, code;
  logic       done, zero, sense, int_rst, half, strobe;

  real offset, comparator_offset, bias_start, half_period, si;
  bit  bias_on;

  int  seed = 1224;
  int  failures, worst_cycles, strobes, searches;
  bit  done_forbidden;

  offset_search search (.*);

  // Clock
  initial begin
    clk = 1'b0;
    clock_run = 1'b1;
    half_period = 250.0;
    forever begin
      #(half_period);
      if (clock_run) clk = !clk;
    end
  end

  // Settle the DAC from the moment the bias starts
  function automatic real dac_scale();
    if (!bias_on || $realtime < bias_start) return 0.0;
    return 1.0 - $exp(-($realtime - bias_start) / settle_tau);
  endfunction

  // Add the core output, the DAC and the half-LSB sink on si
  function automatic real into_si();
    real scale, current;
    if (!sense) return 0.0;
    scale   = dac_scale();
    current = offset + (zero ? 0.0 : product) + scale * (code - 16.0) * lsb;
    if (half) current = current - scale * lsb / 2.0;
    return current;
  endfunction

  // Integrate si and raise bias_ok once the bias carries current
  initial begin
    si = reference;
    forever begin
      #(time_step);
      bias_ok = bias_on && ($realtime >= bias_start + bias_trip);
      if (int_rst) si = reference;
      else         si = si + into_si() * time_step * 1e-9 / capacitance;
      if (si < low_rail)  si = low_rail;
      if (si > high_rail) si = high_rail;
    end
  end

  // Decide at the strobe and hold the decision until the next one
  logic decision;

  always @(posedge strobe) begin
    decision = (reference - si + comparator_offset) > 0.0;
    #(decide_time) cmp = decision;
  end

  // Count a failure
  task automatic fail(input string message);
    failures++;
    $display("failure at %0t ns: %s", $realtime, message);
  endtask

  // Watch the controls
  always @(posedge strobe) begin
    strobes++;
    if (int_rst || !sense || !zero || !half) fail("strobe outside an integrating cycle");
  end

  always @(posedge strobe)
    if (clk) fail("strobe not at a falling clock edge");

  always @(negedge int_rst)
    if (!(sense && zero && half)) fail("integration without zero, sense and half");

  // Count the settling cycles ahead of the first integration
  int  zero_cycles;
  bit  first_integration;

  always @(posedge zero) begin
    zero_cycles = 0;
    first_integration = 1'b1;
  end

  always @(posedge clk)
    if (zero) zero_cycles++;

  always @(negedge int_rst)
    if (first_integration) begin
      first_integration = 1'b0;
      if (zero_cycles < 17) fail($sformatf("%0d settling cycles, fewer than sixteen", zero_cycles - 1));
    end

  always @(posedge done)
    if (cal && done_forbidden) fail("done raised over a code that was not searched");

  // Best code and its residual
  function automatic int best_code(input real offset_value);
    int  best = 0;
    for (int candidate = 1; candidate < 32; candidate++)
      if ($abs(offset_value + (candidate - 16.0) * lsb) < $abs(offset_value + (best - 16.0) * lsb))
        best = candidate;
    return best;
  endfunction

  // Judge a found code against the best one
  task automatic check_code(input real offset_value, input string label);
    int  best = best_code(offset_value);
    real found_residual = offset_value + (code - 16.0) * lsb;
    real best_residual  = offset_value + (best - 16.0) * lsb;
    if ($abs(found_residual) > $abs(best_residual) + lsb / 2.0)
      fail($sformatf("%s offset %.1f nA: code %0d (%.1f nA), best %0d (%.1f nA)", label,
                     offset_value * 1e9, code, found_residual * 1e9, best, best_residual * 1e9));
  endtask

  // Wait for done, counting rising clock edges
  task automatic wait_done(input int limit, output int cycles);
    cycles = 0;
    while (cycles < limit && !done) begin
      @(posedge clk);
      cycles++;
      #1;
    end
    if (!done) cycles = -1;
  endtask

  // Check the controls in their normal states
  task automatic check_normal(input string label);
    if (zero || sense || half || !int_rst || strobe)
      fail($sformatf("%s: controls not in their normal states", label));
  endtask

  // Hold the logic in reset for a few cycles with the case's model
  task automatic start_case(input real offset_value, input real vos, input real period);
    rst_n = 1'b0;
    cal = 1'b1;
    cmp = 1'b0;
    code_pin = 5'd0;
    done_forbidden = 1'b0;
    offset = offset_value;
    comparator_offset = vos;
    repeat (3) @(posedge clk);
    half_period = period / 2.0;
    repeat (3) @(posedge clk);
    #1;
    if (done) fail("done high in reset");
    check_normal("reset");
    @(negedge clk);
    strobes = 0;
    rst_n = 1'b1;
  endtask

  // Search one offset with the bias up from the start
  task automatic search_offset(input real offset_value, input real vos, input real period, input string label);
    int cycles;
    logic [4:0] held;
    bias_on = 1'b1;
    bias_start = -1e6;
    start_case(offset_value, vos, period);
    wait_done(200, cycles);
    searches++;
    if (cycles < 0) begin
      fail($sformatf("%s offset %.1f nA: no done", label, offset_value * 1e9));
      return;
    end
    if (cycles > worst_cycles) worst_cycles = cycles;
    if (strobes != 5) fail($sformatf("%s: %0d strobes before done", label, strobes));
    check_code(offset_value, label);

    // Hold the code afterwards
    held = code;
    repeat (4) @(posedge clk);
    #1;
    if (code !== held || !done) fail($sformatf("%s: code or done not held", label));
    check_normal(label);
  endtask

  // Uniform random number from the fixed seed
  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1.0e6;
  endfunction

  // Clock period of the case, 0.5 to 2 MHz in turn
  function automatic real period_of(input int index);
    case (index % 3)
      0: return 500.0;
      1: return 1000.0;
      default: return 2000.0;
    endcase
  endfunction

  // Offsets
  task automatic run_offsets();
    int index = 0;
    real end_offsets [6];
    real beyond [8];
    real near [8];
    end_offsets = '{16.0 * lsb, -15.0 * lsb, 16.3 * lsb, 15.7 * lsb, -14.7 * lsb, -15.3 * lsb};
    beyond = '{1.3e-6, -1.3e-6, 1.6e-6, -1.6e-6, 2.5e-6, -2.5e-6, 5e-6, -5e-6};
    near = '{-0.45, -0.25, -0.1, -0.03, 0.03, 0.1, 0.25, 0.45};

    // Trim-range ends and beyond them
    for (int i = 0; i < 6; i++) search_offset(end_offsets[i], uniform(-10e-3, 10e-3), period_of(index++), "end");
    for (int i = 0; i < 8; i++) search_offset(beyond[i], uniform(-10e-3, 10e-3), period_of(index++), "beyond");

    // Offsets within half an LSB of every code boundary
    for (int boundary = 0; boundary < 31; boundary++)
      for (int i = 0; i < 8; i++)
        search_offset(-(boundary - 15.5 + near[i]) * lsb, uniform(-10e-3, 10e-3), period_of(index++), "boundary");

    // Random offsets across and past the range
    repeat (60) search_offset(uniform(-1.6e-6, 1.6e-6), uniform(-10e-3, 10e-3), period_of(index++), "random");
  endtask

  // Static mode, no clock
  task automatic static_mode();
    clock_run = 1'b0;
    cal = 1'b0;
    repeat (20) begin
      code_pin = $random(seed);
      rst_n = $random(seed);
      #3;
      if (code !== code_pin || done !== 1'b1) fail("static mode: code or done");
      check_normal("static mode");
    end
    clock_run = 1'b1;
  endtask

  // Mode pin falling mid-search, then rising again
  task automatic cal_falls_mid_search();
    int cycles;
    bias_on = 1'b1;
    bias_start = -1e6;
    start_case(0.3e-6, 0.0, 1000.0);
    wait (strobes == 2);
    @(posedge clk);
    #10 cal = 1'b0;
    #1;
    check_normal("cal falling mid-search");
    if (!done || code !== code_pin) fail("cal falling mid-search: static outputs");
    repeat (10) @(posedge clk);
    done_forbidden = 1'b1;
    cal = 1'b1;
    #1;
    if (done) fail("cal rising after an aborted search: done");
    expect_idle("cal rising after an aborted search");
    done_forbidden = 1'b0;
  endtask

  // Check that nothing starts for a hundred cycles
  task automatic expect_idle(string label);
    repeat (100) begin
      @(negedge clk);
      if (done || zero || sense || half) fail({label, " started something"});
    end
  endtask

  // Mode pin rising without a reset
  task automatic cal_rises_without_reset();
    bias_on = 1'b1;
    bias_start = -1e6;
    start_case(0.3e-6, 0.0, 1000.0);
    cal = 1'b0;
    repeat (10) @(posedge clk);
    done_forbidden = 1'b1;
    #10 cal = 1'b1;
    expect_idle("cal rising without a reset");
    done_forbidden = 1'b0;
  endtask

  // Reset in the middle of a search, then a whole search
  task automatic reset_mid_search();
    int cycles;
    bias_on = 1'b1;
    bias_start = -1e6;
    start_case(-0.5e-6, 2e-3, 500.0);
    wait (strobes == 3);
    #100 rst_n = 1'b0;
    #1;
    if (done) fail("reset mid-search: done");
    check_normal("reset mid-search");
    repeat (3) @(posedge clk);
    @(negedge clk);
    strobes = 0;
    rst_n = 1'b1;
    wait_done(200, cycles);
    if (cycles < 0) fail("reset mid-search: no done after the reset");
    else check_code(-0.5e-6, "reset mid-search");
  endtask

  // Search after a searched code, with the mode pin low in between
  task automatic cal_low_after_done();
    logic [4:0] held;
    search_offset(0.42e-6, -3e-3, 1000.0, "before cal low");
    held = code;
    @(posedge clk);
    #10 cal = 1'b0;
    code_pin = ~held;
    #1;
    if (code !== code_pin || !done) fail("cal low after done: static outputs");
    repeat (5) @(posedge clk);
    #10 cal = 1'b1;
    #1;
    if (code !== held || !done) fail("cal high again after done: searched code not back");
  endtask

  // Bias absent
  task automatic bias_absent();
    bias_on = 1'b0;
    start_case(0.2e-6, 5e-3, 500.0);
    done_forbidden = 1'b1;
    repeat (400) begin
      @(negedge clk);
      if (done || zero || sense) fail("bias absent: the search started");
    end
    done_forbidden = 1'b0;
  endtask

  // Bias late, after the reset
  task automatic bias_late(input real offset_value, input int late_cycles, input real period);
    int cycles;
    bias_on = 1'b0;
    start_case(offset_value, uniform(-10e-3, 10e-3), period);
    done_forbidden = 1'b1;
    repeat (late_cycles) begin
      @(negedge clk);
      if (done || zero || sense) fail("bias late: the search started early");
    end
    bias_start = $realtime;
    bias_on = 1'b1;
    done_forbidden = 1'b0;
    wait_done(300, cycles);
    if (cycles < 0) fail("bias late: no done");
    else check_code(offset_value, "bias late");
  endtask

  // Bias lost in the middle of a search and back
  task automatic bias_lost(input real offset_value);
    int cycles;
    bias_on = 1'b1;
    bias_start = -1e6;
    start_case(offset_value, 0.0, 500.0);
    wait (strobes == 2);
    done_forbidden = 1'b1;
    bias_on = 1'b0;
    repeat (30) @(posedge clk);
    bias_start = $realtime;
    bias_on = 1'b1;
    done_forbidden = 1'b0;
    strobes = 0;
    wait_done(300, cycles);
    if (cycles < 0) fail("bias lost: no done");
    else begin
      if (strobes != 5) fail($sformatf("bias lost: %0d strobes in the search after", strobes));
      check_code(offset_value, "bias lost");
    end
  endtask

  // Run every case
  initial begin
    rst_n = 1'b0;
    cal = 1'b1;
    bias_on = 1'b0;
    bias_start = 1e12;
    cmp = 1'b0;
    code_pin = 5'd0;
    failures = 0;
    worst_cycles = 0;
    searches = 0;
    done_forbidden = 1'b0;

    $display("offsets");
    run_offsets();
    $display("mode changes");
    static_mode();
    cal_falls_mid_search();
    cal_rises_without_reset();
    reset_mid_search();
    cal_low_after_done();
    $display("bias late, absent and lost");
    bias_absent();
    bias_late(0.61e-6, 20, 500.0);
    bias_late(-0.87e-6, 75, 2000.0);
    bias_late(0.05e-6, 3, 1000.0);
    bias_lost(-0.33e-6);
    bias_lost(0.97e-6);

    $display("searches = %0d", searches);
    $display("logic_failures = %0d", failures);
    $display("search_cycles = %0d", worst_cycles);
    $finish;
  end

endmodule
