// Cosimulation wrapper: d_cosim maps one input vector and one output vector by position.
`timescale 1ns / 1ps

module dwa_cosim (
  input  logic [9:0] inputs,
  output logic [7:0] outputs
);

  dwa pointer_logic (
    .phi1  (inputs[9]),
    .rst_n (inputs[8]),
    .dwa_en(inputs[7]),
    .therm (inputs[6:0]),
    .sel   (outputs)
  );

endmodule
