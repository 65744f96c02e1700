// ingate column sink model
`timescale 1ns / 1ps

module column_sink #(
  parameter int SEED = 1
) (
  input  real        follower0,
  input  real        follower1,
  input  real        follower2,
  input  real        follower3,
  input  real        follower4,
  input  real        follower5,
  input  real        follower6,
  input  real        follower7,
  input  logic [7:0] sel,
  input  logic       compare,
  output real        col
);
  import ingate_model_parameters::*;

  int  seed = SEED;
  real noise_mv = 0.0;

  // Take the highest selected follower, as the source followers on one line
  // would, and let the line sit at ground with none selected.
  function automatic real line(input logic [7:0] selected, input real f0, input real f1,
                               input real f2, input real f3, input real f4, input real f5,
                               input real f6, input real f7);
    real level [8];
    real highest;
    logic any;

    level = '{f0, f1, f2, f3, f4, f5, f6, f7};
    any = 1'b0;
    highest = 0.0;
    for (int i = 0; i < 8; i++)
      if (selected[i] === 1'b1 && (!any || level[i] > highest)) begin
        highest = level[i];
        any = 1'b1;
      end
    return any ? highest : 0.0;
  endfunction

  // draw the read noise
  task automatic draw();
    noise_mv = NOISE_MV * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endtask

  always @(sel) draw();

  always @(posedge compare) draw();

  assign col = (|sel) !== 1'b1 ? 0.0
             : line(sel, follower0, follower1, follower2, follower3, follower4, follower5,
                    follower6, follower7) + FOLLOWER_GAIN * noise_mv / 1000.0;
endmodule
