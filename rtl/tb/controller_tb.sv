// ingate controller testbench
`timescale 1ns / 1ps

module controller_tb;
  localparam real PERIOD = 50.0;
  localparam int TARGET_UV = 20000;
  localparam int LIMIT_UV = 160000;
  localparam int TRIM_PIXEL = 0;
  localparam int CLOCK_LIMIT = 200000;
  localparam int SHOWN_FAILURES = 20;
  localparam logic [39:0] SETTLE_CLOCKS = {8'd152, 8'd112, 8'd88, 8'd72, 8'd64};
  localparam int FINE_CLOCKS = 64;
  localparam int COMPARE_CLOCKS = 16;
  localparam int COMPARE_PULSE = 14;
  localparam int BUSY_CLOCKS = 2 + 8 + COMPARE_CLOCKS;
  localparam int BITS_CLOCKS = 152 + 112 + 88 + 72 + 64 + 5 * BUSY_CLOCKS;
  localparam int ROUNDING_CLOCKS = 2 * FINE_CLOCKS + BUSY_CLOCKS;
  localparam int FINAL_CLOCKS = FINE_CLOCKS + 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic [4:0] code_in = '0;
  logic       decision;
  logic [4:0] code;
  logic [7:0] rst, sel;
  logic       rst_ref, win_en, expose, compare, sample, trim_done;
  logic [26:0] outputs;

  int failures = 0;
  int clocks = 0;
  int base_uv = 15500;
  int slope_uv = 300;
  int drop_uv = 0;
  realtime last_rise = 0;
  realtime start_time, done_time;

  always #(PERIOD / 2) clk = ~clk;

  controller #(.TRIM_PIXEL(TRIM_PIXEL)) dut (
    .clk, .rst_n, .start, .load, .code_in, .decision,
    .code, .rst, .rst_ref, .sel, .win_en, .expose, .compare, .sample, .trim_done
  );

  controller_cosim wrapper (
    .inputs({code_in, load, decision, start, rst_n, clk}),
    .outputs(outputs)
  );

  function automatic int step_uv(input int c);
    return base_uv + slope_uv * c;
  endfunction

  function automatic int distance_uv(input int c);
    int d = step_uv(c) - TARGET_UV;
    return d < 0 ? -d : d;
  endfunction

  // pick the code whose step is nearest the target, ties going up
  function automatic int nearest_code();
    int best = 0;
    for (int c = 1; c < 32; c++)
      if (distance_uv(c) <= distance_uv(best)) best = c;
    return best;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN_FAILURES) $display("  FAIL at %0t ns: %s", $realtime, message);
  endtask

  // column stand-in: one photon per exposed clock, counted at mid-window
  always @(negedge clk)
    if (rst[TRIM_PIXEL]) drop_uv = 0;
    else if (expose && win_en) drop_uv += step_uv(code);

  // Resolve the comparator on the compare pulse and make it unknown on a pixel
  // reset, so that a decision sampled at the wrong clock shows up as X.
  always @(posedge compare) decision <= drop_uv <= LIMIT_UV;
  always @(posedge rst[TRIM_PIXEL]) decision <= 1'bx;
  initial decision = 1'bx;

  // check that outputs move only on the rising clock edge
  always @(posedge clk) last_rise = $realtime;

  always @(code, rst, sel, rst_ref, win_en, expose, compare, sample, trim_done)
    if (rst_n && $realtime != last_rise) fail("output changed away from a rising edge");

  // check the wrapper bit layout every clock
  always @(negedge clk)
    if (outputs !== {trim_done, sample, expose, compare, win_en, rst_ref, sel, rst, code})
      fail($sformatf("wrapper outputs %h differ from the controller", outputs));

  // stop a runaway test
  always @(posedge clk) begin
    clocks++;
    if (clocks > CLOCK_LIMIT) begin
      fail("clock limit reached");
      $display("failures = %0d", failures);
      $finish;
    end
  end

  task automatic expect_clock(input string phase, input logic [4:0] c, input logic [7:0] r,
                              input logic rr, input logic [7:0] s, input logic we,
                              input logic ex, input logic cmp, input logic smp,
                              input logic done);
    @(negedge clk);
    if ({code, rst, rst_ref, sel, win_en, expose, compare, sample, trim_done} !==
        {c, r, rr, s, we, ex, cmp, smp, done})
      fail($sformatf({"%s: code %0d rst %b rst_ref %b sel %b win_en %b expose %b ",
                      "compare %b sample %b trim_done %b, expected %0d %b %b %b %b %b %b %b %b"},
                     phase, code, rst, rst_ref, sel, win_en, expose, compare, sample, trim_done,
                     c, r, rr, s, we, ex, cmp, smp, done));
  endtask

  task automatic expect_settle(input logic [4:0] c, input int clocks);
    repeat (clocks) expect_clock("settle", c, 8'h00, 1'b0, 8'h00, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0);
  endtask

  task automatic expect_trim_reset(input logic [4:0] c);
    repeat (2) expect_clock("trim reset", c, 8'hff, 1'b1, 8'(1 << TRIM_PIXEL), 1'b1, 1'b0,
                            1'b0, 1'b0, 1'b0);
  endtask

  task automatic expect_count(input int n, input logic [4:0] c);
    repeat (n) expect_clock("count", c, 8'h00, 1'b0, 8'h00, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
  endtask

  task automatic expect_compare(input logic [4:0] c);
    for (int t = 0; t < COMPARE_CLOCKS; t++)
      expect_clock("compare", c, 8'h00, 1'b0, 8'(1 << TRIM_PIXEL), 1'b1, 1'b0, t == COMPARE_PULSE,
                   1'b0, 1'b0);
  endtask

  task automatic expect_global_reset(input logic [4:0] c);
    repeat (2) expect_clock("global reset", c, 8'hff, 1'b1, 8'h00, 1'b1, 1'b0, 1'b0, 1'b0,
                            1'b0);
  endtask

  task automatic expect_frame(input logic [4:0] c);
    for (int p = 0; p < 8; p++)
      for (int t = 0; t < 250; t++)
        expect_clock($sformatf("readout slot %0d clock %0d", p, t), c,
                     (t == 41 || t == 42) ? 8'(1 << p) : 8'h00, t == 41 || t == 42,
                     t <= 82 ? 8'(1 << p) : 8'h00, 1'b1, 1'b0, 1'b0, t == 40 || t == 82,
                     1'b1);
  endtask

  task automatic power_up();
    start = 1'b0;
    load = 1'b0;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) expect_clock("idle", 5'd0, 8'h00, 1'b0, 8'h00, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
  endtask

  task automatic run_trim(input int base, input int slope);
    logic [4:0] trial, kept, result;
    int expected, length, expected_length;

    base_uv = base;
    slope_uv = slope;
    expected = nearest_code();
    $display("trim with step %0d uV + %0d uV per code, nearest code %0d", base, slope, expected);
    power_up();

    // raise start for exactly one rising edge
    @(negedge clk) start = 1'b1;
    @(posedge clk) start_time = $realtime;
    #1 start = 1'b0;

    // step through the five bit trials
    kept = '0;
    for (int b = 4; b >= 0; b--) begin
      trial = kept | 5'(1 << b);
      expect_settle(trial, SETTLE_CLOCKS[8 * b +: 8]);
      expect_trim_reset(trial);
      expect_count(8, trial);
      expect_compare(trial);
      if (8 * step_uv(trial) <= LIMIT_UV) kept = trial;
    end

    // follow the rounding trial
    if (kept != 5'd31) begin
      expect_settle(kept, FINE_CLOCKS);
      expect_trim_reset(kept);
      expect_count(4, kept);
      expect_settle(kept + 5'd1, FINE_CLOCKS);
      expect_count(4, kept + 5'd1);
      expect_compare(kept + 5'd1);
      result = 4 * step_uv(kept) + 4 * step_uv(kept + 1) <= LIMIT_UV ? kept + 5'd1 : kept;
    end else begin
      result = kept;
    end
    expect_settle(result, FINE_CLOCKS);
    expect_global_reset(result);

    // check the code and trim length
    @(posedge trim_done) done_time = $realtime;
    length = int'((done_time - start_time) / PERIOD);
    expected_length = BITS_CLOCKS + (kept == 5'd31 ? 0 : ROUNDING_CLOCKS) + FINAL_CLOCKS;
    $display("  SAR result %0d, final code %0d, trim took %0d clocks", kept, code, length);
    if (code !== 5'(expected)) fail($sformatf("final code %0d, expected %0d", code, expected));
    if (length != expected_length)
      fail($sformatf("trim took %0d clocks, expected %0d", length, expected_length));

    // check two readout frames
    expect_frame(5'(expected));
    expect_frame(5'(expected));
    $display("  readout frames checked, failures so far %0d", failures);
  endtask

  task automatic run_load(input logic [4:0] value);
    $display("power-up and load of code %0d", value);
    power_up();

    @(negedge clk) begin
      code_in = value;
      load = 1'b1;
    end
    @(posedge clk) #1 begin
      load = 1'b0;
      code_in = ~value;
    end

    expect_settle(value, SETTLE_CLOCKS[32 +: 8]);
    expect_global_reset(value);
    expect_frame(value);

    // ignore start and load once running
    start = 1'b1;
    load = 1'b1;
    expect_frame(value);
    start = 1'b0;
    load = 1'b0;
    $display("  readout frames checked, failures so far %0d", failures);
  endtask

  initial begin
    $display("controller testbench");
    run_trim(15500, 300);
    run_trim(15500, 310);
    run_trim(5000, 1000);
    run_trim(19800, 300);
    run_trim(21000, 200);
    run_trim(10000, 100);
    run_trim(17950, 67);
    run_trim(17000, 100);
    run_load(5'd19);
    run_load(5'd0);
    run_load(5'd31);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
