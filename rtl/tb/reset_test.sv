// ingate controller reset test
`timescale 1ns / 1ps

module reset_test;
  localparam real PERIOD = 50.0;
  localparam int SYNC_CLOCKS = 2;
  localparam int FINE_CLOCKS = 64;
  localparam int SHOWN_FAILURES = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        load = 1'b0;
  logic        decision = 1'bx;
  logic [4:0]  code_in = 5'bx;
  logic [26:0] outputs;
  int          failures = 0;
  int          checks = 0;
  int          clocks = 0;

  controller_cosim dut (
    .inputs({code_in, load, decision, start, rst_n, clk}),
    .outputs(outputs)
  );

  // outputs in the wrapper's bit order
  function automatic logic [26:0] pack(input logic [4:0] code, input logic [7:0] rst,
                                       input logic [7:0] sel, input logic rst_ref,
                                       input logic win_en, input logic compare,
                                       input logic expose, input logic sample,
                                       input logic trim_done);
    return {trim_done, sample, expose, compare, win_en, rst_ref, sel, rst, code};
  endfunction

  task automatic fail(input string when, input string message);
    failures++;
    if (failures <= SHOWN_FAILURES) $display("  FAIL %s: %s", when, message);
  endtask

  task automatic check_known(input string when);
    checks++;
    if ($isunknown(outputs)) fail(when, $sformatf("outputs %b", outputs));
  endtask

  task automatic check_idle(input string when);
    check_known(when);
    if (outputs !== '0) fail(when, $sformatf("outputs %b, expected all low", outputs));
  endtask

  // Run one clock and check every output just after its rising edge and
  // just before its falling edge.
  task automatic expect_clock(input string when, input logic [26:0] value);
    clocks++;
    #(PERIOD / 2) clk = 1'b1;
    #1 start = 1'b0;
    check_known(when);
    if (outputs !== value)
      fail($sformatf("%s, clock %0d after start", when, clocks),
           $sformatf("outputs %b, expected %b", outputs, value));
    #(PERIOD / 2 - 2) check_known(when);
    #1 clk = 1'b0;
  endtask

  task automatic expect_clocks(input string when, input int count, input logic [26:0] value);
    repeat (count) expect_clock(when, value);
  endtask

  // one trial at a code, with the decision low
  task automatic expect_trial(input logic [4:0] code, input int settle);
    expect_clocks("settle", settle, pack(code, 8'h00, 8'h00, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0));
    expect_clocks("trim reset", 2, pack(code, 8'hff, 8'h01, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0));
    expect_clocks("count", 8, pack(code, 8'h00, 8'h00, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0));
    expect_clocks("compare", 14, pack(code, 8'h00, 8'h01, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0));
    expect_clock("compare pulse", pack(code, 8'h00, 8'h01, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0));
    expect_clock("compare", pack(code, 8'h00, 8'h01, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0));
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

    // start a trim that rejects every code, and check each output every clock
    $display("  trim with every decision low");
    decision = 1'b0;
    start = 1'b1;
    expect_clocks("synchroniser", SYNC_CLOCKS, '0);
    expect_trial(5'd16, 152);
    $display("  first trial checked at code 16");
    expect_trial(5'd8, 112);
    expect_trial(5'd4, 88);
    expect_trial(5'd2, 72);
    expect_trial(5'd1, 64);

    // rounding trial between 0 and 1, then the final settle at 0
    expect_clocks("rounding settle", FINE_CLOCKS,
                  pack(5'd0, 8'h00, 8'h00, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0));
    expect_clocks("trim reset", 2, pack(5'd0, 8'hff, 8'h01, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0));
    expect_clocks("rounding count", 4, pack(5'd0, 8'h00, 8'h00, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0));
    expect_clocks("settle up", FINE_CLOCKS,
                  pack(5'd1, 8'h00, 8'h00, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0));
    expect_clocks("count up", 4, pack(5'd1, 8'h00, 8'h00, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0));
    expect_clocks("compare", 14, pack(5'd1, 8'h00, 8'h01, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0));
    expect_clock("compare pulse", pack(5'd1, 8'h00, 8'h01, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0));
    expect_clock("compare", pack(5'd1, 8'h00, 8'h01, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0));
    expect_clocks("final settle", FINE_CLOCKS,
                  pack(5'd0, 8'h00, 8'h00, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0));
    expect_clocks("global reset", 2, pack(5'd0, 8'hff, 8'h00, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0));

    // first readout slot
    expect_clocks("signal part", 40, pack(5'd0, 8'h00, 8'h01, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1));
    expect_clock("signal sample", pack(5'd0, 8'h00, 8'h01, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1));
    expect_clocks("pixel reset", 2, pack(5'd0, 8'h01, 8'h01, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1));
    expect_clocks("level part", 39, pack(5'd0, 8'h00, 8'h01, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1));
    expect_clock("reset sample", pack(5'd0, 8'h00, 8'h01, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1));
    expect_clocks("deselected", 167, pack(5'd0, 8'h00, 8'h00, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1));
    expect_clock("next pixel", pack(5'd0, 8'h00, 8'h02, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1));
    $display("  trim and first readout slot checked over %0d clocks", clocks);

    $display("  %0d checks done", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
