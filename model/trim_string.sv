// ingate trim string model
`timescale 1ns / 1ps

module trim_string (
  input  real        vtrim_hi,
  input  real        vtrim_lo,
  input  logic [4:0] code,
  output real        tap
);
  assign tap = vtrim_hi - (vtrim_hi - vtrim_lo) * code / 32.0;
endmodule
