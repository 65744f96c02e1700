// ingate level buffer model
`timescale 1ns / 1ps

module level_buffer (
  input  real tap,
  input  real counted,
  output real vwl
);
  import ingate_model_parameters::*;

  localparam real UPDATE_NS = 10.0;

  real     level = 0.0;
  real     counted_before = 0.0;
  real     target = 0.0;
  realtime updated = 0.0;

  // Move vwl exactly along the first-order response since the last update, so
  // the update step only sets how stale vwl can be, not its accuracy.
  task automatic advance();
    level = target + (level - target) * $exp(-($realtime - updated) / (LEVEL_TAU_US * 1000.0));
    updated = $realtime;
  endtask

  // follow the tap
  always @(tap) begin
    advance();
    target = LEVEL_SHIFT_V + LEVEL_GAIN * tap;
  end

  // Lift vwl by each count's charge on the window line, which the buffer then
  // takes back along the same response.
  always @(counted) begin
    advance();
    level += LEVEL_LIFT_MV / 1000.0 * (counted - counted_before);
    counted_before = counted;
  end

  always begin
    #(UPDATE_NS);
    advance();
  end

  assign vwl = level;
endmodule
