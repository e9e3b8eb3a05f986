// Offset search reset test
`timescale 1ns/1ps

module offset_search_reset;

  logic       clk, rst_n, bias_ok, cmp;
  logic       cal_static, bias_ok_static, cmp_static;
  logic       cal_search;
  logic [4:0] code_pin;
  logic [4:0] code_static, code_search;
  logic [5:0] controls_static, controls_search;

  int seed = 77;
  int unknown_samples, samples;

  // One logic in each mode, both from power-up
  offset_search static_logic (
    .clk, .rst_n, .cal(cal_static), .bias_ok(bias_ok_static), .cmp(cmp_static), .code_pin,
    .code(code_static),
    .done(controls_static[5]), .zero(controls_static[4]), .sense(controls_static[3]),
    .int_rst(controls_static[2]), .half(controls_static[1]), .strobe(controls_static[0])
  );

  offset_search search_logic (
    .clk, .rst_n, .cal(cal_search), .bias_ok, .cmp, .code_pin,
    .code(code_search),
    .done(controls_search[5]), .zero(controls_search[4]), .sense(controls_search[3]),
    .int_rst(controls_search[2]), .half(controls_search[1]), .strobe(controls_search[0])
  );

  // Count each logic's sample with any X or Z on an output
  task automatic sample(input string phase);
    samples += 2;
    if (^{code_static, controls_static} === 1'bx) begin
      unknown_samples++;
      $display("X or Z at %0t ns in %s, static mode: code %b done zero sense int_rst half strobe %b",
               $realtime, phase, code_static, controls_static);
    end
    if (^{code_search, controls_search} === 1'bx) begin
      unknown_samples++;
      $display("X or Z at %0t ns in %s, search mode: code %b done zero sense int_rst half strobe %b",
               $realtime, phase, code_search, controls_search);
    end
  endtask

  // Run one clock cycle and sample after both edges
  task automatic cycle(input string phase);
    #250 clk = 1'b1;
    #10 sample(phase);
    #240 clk = 1'b0;
    #10 sample(phase);
  endtask

  // Power up, reset and run
  // cal and code_pin are static pins that the outputs follow without a clock,
  // so they are set before the reset. A register that samples X holds X in
  // simulation, so the search logic's synchronised inputs get levels once the
  // clock runs; the static logic's stay X throughout.
  initial begin
    unknown_samples = 0;
    samples = 0;
    {clk, rst_n, bias_ok, cmp, code_pin} = 'x;
    {cal_static, bias_ok_static, cmp_static, cal_search} = 'x;
    #500;

    // Assert reset with the clock and the analog inputs unknown
    $display("reset");
    cal_static = 1'b0;
    cal_search = 1'b1;
    code_pin = 5'b10110;
    rst_n = 1'b0;
    #100 sample("reset");
    #400 sample("reset");

    // Release reset before any clock edge
    $display("release");
    rst_n = 1'b1;
    #100 sample("release");

    // Run the clock without the bias, then search
    $display("clock");
    clk = 1'b0;
    bias_ok = 1'b0;
    cmp = 1'b0;
    repeat (10) cycle("no bias");
    bias_ok = 1'b1;
    repeat (60) begin
      cmp = $random(seed);
      cycle("search");
    end

    $display("samples = %0d", samples);
    $display("reset_x_outputs = %0d", unknown_samples);
    $finish;
  end

endmodule
