`timescale 1ns / 1ps

// Wake-up sequencer of the analog latch. PD holds every flop in reset and stops the
// local clock at a latch-based gate, whose enable comes from PD itself so that the
// synchroniser behind the gate still sees PD fall. Two flops synchronise the release,
// then BIAS_EN and RUN rise together on a falling clock edge, and READY rises on the
// rising edge that follows twelve whole clock cycles of RUN.
module vesal_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  output logic bias_en,
  output logic run,
  output logic ready
);

  localparam int RefreshCycles = 12;

  logic       clear;
  logic       gated_clk;
  logic       release_meta;
  logic       release_synced;
  logic       awake;
  logic [3:0] cycle_count;

  assign clear = pd || !rst_n;

  vesal_clock_gate clock_gate (
    .clk      (clk),
    .enable   (!pd),
    .gated_clk(gated_clk)
  );

  // Release synchroniser
  // An asynchronous release can upset only release_meta, through its recovery time or a
  // runt pulse from the gate. Every other flop then holds zero with zero at its input.
  always_ff @(posedge gated_clk or posedge clear)
    if (clear) begin
      release_meta   <= 1'b0;
      release_synced <= 1'b0;
    end else begin
      release_meta   <= 1'b1;
      release_synced <= release_meta;
    end

  // Bias and phases on
  // We switch on at a falling edge because the phase generator starts with the hold
  // phase, which follows CLK low.
  always_ff @(negedge gated_clk or posedge clear)
    if (clear)
      awake <= 1'b0;
    else
      awake <= release_synced;

  // Refresh count
  always_ff @(posedge gated_clk or posedge clear)
    if (clear) begin
      cycle_count <= '0;
      ready       <= 1'b0;
    end else if (awake) begin
      if (cycle_count == 4'(RefreshCycles))
        ready <= 1'b1;
      else
        cycle_count <= cycle_count + 4'd1;
    end

  assign bias_en = awake;
  assign run     = awake;

endmodule

// The latch is transparent only while CLK is low, so its enable can move freely then
// without a glitch on the gated clock. The flow can map this module to the kit's
// integrated clock gate.
module vesal_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clk = clk && enable_latched;

endmodule
