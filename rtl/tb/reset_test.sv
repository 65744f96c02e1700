// ingate controller reset test
`timescale 1ns / 1ps

module reset_test;
  localparam real PERIOD = 50.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        load = 1'b0;
  logic        decision = 1'bx;
  logic [4:0]  code_in = 5'bx;
  logic [26:0] outputs;
  int          failures = 0;
  int          checks = 0;

  controller_cosim dut (
    .inputs({code_in, load, decision, start, rst_n, clk}),
    .outputs(outputs)
  );

  task automatic check_known(input string when);
    checks++;
    if ($isunknown(outputs)) begin
      failures++;
      $display("  FAIL %s: outputs %b", when, outputs);
    end
  endtask

  task automatic check_idle(input string when);
    check_known(when);
    if (outputs !== '0) begin
      failures++;
      $display("  FAIL %s: outputs %b, expected all low", when, outputs);
    end
  endtask

  initial begin
    $display("controller reset test");
    #5;
    if ($isunknown(outputs)) $display("  outputs unknown before reset, as expected");

    // assert reset with the clock stopped
    rst_n = 1'b0;
    #1 check_idle("reset with the clock stopped");

    // run the clock in reset
    repeat (5) begin
      #(PERIOD / 2) clk = 1'b1;
      check_idle("rising edge in reset");
      #(PERIOD / 2) clk = 1'b0;
      check_idle("falling edge in reset");
    end

    // release reset and stay idle
    rst_n = 1'b1;
    repeat (10) begin
      #(PERIOD / 2) clk = 1'b1;
      #1 check_idle("idle after reset");
      #(PERIOD / 2 - 1) clk = 1'b0;
      check_idle("idle after reset");
    end

    // start a trim and keep every output known
    decision = 1'b0;
    start = 1'b1;
    repeat (600) begin
      #(PERIOD / 2) clk = 1'b1;
      #1 start = 1'b0;
      check_known("first trials");
      #(PERIOD / 2 - 1) clk = 1'b0;
      check_known("first trials");
    end

    $display("  %0d checks done", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
