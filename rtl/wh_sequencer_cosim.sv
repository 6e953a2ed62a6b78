// ------------------------------------------------------------------------------
// wh_sequencer_cosim.sv   sequencer wrapper for d_cosim
// ------------------------------------------------------------------------------

// The generated co-simulation model lists ports in its own order, so the
// sequencer is reached through one input and one output vector. d_cosim
// connects its first pin to the most significant bit.
//
//   inputs  = {clk, rst_n, code[5:0], period[1:0], short, code_we}
//   outputs = {en, sample, sel[5:0]}

module wh_sequencer_cosim (
  input  logic [11:0] inputs,
  output logic [7:0]  outputs
);

  wh_sequencer sequencer (
    .clk     (inputs[11]),
    .rst_n   (inputs[10]),
    .code    (inputs[9:4]),
    .period  (inputs[3:2]),
    .short   (inputs[1]),
    .code_we (inputs[0]),
    .en      (outputs[7]),
    .sample  (outputs[6]),
    .sel     (outputs[5:0])
  );

endmodule
