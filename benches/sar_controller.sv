// Trip-point search of the quantizer bench. After two idle decisions it takes each
// comparator in turn through an 8-step successive approximation over a 256 mV window
// whose first trial is the comparator's ideal threshold, then applies the trip point plus and
// minus 1 mV, in the order that makes the SR latch change state both times. It acts
// on the falling edge of strobe, when the decisions of the clock are held in the latches.
// The code drives a 15-bit bench DAC of 62.5 uV steps with code 2^14 at zero.
`timescale 1ns / 1ps

module sar_controller (
  input  logic [7:0]  inputs,   // strobe, therm[6:0]
  output logic [14:0] code
);

  localparam int IDLE_DECISIONS = 2;
  localparam int SEARCH_STEPS = 8;
  localparam int LOWEST_BIT = 4;  // 1 mV, the bracket that is left
  localparam logic [14:0] OVERDRIVE = 15'd16;  // 1 mV

  // Window bottoms: 2^14 + (c - 3) x 3657.14 (one step of 228.57 mV) - 2048. The window
  // reaches 128 mV either side, past the offset limit of 28.6 mV with room for the
  // integrators' held offsets, which moved y against the codes by 57 mV in one mismatch sample.
  logic [14:0] window_bottom [7] = '{15'd3365, 15'd7022, 15'd10679, 15'd14336, 15'd17993, 15'd21650, 15'd25307};

  logic strobe;
  logic [6:0] therm;
  assign strobe = inputs[7];
  assign therm = inputs[6:0];

  int decision_count;
  int comparator;
  int step;
  logic [14:0] result;
  logic last_decision;
  logic armed;

  initial begin
    decision_count = 0;
    comparator = 0;
    step = 0;
    result = 15'd0;
    last_decision = 1'b0;
    armed = 1'b0;
    code = 15'h4000;
  end

  function automatic logic [14:0] trial(input int index, input logic [14:0] kept, input int search_step);
    return window_bottom[index] + (kept | (15'd1 << (SEARCH_STEPS + LOWEST_BIT - 1 - search_step)));
  endfunction

  // The bridge's first value counts as a falling edge, so decisions are counted only
  // after strobe has been high once.
  always @(posedge strobe) armed <= 1'b1;

  always @(negedge strobe) if (armed) begin
    logic [14:0] kept;
    logic [14:0] middle;
    decision_count <= decision_count + 1;
    if (decision_count + 1 == IDLE_DECISIONS) begin
      code <= trial(0, 15'd0, 0);
    end else if (decision_count + 1 > IDLE_DECISIONS && comparator < 7) begin
      if (step < SEARCH_STEPS) begin
        // therm high: the trial lies above the trip point, so its bit is dropped
        kept = therm[comparator] ? result : (result | (15'd1 << (SEARCH_STEPS + LOWEST_BIT - 1 - step)));
        result <= kept;
        if (step + 1 < SEARCH_STEPS) begin
          code <= trial(comparator, kept, step + 1);
        end else begin
          // the first delay step moves the latch away from what it holds
          middle = window_bottom[comparator] + (kept | (15'd1 << (LOWEST_BIT - 1)));
          last_decision <= therm[comparator];
          code <= therm[comparator] ? middle - OVERDRIVE : middle + OVERDRIVE;
        end
        step <= step + 1;
      end else if (step == SEARCH_STEPS) begin
        middle = window_bottom[comparator] + (result | (15'd1 << (LOWEST_BIT - 1)));
        code <= last_decision ? middle + OVERDRIVE : middle - OVERDRIVE;
        step <= step + 1;
      end else begin
        step <= 0;
        result <= 15'd0;
        comparator <= comparator + 1;
        if (comparator < 6) code <= trial(comparator + 1, 15'd0, 0);
      end
    end
  end

endmodule
