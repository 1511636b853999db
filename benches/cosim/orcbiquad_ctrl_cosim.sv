`timescale 1ns/1ps

// d_cosim maps the first node of an XSPICE vector to the most significant bit
module orcbiquad_ctrl_cosim (
  input  logic [5:0]  in,
  output logic [23:0] out
);

  logic       osc_en;
  logic       preset;
  logic       count_valid;
  logic       osc_fail;
  logic [9:0] count;
  logic       search_sel;
  logic [3:0] search3;
  logic [3:0] search4;
  logic       code_valid;

  orcbiquad_ctrl ctrl (
    .clk_ref     (in[5]),
    .rst_n       (in[4]),
    .test_en     (in[3]),
    .pd          (in[2]),
    .search_en   (in[1]),
    .comp        (in[0]),
    .osc_en      (osc_en),
    .preset      (preset),
    .count       (count),
    .count_valid (count_valid),
    .osc_fail    (osc_fail),
    .search_sel  (search_sel),
    .search3     (search3),
    .search4     (search4),
    .code_valid  (code_valid)
  );

  assign out = {osc_en, preset, count_valid, osc_fail, count,
                search_sel, search3, search4, code_valid};

endmodule
