// ingate comparator model
`timescale 1ns / 1ps

module comparator (
  input  real  inp,
  input  real  inn,
  input  logic clk,
  output logic decision
);
  import ingate_model_parameters::*;

  // The sink draws new noise on the same edge, so decide a little later.
  localparam real RESOLVE_NS = 0.2;

  real offset_mv = OFFSET_MV;

  initial decision = 1'b0;

  always @(posedge clk) begin
    #(RESOLVE_NS);
    decision = inp - inn + FOLLOWER_GAIN * offset_mv / 1000.0 > 0.0;
  end
endmodule
