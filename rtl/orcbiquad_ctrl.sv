`timescale 1ns/1ps

module orcbiquad_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic       pd,
  input  logic       search_en,
  input  logic       comp,
  output logic       osc_en,
  output logic       preset,
  output logic [9:0] count,
  output logic       count_valid,
  output logic       osc_fail,
  output logic       search_sel,
  output logic [3:0] search3,
  output logic [3:0] search4,
  output logic       code_valid
);

  // run timing in clk_ref cycles
  localparam logic [6:0] PRESET_END = 7'd2;
  localparam logic [6:0] GATE_OPEN = 7'd20;
  localparam logic [6:0] GATE_CLOSE = GATE_OPEN + 7'd64;
  localparam logic [6:0] DEADLINE = GATE_CLOSE + 7'd8;
  localparam logic [9:0] COUNT_MAX = 10'd1023;

  logic       test_clear_n;
  logic       test_sync;
  logic [6:0] cycle;
  logic       preset_done;
  logic       gate;
  logic       gate_sync;
  logic       gate_comp;
  logic [9:0] count_comp;
  logic       gate_return;
  logic       return_seen;

  // test mode clear and start
  // test_en low or pd clears both domains without a clock edge, so osc_en falls
  // even when clk_ref stops at the same time. Only the release is synchronised.
  assign test_clear_n = rst_n & test_en & ~pd;

  orcbiquad_sync start_sync (
    .clk     (clk_ref),
    .clear_n (test_clear_n),
    .d       (1'b1),
    .q       (test_sync)
  );

  assign osc_en = test_sync;

  // preset
  // Gate two flop outputs so preset rises together with osc_en at cycle 0.
  // preset_done is cleared by test_sync itself, so the fall cannot glitch.
  assign preset = test_sync & ~preset_done;

  // sequencer
  always_ff @(posedge clk_ref or negedge test_sync) begin
    if (!test_sync) begin
      cycle <= '0;
      preset_done <= 1'b0;
      gate <= 1'b0;
    end else begin
      if (cycle != DEADLINE) begin
        cycle <= cycle + 7'd1;
      end

      if (cycle == PRESET_END - 7'd1) begin
        preset_done <= 1'b1;
      end

      if (cycle == GATE_OPEN - 7'd1) begin
        gate <= 1'b1;
      end else if (cycle == GATE_CLOSE - 7'd1) begin
        gate <= 1'b0;
      end
    end
  end

  // gate into comparator domain
  orcbiquad_sync gate_cross (
    .clk     (comp),
    .clear_n (test_clear_n),
    .d       (gate),
    .q       (gate_sync)
  );

  // edge counter
  // Count on gate_comp, one comp edge behind gate_sync, so the last increment
  // lands on the same edge that sends the returned gate low.
  // The clear is released without regard to comp, which may still ring after
  // a short test_en pulse. That is safe because gate stays low for two more
  // clk_ref cycles, so every flop here loads its clear value anyway.
  always_ff @(posedge comp or negedge test_clear_n) begin
    if (!test_clear_n) begin
      gate_comp <= 1'b0;
      count_comp <= '0;
    end else begin
      gate_comp <= gate_sync;

      if (gate_sync && !gate_comp) begin
        count_comp <= '0;
      end else if (gate_comp && count_comp != COUNT_MAX) begin
        count_comp <= count_comp + 10'd1;
      end
    end
  end

  // returned gate
  orcbiquad_sync gate_back (
    .clk     (clk_ref),
    .clear_n (test_sync),
    .d       (gate_comp),
    .q       (gate_return)
  );

  // result
  // count_comp is sampled as a bus without per-bit synchronisers. It has been
  // still for two clk_ref cycles once the returned gate is seen low.
  always_ff @(posedge clk_ref or negedge test_sync) begin
    if (!test_sync) begin
      return_seen <= 1'b0;
      count_valid <= 1'b0;
      osc_fail <= 1'b0;
      count <= '0;
    end else if (!count_valid) begin
      if (gate_return) begin
        return_seen <= 1'b1;
      end

      if (return_seen && !gate_return) begin
        count <= count_comp;
        count_valid <= 1'b1;
      end else if (cycle == DEADLINE - 7'd1) begin
        count_valid <= 1'b1;
        osc_fail <= 1'b1;
      end
    end
  end

  // code search, not built yet
  assign search_sel = 1'b0;
  assign search3 = 4'b0000;
  assign search4 = 4'b0000;
  assign code_valid = 1'b0;

endmodule
