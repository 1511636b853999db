`timescale 1ns/1ps

// d_cosim maps the first node of an XSPICE vector to the most significant bit
module orcbiquad_ctrl_cosim (
  input  logic [3:0]  in,
  output logic [13:0] out
);

  logic       osc_en;
  logic       preset;
  logic       count_valid;
  logic       osc_fail;
  logic [9:0] count;

  orcbiquad_ctrl ctrl (
    .clk_ref     (in[3]),
    .rst_n       (in[2]),
    .test_en     (in[1]),
    .comp        (in[0]),
    .osc_en      (osc_en),
    .preset      (preset),
    .count       (count),
    .count_valid (count_valid),
    .osc_fail    (osc_fail)
  );

  assign out = {osc_en, preset, count_valid, osc_fail, count};

endmodule
