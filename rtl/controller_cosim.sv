// ingate controller for d_cosim
`timescale 1ns / 1ps

module controller_cosim #(
  parameter int SLOT_CLOCKS = 250
) (
  input  logic [9:0]  inputs,
  output logic [26:0] outputs
);
  controller #(.SLOT_CLOCKS(SLOT_CLOCKS)) core (
    .clk(inputs[0]),
    .rst_n(inputs[1]),
    .start(inputs[2]),
    .decision(inputs[3]),
    .load(inputs[4]),
    .code_in(inputs[9:5]),
    .code(outputs[4:0]),
    .rst(outputs[12:5]),
    .sel(outputs[20:13]),
    .rst_ref(outputs[21]),
    .win_en(outputs[22]),
    .compare(outputs[23]),
    .expose(outputs[24]),
    .sample(outputs[25]),
    .trim_done(outputs[26])
  );
endmodule
