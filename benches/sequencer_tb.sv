`timescale 1ns / 1ps

// Self-checking bench of the wake-up sequencer against the bias and phase generator that it drives
module sequencer_tb;

  localparam realtime Period = 100.0;
  localparam int SyncEdges = 2;
  localparam int RefreshCycles = 12;
  localparam realtime BiasStartup = 600.0;
  localparam realtime Settle = 0.01;
  localparam realtime Sample = 1.0;
  localparam int WakeCycles = 17;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd = 1'b0;
  wire  bias_en;
  wire  run;
  wire  ready;

  string case_name = "power_up";
  int    checks = 0;
  int    failures = 0;
  int    wakes = 0;
  logic  armed = 1'b0;

  vesal_sequencer dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .pd     (pd),
    .bias_en(bias_en),
    .run    (run),
    .ready  (ready)
  );

  // The top bench reaches the sequencer through this wrapper's vectors.
  wire [2:0] cosim_out;

  vesal_cosim cosim (
    .in ({clk, rst_n, pd}),
    .out(cosim_out)
  );

  always #(Period / 2) clk = !clk;

  // Bias as the macro sees it
  realtime bias_on_at = 0.0;

  always @(posedge bias_en) bias_on_at = $realtime;

  // Phase generator as the macro sees it
  // A whole clock of RUN is a hold phase (P2) followed by an auto-zero phase (P1).
  wire p1 = run && clk;
  wire p2 = run && !clk;
  logic hold_seen = 1'b0;
  int   refresh_cycles = 0;

  always @(posedge p2) hold_seen = 1'b1;

  always @(negedge p1)
    if (run && hold_seen)
      refresh_cycles = refresh_cycles + 1;

  always @(negedge run) begin
    hold_seen      = 1'b0;
    refresh_cycles = 0;
  end

  // Expected schedule
  wire     clear = pd || !rst_n;
  int      rising_edges = 0;
  logic    run_expected = 1'b0;
  logic    ready_expected = 1'b0;
  realtime last_rise = 0.0;
  realtime last_fall = 0.0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;

  always @(posedge clk or posedge clear)
    if (clear) begin
      rising_edges   = 0;
      ready_expected = 1'b0;
    end else begin
      if (rising_edges <= SyncEdges)
        rising_edges = rising_edges + 1;
      if (run && refresh_cycles >= RefreshCycles)
        ready_expected = 1'b1;
    end

  always @(negedge clk or posedge clear)
    if (clear)
      run_expected = 1'b0;
    else if (rising_edges >= SyncEdges)
      run_expected = 1'b1;

  // Failures
  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL %0.3f ns, %s: %s", $realtime, case_name, what);
  endtask

  task automatic check_output(input string name, input logic actual, input logic expected,
                              input string when);
    string progress;
    checks = checks + 1;
    if (actual !== expected) begin
      if (rising_edges > SyncEdges)
        progress = "release synchronised";
      else
        progress = $sformatf("%0d rising edges since the release", rising_edges);
      fail($sformatf("%s is %b %s, the schedule expects %b (%s, %0d whole clocks of RUN)",
                     name, actual, when, expected, progress, refresh_cycles));
    end
  endtask

  task automatic compare(input string when);
    check_output("BIAS_EN", bias_en, run_expected, when);
    check_output("RUN", run, run_expected, when);
    check_output("READY", ready, ready_expected, when);
    checks = checks + 1;
    if (cosim_out !== {bias_en, run, ready})
      fail($sformatf("the cosimulation wrapper gives %b %s where the sequencer gives %b",
                     cosim_out, when, {bias_en, run, ready}));
  endtask

  task automatic all_low(input string cause);
    checks = checks + 1;
    if (bias_en !== 1'b0 || run !== 1'b0 || ready !== 1'b0)
      fail($sformatf("BIAS_EN, RUN and READY read %b %b %b 10 ps after %s, not all low",
                     bias_en, run, ready, cause));
  endtask

  // Checks at every clock edge and every change
  always @(clk) begin
    #Sample;
    if (armed) compare("1 ns after a clock edge");
  end

  always @(bias_en or run or ready) begin
    #Settle;
    if (armed) compare("10 ps after an output changed");
  end

  always @(posedge pd) begin
    #Settle;
    if (armed) all_low("PD rose");
  end

  always @(negedge rst_n) begin
    #Settle;
    if (armed) all_low("RST_N fell");
  end

  always @(bias_en or run) begin
    #Settle;
    if (armed) begin
      checks = checks + 1;
      if (bias_en !== run)
        fail($sformatf("BIAS_EN is %b and RUN is %b, they must move together", bias_en, run));
    end
  end

  // The phase generator starts with the hold phase, so RUN rises with CLK falling.
  // A rise that a power-down request at the same instant undoes is a race of zero
  // width, and the all-low check judges it.
  always @(posedge run) begin
    #Settle;
    if (armed && run === 1'b1) begin
      checks = checks + 1;
      if (clk !== 1'b0 || $realtime - Settle - last_fall > 0.001)
        fail("RUN rose away from a falling CLK edge, so the first phase is not a hold");
    end
  end

  always @(posedge ready) begin
    #Settle;
    if (armed && ready === 1'b1) begin
      checks = checks + 1;
      if (run !== 1'b1 || refresh_cycles != RefreshCycles || $realtime - Settle - last_rise > 0.001)
        fail($sformatf("READY rose after %0d whole clocks of RUN (RUN %b), not at the rising edge after %0d",
                       refresh_cycles, run, RefreshCycles));
      checks = checks + 1;
      if ($realtime - Settle - bias_on_at < BiasStartup)
        fail($sformatf("READY rose %0.1f ns after BIAS_EN, inside the bias start-up of %0.1f ns",
                       $realtime - Settle - bias_on_at, BiasStartup));
    end
  end

  // Stimulus helpers
  // Offsets below 50 ns fall in CLK high, where a power-down holds the gate closed.
  task automatic into_cycle(input realtime offset);
    @(posedge clk);
    #offset;
  endtask

  task automatic expect_awake;
    repeat (WakeCycles) @(posedge clk);
    #Sample;
    wakes  = wakes + 1;
    checks = checks + 1;
    if (bias_en !== 1'b1 || run !== 1'b1 || ready !== 1'b1 || ready_expected !== 1'b1)
      fail($sformatf("not awake %0d clocks after the release (BIAS_EN %b, RUN %b, READY %b)",
                     WakeCycles, bias_en, run, ready));
  endtask

  task automatic pd_pulse(input realtime offset, input realtime width);
    into_cycle(offset);
    pd = 1'b1;
    #width;
    pd = 1'b0;
  endtask

  task automatic pd_for(input int cycles, input realtime release_offset);
    pd = 1'b1;
    repeat (cycles - 1) @(posedge clk);
    into_cycle(release_offset);
    pd = 1'b0;
  endtask

  task automatic rst_for(input int cycles, input realtime release_offset);
    rst_n = 1'b0;
    repeat (cycles - 1) @(posedge clk);
    into_cycle(release_offset);
    rst_n = 1'b1;
  endtask

  task automatic release_pd_at(input realtime offset);
    pd = 1'b1;
    into_cycle(offset);
    pd = 1'b0;
  endtask

  int step;

  initial begin
    #1;
    rst_n = 1'b0;
    armed = 1'b1;

    // Wake-up schedule
    case_name = "wake_after_reset";
    repeat (3) @(posedge clk);
    into_cycle(20.0);
    rst_n = 1'b1;
    expect_awake;

    case_name = "wake_release_clock_low";
    into_cycle(30.0);
    rst_for(3, 75.0);
    expect_awake;

    // PD in every state
    case_name = "pd_idle";
    into_cycle(30.0);
    rst_n = 1'b0;
    into_cycle(60.0);
    pd = 1'b1;
    into_cycle(80.0);
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    into_cycle(25.0);
    pd = 1'b0;
    expect_awake;

    case_name = "pd_synchronising_first_edge";
    release_pd_at(25.0);
    @(posedge clk);
    #10.0;
    pd_for(3, 25.0);
    expect_awake;

    case_name = "pd_synchronising_second_edge";
    release_pd_at(25.0);
    repeat (2) @(posedge clk);
    #10.0;
    pd_for(3, 25.0);
    expect_awake;

    case_name = "pd_refreshing";
    release_pd_at(25.0);
    repeat (7) @(posedge clk);
    #30.0;
    pd_for(3, 25.0);
    expect_awake;

    case_name = "pd_before_ready_edge";
    release_pd_at(25.0);
    repeat (14) @(posedge clk);
    #95.0;
    pd_for(3, 25.0);
    expect_awake;

    case_name = "pd_at_ready_edge";
    release_pd_at(25.0);
    repeat (15) @(posedge clk);
    pd_for(3, 25.0);
    expect_awake;

    case_name = "pd_ready";
    into_cycle(30.0);
    pd_for(3, 70.0);
    expect_awake;

    // Release with the clock gate closed
    case_name = "release_gate_closed";
    into_cycle(70.0);
    pd_for(6, 20.0);
    expect_awake;

    case_name = "release_gate_closed_early";
    into_cycle(70.0);
    pd_for(6, 2.0);
    expect_awake;

    case_name = "release_gate_closed_late";
    into_cycle(70.0);
    pd_for(6, 48.0);
    expect_awake;

    case_name = "release_gate_held_open";
    into_cycle(10.0);
    pd_for(6, 45.0);
    expect_awake;

    // PD pulses shorter than a clock
    case_name = "pd_short_clock_high";
    pd_pulse(10.0, 30.0);
    expect_awake;

    case_name = "pd_short_clock_low";
    pd_pulse(60.0, 30.0);
    expect_awake;

    case_name = "pd_short_over_falling_edge";
    pd_pulse(20.0, 60.0);
    expect_awake;

    case_name = "pd_short_over_rising_edge";
    pd_pulse(70.0, 60.0);
    expect_awake;

    case_name = "pd_short_over_both_edges";
    pd_pulse(30.0, 90.0);
    expect_awake;

    case_name = "pd_short_1ns";
    pd_pulse(40.0, 1.0);
    expect_awake;

    case_name = "pd_short_synchronising";
    release_pd_at(25.0);
    @(posedge clk);
    #5.0;
    pd = 1'b1;
    #30.0;
    pd = 1'b0;
    expect_awake;

    case_name = "pd_short_refreshing";
    release_pd_at(25.0);
    repeat (6) @(posedge clk);
    #60.0;
    pd = 1'b1;
    #30.0;
    pd = 1'b0;
    expect_awake;

    // RST_N and PD together
    case_name = "rst_released_under_pd";
    into_cycle(30.0);
    pd = 1'b1;
    rst_n = 1'b0;
    into_cycle(60.0);
    rst_n = 1'b1;
    into_cycle(20.0);
    pd = 1'b0;
    expect_awake;

    case_name = "pd_released_under_rst";
    into_cycle(30.0);
    pd = 1'b1;
    rst_n = 1'b0;
    into_cycle(60.0);
    pd = 1'b0;
    into_cycle(20.0);
    rst_n = 1'b1;
    expect_awake;

    // RST_N asserted at any point of the wake-up
    for (step = 0; step < 76; step = step + 1) begin
      case_name = $sformatf("rst_at_%0d_ns", 3 + 23 * step);
      release_pd_at(25.0);
      #(3.0 + 23.0 * step);
      rst_for(step % 3 == 0 ? 3 : 1, step % 2 == 0 ? 20.0 : 70.0);
      expect_awake;
    end

    // PD asserted at any point of the wake-up
    for (step = 0; step < 76; step = step + 1) begin
      case_name = $sformatf("pd_at_%0d_ns", 3 + 23 * step);
      release_pd_at(25.0);
      #(3.0 + 23.0 * step);
      pd_for(step % 3 == 0 ? 3 : 1, step % 2 == 0 ? 20.0 : 70.0);
      expect_awake;
    end

    case_name = "end";
    repeat (3) @(posedge clk);
    #Sample;
    checks = checks + 1;
    if (wakes != 175)
      fail($sformatf("%0d wake-ups checked, the stimulus has 175", wakes));
    $display("sequencer_tb summary: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
