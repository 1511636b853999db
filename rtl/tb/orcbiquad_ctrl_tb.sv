`timescale 1ns/1ps

module orcbiquad_ctrl_tb;

  localparam integer COMP_SEED = 20260417;
  localparam integer GATE_OPEN = 20;
  localparam integer GATE_CLOSE = 84;
  localparam integer DEADLINE = 92;
  localparam integer LAST_DROP = 96;
  localparam integer MAX_MESSAGES = 60;

  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic       test_en;
  logic       comp;
  logic       osc_en;
  logic       preset;
  logic [9:0] count;
  logic       count_valid;
  logic       osc_fail;

  wire [13:0] outputs = {osc_en, preset, count_valid, osc_fail, count};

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
    .pd          (1'b0),
    .search_en   (1'b0),
    .comp        (comp),
    .osc_en      (osc_en),
    .preset      (preset),
    .count       (count),
    .count_valid (count_valid),
    .osc_fail    (osc_fail),
    .search_sel  (),
    .search3     (),
    .search4     (),
    .code_valid  ()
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
  wire    model_clear_n = rst_n & test_en;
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

  wire [13:0] expected = {model_cycle >= 0, model_cycle == 0 || model_cycle == 1,
                          model_valid, model_fail, model_count[9:0]};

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
        report($sformatf("outputs en %b preset %b valid %b fail %b count %0d, expected %b %b %b %b %0d in model cycle %0d",
                         osc_en, preset, count_valid, osc_fail, count,
                         expected[13], expected[12], expected[11], expected[10], expected[9:0],
                         model_cycle));
      #250;
    end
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

  initial begin : scenario
    real frequency;
    integer offset;
    integer low_time;

    // reset from time zero
    // The inputs start unknown, so the first assignment is a falling edge and
    // the asynchronous clears act before the first check.
    $timeformat(-9, 1, " ns", 0);
    rst_n = 1'b0;
    test_en = 1'b0;
    comp = 1'b0;
    #1;
    if (outputs !== 14'd0)
      report("outputs not zero in reset");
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
    if (outputs !== 14'd0)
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

    $display("runs = %0d, strobes = %0d", runs, strobes);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #40ms;
    report("watchdog expired");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
