// ingate reference follower model
`timescale 1ns / 1ps

module reference_follower (
  input  real  vref,
  input  logic rst,
  output real  ref_out
);
  import ingate_model_parameters::*;

  real replica = 0.0;

  // hold the replica at vref, then release
  always @(rst, vref)
    if (rst === 1'b1) replica = vref;

  always @(negedge rst)
    replica = vref - REFERENCE_RELEASE_MV / 1000.0;

  assign ref_out = FOLLOWER_GAIN * replica - FOLLOWER_SHIFT_V;
endmodule
