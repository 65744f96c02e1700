// ingate controller bench on the column model
`timescale 1ns / 1ps

module logic_bench;
  import ingate_model_parameters::*;

  // bench levels and edges
  localparam real PERIOD = 50.0;
  localparam real WINDOW = 1.5;
  localparam real VDD = 1.8;
  localparam real VRST = 1.35;
  localparam real VREF = VRST - 0.16;
  localparam real AVALANCHE = 1.5;
  localparam real RECOVERY = 20.0;
  localparam real READ_DELAY = 20.0;

  // readout slots
  localparam int PIXELS = 8;
  localparam int SLOT_CLOCKS = 250;
  localparam int FRAME_CLOCKS = PIXELS * SLOT_CLOCKS;
  localparam int SELECT_CLOCKS = 83;
  localparam int SIGNAL_MARK = 40;
  localparam int RESET_MARK = 82;
  localparam real READ_TOLERANCE = 0.5;

  // trim
  localparam int TRIM_PIXEL = 0;
  localparam int COUNT_WINDOWS = 8;
  localparam int BIT_TRIALS = 5;
  localparam real TARGET_MV = 20.0;

  // limits
  localparam int POWER_UP_CLOCKS = 200;
  localparam int IDLE_CLOCKS = 10;
  localparam int TRIM_LIMIT = 4000;
  localparam int CLOCK_LIMIT = 40000;
  localparam int SHOWN_FAILURES = 30;
  localparam int SEED = 20261221;

  logic       clk = 1'b0;
  logic       window = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic [4:0] code_in = '0;
  logic       decision;
  logic [4:0] code;
  logic [7:0] rst, sel;
  logic       rst_ref, win_en, expose, compare, sample, trim_done;
  real        anode [PIXELS];
  real        col, ref_out;
  real        vtrim_hi, vtrim_lo;

  int      failures = 0;
  int      clocks = 0;
  int      seed = SEED;
  logic    trimming = 1'b0;
  logic    readout = 1'b0;
  realtime done_time = 0.0;
  realtime readout_start = 0.0;
  int      trials = 0;
  int      exposed = 0;

  // per pixel readout bookkeeping
  real expected [PIXELS];
  real reset_column [PIXELS];
  bit  has_reset [PIXELS];
  int  scored [PIXELS];
  int  sent = 0;
  int  counted = 0;
  int  blind = 0;
  int  edges = 0;
  int  lost = 0;
  real worst = 0.0;

  controller #(.TRIM_PIXEL(TRIM_PIXEL)) dut (
    .clk, .rst_n, .start, .load, .code_in, .decision,
    .code, .rst, .rst_ref, .sel, .win_en, .expose, .compare, .sample, .trim_done
  );

  ingate column (
    .anode0(anode[0]), .anode1(anode[1]), .anode2(anode[2]), .anode3(anode[3]),
    .anode4(anode[4]), .anode5(anode[5]), .anode6(anode[6]), .anode7(anode[7]),
    .vq(0.9), .vrst(VRST), .vref(VREF), .vtrim_hi(vtrim_hi), .vtrim_lo(vtrim_lo), .vtransfer(0.45),
    .nbias(0.6), .vdd(VDD), .vss(0.0), .window(window), .clk(clk),
    .code0(code[0]), .code1(code[1]), .code2(code[2]), .code3(code[3]), .code4(code[4]),
    .rst0(rst[0]), .rst1(rst[1]), .rst2(rst[2]), .rst3(rst[3]),
    .rst4(rst[4]), .rst5(rst[5]), .rst6(rst[6]), .rst7(rst[7]), .rst_ref(rst_ref),
    .sel0(sel[0]), .sel1(sel[1]), .sel2(sel[2]), .sel3(sel[3]),
    .sel4(sel[4]), .sel5(sel[5]), .sel6(sel[6]), .sel7(sel[7]),
    .win_en(win_en), .compare(compare), .col(col), .ref_out(ref_out), .decision(decision)
  );

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN_FAILURES) $display("  FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // run the clock, and a window from each falling edge
  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    clocks++;
    if (clocks > CLOCK_LIMIT) begin
      fail("clock limit reached");
      $display("failures = %0d", failures);
      $finish;
    end
  end

  always @(negedge clk) begin
    if (expose === 1'b1) laser();
    window = 1'b1;
    #(WINDOW) window = 1'b0;
  end

  // share of a step for a photon at t, from the model's gate profile and the
  // window nearest to t
  function automatic real share(input realtime t);
    realtime rise;

    rise = PERIOD * $floor((t - WINDOW / 2.0) / PERIOD + 0.5);
    return 1.0 / ((1.0 + $exp(-(t - rise - WINDOW_OPEN_DELAY_NS - GATE_OPEN_NS) / GATE_OPEN_TAU_NS)) *
                  (1.0 + $exp((t - rise - WINDOW - WINDOW_CLOSE_DELAY_NS - GATE_CLOSE_NS) /
                              GATE_CLOSE_TAU_NS)));
  endfunction

  // Expect each pixel to be selected, and so blind, from the first clock of its
  // slot to its reset sample.
  function automatic int readout_clock(input realtime t);
    return int'($floor((t - readout_start) / PERIOD));
  endfunction

  function automatic bit blind_at(input int pixel, input realtime t);
    int clock = readout_clock(t);
    return clock >= 0 && clock / SLOT_CLOCKS % PIXELS == pixel && clock % SLOT_CLOCKS < SELECT_CLOCKS;
  endfunction

  // Fire the SPAD stand-ins of the given pixels. Each stays dead until its
  // anode has recovered.
  task automatic fire(input logic [PIXELS-1:0] pixels, input real delay);
    real photon_share;

    #(delay);
    for (int i = 0; i < PIXELS; i++)
      if (pixels[i]) begin
        if (anode[i] > 0.0) begin
          lost++;
        end else begin
          anode[i] = AVALANCHE;
          if (readout) begin
            sent++;
            if (blind_at(i, $realtime)) begin
              blind++;
            end else begin
              photon_share = share($realtime);
              expected[i] += photon_share;
              if (photon_share > 0.99) counted++;
              else if (photon_share > 0.01) edges++;
            end
          end
        end
      end
    #(RECOVERY);
    for (int i = 0; i < PIXELS; i++)
      if (pixels[i]) anode[i] = 0.0;
  endtask

  // light every pixel at mid-window
  task automatic laser();
    exposed++;
    if (sel[TRIM_PIXEL] !== 1'b0) fail("laser fired while the trim pixel is selected");
    fork
      fire('1, WINDOW / 2.0);
    join_none
  endtask

  // set each pixel's step scale while the column is in reset
  task automatic set_scales(input real trim_scale, input real column_scale);
    column.pixel0.step_scale = column_scale * (TRIM_PIXEL == 0 ? trim_scale : 1.0);
    column.pixel1.step_scale = column_scale * (TRIM_PIXEL == 1 ? trim_scale : 1.0);
    column.pixel2.step_scale = column_scale * (TRIM_PIXEL == 2 ? trim_scale : 1.0);
    column.pixel3.step_scale = column_scale * (TRIM_PIXEL == 3 ? trim_scale : 1.0);
    column.pixel4.step_scale = column_scale * (TRIM_PIXEL == 4 ? trim_scale : 1.0);
    column.pixel5.step_scale = column_scale * (TRIM_PIXEL == 5 ? trim_scale : 1.0);
    column.pixel6.step_scale = column_scale * (TRIM_PIXEL == 6 ? trim_scale : 1.0);
    column.pixel7.step_scale = column_scale * (TRIM_PIXEL == 7 ? trim_scale : 1.0);
  endtask

  // model step at code k and its mean over a trial's photons at mid-window
  function automatic real level_at(input int k);
    return LEVEL_SHIFT_V + LEVEL_GAIN * (vtrim_hi - (vtrim_hi - vtrim_lo) * k / 32.0);
  endfunction

  function automatic real first_step(input int k, input real scale);
    return scale * STEP_GAIN * (CUT_V - level_at(k)) * 1000.0;
  endfunction

  // Each window's eight counts lift vwl, which the buffer takes back far more
  // slowly than a trial lasts, so a trial's photons see on average the lift of
  // (COUNT_WINDOWS - 1) / 2 windows.
  function automatic real trial_step(input int k, input real scale);
    real lift;

    lift = LEVEL_LIFT_MV / 1000.0 * PIXELS * (COUNT_WINDOWS - 1) / 2.0;
    return scale * STEP_GAIN * (CUT_V - level_at(k) - lift) * 1000.0 *
           (1.0 - STEP_DRIFT * (COUNT_WINDOWS - 1) / 2.0) * share(PERIOD + WINDOW / 2.0);
  endfunction

  function automatic real distance(input int k, input real scale);
    real d = trial_step(k, scale) - TARGET_MV;
    return d < 0.0 ? -d : d;
  endfunction

  function automatic int nearest_code(input real scale);
    int best = 0;
    for (int k = 1; k < 32; k++)
      if (distance(k, scale) < distance(best, scale)) best = k;
    return best;
  endfunction

  // Accept the nearest code, and any code within half a code step of 20 mV
  // widened by the comparator's offset, the release mismatch and three sigma of
  // read noise, all shared over a trial's eight photons.
  function automatic bit accepted(input int k, input real scale);
    real allowance, half_code, below, above;

    allowance = ((OFFSET_MV < 0.0 ? -OFFSET_MV : OFFSET_MV) +
                 (RELEASE_MV > REFERENCE_RELEASE_MV ? RELEASE_MV - REFERENCE_RELEASE_MV
                                                    : REFERENCE_RELEASE_MV - RELEASE_MV) +
                 3.0 * NOISE_MV) / COUNT_WINDOWS;
    below = k > 0 ? trial_step(k, scale) - trial_step(k - 1, scale) : 0.0;
    above = k < 31 ? trial_step(k + 1, scale) - trial_step(k, scale) : 0.0;
    below = below < 0.0 ? -below : below;
    above = above < 0.0 ? -above : above;
    half_code = (below > above ? below : above) / 2.0;
    return k == nearest_code(scale) || distance(k, scale) - allowance <= half_code;
  endfunction

  task automatic check_idle(input string when);
    if ({code, rst, rst_ref, sel, win_en, expose, compare, sample, trim_done} !== '0)
      fail($sformatf("%s: code %b rst %b rst_ref %b sel %b win_en %b expose %b compare %b sample %b trim_done %b",
                     when, code, rst, rst_ref, sel, win_en, expose, compare, sample, trim_done));
  endtask

  task automatic power_up(input real trim_scale, input real column_scale);
    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b0;
    load = 1'b0;
    set_scales(trim_scale, column_scale);
    repeat (POWER_UP_CLOCKS) @(negedge clk);
    check_idle("in reset");
    rst_n = 1'b1;
    repeat (IDLE_CLOCKS) begin
      @(negedge clk);
      check_idle("idle after reset");
    end
  endtask

  // Count each trial's exposed windows from the trim pixel's reset to the
  // compare, and require the trim pixel on the column at the compare.
  always @(negedge rst[TRIM_PIXEL])
    if (trimming) exposed = 0;

  always @(posedge compare)
    if (trimming) begin
      trials++;
      if (exposed != COUNT_WINDOWS)
        fail($sformatf("trial %0d counted %0d exposed windows, expected %0d", trials, exposed,
                       COUNT_WINDOWS));
      if (sel !== 8'(1 << TRIM_PIXEL)) fail($sformatf("compare with sel %b", sel));
      #1 $display("    trial %0d at code %0d: decision %b", trials, code, decision);
    end

  // pulse start and load with a wrong code, which the controller must ignore
  task automatic pulse_inputs(input string when);
    $display("    start and load pulsed in the %s", when);
    start = 1'b1;
    load = 1'b1;
    code_in = 5'd3;
    @(negedge clk);
    start = 1'b0;
    load = 1'b0;
    code_in = 5'd0;
  endtask

  // Wait for trim_done, optionally pulsing start and load in a count phase, a
  // compare and a settle.
  task automatic wait_done(input bit disturb, input bit expect_trials, output bit done);
    int settle_wait = -1;
    bit in_count = 0, in_compare = 0, in_settle = 0;

    done = 0;
    for (int clock = 0; clock < TRIM_LIMIT; clock++) begin
      @(negedge clk);
      if (trim_done === 1'b1) begin
        done = 1;
        break;
      end
      if (!expect_trials && (expose !== 1'b0 || compare !== 1'b0))
        fail("a trial ran after load");
      if (disturb) begin
        if (settle_wait > 0) settle_wait--;
        if (!in_count && expose === 1'b1) begin
          in_count = 1;
          pulse_inputs("count phase");
        end else if (!in_compare && compare === 1'b1) begin
          in_compare = 1;
          settle_wait = 6;
          pulse_inputs("compare phase");
        end else if (!in_settle && settle_wait == 0) begin
          in_settle = 1;
          pulse_inputs("settle after the first compare");
        end
      end
    end
    if (!done) fail($sformatf("no trim_done within %0d clocks", TRIM_LIMIT));
  endtask

  task automatic run_trim(input real scale, input bit disturb, output bit done);
    int expected_code;
    string codes;

    expected_code = nearest_code(scale);
    codes = "";
    for (int k = 0; k < 32; k++)
      if (accepted(k, scale)) codes = {codes, $sformatf(" %0d", k)};
    $display("  trim with the trim pixel's step scaled by %.2f: nearest code %0d (%.2f mV), accepted%s",
             scale, expected_code, trial_step(expected_code, scale), codes);
    trials = 0;
    trimming = 1'b1;
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait_done(disturb, 1, done);
    trimming = 1'b0;
    if (!done) return;

    $display("    trim done after %0d trials, code %0d (%.2f mV)", trials, code,
             trial_step(code, scale));
    if (trials < BIT_TRIALS || trials > BIT_TRIALS + 1)
      fail($sformatf("the trim ran %0d trials, expected %0d or %0d", trials, BIT_TRIALS,
                     BIT_TRIALS + 1));
    if ($isunknown(code) || !accepted(code, scale))
      fail($sformatf("trim ended on code %0d (%.2f mV), expected code %0d (%.2f mV)", code,
                     trial_step(code, scale), expected_code, trial_step(expected_code, scale)));
  endtask

  // score a signal read against the photons since the pixel's reset read
  task automatic take_read();
    int clock, pixel, slot_clock;
    real column_level, reference_level, reading, error;

    #(READ_DELAY);
    clock = readout_clock($realtime);
    pixel = clock / SLOT_CLOCKS % PIXELS;
    slot_clock = clock % SLOT_CLOCKS;
    column_level = col;
    reference_level = ref_out;
    if (slot_clock == RESET_MARK) begin
      reset_column[pixel] = column_level;
      has_reset[pixel] = 1;
      expected[pixel] = 0.0;
    end else if (slot_clock == SIGNAL_MARK) begin
      if (has_reset[pixel]) begin
        reading = 8.0 * (reset_column[pixel] - column_level) / (reset_column[pixel] - reference_level);
        error = reading - expected[pixel];
        error = error < 0.0 ? -error : error;
        scored[pixel]++;
        if (error > worst) worst = error;
        if (error >= READ_TOLERANCE)
          fail($sformatf("pixel %0d read %.3f counts, expected %.3f", pixel, reading,
                         expected[pixel]));
      end
    end else begin
      fail($sformatf("sample mark at slot clock %0d", slot_clock));
    end
  endtask

  always @(posedge sample)
    if (readout)
      fork
        take_read();
      join_none

  // hold every readout clock to the slot pattern
  task automatic check_readout_clock(input logic [4:0] readout_code, inout bit was_reset);
    int clock, pixel, slot_clock;
    logic [7:0] selected;

    clock = readout_clock($realtime);
    pixel = clock / SLOT_CLOCKS % PIXELS;
    slot_clock = clock % SLOT_CLOCKS;
    selected = slot_clock < SELECT_CLOCKS ? 8'(1 << pixel) : 8'h00;
    if (slot_clock == 0) was_reset = 0;

    if (sel !== selected)
      fail($sformatf("slot %0d clock %0d: sel %b, expected %b", pixel, slot_clock, sel, selected));
    if (sample !== (slot_clock == SIGNAL_MARK || slot_clock == RESET_MARK))
      fail($sformatf("slot %0d clock %0d: sample %b", pixel, slot_clock, sample));
    if ((rst & ~selected) !== 8'h00)
      fail($sformatf("slot %0d clock %0d: rst %b outside the selected pixel", pixel, slot_clock, rst));
    if (rst !== 8'h00 && (slot_clock <= SIGNAL_MARK || slot_clock >= RESET_MARK))
      fail($sformatf("slot %0d clock %0d: rst %b outside the samples", pixel, slot_clock, rst));
    if (rst[pixel] === 1'b1) was_reset = 1;
    if (slot_clock == RESET_MARK && !was_reset)
      fail($sformatf("slot %0d: no reset before the reset sample", pixel));
    if (code !== readout_code || trim_done !== 1'b1 || win_en !== 1'b1 || expose !== 1'b0 ||
        compare !== 1'b0)
      fail($sformatf("slot %0d clock %0d: code %0d trim_done %b win_en %b expose %b compare %b",
                     pixel, slot_clock, code, trim_done, win_en, expose, compare));
  endtask

  task automatic frame_summary(input int frame);
    $display({"    frame %0d: %0d photons, %0d inside a window, %0d on an edge, %0d while selected, ",
              "%0d lost to SPAD recovery, worst read error %.3f counts"},
             frame, sent, counted, edges, blind, lost, worst);
  endtask

  // Read frames with one photon a window, at a random time in the clock period
  // and for a random pixel.
  task automatic read_frames(input int frames, input bit disturb);
    logic [4:0] readout_code;
    bit was_reset;
    logic [PIXELS-1:0] pixels;
    real delay;

    readout_code = code;
    readout_start = done_time;
    foreach (has_reset[i]) begin
      has_reset[i] = 0;
      expected[i] = 0.0;
      scored[i] = 0;
    end
    readout = 1'b1;
    was_reset = 0;
    for (int clock = 0; clock < frames * FRAME_CLOCKS; clock++) begin
      if (clock > 0) @(negedge clk);
      if (clock % FRAME_CLOCKS == 0) begin
        if (clock > 0) frame_summary(clock / FRAME_CLOCKS - 1);
        sent = 0;
        counted = 0;
        edges = 0;
        blind = 0;
        lost = 0;
        worst = 0.0;
      end
      check_readout_clock(readout_code, was_reset);

      pixels = 1 << $dist_uniform(seed, 0, PIXELS - 1);
      delay = $dist_uniform(seed, 0, 49999) / 1000.0;
      fork
        fire(pixels, delay);
      join_none

      if (disturb && (clock == FRAME_CLOCKS + 2 * SLOT_CLOCKS + 10 ||
                      clock == 2 * FRAME_CLOCKS + 5 * SLOT_CLOCKS + 60))
        pulse_inputs("readout");
    end
    @(negedge clk);
    frame_summary(frames - 1);
    #(READ_DELAY);
    readout = 1'b0;

    foreach (scored[i])
      if (scored[i] != frames - 1)
        fail($sformatf("pixel %0d had %0d scored reads, expected %0d", i, scored[i], frames - 1));
  endtask

  always @(posedge trim_done) done_time = $realtime;

  initial begin
    bit done;
    int loaded;
    real scale;

    $display("controller bench on the column model");
    foreach (anode[i]) anode[i] = 0.0;

    // take the rig's trim levels, which the model's fit took its taps from
    if (!$value$plusargs("vtrim_hi=%f", vtrim_hi) || !$value$plusargs("vtrim_lo=%f", vtrim_lo))
      $fatal(1, "no +vtrim_hi and +vtrim_lo");
    $display("trim levels %.3f and %.3f V", vtrim_hi, vtrim_lo);

    // trim, with start and load pulsed in its phases, then read frames
    $display("power-up, trim and readout");
    power_up(1.0, 1.0);
    run_trim(1.0, 1, done);
    if (done) read_frames(4, 1);
    $display("  %0d failures so far", failures);

    // pull rst_n in the middle of a trim, then trim again
    $display("reset during a trim");
    power_up(0.8, 1.0);
    trials = 0;
    trimming = 1'b1;
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    for (int clock = 0; clock < TRIM_LIMIT && trials < 2; clock++) @(negedge clk);
    trimming = 1'b0;
    if (trials < 2) fail("no second trial to interrupt");
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    check_idle("reset during the trim");
    rst_n = 1'b1;
    repeat (IDLE_CLOCKS) begin
      @(negedge clk);
      check_idle("idle after the interrupted trim");
    end
    run_trim(0.8, 0, done);
    $display("  %0d failures so far", failures);

    // trim across the range, and at both ends of it
    $display("trims across the code range");
    power_up(1.15, 1.0);
    run_trim(1.15, 0, done);
    power_up(0.55, 1.0);
    run_trim(0.55, 0, done);
    power_up(2.0, 1.0);
    run_trim(2.0, 0, done);
    power_up(3.0, 1.0);
    run_trim(3.0, 0, done);
    $display("  %0d failures so far", failures);

    // load a code whose step is 20 mV on this column, then read frames
    loaded = 23;
    scale = TARGET_MV / first_step(loaded, 1.0);
    $display("power-up and load of code %0d, steps scaled by %.3f", loaded, scale);
    power_up(1.0, scale);
    start = 1'b0;
    // Raise load just after a rising edge, the phase that reads code_in latest, and
    // hold load and code_in until trim_done, as a tester does. Changing code_in
    // afterwards must not move the code.
    @(posedge clk) #1;
    code_in = 5'(loaded);
    load = 1'b1;
    wait_done(0, 0, done);
    load = 1'b0;
    code_in = ~5'(loaded);
    @(negedge clk);
    if (done) begin
      $display("    load done, code %0d", code);
      if (code !== 5'(loaded)) fail($sformatf("code %0d after load, expected %0d", code, loaded));
      read_frames(3, 0);
    end
    $display("  %0d failures so far", failures);

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
