// ingate model probe
`timescale 1ns / 1ps

module model_probe;
  import ingate_model_parameters::*;

  localparam real VRST = 1.35;
  localparam real PERIOD = 50.0;
  localparam real WINDOW = 1.5;
  localparam real PULSE = 20.0;

  real        anode [8];
  logic       clk = 1'b1;
  logic       window = 1'b0;
  logic       parked = 1'b0;
  logic [4:0] code = 5'd8;
  logic [7:0] rst = '0;
  logic [7:0] sel = '0;
  logic       rst_ref = 1'b0;
  logic       win_en = 1'b1;
  logic       compare = 1'b0;
  real        col, ref_out;
  logic       decision;

  ingate column (
    .anode0(anode[0]), .anode1(anode[1]), .anode2(anode[2]), .anode3(anode[3]),
    .anode4(anode[4]), .anode5(anode[5]), .anode6(anode[6]), .anode7(anode[7]),
    .vq(0.9), .vrst(VRST), .vref(VRST - 0.16), .vtrim_hi(0.2), .vtrim_lo(0.04), .vtransfer(0.45),
    .nbias(0.6), .vdd(1.8), .vss(0.0), .window(window), .clk(clk),
    .code0(code[0]), .code1(code[1]), .code2(code[2]), .code3(code[3]), .code4(code[4]),
    .rst0(rst[0]), .rst1(rst[1]), .rst2(rst[2]), .rst3(rst[3]),
    .rst4(rst[4]), .rst5(rst[5]), .rst6(rst[6]), .rst7(rst[7]), .rst_ref(rst_ref),
    .sel0(sel[0]), .sel1(sel[1]), .sel2(sel[2]), .sel3(sel[3]),
    .sel4(sel[4]), .sel5(sel[5]), .sel6(sel[6]), .sel7(sel[7]),
    .win_en(win_en), .compare(compare), .col(col), .ref_out(ref_out), .decision(decision)
  );

  initial foreach (anode[i]) anode[i] = 0.0;

  // run the clock with a 1.5 ns window from each fall, unless parked high
  always begin
    #(PERIOD / 2.0);
    if (parked) begin
      #(PERIOD / 2.0);
    end else begin
      clk = 1'b0;
      window = 1'b1;
      #(WINDOW) window = 1'b0;
      #(PERIOD / 2.0 - WINDOW) clk = 1'b1;
    end
  end

  task automatic avalanche(input int pixel, input real width);
    anode[pixel] = 1.5;
    #(width) anode[pixel] = 0.0;
  endtask

  // fire at the given time after the next window's rise
  task automatic photon(input int pixel, input real after_rise);
    @(posedge window);
    #(after_rise) avalanche(pixel, PULSE);
  endtask

  task automatic reset_pixel(input int pixel);
    rst[pixel] = 1'b1;
    #100 rst[pixel] = 1'b0;
    #100;
  endtask

  // read a pixel's store through the column after a clock rise
  task automatic read(input int pixel, output real store);
    @(posedge clk);
    #5 sel[pixel] = 1'b1;
    #10 store = (col + FOLLOWER_SHIFT_V) / FOLLOWER_GAIN;
    sel[pixel] = 1'b0;
  endtask

  real released, counted, mid, outside, after_outside, line_mid, shut, risen, twice;

  initial begin
    $display("model probe");
    line_mid = WINDOW_OPEN_DELAY_NS + (WINDOW + WINDOW_CLOSE_DELAY_NS - WINDOW_OPEN_DELAY_NS) / 2.0;

    // count a photon at mid-window in each of 20 windows
    #20000 reset_pixel(0);
    read(0, released);
    repeat (20) photon(0, line_mid);
    read(0, counted);
    $display("twenty_windows_drop_mv = %.6f", (released - counted) * 1000.0);
    $display("window_level_v = %.6f", column.vwl);

    // watch the charge land at the clock's rise
    reset_pixel(3);
    read(3, released);
    photon(3, line_mid);
    shut = column.pixel3.store;
    @(posedge clk) #1 risen = column.pixel3.store;
    $display("shut_drop_mv = %.6f", (released - shut) * 1000.0);
    $display("risen_drop_mv = %.6f", (released - risen) * 1000.0);

    // place two short avalanches in one window
    reset_pixel(4);
    read(4, released);
    @(posedge window);
    #(line_mid - 0.5) avalanche(4, 0.2);
    #0.6 avalanche(4, 0.2);
    read(4, twice);
    $display("two_in_a_window_drop_mv = %.6f", (released - twice) * 1000.0);

    // place one photon mid-window and one well after the line closes
    reset_pixel(1);
    reset_pixel(2);
    read(1, released);
    photon(1, line_mid);
    photon(2, WINDOW + WINDOW_CLOSE_DELAY_NS + 10.0);
    read(1, mid);
    read(2, outside);
    photon(2, line_mid);
    read(2, after_outside);
    $display("mid_window_drop_mv = %.6f", (released - mid) * 1000.0);
    $display("outside_drop_mv = %.6f", (released - outside) * 1000.0);
    $display("after_outside_drop_mv = %.6f", (released - after_outside) * 1000.0);

    // park the clock high and open one window by hand
    reset_pixel(5);
    read(5, released);
    parked = 1'b1;
    #40 window = 1'b1;
    #(line_mid) avalanche(5, 0.5);
    #(WINDOW - line_mid - 0.5) window = 1'b0;
    #100 parked = 1'b0;
    read(5, counted);
    $display("parked_drop_mv = %.6f", (released - counted) * 1000.0);

    // reset a pixel that holds counts
    repeat (3) photon(1, line_mid);
    reset_pixel(1);
    read(1, released);
    $display("release_drop_mv = %.6f", (VRST - released) * 1000.0);

    // compare a fresh pixel with the reference, then after 12 photons
    rst[0] = 1'b1;
    rst_ref = 1'b1;
    #100 rst[0] = 1'b0;
    rst_ref = 1'b0;
    @(posedge clk) #5 sel[0] = 1'b1;
    #5 compare = 1'b1;
    #5 compare = 1'b0;
    sel[0] = 1'b0;
    $display("decision_fresh = %0d", decision);
    repeat (12) photon(0, line_mid);
    @(posedge clk) #5 sel[0] = 1'b1;
    #5 compare = 1'b1;
    #5 compare = 1'b0;
    sel[0] = 1'b0;
    $display("decision_counted = %0d", decision);

    $display("probe done");
    $finish;
  end
endmodule
