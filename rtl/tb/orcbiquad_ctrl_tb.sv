`timescale 1ns/1ps

module orcbiquad_ctrl_tb;

  localparam integer COMP_SEED = 20260417;
  localparam integer GATE_OPEN = 20;
  localparam integer GATE_CLOSE = 84;
  localparam integer DEADLINE = 92;
  localparam integer LAST_DROP = 96;
  localparam integer MAX_MESSAGES = 60;
  localparam integer SETTLED = 105;
  localparam integer LAST_SEARCH_CYCLE = 104;
  localparam logic [23:0] RESET_OUTPUTS = {14'd0, 1'b0, 4'b0011, 4'b0011, 1'b0};

  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic       test_en;
  logic       pd = 1'b0;
  logic       search_en = 1'b0;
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

  wire [23:0] outputs = {osc_en, preset, count_valid, osc_fail, count,
                         search_sel, search3, search4, code_valid};

  integer failures = 0;
  integer messages = 0;
  integer strobes = 0;
  integer runs = 0;
  integer comp_seed = COMP_SEED;
  bit     clock_on = 1'b1;
  real    comp_half = 0.0;
  real    comp_jitter = 0.0;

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

  task automatic report(input string text);
    failures = failures + 1;
    messages = messages + 1;
    if (messages <= MAX_MESSAGES)
      $display("ERROR at %t: %s", $realtime, text);
  endtask

  function automatic real uniform(input real low, input real high);
    integer draw;
    draw = $random(comp_seed) & 32'h00ffffff;
    return low + (high - low) * draw / 16777216.0;
  endfunction

  // stimulus clocks
  // clk_ref rises at 500 ns modulo 1 us. A stopped clock keeps its level.
  always #500 if (clock_on) clk_ref = ~clk_ref;

  // A comp edge is moved 3 ns off any clk_ref edge it would meet, because RTL
  // has no metastability and the order of two edges in one time step is the
  // simulator's choice, not the design's.
  always begin : comp_source
    real step;
    real phase;
    wait (comp_half > 0.0);
    step = comp_half * (1.0 + uniform(-comp_jitter, comp_jitter));
    phase = $realtime + step;
    phase = phase - 500.0 * $floor(phase / 500.0);
    if (phase < 3.0)
      step = step + 3.0;
    else if (phase > 497.0)
      step = step + 6.0;
    #(step) comp = ~comp;
  end

  // reference model
  // Outputs follow from the architecture's rules. The gate reaches the comp
  // domain three comp edges late (two synchroniser stages, then the counting
  // stage), and returns through two clk_ref flops. The count is every comp
  // rising edge inside the 64 cycle gate.
  wire    model_clear_n = rst_n & test_en & ~pd;
  integer model_edges = 0;
  integer model_cycle = -1;
  bit     model_gate = 1'b0;
  bit     comp_view [0:2];
  integer window_edges = 0;
  bit     window_at_edge [0:127];
  bit     model_valid = 1'b0;
  bit     model_fail = 1'b0;
  integer model_count = 0;
  wire    comp_window = comp_view[2];
  bit     run_before_edge = 1'b0;
  bit     result_before_edge = 1'b0;
  bit     fail_before_edge = 1'b0;
  integer count_before_edge = 0;

  function automatic bit seen_high_before(input integer last);
    for (int index = 0; index <= last; index++)
      if (window_at_edge[index]) return 1'b1;
    return 1'b0;
  endfunction

  always @(posedge clk_ref or negedge model_clear_n) begin
    if (!model_clear_n) begin
      model_edges = 0;
      model_cycle = -1;
      model_gate = 1'b0;
      model_valid = 1'b0;
      model_fail = 1'b0;
      model_count = 0;
      for (int index = 0; index < 128; index++) window_at_edge[index] = 1'b0;
    end else begin
      model_edges = model_edges + 1;
      if (model_edges >= 2 && model_cycle < 127)
        model_cycle = model_edges - 2;

      if (model_cycle == GATE_OPEN) begin
        model_gate = 1'b1;
        window_edges = 0;
      end
      if (model_cycle == GATE_CLOSE) model_gate = 1'b0;

      if (model_cycle >= 0) window_at_edge[model_cycle] = comp_window;

      // valid two edges after the comp window is sampled low having been high
      if (!model_valid && model_cycle >= 2) begin
        if (!window_at_edge[model_cycle - 2] && model_cycle >= 3 && seen_high_before(model_cycle - 3)) begin
          model_valid = 1'b1;
          model_count = (window_edges > 1023) ? 1023 : window_edges;
        end else if (model_cycle == DEADLINE) begin
          model_valid = 1'b1;
          model_fail = 1'b1;
        end
      end
    end

    // copies that other models read as the values before this edge
    run_before_edge <= model_cycle >= 0;
    result_before_edge <= model_valid && !model_fail;
    fail_before_edge <= model_valid && model_fail;
    count_before_edge <= model_count;
  end

  always @(posedge comp or negedge model_clear_n) begin
    if (!model_clear_n) begin
      comp_view[0] = 1'b0;
      comp_view[1] = 1'b0;
      comp_view[2] = 1'b0;
      window_edges = 0;
    end else begin
      comp_view[2] = comp_view[1];
      comp_view[1] = comp_view[0];
      comp_view[0] = model_gate;
      if (model_gate) window_edges = window_edges + 1;
    end
  end

  // search model
  // Unit counts of each array. The count model's outputs are sampled one edge
  // late, and a result is taken when it is seen at two edges in a row.
  logic [6:0] search_table [0:1023];
  bit     seen_run = 1'b0;
  bit     seen_run_before = 1'b0;
  bit     seen_result = 1'b0;
  bit     seen_result_before = 1'b0;
  bit     seen_fail = 1'b0;
  integer seen_count = 0;
  bit     searching = 1'b0;
  bit     held = 1'b0;
  integer held3 = 6;
  integer held4 = 6;
  integer applied3 = 6;
  integer applied4 = 6;
  bit     last_step4 = 1'b1;
  bit     model_sel = 1'b0;
  bit     model_code_valid = 1'b0;
  bit     both_must_move = 1'b0;

  function automatic logic [3:0] thermometer(input integer units);
    return 4'b1111 >> (8 - units);
  endfunction

  function automatic integer table_units3(input integer entry_count);
    return 4 + search_table[entry_count][5:3];
  endfunction

  function automatic integer table_units4(input integer entry_count);
    return 4 + search_table[entry_count][2:0];
  endfunction

  always @(posedge clk_ref or negedge rst_n) begin : search_model
    integer target3;
    integer target4;
    bit     start;
    bit     result;
    bit     next_sel;
    if (!rst_n) begin
      seen_run = 1'b0;
      seen_run_before = 1'b0;
      seen_result = 1'b0;
      seen_result_before = 1'b0;
      seen_fail = 1'b0;
      seen_count = 0;
      searching = 1'b0;
      held = 1'b0;
      held3 = 6;
      held4 = 6;
      applied3 = 6;
      applied4 = 6;
      last_step4 = 1'b1;
      model_sel = 1'b0;
      model_code_valid = 1'b0;
      both_must_move = 1'b0;
    end else begin
      start = seen_run && !seen_run_before && search_en;
      result = seen_result && seen_result_before;
      target3 = (searching || !held) ? 6 : held3;
      target4 = (searching || !held) ? 6 : held4;
      next_sel = start || (model_sel && (searching || held || applied3 != 6 || applied4 != 6));

      // one step, taking turns when both arrays must move
      both_must_move = applied3 != target3 && applied4 != target4;
      if (applied4 != target4 && (applied3 == target3 || !last_step4)) begin
        applied4 = applied4 + (applied4 < target4 ? 1 : -1);
        last_step4 = 1'b1;
      end else if (applied3 != target3) begin
        applied3 = applied3 + (applied3 < target3 ? 1 : -1);
        last_step4 = 1'b0;
      end

      if (start) begin
        searching = 1'b1;
      end else if (searching && result && search_table[seen_count][6]) begin
        searching = 1'b0;
        held = 1'b1;
        held3 = table_units3(seen_count);
        held4 = table_units4(seen_count);
      end else if (searching && (!seen_run || seen_fail || result)) begin
        searching = 1'b0;
      end
      model_sel = next_sel;
      model_code_valid = held && !searching && applied3 == held3 && applied4 == held4;

      if (!seen_result) seen_count = count_before_edge;
      seen_run_before = seen_run;
      seen_run = run_before_edge;
      seen_result_before = seen_result;
      seen_result = result_before_edge;
      seen_fail = fail_before_edge;
    end
  end

  wire [23:0] expected = {model_cycle >= 0, model_cycle == 0 || model_cycle == 1,
                          model_valid, model_fail, model_count[9:0],
                          model_sel, thermometer(applied3), thermometer(applied4), model_code_valid};

  // output monitor
  // Every output against the model 7 ns after each clk_ref edge and at three
  // more points in each cycle. Stimulus moves only on 10 ns steps from 5 ns
  // after an edge, so a strobe never shares a time step with it.
  initial begin
    #7;
    forever begin
      strobes = strobes + 1;
      if ($isunknown(outputs))
        report($sformatf("unknown output %b", outputs));
      else if (outputs !== expected)
        report($sformatf("outputs en %b preset %b valid %b fail %b count %0d sel %b code %b %b valid %b, expected %b %b %b %b %0d %b %b %b %b in model cycle %0d",
                         osc_en, preset, count_valid, osc_fail, count,
                         search_sel, search3, search4, code_valid,
                         expected[23], expected[22], expected[21], expected[20], expected[19:10],
                         expected[9], expected[8:5], expected[4:1], expected[0], model_cycle));
      #250;
    end
  end

  // steps of the applied code
  // Checked on the outputs alone: one unit of one array per clk_ref cycle, and
  // when both arrays must move, never the array that the last step moved.
  integer steps = 0;
  integer last_units3 = 6;
  integer last_units4 = 6;
  integer last_moved = 4;
  bit     reset_between = 1'b0;

  function automatic integer units(input logic [3:0] code);
    case (code)
      4'b0000: return 4;
      4'b0001: return 5;
      4'b0011: return 6;
      4'b0111: return 7;
      4'b1111: return 8;
      default: return -1;
    endcase
  endfunction

  always @(negedge rst_n) reset_between = 1'b1;

  always @(posedge clk_ref) begin : step_check
    integer now3;
    integer now4;
    #7;
    now3 = units(search3);
    now4 = units(search4);
    if (now3 < 0 || now4 < 0) begin
      report($sformatf("search code %b %b is not a thermometer", search3, search4));
    end else if (reset_between) begin
      last_moved = 4;
    end else if (now3 != last_units3 || now4 != last_units4) begin
      steps = steps + 1;
      if ((now3 - last_units3) ** 2 + (now4 - last_units4) ** 2 != 1)
        report($sformatf("code moved from (%0d, %0d) to (%0d, %0d) in one cycle",
                         last_units3, last_units4, now3, now4));
      else if (both_must_move && (now3 != last_units3 ? 3 : 4) == last_moved)
        report($sformatf("array %0d moved twice while both had to move", last_moved));
      last_moved = now3 != last_units3 ? 3 : 4;
    end
    reset_between = !rst_n;
    last_units3 = now3;
    last_units4 = now4;
  end

  // scenario steps
  // wait_cycle returns 5 ns after the clk_ref edge that starts the cycle.
  task automatic wait_cycle(input integer target);
    while (model_cycle != target) @(posedge clk_ref);
    #5;
  endtask

  // A complete run ends with a valid result. The expected count is checked
  // against the comp frequency too, so the model cannot drift with the RTL.
  task automatic check_run(input string name, input real frequency_mhz);
    integer nominal;
    wait_cycle(LAST_DROP);
    runs = runs + 1;
    if (count_valid !== 1'b1 || osc_en !== 1'b1)
      report($sformatf("%s: run not complete", name));
    if (frequency_mhz > 0.0 && !model_fail) begin
      nominal = $rtoi(64.0 * frequency_mhz + 0.5);
      if (model_count < 1023 && (model_count < nominal - 1 || model_count > nominal + 1))
        report($sformatf("%s: model count %0d against %0d for %.3f MHz", name, model_count,
                         nominal, frequency_mhz));
    end
    $display("%s: count %0d fail %b (model %0d %b)", name, count, osc_fail, model_count, model_fail);
  endtask

  task automatic start_comp(input real frequency_mhz);
    comp_half = 500.0 / frequency_mhz;
  endtask

  task automatic idle(input integer cycles);
    #130 test_en = 1'b0;
    comp_half = 0.0;
    #1;
    if (osc_en !== 1'b0 || count_valid !== 1'b0 || count !== 10'd0 || osc_fail !== 1'b0)
      report("outputs not cleared by test_en low");
    #(cycles * 1000 - 1);
    comp = 1'b0;
    #1000 test_en = 1'b1;
  endtask

  task automatic normal_run(input string name, input real frequency_mhz);
    idle(3);
    wait_cycle(1);
    start_comp(frequency_mhz);
    check_run(name, frequency_mhz);
  endtask

  // The held code must be the tester procedure's choice for the run's count,
  // reached and marked valid within SETTLED cycles of the run's start.
  integer searches = 0;

  task automatic check_code(input string name);
    integer want3;
    integer want4;
    wait_cycle(SETTLED);
    searches = searches + 1;
    want3 = table_units3(count);
    want4 = table_units4(count);
    if (search_sel !== 1'b1 || code_valid !== 1'b1 || search3 !== thermometer(want3)
        || search4 !== thermometer(want4))
      report($sformatf("%s: sel %b valid %b code %b %b after count %0d, expected (%0d, %0d)", name,
                       search_sel, code_valid, search3, search4, count, want3, want4));
    $display("%s: count %0d code (%0d, %0d)", name, count, units(search3), units(search4));
  endtask

  task automatic search_run(input string name, input real frequency_mhz);
    normal_run(name, frequency_mhz);
    check_code(name);
  endtask

  task automatic check_held(input string name, input logic [7:0] code);
    if (search_sel !== 1'b1 || code_valid !== 1'b1 || {search3, search4} !== code)
      report($sformatf("%s: sel %b valid %b code %b %b, held %b %b", name, search_sel, code_valid,
                       search3, search4, code[7:4], code[3:0]));
  endtask

  initial begin : scenario
    real frequency;
    integer offset;
    integer low_time;
    string table_path;
    logic [7:0] code_before;

    // the tester procedure's choice for every count, written by benches/logic.py
    if (!$value$plusargs("search_codes=%s", table_path)) begin
      report("no +search_codes=FILE table of the tester procedure's choices");
      $display("failures = %0d", failures);
      $finish(0);
    end
    $readmemh(table_path, search_table);

    // reset from time zero
    // The inputs start unknown, so the first assignment is a falling edge and
    // the asynchronous clears act before the first check.
    $timeformat(-9, 1, " ns", 0);
    rst_n = 1'b0;
    test_en = 1'b0;
    comp = 1'b0;
    #1;
    if (outputs !== RESET_OUTPUTS)
      report("outputs not at their reset values in reset");
    #2214 rst_n = 1'b1;

    // complete runs
    normal_run("run 2.00 MHz", 2.0);
    #20000;
    if (osc_en !== 1'b1 || count_valid !== 1'b1)
      report("result not held while test_en stays high");
    normal_run("run 1.37 MHz", 1.37);

    // stale count before the gate
    idle(3);
    wait_cycle(1);
    start_comp(2.63);
    wait_cycle(10);
    force dut.count_comp = 10'd555;
    #10 release dut.count_comp;
    check_run("run 2.63 MHz, stale count before gate", 2.63);

    normal_run("saturation 23.7 MHz", 23.7);

    // seeded random comp periods, 0.45 to 4 MHz with 1 % jitter on each half period
    comp_jitter = 0.01;
    for (int run_index = 0; run_index < 24; run_index++) begin
      frequency = uniform(0.45, 4.0);
      idle(2);
      wait_cycle($rtoi(uniform(0.0, 6.0)));
      #($rtoi(uniform(0.0, 9.0)) * 10);
      start_comp(frequency);
      check_run($sformatf("random run %0d, %.3f MHz", run_index, frequency), frequency);
    end

    // failed runs
    idle(3);
    check_run("comp static", 0.0);

    idle(3);
    wait_cycle(1);
    start_comp(2.0);
    wait_cycle(50);
    comp_half = 0.0;
    check_run("oscillation dies in gate", 0.0);

    // aborted runs
    idle(3);
    wait_cycle(1);
    start_comp(2.0);
    wait_cycle(45);
    #230 test_en = 1'b0;
    #3000 test_en = 1'b1;
    check_run("test_en dropped in gate", 2.0);

    idle(3);
    wait_cycle(1);
    start_comp(2.0);
    wait_cycle(60);
    #40 test_en = 1'b0;
    #400 test_en = 1'b1;
    check_run("0.4 us test_en pulse", 2.0);

    idle(3);
    wait_cycle(1);
    start_comp(2.0);
    wait_cycle(40);
    #120 rst_n = 1'b0;
    #1;
    if (outputs !== RESET_OUTPUTS)
      report("outputs not cleared by rst_n");
    #1499 rst_n = 1'b1;
    check_run("reset in run", 2.0);

    // test_en dropped in every cycle of a run
    // comp keeps ringing through the drop in even cycles and stops in odd ones.
    for (int drop_cycle = 0; drop_cycle <= LAST_DROP; drop_cycle++) begin
      frequency = uniform(0.9, 4.0);
      offset = $rtoi(uniform(0.0, 98.0)) * 10;
      low_time = 10 + $rtoi(uniform(0.0, 300.0)) * 10;
      idle(2);
      wait_cycle(0);
      start_comp(frequency);
      if (drop_cycle > 0) wait_cycle(drop_cycle);
      #(offset) test_en = 1'b0;
      if (drop_cycle % 2) comp_half = 0.0;
      #(low_time) test_en = 1'b1;
      start_comp(frequency);
      check_run($sformatf("drop in cycle %0d for %0d ns, %.3f MHz", drop_cycle, low_time, frequency),
                frequency);
    end

    // clk_ref stopped in preset
    comp_jitter = 0.0;
    idle(3);
    wait_cycle(1);
    start_comp(2.0);
    #100 clock_on = 1'b0;
    #300 test_en = 1'b0;
    #1;
    if (osc_en !== 1'b0 || preset !== 1'b0)
      report("osc_en or preset held with clk_ref stopped");
    #19999;
    if (osc_en !== 1'b0 || preset !== 1'b0 || count_valid !== 1'b0)
      report("outputs moved with clk_ref stopped");
    clock_on = 1'b1;
    #3000 test_en = 1'b1;
    check_run("run after clk_ref stop", 2.0);

    // everything above ran with search_en low
    if (search_sel !== 1'b0 || code_valid !== 1'b0 || search3 !== 4'b0011 || search4 !== 4'b0011)
      report("search outputs moved with search_en low");

    // searches from nominal and from a held code
    search_en = 1'b1;
    comp_jitter = 0.01;
    search_run("search 1.20 MHz", 1.2);
    search_run("search 1.90 MHz", 1.9);
    search_run("search 1.20 MHz again", 1.2);
    search_run("search 2.60 MHz from (8, 8)", 2.6);

    // pd with test mode off keeps the code
    code_before = {search3, search4};
    #130 test_en = 1'b0;
    comp_half = 0.0;
    #2000 pd = 1'b1;
    #1;
    check_held("pd asserted", code_before);
    #5000 pd = 1'b0;
    #3000;
    check_held("pd released", code_before);

    // failed searches keep the held code
    idle(3);
    check_run("search, comp static", 0.0);
    wait_cycle(SETTLED);
    check_held("search, comp static", code_before);

    idle(3);
    wait_cycle(1);
    start_comp(1.3);
    wait_cycle(50);
    comp_half = 0.0;
    check_run("search, oscillation dies in gate", 0.0);
    wait_cycle(SETTLED);
    check_held("search, oscillation dies in gate", code_before);

    // aborted search keeps the held code
    idle(3);
    wait_cycle(1);
    start_comp(1.3);
    wait_cycle(60);
    #40 test_en = 1'b0;
    #8000;
    check_held("search, test_en dropped in gate", code_before);
    #10 test_en = 1'b1;
    check_run("search after test_en drop", 1.3);
    check_code("search after test_en drop");

    // pd in every cycle of a search
    // The run restarts when pd falls, at another frequency. comp stops in the
    // pulse in odd cycles.
    for (int pd_cycle = 0; pd_cycle <= LAST_SEARCH_CYCLE; pd_cycle++) begin
      frequency = uniform(0.9, 3.2);
      offset = $rtoi(uniform(0.0, 98.0)) * 10;
      low_time = 10 + $rtoi(uniform(0.0, 300.0)) * 10;
      idle(2);
      wait_cycle(0);
      start_comp(uniform(0.9, 3.2));
      if (pd_cycle > 0) wait_cycle(pd_cycle);
      #(offset) pd = 1'b1;
      if (pd_cycle % 2) comp_half = 0.0;
      #(low_time) pd = 1'b0;
      start_comp(frequency);
      check_run($sformatf("pd in search cycle %0d for %0d ns, %.3f MHz", pd_cycle, low_time, frequency),
                frequency);
      check_code($sformatf("pd in search cycle %0d", pd_cycle));
    end

    // rst_n in every cycle of a search
    for (int reset_cycle = 0; reset_cycle <= LAST_SEARCH_CYCLE; reset_cycle++) begin
      frequency = uniform(0.9, 3.2);
      offset = $rtoi(uniform(0.0, 98.0)) * 10;
      low_time = 10 + $rtoi(uniform(0.0, 300.0)) * 10;
      idle(2);
      wait_cycle(0);
      start_comp(uniform(0.9, 3.2));
      if (reset_cycle > 0) wait_cycle(reset_cycle);
      #(offset) rst_n = 1'b0;
      #1;
      if (outputs !== RESET_OUTPUTS)
        report($sformatf("outputs not cleared by rst_n in search cycle %0d", reset_cycle));
      if (reset_cycle % 2) comp_half = 0.0;
      #(low_time - 1) rst_n = 1'b1;
      start_comp(frequency);
      check_run($sformatf("rst_n in search cycle %0d for %0d ns, %.3f MHz", reset_cycle, low_time,
                          frequency), frequency);
      check_code($sformatf("rst_n in search cycle %0d", reset_cycle));
    end

    // search_en low leaves the held code applied
    search_en = 1'b0;
    code_before = {search3, search4};
    normal_run("search_en low, 2.60 MHz", 2.6);
    wait_cycle(SETTLED);
    check_held("search_en low", code_before);

    $display("searches = %0d, code steps = %0d", searches, steps);
    $display("runs = %0d, strobes = %0d", runs, strobes);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #200ms;
    report("watchdog expired");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
