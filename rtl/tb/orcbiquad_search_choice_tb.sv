`timescale 1ns/1ps

module orcbiquad_search_choice_tb;

  logic [9:0] count;
  logic       found;
  logic [3:0] code3;
  logic [3:0] code4;

  orcbiquad_search_choice dut (
    .count (count),
    .found (found),
    .code3 (code3),
    .code4 (code4)
  );

  // one line a count, read by benches/logic.py
  initial begin
    for (int value = 0; value < 1024; value++) begin
      count = value[9:0];
      #10;
      $display("choice %0d %b %b %b", count, found, code3, code4);
    end
    $display("choices = 1024");
    $finish;
  end

endmodule
