// ============================================================================
// celer_ctrl_tb.sv: celer_ctrl against its behavioural model
// ============================================================================

`timescale 1ns / 1ps

module celer_ctrl_tb;

  parameter int   READY_COUNT  = 64;
  parameter int   SEED         = 11;
  parameter int   RANDOM_STEPS = 400;

  localparam real HALF_PERIOD  = 500.0;
  localparam int  REPORT_LIMIT = 20;

  logic       clk;
  logic       rst_n;
  logic       en;
  logic       vref_ok;
  logic       trim_load;
  logic [2:0] trim_code;
  logic       pd;
  logic       ready;
  logic [7:0] tap;

  bit         clock_run;
  bit         checking;
  int         seed;
  int         checks;
  int         failures;
  int         unknown_outputs;
  int         clock_edges;
  int         choice;
  int         ready_rises;

  celer_ctrl #(.READY_COUNT(READY_COUNT)) dut (.*);

  // ---------------------------------------------------------------------------
  // Clock, stoppable at either level
  // ---------------------------------------------------------------------------

  initial clk = 1'b0;

  always begin
    #(HALF_PERIOD);
    if (clock_run)
      clk = ~clk;
  end

  always @(posedge clk)
    clock_edges++;

  always @(posedge ready)
    ready_rises++;

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------

  // Edges seen while awake, zeroed whenever awake is low, and the trim code
  // held as an integer.
  int model_edges;
  int model_trim;

  wire model_awake = (en === 1'b1) && (vref_ok === 1'b1) && (rst_n === 1'b1);

  always @(posedge clk)
    if (model_awake)
      model_edges = model_edges + 1;

  always @(model_awake)
    if (!model_awake)
      model_edges = 0;

  always @(negedge rst_n)
    model_trim = 4;

  always @(posedge clk)
    if (rst_n === 1'b1 && trim_load === 1'b1)
      model_trim = trim_code;

  function automatic logic [9:0] model_outputs();
    logic [7:0] onehot;
    for (int index = 0; index < 8; index++)
      onehot[index] = (index == model_trim);
    return {onehot, model_edges >= READY_COUNT, !model_awake};
  endfunction

  // ---------------------------------------------------------------------------
  // Comparison
  // ---------------------------------------------------------------------------

  function automatic int unknown_bits(logic [9:0] value);
    int count = 0;
    for (int index = 0; index < 10; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("mismatch at %0.3f ns: %s", $realtime, what);
  endtask

  task automatic compare(string where);
    logic [9:0] expected = model_outputs();
    logic [9:0] actual   = {tap, ready, pd};
    checks++;
    if (actual !== expected)
      fail($sformatf("%s: tap ready pd %b %b %b, model %b %b %b", where,
                     actual[9:2], actual[1], actual[0],
                     expected[9:2], expected[1], expected[0]));
  endtask

  // Every input or output change is compared one picosecond later, so an
  // output that lags an asynchronous input is caught before the next edge.
  always @(clk or rst_n or en or vref_ok or trim_load or trim_code or pd or ready or tap)
    if (checking)
      #0.001 compare("event");

  // Samples fall half a nanosecond off the integer grid that carries every
  // stimulus and clock edge, to avoid a race with them.
  initial begin
    #(0.5);
    forever begin
      #(37.0);
      if (checking)
        compare("sample");
    end
  end

  // Directed checks, independent of the model
  task automatic expect_outputs(string where, logic pd_expected, logic ready_expected,
                                logic [7:0] tap_expected);
    checks++;
    if (pd !== pd_expected || ready !== ready_expected || tap !== tap_expected)
      fail($sformatf("%s: tap ready pd %b %b %b, expected %b %b %b", where, tap, ready, pd,
                     tap_expected, ready_expected, pd_expected));
  endtask

  task automatic expect_ready(string where, logic ready_expected);
    checks++;
    if (ready !== ready_expected)
      fail($sformatf("%s: ready %b, expected %b", where, ready, ready_expected));
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------

  // Inputs change away from the clock edges, 200 ns after a falling edge.
  task automatic wait_edges(int count);
    repeat (count) @(posedge clk);
    #(200.0);
  endtask

  task automatic after_fall();
    @(negedge clk);
    #(200.0);
  endtask

  // Ready must stay low for READY_COUNT - 1 edges after wake-up and rise on the next.
  task automatic check_wake_count(string where);
    wait_edges(READY_COUNT - 1);
    expect_ready({where, ", one edge early"}, 1'b0);
    wait_edges(1);
    expect_ready({where, ", on count"}, 1'b1);
  endtask

  task automatic load_trim(logic [2:0] code);
    trim_code = code;
    trim_load = 1'b1;
    wait_edges(1);
    trim_load = 1'b0;
    trim_code = ~code;
    #(100.0);
    checks++;
    if (tap !== (8'b1 << code))
      fail($sformatf("trim load %b: tap %b", code, tap));
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    seed            = SEED;
    checks          = 0;
    failures        = 0;
    unknown_outputs = 0;
    clock_run       = 1'b0;
    checking        = 1'b0;
    model_edges     = 0;
    model_trim      = 4;
    rst_n           = 1'bx;
    en              = 1'bx;
    vref_ok         = 1'bx;
    trim_load       = 1'bx;
    trim_code       = 3'bxxx;

    // Reset test: inputs unknown from power-up and the clock stopped, then
    // again after clock edges with every other input still unknown
    #(20.0);
    rst_n = 1'b0;
    #(30.0);
    unknown_outputs += unknown_bits({tap, ready, pd});
    $display("after reset, clock stopped: tap ready pd %b %b %b", tap, ready, pd);
    clock_run = 1'b1;
    wait_edges(3);
    unknown_outputs += unknown_bits({tap, ready, pd});
    $display("after reset, three edges:   tap ready pd %b %b %b", tap, ready, pd);
    expect_outputs("reset", 1'b1, 1'b0, 8'b0001_0000);

    en        = 1'b0;
    vref_ok   = 1'b0;
    trim_load = 1'b0;
    trim_code = 3'b000;
    after_fall();
    checking = 1'b1;

    // Reference late: held in power-down until vref_ok
    rst_n = 1'b1;
    en    = 1'b1;
    wait_edges(2 * READY_COUNT);
    expect_outputs("vref_ok late", 1'b1, 1'b0, 8'b0001_0000);
    vref_ok = 1'b1;
    #(1.0);
    expect_outputs("vref_ok valid", 1'b0, 1'b0, 8'b0001_0000);
    check_wake_count("first wake-up");
    wait_edges(10);
    expect_ready("ready held", 1'b1);

    // Enable pulse shorter than a clock period, ready high
    en = 1'b0;
    #(1.0);
    expect_outputs("short enable pulse", 1'b1, 1'b0, 8'b0001_0000);
    #(99.0);
    en = 1'b1;
    #(100.0);
    check_wake_count("after short pulse");

    // Glitch of one nanosecond in the middle of a count
    after_fall();
    en = 1'b0;
    #(1.0);
    en = 1'b1;
    wait_edges(READY_COUNT / 2);
    en = 1'b0;
    #(1.0);
    en = 1'b1;
    #(10.0);
    check_wake_count("after glitch mid-count");

    // Enable pulses with the clock stopped low, then stopped high
    for (int level = 0; level < 2; level++) begin
      if (level == 0)
        @(negedge clk);
      else
        @(posedge clk);
      #(100.0);
      clock_run = 1'b0;
      #(2000.0);
      en = 1'b0;
      #(1.0);
      expect_outputs("pulse, clock stopped", 1'b1, 1'b0, 8'b0001_0000);
      #(300.0);
      en = 1'b1;
      #(1.0);
      expect_outputs("released, clock stopped", 1'b0, 1'b0, 8'b0001_0000);
      #(20000.0);
      expect_outputs("clock still stopped", 1'b0, 1'b0, 8'b0001_0000);
      clock_run = 1'b1;
      check_wake_count("clock restarted");
    end

    // Trim loads of every code, awake and in power-down
    for (int code = 0; code < 8; code++)
      load_trim(code[2:0]);
    trim_code = 3'b010;
    wait_edges(3);
    checks++;
    if (tap !== 8'b1000_0000)
      fail("trim_code moved tap with trim_load low");
    en = 1'b0;
    for (int code = 7; code >= 0; code--)
      load_trim(code[2:0]);
    en = 1'b1;
    load_trim(3'b110);

    // Reset in the middle of a count, then with ready high
    en = 1'b0;
    after_fall();
    en = 1'b1;
    wait_edges(READY_COUNT / 2);
    rst_n = 1'b0;
    #(1.0);
    expect_outputs("reset mid-count", 1'b1, 1'b0, 8'b0001_0000);
    wait_edges(2);
    rst_n = 1'b1;
    check_wake_count("after reset mid-count");
    load_trim(3'b011);
    rst_n = 1'b0;
    #(1.0);
    expect_outputs("reset with ready high", 1'b1, 1'b0, 8'b0001_0000);
    #(400.0);
    rst_n = 1'b1;

    // Reference dropped and restored
    check_wake_count("after reset with ready high");
    vref_ok = 1'b0;
    wait_edges(5);
    expect_outputs("vref_ok dropped", 1'b1, 1'b0, 8'b0001_0000);
    vref_ok = 1'b1;
    check_wake_count("vref_ok restored");

    // Random sequence with a fixed seed; changes land anywhere between edges
    // but never within 5 ns of one, where the order is a race in any simulator.
    for (int step = 0; step < RANDOM_STEPS; step++) begin
      choice = $urandom(seed) % 16;
      @(posedge clk);
      #(5.0 + ($urandom(seed) % 990));
      case (choice)
        0, 1, 2: en = ~en;
        3:       vref_ok = ~vref_ok;
        4:       rst_n = ~rst_n;
        5, 6:    begin
                   trim_code = $urandom(seed);
                   trim_load = 1'b1;
                 end
        7:       trim_load = 1'b0;
        8:       begin
                   en = 1'b0;
                   #(3.0);
                   en = 1'b1;
                 end
        9:       begin
                   clock_run = 1'b0;
                   #(3000.0 + ($urandom(seed) % 5000));
                   clock_run = 1'b1;
                 end
        default: begin
                   en      = 1'b1;
                   vref_ok = 1'b1;
                   rst_n   = 1'b1;
                 end
      endcase
      if (choice >= 13)
        wait_edges(READY_COUNT + 2);
      else if (choice >= 10)
        wait_edges(READY_COUNT / 4);
    end

    checking = 1'b0;
    #(10.0);
    $display("clock_edges %0d", clock_edges);
    $display("ready_rises %0d", ready_rises);
    $display("checks %0d", checks);
    $display("check_failures %0d", failures);
    $display("unknown_outputs %0d", unknown_outputs);
    $display("bench_done");
    $finish;
  end

  // Simulated-time limit, far beyond the sequence
  initial begin
    #(1.0e9);
    $display("time limit reached");
    $fatal(1, "simulation did not finish");
  end

endmodule
