// ingate controller
`timescale 1ns / 1ps

module controller_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);
`ifdef SYNTHESIS
  // Use the kit's integrated gate. A latch and an AND gate placed apart give a
  // runt pulse at clk's fall, where the window opens, when the AND sees clk late.
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  logic enable_latched;

  // hold the enable while clk is high
  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif
endmodule

module controller_clock_inverter (
  input  logic in,
  output logic out
);
`ifdef SYNTHESIS
  // keep a kit cell here, where the timing flow puts a generated clock
  sky130_fd_sc_hd__inv_1 inverter (.A(in), .Y(out));
`else
  assign out = !in;
`endif
endmodule

module controller_toggle #(
  parameter bit FALLING = 1'b0
) (
  input  logic clk,
  input  logic clear_n,
  output logic q
);
`ifdef SYNTHESIS
  // Place the kit's flops with both outputs. Q_N feeds the toggle with no
  // inverter, and these flops' clocks draw less than the ones synthesis picks.
  logic q_n;

  if (FALLING) begin : falling
    sky130_fd_sc_hd__dfbbn_1 flop (
      .CLK_N(clk), .D(q_n), .RESET_B(clear_n), .SET_B(1'b1), .Q(q), .Q_N(q_n)
    );
  end else begin : rising
    sky130_fd_sc_hd__dfrbp_1 flop (.CLK(clk), .D(q_n), .RESET_B(clear_n), .Q(q), .Q_N(q_n));
  end
`else
  logic edge_clk;

  assign edge_clk = FALLING ? !clk : clk;

  always_ff @(posedge edge_clk or negedge clear_n)
    if (!clear_n) q <= 1'b0;
    else q <= !q;
`endif
endmodule

module controller #(
  parameter int TRIM_PIXEL = 0,
  // A bench may shorten the wait part to shorten the frame. 250 clocks read
  // every pixel 10,000 times a second, and a slot needs at least 91.
  parameter int SLOT_CLOCKS = 250
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       load,
  input  logic [4:0] code_in,
  input  logic       decision,
  output logic [4:0] code,
  output logic [7:0] rst,
  output logic       rst_ref,
  output logic [7:0] sel,
  output logic       win_en,
  output logic       expose,
  output logic       compare,
  output logic       sample,
  output logic       trim_done
);
  // set the phase lengths and slot clocks
  localparam logic [7:0] SETTLE4_LAST    = 8'd151;
  localparam logic [7:0] SETTLE3_LAST    = 8'd111;
  localparam logic [7:0] SETTLE2_LAST    = 8'd87;
  localparam logic [7:0] SETTLE1_LAST    = 8'd71;
  localparam logic [7:0] SETTLE0_LAST    = 8'd63;
  localparam logic [7:0] COUNT_LAST      = 8'd7;
  localparam logic [7:0] COMPARE_LAST    = 8'd15;
  localparam logic [7:0] COMPARE_PULSE   = 8'd14;
  localparam logic [7:0] SIGNAL_SAMPLE   = 8'd40;
  localparam logic [7:0] PIXEL_RESET_END = 8'd42;
  localparam logic [7:0] RESET_SAMPLE    = 8'd82;
  localparam logic [7:0] SLOT_LAST       = 8'(SLOT_CLOCKS - 1);

  // Split each readout slot into a signal part (clocks 0 to 39), a reset part
  // (40 and 41), a level part (42 to 81), a release part (82 to 89) and a
  // wait part (90 to 249). Each part restarts the counter, so the matched
  // counts stay few and small.
  localparam logic [7:0] RELEASE_CLOCKS  = 8'd8;
  localparam logic [7:0] SIGNAL_LAST     = SIGNAL_SAMPLE - 8'd1;
  localparam logic [7:0] LEVEL_LAST      = RESET_SAMPLE - PIXEL_RESET_END - 8'd1;
  localparam logic [7:0] RELEASE_LAST    = RELEASE_CLOCKS - 8'd1;
  localparam logic [7:0] WAIT_LAST       = SLOT_LAST - RESET_SAMPLE - RELEASE_CLOCKS;

  // The rounding trial follows bit 0, so its bit index wraps to 7.
  localparam logic [2:0] ROUNDING = 3'd7;

  typedef enum logic [3:0] {
    IDLE,
    SETTLE,
    RESET,
    COUNT,
    SETTLE_UP,
    COUNT_UP,
    COMPARE,
    FINAL,
    GLOBAL,
    READOUT
  } state_t;

  typedef enum logic [2:0] {
    SIGNAL_PART,
    RESET_PART,
    LEVEL_PART,
    RELEASE_PART,
    WAIT_PART
  } part_t;

  state_t     state, state_next;
  part_t      part, part_next;
  logic [7:0] count;
  logic [4:0] code_next;
  logic [2:0] bit_index, bit_index_next;
  logic [2:0] pixel, pixel_next;
  logic       select, select_next;
  logic       reset_pulse, reset_pulse_next;
  logic       win_en_next, expose_next, compare_next, sample_next, trim_done_next;
  logic       count_hold, half, half_next;
  logic       phase_end, part_end, half_end, restart;
  logic [4:0] code_kept;
  logic       reset_meta, reset_n;
  logic       start_meta, start_sync, load_meta, load_sync;

  // Match the current count. Every matched count ends in three ones except
  // the compare pulse, so the decode of the low bits stays small.
  function automatic logic at(input logic [7:0] clock);
    return count == clock;
  endfunction

  // Size each settle to the code step before it. The first trial follows the
  // start of the windows and a step of 16 codes, and each later bit halves the
  // step. The rounding trial and the final settle move by one code at most.
  // vwl settles with a time constant near 1.3 us and must come within a
  // quarter of a code.
  function automatic logic [7:0] settle_last(input logic [2:0] index);
    case (index)
      3'd4:    return SETTLE4_LAST;
      3'd3:    return SETTLE3_LAST;
      3'd2:    return SETTLE2_LAST;
      3'd1:    return SETTLE1_LAST;
      default: return SETTLE0_LAST;
    endcase
  endfunction

  // The clock after a restart holds the count at 0, so a phase of two clocks
  // ends on the first clock without the hold.
  logic second_clock;

  assign second_clock = !count_hold;

  // find the last clock of each phase
  always_comb begin
    case (state)
      SETTLE, SETTLE_UP, FINAL: phase_end = at(settle_last(bit_index));
      RESET, GLOBAL:            phase_end = second_clock;
      COUNT:                    phase_end = bit_index == ROUNDING ? second_clock && half
                                                                  : at(COUNT_LAST);
      COUNT_UP:                 phase_end = second_clock && half;
      COMPARE:                  phase_end = at(COMPARE_LAST);
      default:                  phase_end = 1'b0;
    endcase
  end

  // run the four-clock count phases as two halves of two clocks
  assign half_end = ((state == COUNT && bit_index == ROUNDING) || state == COUNT_UP) &&
                    second_clock && !half;

  // find the last clock of each readout part
  logic part_last;

  always_comb
    case (part)
      SIGNAL_PART:  part_last = at(SIGNAL_LAST);
      RESET_PART:   part_last = second_clock;
      LEVEL_PART:   part_last = at(LEVEL_LAST);
      RELEASE_PART: part_last = at(RELEASE_LAST);
      WAIT_PART:    part_last = at(WAIT_LAST);
      default:      part_last = 1'b0;
    endcase

  assign part_end = state == READOUT && part_last;

  assign restart = state == IDLE || phase_end || half_end || part_end;

  // clear the tested bit when the step is too large
  assign code_kept = decision ? code : code & ~(5'b1 << bit_index);

  // sequence the trim, load and readout
  always_comb begin
    state_next     = state;
    code_next      = code;
    bit_index_next = bit_index;
    half_next      = half_end || (half && !phase_end);

    case (state)
      IDLE:
        if (start_sync) begin
          state_next     = SETTLE;
          code_next      = 5'b10000;
          bit_index_next = 3'd4;
        end else if (load_sync) begin
          state_next     = FINAL;
          code_next      = code_in;
          bit_index_next = 3'd4;
        end

      SETTLE:
        if (phase_end) state_next = RESET;

      RESET:
        if (phase_end) state_next = COUNT;

      COUNT:
        if (phase_end) begin
          if (bit_index == ROUNDING) begin
            state_next = SETTLE_UP;
            code_next  = code + 5'd1;
          end else begin
            state_next = COMPARE;
          end
        end

      SETTLE_UP:
        if (phase_end) state_next = COUNT_UP;

      COUNT_UP:
        if (phase_end) state_next = COMPARE;

      COMPARE:
        if (phase_end) begin
          if (bit_index == ROUNDING) begin
            state_next = FINAL;
            if (!decision) code_next = code - 5'd1;
          end else if (bit_index != 3'd0) begin
            state_next     = SETTLE;
            code_next      = code_kept | (5'b1 << (bit_index - 3'd1));
            bit_index_next = bit_index - 3'd1;
          end else if (code_kept == 5'd31) begin
            state_next = FINAL;
            code_next  = code_kept;
          end else begin
            state_next     = SETTLE;
            code_next      = code_kept;
            bit_index_next = ROUNDING;
          end
        end

      FINAL:
        if (phase_end) state_next = GLOBAL;

      GLOBAL:
        if (phase_end) state_next = READOUT;

      READOUT: ;

      default:
        state_next = IDLE;
    endcase
  end

  // Step through the readout parts. The pixel index moves at the end of the
  // release part, while select and reset are both low.
  always_comb begin
    part_next  = part;
    pixel_next = pixel;
    if (state == FINAL) pixel_next = 3'd0;
    if (part_end)
      case (part)
        SIGNAL_PART:  part_next = RESET_PART;
        RESET_PART:   part_next = LEVEL_PART;
        LEVEL_PART:   part_next = RELEASE_PART;
        RELEASE_PART: begin
          part_next  = WAIT_PART;
          pixel_next = pixel + 3'd1;
        end
        default:      part_next = SIGNAL_PART;
      endcase
  end

  // decode the outputs for the coming clock
  always_comb begin
    select_next = 1'b0;
    reset_pulse_next = 1'b0;
    sample_next = 1'b0;
    compare_next = 1'b0;
    expose_next = 1'b0;
    win_en_next = 1'b1;
    trim_done_next = 1'b0;
    case (state_next)
      IDLE:
        win_en_next = 1'b0;
      RESET: begin
        select_next = 1'b1;
        reset_pulse_next = 1'b1;
      end
      COUNT, COUNT_UP:
        expose_next = 1'b1;
      // Keep the windows running through the compare. A pause of even 40
      // clocks moves vwl by tens of millivolts, and the next trial's counts
      // would come out too large.
      COMPARE: begin
        select_next = 1'b1;
        compare_next = !restart && at(COMPARE_PULSE - 8'd1);
      end
      GLOBAL:
        reset_pulse_next = 1'b1;
      READOUT: begin
        trim_done_next = 1'b1;
        select_next = part == SIGNAL_PART || part == RESET_PART || part == LEVEL_PART ||
                      (part == WAIT_PART && part_end);
        reset_pulse_next = part == RESET_PART;
        sample_next = part_end && (part == SIGNAL_PART || part == LEVEL_PART);
      end
      default: ;
    endcase
  end

  // Count the phase clocks in a ripple counter. count[0] toggles on the fall
  // of clk, and each upper bit on the fall of the bit below through an
  // inverter, on whose output the timing flow creates that stage's generated
  // clock. The count moves in the second half of a clock and is read through
  // the decode at the next rising edge, so paths from the counter have half a
  // clock for setup and for hold, which keeps delay cells off its nets.
  logic count_clear_n;

  // Clear the counter for the clock after each restart. count_hold is set at
  // the restart edge and released at the first rising edge without one, half
  // a clock before count[0] first toggles.
  assign count_clear_n = reset_n & !count_hold;

  controller_toggle #(.FALLING(1'b1)) low (.clk(clk), .clear_n(count_clear_n), .q(count[0]));

  for (genvar i = 1; i < 8; i++) begin : ripple
    logic stage_clk;

    controller_clock_inverter clock_inverter (.in(count[i - 1]), .out(stage_clk));
    controller_toggle stage (.clk(stage_clk), .clear_n(count_clear_n), .q(count[i]));
  end

  // Clock each register group only when it changes. The group gates are fed
  // from control_clk, so they see a clock only on the edges that change a
  // register.
  logic        control_clk, state_clk, trim_clk, slot_clk, readout_clk, input_clk;
  logic [12:0] state_bits, state_bits_next;
  logic [3:0]  trim_outputs, trim_outputs_next;
  logic [3:0]  slot_outputs, slot_outputs_next;
  logic        state_change, trim_change, slot_change, readout_change, idle;

  assign state_bits        = {state, code, bit_index, half};
  assign state_bits_next   = {state_next, code_next, bit_index_next, half_next};
  assign trim_outputs      = {win_en, expose, compare, trim_done};
  assign trim_outputs_next = {win_en_next, expose_next, compare_next, trim_done_next};
  assign slot_outputs      = {select, reset_pulse, sample, count_hold};
  assign slot_outputs_next = {select_next, reset_pulse_next, sample_next, restart};

  assign state_change   = state_bits_next != state_bits;
  assign trim_change    = trim_outputs_next != trim_outputs;
  assign slot_change    = slot_outputs_next != slot_outputs;
  assign readout_change = pixel_next != pixel || part_next != part;
  assign idle           = state == IDLE;

  controller_clock_gate control_gate (
    .clk(clk),
    .enable(state_change || trim_change || slot_change || readout_change || idle),
    .gated_clk(control_clk)
  );

  controller_clock_gate state_gate (
    .clk(control_clk),
    .enable(state_change),
    .gated_clk(state_clk)
  );

  controller_clock_gate trim_gate (
    .clk(control_clk),
    .enable(trim_change),
    .gated_clk(trim_clk)
  );

  controller_clock_gate slot_gate (
    .clk(control_clk),
    .enable(slot_change),
    .gated_clk(slot_clk)
  );

  controller_clock_gate readout_gate (
    .clk(control_clk),
    .enable(readout_change),
    .gated_clk(readout_clk)
  );

  // Clock the synchronisers only in idle. The state is held in idle until the
  // reset synchroniser has released it, and start and load are ignored after.
  controller_clock_gate input_gate (
    .clk(control_clk),
    .enable(idle),
    .gated_clk(input_clk)
  );

  // Assert the reset at once and release it on a clock edge, two flops after
  // rst_n rises. start and load pass two flops each. Their flops are cleared
  // by rst_n itself, so that a start held through the release is sampled
  // while the reset synchroniser still counts.
  always_ff @(posedge input_clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      load_meta  <= 1'b0;
      load_sync  <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
      start_meta <= start;
      start_sync <= start_meta;
      load_meta  <= load;
      load_sync  <= load_meta;
    end

  // update the registers
  always_ff @(posedge state_clk or negedge reset_n)
    if (!reset_n) begin
      state     <= IDLE;
      code      <= '0;
      bit_index <= '0;
      half      <= 1'b0;
    end else begin
      state     <= state_next;
      code      <= code_next;
      bit_index <= bit_index_next;
      half      <= half_next;
    end

  always_ff @(posedge trim_clk or negedge reset_n)
    if (!reset_n) begin
      win_en    <= 1'b0;
      expose    <= 1'b0;
      compare   <= 1'b0;
      trim_done <= 1'b0;
    end else begin
      win_en    <= win_en_next;
      expose    <= expose_next;
      compare   <= compare_next;
      trim_done <= trim_done_next;
    end

  always_ff @(posedge slot_clk or negedge reset_n)
    if (!reset_n) begin
      select      <= 1'b0;
      reset_pulse <= 1'b0;
      sample      <= 1'b0;
      count_hold  <= 1'b1;
    end else begin
      select      <= select_next;
      reset_pulse <= reset_pulse_next;
      sample      <= sample_next;
      count_hold  <= restart;
    end

  always_ff @(posedge readout_clk or negedge reset_n)
    if (!reset_n) begin
      pixel <= 3'(TRIM_PIXEL);
      part  <= SIGNAL_PART;
    end else begin
      pixel <= pixel_next;
      part  <= part_next;
    end

  // Decode select and reset from registered gates. The pixel index only moves
  // while both gates are low, so a decoder glitch never reaches a pixel.
  always_comb
    for (int i = 0; i < 8; i++) begin
      sel[i] = select & (pixel == 3'(i));
      rst[i] = reset_pulse & (!trim_done | pixel == 3'(i));
    end

  assign rst_ref = reset_pulse;
endmodule
