// ----------------------------------------------------------------------------
// tdc_cosim.sv  tdc_logic behind d_cosim input and output vectors
// ----------------------------------------------------------------------------

// d_cosim sees the logic through vectors, because named ports are reordered
// when the model is compiled. ngspice's shim sets input bits with a 32-bit
// shift, so no vector is wider than 32 bits. The bracketed node list in the
// deck runs through start_inputs, then stop_inputs, each from its top bit.
module tdc_cosim (
  input  logic [29:0] start_inputs,
  input  logic [24:0] stop_inputs,
  output logic [9:0]  outputs
);

  tdc_logic logic_core (
    .clk        (start_inputs[29]),
    .rst_n      (start_inputs[28]),
    .en         (start_inputs[27]),
    .start      (start_inputs[26]),
    .stop       (start_inputs[25]),
    .start_word (start_inputs[24:0]),
    .stop_word  (stop_inputs),
    .code       (outputs[8:0]),
    .valid      (outputs[9])
  );

endmodule
