// Data-weighted averaging pointer for the eight rotating DAC units.
// The pointer is a one-hot ring that advances by the number of ones in therm on each
// rising edge of phi1, so the path from therm to sel is a single AND-OR level. Reset
// asserts at once and releases on the second rising edge of phi1, so the first update
// already uses a strobed therm. With dwa_en low the pointer stays at unit 0 and sel is
// the plain thermometer code. A ring that is not one-hot, after an upset or a supply glitch
// without reset, restarts at unit 0 on the next edge.
`timescale 1ns / 1ps

module dwa (
  input  logic       phi1,
  input  logic       rst_n,
  input  logic       dwa_en,
  input  logic [6:0] therm,
  output logic [7:0] sel
);

  logic [7:0] pointer;
  logic [1:0] release_sync;
  logic [3:0] ones;
  logic [7:0] levels;
  logic [15:0] rotated;
  logic one_hot;

  // reset release
  always_ff @(posedge phi1 or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  always_comb begin
    ones = 4'd0;
    for (int bit_index = 0; bit_index < 7; bit_index++) ones = ones + {3'd0, therm[bit_index]};
  end

  assign one_hot = (pointer != 8'd0) && ((pointer & (pointer - 8'd1)) == 8'd0);

  // pointer ring: the upper byte of the doubled ring shifted left is the ring rotated
  assign rotated = {pointer, pointer} << ones;

  always_ff @(posedge phi1 or negedge rst_n) begin
    if (!rst_n)                           pointer <= 8'b0000_0001;
    else if (!release_sync[1] || !dwa_en || !one_hot) pointer <= 8'b0000_0001;
    else                                  pointer <= rotated[15:8];
  end

  // selection, one AND-OR level
  assign levels = {1'b0, therm};

  always_comb begin
    for (int unit = 0; unit < 8; unit++) begin
      sel[unit] = 1'b0;
      for (int start = 0; start < 8; start++)
        sel[unit] = sel[unit] | (pointer[start] & levels[(unit - start + 8) % 8]);
    end
  end

endmodule
