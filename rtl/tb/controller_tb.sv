// ingate controller testbench
`timescale 1ns / 1ps

module controller_tb;
  localparam real PERIOD = 50.0;
  localparam int TARGET_UV = 20000;
  localparam int LIMIT_UV = 160000;
  localparam int TRIM_PIXEL = 0;
  localparam int CLOCK_LIMIT = 1000000;
  localparam int SHOWN_FAILURES = 20;
  localparam int SYNC_CLOCKS = 2;
  localparam logic [39:0] SETTLE_CLOCKS = {8'd152, 8'd112, 8'd88, 8'd72, 8'd64};
  localparam int FINE_CLOCKS = 64;
  localparam int COMPARE_CLOCKS = 16;
  localparam int COMPARE_PULSE = 14;
  localparam int SLOT_CLOCKS = 250;
  localparam int BUSY_CLOCKS = 2 + 8 + COMPARE_CLOCKS;
  localparam int BITS_CLOCKS = 152 + 112 + 88 + 72 + 64 + 5 * BUSY_CLOCKS;
  localparam int ROUNDING_CLOCKS = 2 * FINE_CLOCKS + BUSY_CLOCKS;
  localparam int FINAL_CLOCKS = FINE_CLOCKS + 2;

  // QUIET leaves the inputs alone, POKE pulses start and load at the first
  // clock of every phase and readout part, HOLD keeps them high, and RESET
  // pulses rst_n in one chosen phase or part.
  typedef enum {QUIET, POKE, HOLD, RESET} disturbance_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic [4:0] code_in = '0;
  logic       decision;
  logic [4:0] code;
  logic [7:0] rst, sel;
  logic       rst_ref, win_en, expose, compare, sample, trim_done;
  logic [26:0] outputs, observed;

  int failures = 0;
  int clocks = 0;
  int base_uv = 15500;
  int slope_uv = 300;
  int drop_uv = 0;
  realtime last_rise = 0;
  realtime start_time, done_time;

  // expected outputs, one entry a clock, in the wrapper's bit order
  string       plan_phase[$];
  bit          plan_first[$];
  logic [26:0] plan_outputs[$];
  int          plan_trim_phases;

  always #(PERIOD / 2) clk = ~clk;

  controller #(.TRIM_PIXEL(TRIM_PIXEL)) dut (
    .clk, .rst_n, .start, .load, .code_in, .decision,
    .code, .rst, .rst_ref, .sel, .win_en, .expose, .compare, .sample, .trim_done
  );

  controller_cosim wrapper (
    .inputs({code_in, load, decision, start, rst_n, clk}),
    .outputs(outputs)
  );

  assign observed = {trim_done, sample, expose, compare, win_en, rst_ref, sel, rst, code};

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

  function automatic logic [26:0] pack(input logic [4:0] c, input logic [7:0] r, input logic rr,
                                       input logic [7:0] s, input logic we, input logic ex,
                                       input logic cmp, input logic smp, input logic done);
    return {done, smp, ex, cmp, we, rr, s, r, c};
  endfunction

  function automatic string describe(input logic [26:0] value);
    return $sformatf({"code %0d rst %b rst_ref %b sel %b win_en %b expose %b compare %b ",
                      "sample %b trim_done %b"}, value[4:0], value[12:5], value[21],
                     value[20:13], value[22], value[24], value[23], value[25], value[26]);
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

  always @(posedge trim_done) done_time = $realtime;

  // check the wrapper bit layout every clock
  always @(negedge clk)
    if (outputs !== observed)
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

  task automatic plan_clock(input string phase, input bit first, input logic [26:0] value);
    plan_phase.push_back(phase);
    plan_first.push_back(first);
    plan_outputs.push_back(value);
  endtask

  task automatic plan_idle(input int clocks);
    for (int t = 0; t < clocks; t++) plan_clock("synchroniser", t == 0, '0);
  endtask

  task automatic plan_settle(input string phase, input logic [4:0] c, input int clocks);
    for (int t = 0; t < clocks; t++)
      plan_clock(phase, t == 0, pack(c, 8'h00, 1'b0, 8'h00, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0));
  endtask

  task automatic plan_trim_reset(input logic [4:0] c);
    for (int t = 0; t < 2; t++)
      plan_clock("trim reset", t == 0, pack(c, 8'hff, 1'b1, 8'(1 << TRIM_PIXEL), 1'b1, 1'b0,
                                            1'b0, 1'b0, 1'b0));
  endtask

  task automatic plan_count(input string phase, input int clocks, input logic [4:0] c);
    for (int t = 0; t < clocks; t++)
      plan_clock(phase, t == 0, pack(c, 8'h00, 1'b0, 8'h00, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0));
  endtask

  task automatic plan_compare(input logic [4:0] c);
    for (int t = 0; t < COMPARE_CLOCKS; t++)
      plan_clock("compare", t == 0, pack(c, 8'h00, 1'b0, 8'(1 << TRIM_PIXEL), 1'b1, 1'b0,
                                         t == COMPARE_PULSE, 1'b0, 1'b0));
  endtask

  task automatic plan_global_reset(input logic [4:0] c);
    for (int t = 0; t < 2; t++)
      plan_clock("global reset", t == 0, pack(c, 8'hff, 1'b1, 8'h00, 1'b1, 1'b0, 1'b0, 1'b0,
                                              1'b0));
  endtask

  // Name each slot's parts by the outputs: signal up to the signal sample,
  // reset while rst is high, level up to the reset sample, release up to the
  // pixel change, wait to the next slot.
  function automatic string slot_part(input int t);
    if (t <= 40) return "signal";
    if (t <= 42) return "reset";
    if (t <= 82) return "level";
    if (t <= 90) return "release";
    return "wait";
  endfunction

  task automatic plan_frames(input logic [4:0] c, input int frames);
    for (int f = 0; f < frames; f++)
      for (int p = 0; p < 8; p++)
        for (int t = 0; t < SLOT_CLOCKS; t++)
          plan_clock($sformatf("readout slot %0d %s", p, slot_part(t)),
                     t == 0 || slot_part(t) != slot_part(t - 1),
                     pack(c, (t == 41 || t == 42) ? 8'(1 << p) : 8'h00, t == 41 || t == 42,
                          t <= 82 ? 8'(1 << p) : 8'h00, 1'b1, 1'b0, 1'b0, t == 40 || t == 82,
                          1'b1));
  endtask

  // Plan a trim from the clock after the start edge, with the tested codes
  // and decisions of the column stand-in.
  task automatic plan_trim(input bit synchroniser, input int frames, output logic [4:0] kept,
                           output logic [4:0] result);
    logic [4:0] trial;

    plan_phase.delete();
    plan_first.delete();
    plan_outputs.delete();
    if (synchroniser) plan_idle(SYNC_CLOCKS);

    // five bit trials
    kept = '0;
    for (int b = 4; b >= 0; b--) begin
      trial = kept | 5'(1 << b);
      plan_settle("settle", trial, SETTLE_CLOCKS[8 * b +: 8]);
      plan_trim_reset(trial);
      plan_count("count", 8, trial);
      plan_compare(trial);
      if (8 * step_uv(trial) <= LIMIT_UV) kept = trial;
    end

    // rounding trial
    if (kept != 5'd31) begin
      plan_settle("rounding settle", kept, FINE_CLOCKS);
      plan_trim_reset(kept);
      plan_count("rounding count", 4, kept);
      plan_settle("settle up", kept + 5'd1, FINE_CLOCKS);
      plan_count("count up", 4, kept + 5'd1);
      plan_compare(kept + 5'd1);
      result = 4 * step_uv(kept) + 4 * step_uv(kept + 1) <= LIMIT_UV ? kept + 5'd1 : kept;
    end else begin
      result = kept;
    end

    plan_settle("final settle", result, FINE_CLOCKS);
    plan_global_reset(result);
    plan_trim_phases = 0;
    foreach (plan_first[i]) plan_trim_phases += plan_first[i];
    plan_frames(result, frames);
  endtask

  // Drop rst_n inside a clock, expect idle outputs at once and through a
  // rising edge, and release it at the next falling edge.
  task automatic pulse_reset(input string phase);
    #5 rst_n = 1'b0;
    #1 if (observed !== '0 || outputs !== '0)
      fail($sformatf("reset in %s: %s, expected all low", phase, describe(observed)));
    for (int t = 0; t < 4; t++) begin
      @(negedge clk);
      if (t == 1) rst_n = 1'b1;
      if (observed !== '0)
        fail($sformatf("reset in %s: %s, expected all low", phase, describe(observed)));
    end
  endtask

  // Follow the plan clock by clock, disturbing the inputs as chosen. A reset
  // ends the plan in the chosen phase, counted from 0.
  task automatic follow(input disturbance_t disturbance, input int target, output bit aborted);
    int phase_index = -1;

    aborted = 1'b0;
    foreach (plan_outputs[i]) begin
      @(negedge clk);
      start = disturbance == HOLD && plan_phase[i] != "synchroniser";
      load = disturbance == HOLD && plan_phase[i] != "synchroniser";
      if (observed !== plan_outputs[i])
        fail($sformatf("%s: %s, expected %s", plan_phase[i], describe(observed),
                       describe(plan_outputs[i])));
      if (plan_first[i]) begin
        phase_index++;
        if (disturbance == POKE && plan_phase[i] != "synchroniser") begin
          start = 1'b1;
          load = 1'b1;
        end
        if (disturbance == RESET && phase_index == target) begin
          $display("  rst_n pulsed in %s", plan_phase[i]);
          pulse_reset(plan_phase[i]);
          aborted = 1'b1;
          return;
        end
      end
    end
    start = 1'b0;
    load = 1'b0;
  endtask

  task automatic power_up();
    start = 1'b0;
    load = 1'b0;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) begin
      @(negedge clk);
      if (observed !== '0) fail($sformatf("idle: %s, expected all low", describe(observed)));
    end
  endtask

  task automatic set_step(input int base, input int slope);
    base_uv = base;
    slope_uv = slope;
    $display("trim with step %0d uV + %0d uV per code, nearest code %0d", base, slope,
             nearest_code());
  endtask

  // Start a trim from idle, follow it and check its code and length. A reset
  // disturbance stops it in the target phase.
  task automatic run_trim(input disturbance_t disturbance, input int target, input int frames,
                          output bit aborted);
    logic [4:0] kept, result;
    int length, expected_length;

    plan_trim(1'b1, frames, kept, result);

    // raise start for exactly one rising edge
    @(negedge clk) start = 1'b1;
    @(posedge clk) start_time = $realtime;
    #1 start = 1'b0;

    done_time = 0;
    follow(disturbance, target, aborted);
    if (aborted) return;

    // check the code and trim length
    length = int'((done_time - start_time) / PERIOD);
    expected_length = SYNC_CLOCKS + BITS_CLOCKS + (kept == 5'd31 ? 0 : ROUNDING_CLOCKS) +
                      FINAL_CLOCKS;
    $display("  SAR result %0d, final code %0d, trim took %0d clocks", kept, code, length);
    if (code !== 5'(nearest_code()))
      fail($sformatf("final code %0d, expected %0d", code, nearest_code()));
    if (length != expected_length)
      fail($sformatf("trim took %0d clocks, expected %0d", length, expected_length));
    $display("  readout frames checked: %0d, failures so far %0d", frames, failures);
  endtask

  task automatic check_trims(input int base, input int slope);
    bit aborted;

    set_step(base, slope);
    power_up();
    run_trim(QUIET, 0, 2, aborted);
  endtask

  // pulse start and load in every phase and readout part
  task automatic check_pokes(input int base, input int slope);
    bit aborted;

    set_step(base, slope);
    $display("  start and load pulsed in every phase and part");
    power_up();
    run_trim(POKE, 0, 2, aborted);
  endtask

  // Pulse rst_n in each trim phase and in each part of the first slot, and
  // expect a clean trim after the next start.
  task automatic check_resets(input int base, input int slope);
    logic [4:0] kept, result;
    bit aborted;
    int phases;

    set_step(base, slope);
    plan_trim(1'b1, 1, kept, result);
    phases = plan_trim_phases + 5;
    for (int target = 0; target < phases; target++) begin
      power_up();
      run_trim(RESET, target, 1, aborted);
      if (!aborted) fail($sformatf("the reset in phase %0d was never reached", target));
      run_trim(QUIET, 0, 1, aborted);
    end
  endtask

  // Release rst_n an offset (ns) from a rising edge with start high, and
  // expect a clean trim from the edge at which the windows start.
  task automatic check_race(input realtime offset);
    logic [4:0] kept, result;
    bit aborted;
    realtime release_time;
    int edges;

    set_step(15500, 300);
    $display("  rst_n released %0.3f ns from a rising edge with start high", offset);
    plan_trim(1'b0, 1, kept, result);
    start = 1'b1;
    load = 1'b0;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    @(posedge clk);
    #(PERIOD + offset) rst_n = 1'b1;
    release_time = $realtime;

    // The edge nearest the release may or may not see it.
    fork
      @(posedge win_en);
      #(6 * PERIOD);
    join_any
    disable fork;
    edges = int'(($realtime - release_time + offset) / PERIOD);
    if (!win_en) begin
      fail("the trim did not start within six clocks of the release");
      return;
    end
    $display("  windows started %0d edges after the release", edges);
    if (edges < 2 || edges > 3) fail($sformatf("windows started %0d edges after the release", edges));
    start = 1'b0;
    follow(QUIET, 0, aborted);
    if (code !== 5'(nearest_code()))
      fail($sformatf("final code %0d, expected %0d", code, nearest_code()));
    $display("  final code %0d, failures so far %0d", code, failures);
  endtask

  // Power up and load a code, which must be held until the load has passed
  // the synchroniser.
  task automatic run_load(input logic [4:0] value, input disturbance_t disturbance);
    bit aborted;
    string inputs = "";

    if (disturbance == POKE) inputs = ", start and load pulsed in every phase and part";
    if (disturbance == HOLD) inputs = ", start and load held high";
    $display("power-up and load of code %0d%s", value, inputs);
    power_up();

    plan_phase.delete();
    plan_first.delete();
    plan_outputs.delete();
    plan_idle(SYNC_CLOCKS);
    plan_settle("final settle", value, SETTLE_CLOCKS[32 +: 8]);
    plan_global_reset(value);
    plan_frames(value, 2);

    @(negedge clk) begin
      code_in = value;
      load = 1'b1;
    end
    @(posedge clk) #1 load = 1'b0;

    // follow from the clock after the load edge, and change code_in once taken
    fork
      follow(disturbance, 0, aborted);
      begin
        repeat (SYNC_CLOCKS) @(posedge clk);
        #1 code_in = ~value;
      end
    join
    $display("  readout frames checked, failures so far %0d", failures);
  endtask

  initial begin
    $display("controller testbench");
    check_trims(15500, 300);
    check_trims(15500, 310);
    check_trims(5000, 1000);
    check_trims(19800, 300);
    check_trims(21000, 200);
    check_trims(10000, 100);
    check_trims(17950, 67);
    check_trims(17000, 100);
    check_pokes(15500, 300);
    check_pokes(19800, 300);
    check_resets(15500, 300);
    check_resets(19800, 300);
    check_race(-0.003);
    check_race(0.0);
    check_race(0.003);
    run_load(5'd19, QUIET);
    run_load(5'd0, POKE);
    run_load(5'd31, HOLD);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
