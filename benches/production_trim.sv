// ingate production trim on the model
`timescale 1ns / 1ps

module production_trim;
  import ingate_model_parameters::*;

  localparam real PERIOD = 50.0;
  localparam real WINDOW = 1.5;
  localparam real LASER_DELAY = 0.8;
  localparam real VDD = 1.8;
  localparam real VRST = 1.35;
  localparam real VREF = VRST - 0.16;
  localparam real AVALANCHE = 1.5;
  localparam real RECOVERY = 20.0;
  localparam int  PIXELS = 8;
  localparam int  TRIM_LIMIT = 4000;

  logic       clk = 1'b0;
  logic       window = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       decision;
  logic [4:0] code;
  logic [7:0] rst, sel;
  logic       rst_ref, win_en, expose, compare, sample, trim_done;
  real        anode [PIXELS];
  real        col, ref_out;
  real        scale [PIXELS];
  real        offset_mv = 0.0;
  real        vtrim_hi, vtrim_lo;

  controller trim (
    .clk, .rst_n, .start, .load(1'b0), .code_in(5'd0), .decision,
    .code, .rst, .rst_ref, .sel, .win_en, .expose, .compare, .sample, .trim_done
  );

  ingate column (
    .anode0(anode[0]), .anode1(anode[1]), .anode2(anode[2]), .anode3(anode[3]),
    .anode4(anode[4]), .anode5(anode[5]), .anode6(anode[6]), .anode7(anode[7]),
    .vq(0.9), .vrst(VRST), .vref(VREF), .vtrim_hi(vtrim_hi), .vtrim_lo(vtrim_lo), .vtransfer(0.45),
    .nbias(0.0), .vdd(VDD), .vss(0.0), .window(window), .clk(clk),
    .code0(code[0]), .code1(code[1]), .code2(code[2]), .code3(code[3]), .code4(code[4]),
    .rst0(rst[0]), .rst1(rst[1]), .rst2(rst[2]), .rst3(rst[3]),
    .rst4(rst[4]), .rst5(rst[5]), .rst6(rst[6]), .rst7(rst[7]), .rst_ref(rst_ref),
    .sel0(sel[0]), .sel1(sel[1]), .sel2(sel[2]), .sel3(sel[3]),
    .sel4(sel[4]), .sel5(sel[5]), .sel6(sel[6]), .sel7(sel[7]),
    .win_en(win_en), .compare(compare), .col(col), .ref_out(ref_out), .decision(decision)
  );

  // run the clock, a window from each of its falls, and the laser at mid-window
  always #(PERIOD / 2.0) clk = ~clk;

  always @(negedge clk) begin
    if (expose === 1'b1)
      fork
        laser();
      join_none
    window = 1'b1;
    #(WINDOW) window = 1'b0;
  end

  task automatic laser();
    #(LASER_DELAY);
    foreach (anode[pixel]) anode[pixel] = AVALANCHE;
    #(RECOVERY);
    foreach (anode[pixel]) anode[pixel] = 0.0;
  endtask

  // read the sample's pixel scales and comparator offset, and the rig's trim levels
  task automatic read_sample();
    string name;
    real   value;

    foreach (scale[pixel]) begin
      name = $sformatf("scale%0d=%%f", pixel);
      if (!$value$plusargs(name, value)) $fatal(1, "no +scale%0d", pixel);
      scale[pixel] = value;
    end
    if (!$value$plusargs("offset=%f", offset_mv)) $fatal(1, "no +offset");
    if (!$value$plusargs("vtrim_hi=%f", vtrim_hi) || !$value$plusargs("vtrim_lo=%f", vtrim_lo))
      $fatal(1, "no +vtrim_hi and +vtrim_lo");
    column.pixel0.step_scale = scale[0];
    column.pixel1.step_scale = scale[1];
    column.pixel2.step_scale = scale[2];
    column.pixel3.step_scale = scale[3];
    column.pixel4.step_scale = scale[4];
    column.pixel5.step_scale = scale[5];
    column.pixel6.step_scale = scale[6];
    column.pixel7.step_scale = scale[7];
    column.comparator.offset_mv = offset_mv;
  endtask

  // mean of a pixel's first eight steps at mid-window, at the settled level of a code
  function automatic real trimmed_step(input int pixel, input int k);
    real level, share, total;

    level = LEVEL_SHIFT_V + LEVEL_GAIN * (vtrim_hi - (vtrim_hi - vtrim_lo) * k / 32.0);
    share = column.pixel0.gate(LASER_DELAY, WINDOW_OPEN_DELAY_NS, WINDOW + WINDOW_CLOSE_DELAY_NS);
    total = 0.0;
    for (int n = 0; n < 8; n++) total += column.pixel0.step(n, level);
    return scale[pixel] * total / 8.0 * share;
  endfunction

  // power up, trim and report
  initial begin
    int clocks;

    foreach (anode[pixel]) anode[pixel] = 0.0;
    read_sample();
    #(4 * PERIOD) rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    clocks = 0;
    while (trim_done !== 1'b1 && clocks < TRIM_LIMIT) begin
      @(posedge clk);
      clocks++;
    end
    if (trim_done !== 1'b1) $fatal(1, "the trim did not end within %0d clocks", TRIM_LIMIT);
    $display("trimmed_code = %0d", code);
    foreach (scale[pixel]) $display("step%0d_mv = %.4f", pixel, trimmed_step(pixel, code));
    $finish;
  end
endmodule
