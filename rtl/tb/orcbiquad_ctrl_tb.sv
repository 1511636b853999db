`timescale 1ns/1ps

module orcbiquad_ctrl_tb;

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
  bit     clock_on = 1'b1;
  real    comp_half = 0.0;

  orcbiquad_ctrl dut (
    .clk_ref     (clk_ref),
    .rst_n       (rst_n),
    .test_en     (test_en),
    .comp        (comp),
    .osc_en      (osc_en),
    .preset      (preset),
    .count       (count),
    .count_valid (count_valid),
    .osc_fail    (osc_fail)
  );

  // stimulus clocks
  // clk_ref rises at 500 ns modulo 1 us. A stopped clock keeps its level.
  always #500 if (clock_on) clk_ref = ~clk_ref;

  always begin
    wait (comp_half > 0.0);
    #(comp_half) comp = ~comp;
  end

  task automatic report(input string text);
    failures = failures + 1;
    $display("ERROR at %t: %s", $realtime, text);
  endtask

  // reference model
  // Cycle 0 starts on the second clk_ref edge after test mode is released.
  // A comp edge counts when it falls inside the 64 cycle gate. The run only
  // completes when three more comp edges arrive within six cycles of the close.
  wire    model_clear_n = rst_n & test_en;
  integer model_edges = 0;
  integer model_cycle = -1;
  bit     in_gate = 1'b0;
  bit     in_tail = 1'b0;
  integer gate_edges = 0;
  integer tail_edges = 0;

  always @(posedge clk_ref or negedge model_clear_n) begin
    if (!model_clear_n) begin
      model_edges = 0;
      model_cycle = -1;
      in_gate = 1'b0;
      in_tail = 1'b0;
      gate_edges = 0;
      tail_edges = 0;
    end else begin
      model_edges = model_edges + 1;
      model_cycle = model_edges - 2;
      if (model_cycle == 20) in_gate = 1'b1;
      if (model_cycle == 84) begin
        in_gate = 1'b0;
        in_tail = 1'b1;
      end
      if (model_cycle == 90) in_tail = 1'b0;
    end
  end

  always @(posedge comp) begin
    if (in_gate) gate_edges = gate_edges + 1;
    if (in_tail) tail_edges = tail_edges + 1;
  end

  function automatic bit model_fail();
    return tail_edges < 3;
  endfunction

  function automatic integer model_count();
    if (model_fail()) return 0;
    return (gate_edges > 1023) ? 1023 : gate_edges;
  endfunction

  // output monitor
  // Strobe between clock edges. Outputs must match the model, hold while
  // count_valid is high and never be unknown.
  logic [11:0] held;
  bit          was_valid = 1'b0;

  initial begin
    #3;
    forever begin
      if ($isunknown(outputs))
        report("unknown output");
      if (osc_en !== (model_cycle >= 0))
        report($sformatf("osc_en %b in model cycle %0d", osc_en, model_cycle));
      if (preset !== (model_cycle == 0 || model_cycle == 1))
        report($sformatf("preset %b in model cycle %0d", preset, model_cycle));
      if (was_valid && count_valid && held !== {osc_fail, count, count_valid})
        report("result changed while count_valid was high");
      if (count_valid && model_cycle < 85)
        report($sformatf("count_valid in model cycle %0d", model_cycle));
      held = {osc_fail, count, count_valid};
      was_valid = count_valid;
      #10;
    end
  end

  always @(posedge count_valid) begin
    #1;
    if (osc_fail && model_cycle != 92)
      report($sformatf("osc_fail raised in model cycle %0d", model_cycle));
    if (osc_fail && count !== 10'd0)
      report("nonzero count with osc_fail");
  end

  // scenario steps
  task automatic wait_cycle(input integer target);
    while (model_cycle != target) @(posedge clk_ref);
    #7;
  endtask

  task automatic check_run(input string name);
    wait_cycle(96);
    if (count_valid !== 1'b1 || osc_fail !== model_fail() || count !== model_count())
      report($sformatf("%s: valid %b fail %b count %0d, expected fail %b count %0d",
                       name, count_valid, osc_fail, count, model_fail(), model_count()));
    if (osc_en !== 1'b1)
      report($sformatf("%s: osc_en low after the run", name));
    $display("%s: count %0d fail %b (model %0d %b)", name, count, osc_fail,
             model_count(), model_fail());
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
    #(cycles * 1000);
    comp = 1'b0;
    #1000 test_en = 1'b1;
  endtask

  task automatic normal_run(input string name, input real frequency_mhz);
    idle(3);
    wait_cycle(1);
    start_comp(frequency_mhz);
    check_run(name);
  endtask

  // reset from time zero
  // The inputs start unknown, so the first assignment is a falling edge and
  // the asynchronous clears act before the first check.
  initial begin
    $timeformat(-9, 1, " ns", 0);
    rst_n = 1'b0;
    test_en = 1'b0;
    comp = 1'b0;
    #1;
    if (outputs !== 14'd0)
      report("outputs not zero in reset");
    #2210 rst_n = 1'b1;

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
    #1 release dut.count_comp;
    check_run("run 2.63 MHz, stale count before gate");

    normal_run("saturation 23.7 MHz", 23.7);

    // failed runs
    idle(3);
    check_run("comp static");

    idle(3);
    wait_cycle(1);
    start_comp(2.0);
    wait_cycle(50);
    comp_half = 0.0;
    check_run("oscillation dies in gate");

    // aborted runs
    idle(3);
    wait_cycle(1);
    start_comp(2.0);
    wait_cycle(45);
    #230 test_en = 1'b0;
    #3000 test_en = 1'b1;
    check_run("test_en dropped in gate");

    idle(3);
    wait_cycle(1);
    start_comp(2.0);
    wait_cycle(60);
    #40 test_en = 1'b0;
    #400 test_en = 1'b1;
    check_run("0.4 us test_en pulse");

    idle(3);
    wait_cycle(1);
    start_comp(2.0);
    wait_cycle(40);
    #120 rst_n = 1'b0;
    #1;
    if (outputs !== 14'd0)
      report("outputs not cleared by rst_n");
    #1500 rst_n = 1'b1;
    check_run("reset in run");

    // clk_ref stopped in preset
    idle(3);
    wait_cycle(1);
    start_comp(2.0);
    #100 clock_on = 1'b0;
    #300 test_en = 1'b0;
    #1;
    if (osc_en !== 1'b0 || preset !== 1'b0)
      report("osc_en or preset held with clk_ref stopped");
    #20000;
    if (osc_en !== 1'b0 || preset !== 1'b0 || count_valid !== 1'b0)
      report("outputs moved with clk_ref stopped");
    clock_on = 1'b1;
    #3000 test_en = 1'b1;
    check_run("run after clk_ref stop");

    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #3ms;
    report("watchdog expired");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
