// ingate window driver model
`timescale 1ns / 1ps

module window_driver (
  input  logic window,
  input  logic win_en,
  input  real  vwl,
  input  real  vdd,
  output real  win
);
  import ingate_model_parameters::*;

  logic line_open = 1'b0;

  // delay each edge to the line's 50% point
  always @(window, win_en)
    if (window === 1'b1 && win_en === 1'b1)
      line_open <= #(WINDOW_OPEN_DELAY_NS) 1'b1;
    else
      line_open <= #(WINDOW_CLOSE_DELAY_NS) 1'b0;

  assign win = line_open ? vwl : vdd;
endmodule
