// Cosimulation wrapper: d_cosim maps one input vector and one output vector by position.
`timescale 1ns / 1ps

module dwa_cosim (
  input  logic [9:0] inputs,
  output logic [7:0] outputs
);

  logic [7:0] sel;

  dwa pointer_logic (
    .phi1  (inputs[9]),
    .rst_n (inputs[8]),
    .dwa_en(inputs[7]),
    .therm (inputs[6:0]),
    .sel   (sel)
  );

  // The inertial delay passes sel on only once it has held for 0.4 ns, so the changes
  // that reach d_cosim lie further apart than its 0.3 ns output delay. Two changes within
  // that delay in one call of d_cosim lose the first one.
  assign #0.4 outputs = sel;

endmodule
