`timescale 1ns / 1ps

// One input and one output vector, because vlnggen reorders separate ports
module vesal_cosim (
  input  [2:0] in,
  output [2:0] out
);

  vesal_sequencer sequencer (
    .clk    (in[2]),
    .rst_n  (in[1]),
    .pd     (in[0]),
    .bias_en(out[2]),
    .run    (out[1]),
    .ready  (out[0])
  );

endmodule
