// ingate pixel model
`timescale 1ns / 1ps

module pixel (
  input  real  anode,
  input  real  win,
  input  logic rst,
  input  logic sel,
  input  logic preset,
  input  real  vrst,
  input  real  vdd,
  output real  follower,
  output real  counted
);
  import ingate_model_parameters::*;

  localparam real AVALANCHE_V = 0.75;
  localparam real SHARE_FLOOR = 0.005;
  localparam real DROOP_UPDATE_NS = 100.0;
  localparam real FAR_NS = 1.0e9;

  // A photon while the line is shut waits this long for a following window,
  // beyond which that window's share is below exp(-40).
  localparam real LOOKAHEAD_NS = (GATE_OPEN_NS < 0.0 ? -GATE_OPEN_NS : 0.0) + 40.0 * GATE_OPEN_TAU_NS;

  real     step_scale = 1.0;
  real     store = 0.0;
  real     shares = 0.0;
  int      count = 0;
  realtime drooped = 0.0;
  logic    line_open = 1'b0;
  realtime opened = -FAR_NS;
  realtime closed = -FAR_NS;
  realtime preset_rose = -FAR_NS;
  real     vwl = 0.0;
  real     anode_before = 0.0;

  // bucket packet waiting for its refill
  logic    waiting = 1'b0;
  realtime packet_close = -FAR_NS;
  real     packet_share = 0.0;
  real     packet_level = 0.0;

  // step at count n and window level vwl, in mV
  function automatic real step(input int n, input real level);
    return STEP_GAIN * (CUT_V - level) * 1000.0 * (1.0 - STEP_DRIFT * n);
  endfunction

  // share of a step for a photon at t in the window from t_open to t_close
  function automatic real gate(input realtime t, input realtime t_open, input realtime t_close);
    return 1.0 / ((1.0 + $exp(-(t - t_open - GATE_OPEN_NS) / GATE_OPEN_TAU_NS)) *
                  (1.0 + $exp((t - t_close - GATE_CLOSE_NS) / GATE_CLOSE_TAU_NS)));
  endfunction

  // apply the hold droop up to now
  task automatic droop();
    if (rst !== 1'b1) store -= DROOP_MV_PER_US * ($realtime - drooped) / 1.0e6;
    drooped = $realtime;
  endtask

  always begin
    #(DROOP_UPDATE_NS);
    droop();
  end

  // follow the window line through its 50% level
  always @(win) begin
    if (!line_open && win < vdd / 2.0) begin
      line_open = 1'b1;
      opened = $realtime;
    end else if (line_open && win >= vdd / 2.0) begin
      line_open = 1'b0;
      closed = $realtime;
    end
    if (line_open) vwl = win;
  end

  // Hold the store at vrst, then release. The reset takes the refill of a
  // waiting packet, so the packet is dropped.
  always @(rst, vrst)
    if (rst === 1'b1) begin
      store = vrst;
      count = 0;
      waiting = 1'b0;
      drooped = $realtime;
    end

  always @(negedge rst) begin
    store = vrst - RELEASE_MV / 1000.0;
    count = 0;
    drooped = $realtime;
  end

  // Find the photon's window and wait until both of its edges are known. A
  // photon while the line is shut takes the nearer of the window before it and
  // the one after.
  task automatic count_photon();
    realtime arrival, last_open, last_close, t_open, t_close;
    real level, share;

    arrival = $realtime;
    level = vwl;
    if (line_open) begin
      t_open = opened;
      @(negedge line_open);
      t_close = closed;
    end else begin
      last_open = opened;
      last_close = closed;
      #(LOOKAHEAD_NS);
      if (opened >= arrival && opened - arrival < arrival - last_close) begin
        t_open = opened;
        if (line_open) @(negedge line_open);
        t_close = closed;
      end else begin
        t_open = last_open;
        t_close = last_close;
      end
    end

    share = gate(arrival, t_open, t_close);
    if (rst === 1'b1 || share < SHARE_FLOOR) return;

    // The preset refills a bucket from vq while it is high, so the store gives
    // nothing for a window that shuts then or whose refill has already ended.
    if (preset === 1'b1 || preset_rose >= t_close) return;

    // The bucket empties once a window, so a second photon in the same window
    // adds only what the first left. With the clock stopped low, the refill of
    // an earlier window has ended by the next one.
    if (waiting && packet_close == t_close) begin
      if (share <= packet_share) return;
      shares += share - packet_share;
    end else begin
      land();
      shares += share;
    end
    waiting = 1'b1;
    packet_close = t_close;
    packet_share = share;
    packet_level = level;
  endtask

  // lower the store by a waiting packet
  task automatic land();
    if (!waiting) return;
    waiting = 1'b0;
    droop();
    store -= step_scale * step(count, packet_level) * packet_share / 1000.0;
    count++;
  endtask

  // land the packet when the preset ends its refill
  always @(posedge preset) begin
    preset_rose = $realtime;
    land();
  end

  // count each avalanche unless the select keeper holds node2 low
  always @(anode) begin
    if (anode_before < AVALANCHE_V && anode >= AVALANCHE_V && sel === 1'b0 && rst === 1'b0)
      fork
        count_photon();
      join_none
    anode_before = anode;
  end

  assign follower = FOLLOWER_GAIN * store - FOLLOWER_SHIFT_V;
  assign counted = shares;
endmodule
