`timescale 1ns / 1ps

// Reset test: every output of the sequencer is 0 or 1 from its first reset on, through power-down
module sequencer_reset_tb;

  localparam realtime Period = 100.0;
  localparam realtime Settle = 0.01;
  localparam realtime Sample = 1.0;
  localparam realtime Poll = 10.0;
  localparam int Units = 3;
  localparam int WakeCycles = 17;

  // Three power-ups: RST_N low with PD unknown, then PD low; PD alone with RST_N
  // never low; PD with the clock stopped high, so the gate's latch is unknown
  // until after the release.
  logic             clk;
  logic             clock_held = 1'b1;
  logic [Units-1:0] clk_in;
  logic [Units-1:0] rst_n_in;
  logic [Units-1:0] pd_in;
  wire  [Units-1:0] bias_en;
  wire  [Units-1:0] run;
  wire  [Units-1:0] ready;
  logic [Units-1:0] armed = '0;

  string step_name = "power_up";
  int    checks = 0;
  int    failures = 0;
  int    wakes = 0;

  assign clk_in[0] = clk;
  assign clk_in[1] = clk;
  assign clk_in[2] = clock_held ? 1'b1 : clk;

  genvar unit;
  generate
    for (unit = 0; unit < Units; unit = unit + 1) begin : units
      vesal_sequencer dut (
        .clk    (clk_in[unit]),
        .rst_n  (rst_n_in[unit]),
        .pd     (pd_in[unit]),
        .bias_en(bias_en[unit]),
        .run    (run[unit]),
        .ready  (ready[unit])
      );
    end
  endgenerate

  initial begin
    #10;
    clk = 1'b1;
    forever #(Period / 2) clk = !clk;
  end

  // Check points
  // Icarus reads $isunknown of a concatenation of variable bit selects as unknown
  // whatever the bits hold, so each bit is compared on its own.
  function automatic logic known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic check_known(input string when);
    int index;
    for (index = 0; index < Units; index = index + 1)
      if (armed[index]) begin
        checks = checks + 1;
        if (!(known(bias_en[index]) && known(run[index]) && known(ready[index]))) begin
          failures = failures + 1;
          $display("FAIL %0.3f ns, %s: unit %0d reads BIAS_EN %b, RUN %b, READY %b %s",
                   $realtime, step_name, index, bias_en[index], run[index], ready[index], when);
        end
      end
  endtask

  always begin
    #Poll;
    check_known("at a periodic check");
  end

  always @(clk) begin
    #Sample;
    check_known("1 ns after a clock edge");
  end

  always @(rst_n_in or pd_in or clock_held) begin
    #Settle;
    check_known("10 ps after an input changed");
  end

  always @(bias_en or run or ready) begin
    #Settle;
    check_known("10 ps after an output changed");
  end

  // A wake-up that never reaches READY would leave the running state untested.
  task automatic expect_ready;
    int index;
    repeat (WakeCycles) @(posedge clk);
    #Sample;
    wakes = wakes + 1;
    for (index = 0; index < Units; index = index + 1) begin
      checks = checks + 1;
      if (ready[index] !== 1'b1) begin
        failures = failures + 1;
        $display("FAIL %0.3f ns, %s: unit %0d has READY %b %0d clocks after the release, so the running state went untested",
                 $realtime, step_name, index, ready[index], WakeCycles);
      end
    end
  endtask

  task automatic into_cycle(input realtime offset);
    @(posedge clk);
    #offset;
  endtask

  int step;

  initial begin
    // Power-up
    rst_n_in[1] = 1'b1;
    rst_n_in[2] = 1'b1;
    #5;
    rst_n_in[0] = 1'b0;
    pd_in[1]    = 1'b1;
    pd_in[2]    = 1'b1;
    armed       = '1;
    #25;
    pd_in[0] = 1'b0;

    step_name = "release_after_power_up";
    into_cycle(20.0);
    rst_n_in[0] = 1'b1;
    pd_in[1]    = 1'b0;
    pd_in[2]    = 1'b0;
    into_cycle(70.0);
    clock_held = 1'b0;
    expect_ready;

    // PD in every state
    step_name = "pd_idle";
    into_cycle(30.0);
    rst_n_in = '0;
    into_cycle(60.0);
    pd_in = '1;
    into_cycle(80.0);
    rst_n_in = '1;
    repeat (3) @(posedge clk);
    into_cycle(25.0);
    pd_in = '0;
    expect_ready;

    for (step = 1; step <= 15; step = step + 1) begin
      step_name = $sformatf("pd_%0d_clocks_after_release", step);
      pd_in = '1;
      into_cycle(25.0);
      pd_in = '0;
      repeat (step) @(posedge clk);
      #(step % 2 == 0 ? 10.0 : 60.0);
      pd_in = '1;
      repeat (2) @(posedge clk);
      into_cycle(step % 2 == 0 ? 20.0 : 70.0);
      pd_in = '0;
      expect_ready;
    end

    step_name = "pd_short";
    into_cycle(40.0);
    pd_in = '1;
    #20.0;
    pd_in = '0;
    expect_ready;

    // RST_N in every state
    for (step = 1; step <= 15; step = step + 1) begin
      step_name = $sformatf("rst_%0d_clocks_after_release", step);
      rst_n_in = '0;
      into_cycle(25.0);
      rst_n_in = '1;
      repeat (step) @(posedge clk);
      #(step % 2 == 0 ? 60.0 : 10.0);
      rst_n_in = '0;
      into_cycle(step % 2 == 0 ? 20.0 : 70.0);
      rst_n_in = '1;
      expect_ready;
    end

    step_name = "end";
    repeat (3) @(posedge clk);
    #Sample;
    checks = checks + 1;
    if (wakes != 33) begin
      failures = failures + 1;
      $display("FAIL %0.3f ns, %s: %0d wake-ups checked, the stimulus has 33", $realtime, step_name, wakes);
    end
    $display("sequencer_reset_tb summary: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
