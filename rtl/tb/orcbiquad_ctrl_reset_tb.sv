`timescale 1ns/1ps

module orcbiquad_ctrl_reset_tb;

  logic       clk_ref;
  logic       rst_n;
  logic       test_en;
  logic       pd;
  logic       search_en;
  logic       comp;
  logic       osc_en;
  logic       preset;
  logic [9:0] count;
  logic       count_valid;
  logic       osc_fail;
  logic       search_sel;
  logic [3:0] search3;
  logic [3:0] search4;
  logic       code_valid;
  integer     unknown = 0;
  integer     checks = 0;

  orcbiquad_ctrl dut (
    .clk_ref     (clk_ref),
    .rst_n       (rst_n),
    .test_en     (test_en),
    .pd          (pd),
    .search_en   (search_en),
    .comp        (comp),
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

  wire [23:0] outputs = {osc_en, preset, count_valid, osc_fail, count,
                         search_sel, search3, search4, code_valid};
  localparam logic [23:0] RESET_OUTPUTS = {14'd0, 1'b0, 4'b0011, 4'b0011, 1'b0};

  // every output bit that is x or z, and outputs that are not their reset value
  task automatic check(input string where, input bit expect_reset);
    integer bit_index;
    checks = checks + 1;
    for (bit_index = 0; bit_index < 24; bit_index = bit_index + 1) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknown = unknown + 1;
        $display("unknown output bit %0d %s", bit_index, where);
      end else if (expect_reset && outputs[bit_index] !== RESET_OUTPUTS[bit_index]) begin
        unknown = unknown + 1;
        $display("output bit %0d not at its reset value %s", bit_index, where);
      end
    end
  endtask

  always #500 clk_ref = (clk_ref === 1'b0);
  always #250 comp = (comp === 1'b0);

  // every output bit every 50 ns once reset is asserted, so an unknown state
  // between the checks below is counted too
  integer unknown_strobed = 0;

  initial begin
    #15;
    forever begin
      for (int bit_index = 0; bit_index < 24; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
          unknown_strobed = unknown_strobed + 1;
          if (unknown_strobed <= 20)
            $display("unknown output bit %0d at %0t ns", bit_index, $time);
        end
      #50;
    end
  end

  initial begin
    // inputs leave x as the supply comes up, with reset asserted
    clk_ref = 1'bx;
    comp = 1'bx;
    rst_n = 1'bx;
    test_en = 1'bx;
    pd = 1'bx;
    search_en = 1'bx;
    #10 rst_n = 1'b0;
    #10 test_en = 1'b0;
    pd = 1'b0;
    search_en = 1'b1;
    #3000 check("during reset", 1);

    // released with test mode off
    rst_n = 1'b1;
    #5000 check("after reset, test off", 1);

    // reset in the middle of a run, clk_ref stopped with it
    test_en = 1'b1;
    #40000 rst_n = 1'b0;
    force clk_ref = 1'b0;
    #100 check("reset in a run, clock stopped", 1);
    release clk_ref;
    #2000 rst_n = 1'b1;
    #100000 check("a full run after reset", 0);

    // a searched code held through pd, then reset
    #20000 pd = 1'b1;
    #5000 check("pd after a search", 0);
    rst_n = 1'b0;
    #100 check("reset in pd", 1);
    pd = 1'b0;
    rst_n = 1'b1;

    $display("unknown_outputs = %0d", unknown + unknown_strobed);
    $display("reset_checks = %0d", checks);
    $finish;
  end

endmodule
