`timescale 1ns/1ps

module orcbiquad_search_choice (
  input  logic [9:0] count,
  output logic       found,
  output logic [3:0] code3,
  output logic [3:0] code4
);

  `include "orcbiquad_search_thresholds.svh"

  function automatic logic [3:0] thermometer(input logic [2:0] ones);
    case (ones)
      3'd0: return 4'b0000;
      3'd1: return 4'b0001;
      3'd2: return 4'b0011;
      3'd3: return 4'b0111;
      default: return 4'b1111;
    endcase
  endfunction

  logic [5:0] ones;

  assign ones = search_ones(count);
  assign found = count >= SEARCH_COUNT_MIN;
  assign code3 = thermometer(ones[5:3]);
  assign code4 = thermometer(ones[2:0]);

endmodule
