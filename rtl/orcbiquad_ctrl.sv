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

  // code search
  // This part runs on clk_ref and only rst_n clears it, so a searched code
  // outlives test_en low and pd. test_en and pd clear test_sync, count_valid and
  // osc_fail without a clock, so each is sampled by one capture flop and the
  // state machine reads only the captures.
  localparam logic [3:0] NOMINAL_CODE = 4'b0011;

  logic       run_seen;
  logic       run_before;
  logic       result_seen;
  logic       result_before;
  logic       fail_seen;
  logic       choice_found;
  logic [3:0] choice3;
  logic [3:0] choice4;
  logic       result_found;
  logic [3:0] result3;
  logic [3:0] result4;
  logic       searching;
  logic       held;
  logic [3:0] held3;
  logic [3:0] held4;
  logic       last_step4;

  orcbiquad_search_choice choice (
    .count (count),
    .found (choice_found),
    .code3 (choice3),
    .code4 (choice4)
  );

  // capture
  // A result is taken only when count_valid is seen at two clk_ref edges in a
  // row. The choice is held from the first of them, so a clear that races the
  // first sample can lose the result but never leave a mixed code.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      run_seen <= 1'b0;
      run_before <= 1'b0;
      result_seen <= 1'b0;
      result_before <= 1'b0;
      fail_seen <= 1'b0;
      result_found <= 1'b0;
      result3 <= NOMINAL_CODE;
      result4 <= NOMINAL_CODE;
    end else begin
      run_seen <= test_sync;
      run_before <= run_seen;
      result_seen <= count_valid & ~osc_fail;
      result_before <= result_seen;
      fail_seen <= count_valid & osc_fail;

      if (!result_seen) begin
        result_found <= choice_found;
        result3 <= choice3;
        result4 <= choice4;
      end
    end
  end

  // run events
  logic start;
  logic accept;
  logic stop;

  assign start = run_seen & ~run_before & search_en;
  assign accept = searching & result_seen & result_before & result_found;
  assign stop = searching & (~run_seen | fail_seen | (result_seen & result_before & ~result_found));

  // one unit per cycle toward the target
  // When both arrays must move they take turns, so no bias line takes the
  // gate charge of two units in one cycle.
  logic [3:0] target3;
  logic [3:0] target4;
  logic       step3;
  logic       step4;
  logic [3:0] next3;
  logic [3:0] next4;

  assign target3 = (searching || !held) ? NOMINAL_CODE : held3;
  assign target4 = (searching || !held) ? NOMINAL_CODE : held4;
  assign step4 = (search4 != target4) & ((search3 == target3) | ~last_step4);
  assign step3 = (search3 != target3) & ~step4;

  // thermometer codes order as numbers, so a compare gives the direction
  assign next3 = !step3 ? search3 : (search3 < target3) ? {search3[2:0], 1'b1} : {1'b0, search3[3:1]};
  assign next4 = !step4 ? search4 : (search4 < target4) ? {search4[2:0], 1'b1} : {1'b0, search4[3:1]};

  // held code and outputs
  logic       searching_next;
  logic       held_next;
  logic [3:0] held3_next;
  logic [3:0] held4_next;

  assign searching_next = start | (searching & ~accept & ~stop);
  assign held_next = held | accept;
  assign held3_next = accept ? result3 : held3;
  assign held4_next = accept ? result4 : held4;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      searching <= 1'b0;
      held <= 1'b0;
      held3 <= NOMINAL_CODE;
      held4 <= NOMINAL_CODE;
      last_step4 <= 1'b1;
      search3 <= NOMINAL_CODE;
      search4 <= NOMINAL_CODE;
      search_sel <= 1'b0;
      code_valid <= 1'b0;
    end else begin
      searching <= searching_next;
      held <= held_next;
      held3 <= held3_next;
      held4 <= held4_next;
      search3 <= next3;
      search4 <= next4;

      if (step4) begin
        last_step4 <= 1'b1;
      end else if (step3) begin
        last_step4 <= 1'b0;
      end

      // with no code held, search_sel falls once the arrays are back at nominal
      search_sel <= start | (search_sel & (searching | held | (search3 != NOMINAL_CODE)
                                           | (search4 != NOMINAL_CODE)));
      code_valid <= held_next & ~searching_next & (next3 == held3_next) & (next4 == held4_next);
    end
  end

endmodule
