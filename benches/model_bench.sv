// ingate model bench
`timescale 1ns / 1ps

module model_bench;
  localparam int MOST = 4096;
  localparam real PERIOD = 50.0;
  localparam real CLOCK_RISE = 0.05;
  localparam real WINDOW_RISE = 25.05;
  localparam real WINDOW_LENGTH = 1.5;
  localparam real ANODE_SWING = 1.5;
  localparam real ANODE_HOLD = 20.0;

  real   supply = 1.8;
  real   vrst = 1.35;
  real   vref = 1.19;
  real   vtrim_hi = 0.0;
  real   vtrim_lo = 0.0;
  real   code_time [MOST];
  int    code_value [MOST];
  real   reset_start [MOST], reset_end [MOST];
  real   photon_time [MOST];
  int    photon_pixel [MOST];
  real   probe_time [MOST];
  int    probe_pixel [MOST];
  int    codes = 0, resets = 0, photons = 0, probes = 0;
  real   end_time = 0.0;

  real        anode [8];
  logic       clk = 1'b0;
  logic       window = 1'b0;
  logic [4:0] code = '0;
  logic       reset = 1'b0;
  real        col, ref_out;
  logic       decision;

  ingate dut (
    .anode0(anode[0]), .anode1(anode[1]), .anode2(anode[2]), .anode3(anode[3]),
    .anode4(anode[4]), .anode5(anode[5]), .anode6(anode[6]), .anode7(anode[7]),
    .vq(0.9), .vrst(vrst), .vref(vref), .vtrim_hi(vtrim_hi), .vtrim_lo(vtrim_lo), .vtransfer(0.45),
    .nbias(0.0), .window(window), .clk(clk),
    .code0(code[0]), .code1(code[1]), .code2(code[2]), .code3(code[3]), .code4(code[4]),
    .rst0(reset), .rst1(reset), .rst2(reset), .rst3(reset),
    .rst4(reset), .rst5(reset), .rst6(reset), .rst7(reset), .rst_ref(reset),
    .sel0(1'b0), .sel1(1'b0), .sel2(1'b0), .sel3(1'b0),
    .sel4(1'b0), .sel5(1'b0), .sel6(1'b0), .sel7(1'b0),
    .win_en(1'b1), .compare(1'b0),
    .col(col), .ref_out(ref_out), .decision(decision),
    .vdd(supply), .vss(0.0)
  );

  // read the schedule
  task automatic read_stimulus(input string path);
    int    file, fields;
    string kind, name;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't open %s", path);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s", kind);
      if (fields != 1) break;
      if (kind == "supply") fields = $fscanf(file, "%f\n", supply);
      else if (kind == "levels") fields = $fscanf(file, "%f %f %f %f\n", vrst, vref, vtrim_hi, vtrim_lo);
      else if (kind == "code") begin
        fields = $fscanf(file, "%f %d\n", code_time[codes], code_value[codes]);
        codes++;
      end else if (kind == "reset") begin
        fields = $fscanf(file, "%f %f\n", reset_start[resets], reset_end[resets]);
        resets++;
      end else if (kind == "photon") begin
        fields = $fscanf(file, "%f %d\n", photon_time[photons], photon_pixel[photons]);
        photons++;
      end else if (kind == "probe") begin
        fields = $fscanf(file, "%f %d %s\n", probe_time[probes], probe_pixel[probes], name);
        probes++;
      end else if (kind == "end") fields = $fscanf(file, "%f\n", end_time);
      else $fatal(1, "unknown line '%s' in %s", kind, path);
      if (fields < 1) $fatal(1, "garbled '%s' line in %s", kind, path);
      if (codes >= MOST || resets >= MOST || photons >= MOST || probes >= MOST)
        $fatal(1, "%s holds more than %0d events of a kind", path, MOST);
    end
    $fclose(file);
    if (end_time <= 0.0) $fatal(1, "%s gives no end time", path);
    if (vtrim_hi <= vtrim_lo) $fatal(1, "%s gives no trim levels", path);
    $display("schedule: %0d codes, %0d resets, %0d photons, %0d probes, %0.1f us", codes, resets,
             photons, probes, end_time / 1000.0);
  endtask

  // run the clock, and a window from each of its falls
  initial begin
    #(CLOCK_RISE);
    forever begin
      clk = 1'b1;
      #(WINDOW_RISE - CLOCK_RISE) clk = 1'b0;
      window = 1'b1;
      #(WINDOW_LENGTH) window = 1'b0;
      #(PERIOD - WINDOW_RISE + CLOCK_RISE - WINDOW_LENGTH);
    end
  end

  // play each kind of event in time order
  initial begin
    foreach (anode[pixel]) anode[pixel] = 0.0;
    read_stimulus("stimulus.txt");
    fork
      for (int index = 0; index < codes; index++) begin
        #(code_time[index] - $realtime) code = 5'(code_value[index]);
      end
      for (int index = 0; index < resets; index++) begin
        #(reset_start[index] - $realtime) reset = 1'b1;
        #(reset_end[index] - $realtime) reset = 1'b0;
      end
      for (int index = 0; index < photons; index++) begin
        #(photon_time[index] - $realtime) fire(photon_pixel[index]);
      end
      for (int index = 0; index < probes; index++) begin
        #(probe_time[index] - $realtime) report(index);
      end
    join
    #(end_time - $realtime) $finish;
  end

  // hold each anode high for a while after its avalanche
  for (genvar pixel = 0; pixel < 8; pixel++) begin : spad
    event fired;

    always @(fired) begin
      anode[pixel] = ANODE_SWING;
      #(ANODE_HOLD) anode[pixel] = 0.0;
    end
  end

  task automatic fire(input int pixel);
    case (pixel)
      0: -> spad[0].fired;
      1: -> spad[1].fired;
      2: -> spad[2].fired;
      3: -> spad[3].fired;
      4: -> spad[4].fired;
      5: -> spad[5].fired;
      6: -> spad[6].fired;
      default: -> spad[7].fired;
    endcase
  endtask

  task automatic report(input int index);
    real level;
    case (probe_pixel[index])
      0: level = dut.pixel0.store;
      1: level = dut.pixel1.store;
      2: level = dut.pixel2.store;
      3: level = dut.pixel3.store;
      4: level = dut.pixel4.store;
      5: level = dut.pixel5.store;
      6: level = dut.pixel6.store;
      default: level = dut.pixel7.store;
    endcase
    $display("probe%0d = %.9f", index, level);
  endtask
endmodule
