// Offset search for d_cosim
`timescale 1ns/1ps

// Carry the ports as one input and one output vector, most significant bit
// first, because the co-simulation bridge may reorder separate ports.
module offset_search_cosim (
  input  logic [9:0]  inputs,
  output logic [10:0] outputs
);

  offset_search search (
    .clk      (inputs[9]),
    .rst_n    (inputs[8]),
    .cal      (inputs[7]),
    .bias_ok  (inputs[6]),
    .cmp      (inputs[5]),
    .code_pin (inputs[4:0]),
    .code     (outputs[10:6]),
    .done     (outputs[5]),
    .zero     (outputs[4]),
    .sense    (outputs[3]),
    .int_rst  (outputs[2]),
    .half     (outputs[1]),
    .strobe   (outputs[0])
  );

endmodule
