// ingate controller
`timescale 1ns / 1ps

module controller_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);
  logic enable_latched;

  // hold the enable while clk is high
  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
endmodule

module controller #(
  parameter int TRIM_PIXEL = 0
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
  localparam logic [7:0] SETTLE_LAST     = 8'd199;
  localparam logic [7:0] RESET_LAST      = 8'd1;
  localparam logic [7:0] COUNT_LAST      = 8'd7;
  localparam logic [7:0] HALF_COUNT_LAST = 8'd3;
  localparam logic [7:0] COMPARE_LAST    = 8'd39;
  localparam logic [7:0] COMPARE_PULSE   = 8'd38;
  localparam logic [7:0] SLOT_LAST       = 8'd249;
  localparam logic [7:0] SIGNAL_SAMPLE   = 8'd40;
  localparam logic [7:0] PIXEL_RESET     = 8'd41;
  localparam logic [7:0] PIXEL_RESET_END = 8'd42;
  localparam logic [7:0] RESET_SAMPLE    = 8'd82;
  localparam logic [7:0] SELECT_LAST     = 8'd82;
  localparam logic [7:0] PIXEL_ADVANCE   = 8'd120;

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

  state_t     state, state_next;
  logic [7:0] count, count_next;
  logic [2:0] count_low;
  logic [4:0] count_high;
  logic [4:0] code_next;
  logic [2:0] bit_index, bit_index_next;
  logic [2:0] pixel, pixel_next;
  logic       select, select_next;
  logic       reset_pulse, reset_pulse_next;
  logic       win_en_next, expose_next, compare_next, sample_next, trim_done_next;
  logic       phase_end;
  logic [4:0] code_kept;

  assign count = {count_high, count_low};

  // find the last clock of each phase
  always_comb begin
    case (state)
      SETTLE, SETTLE_UP, FINAL: phase_end = count == SETTLE_LAST;
      RESET, GLOBAL:            phase_end = count == RESET_LAST;
      COUNT:                    phase_end = count == (bit_index == ROUNDING ?
                                                      HALF_COUNT_LAST : COUNT_LAST);
      COUNT_UP:                 phase_end = count == HALF_COUNT_LAST;
      COMPARE:                  phase_end = count == COMPARE_LAST;
      READOUT:                  phase_end = count == SLOT_LAST;
      default:                  phase_end = 1'b0;
    endcase
  end

  // clear the tested bit when the step is too large
  assign code_kept = decision ? code : code & ~(5'b1 << bit_index);

  // sequence the trim, load and readout
  always_comb begin
    state_next     = state;
    code_next      = code;
    bit_index_next = bit_index;
    pixel_next     = pixel;
    count_next     = (state == IDLE || phase_end) ? 8'd0 : count + 8'd1;

    case (state)
      IDLE:
        if (start) begin
          state_next     = SETTLE;
          code_next      = 5'b10000;
          bit_index_next = 3'd4;
        end else if (load) begin
          state_next = FINAL;
          code_next  = code_in;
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

      FINAL: begin
        pixel_next = 3'd0;
        if (phase_end) state_next = GLOBAL;
      end

      GLOBAL:
        if (phase_end) state_next = READOUT;

      READOUT:
        if (count_next == PIXEL_ADVANCE) pixel_next = pixel + 3'd1;

      default:
        state_next = IDLE;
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
      COMPARE: begin
        win_en_next = 1'b0;
        select_next = 1'b1;
        compare_next = count_next == COMPARE_PULSE;
      end
      GLOBAL:
        reset_pulse_next = 1'b1;
      READOUT: begin
        trim_done_next = 1'b1;
        select_next = count_next <= SELECT_LAST;
        reset_pulse_next = count_next >= PIXEL_RESET && count_next <= PIXEL_RESET_END;
        sample_next = count_next == SIGNAL_SAMPLE || count_next == RESET_SAMPLE;
      end
      default: ;
    endcase
  end

  // Gate each register group to the clocks where it changes. The counter is
  // split so that its upper five bits are clocked only on a carry or a clear.
  logic count_low_clk, count_high_clk, control_clk;
  logic [21:0] control, control_next;

  assign control = {state, code, bit_index, pixel, select, reset_pulse,
                    win_en, expose, compare, sample, trim_done};
  assign control_next = {state_next, code_next, bit_index_next, pixel_next,
                         select_next, reset_pulse_next, win_en_next,
                         expose_next, compare_next, sample_next, trim_done_next};

  controller_clock_gate count_low_gate (
    .clk(clk),
    .enable(count_next[2:0] != count[2:0]),
    .gated_clk(count_low_clk)
  );

  controller_clock_gate count_high_gate (
    .clk(clk),
    .enable(count_next[7:3] != count[7:3]),
    .gated_clk(count_high_clk)
  );

  controller_clock_gate control_gate (
    .clk(clk),
    .enable(control_next != control),
    .gated_clk(control_clk)
  );

  // update the registers
  always_ff @(posedge count_low_clk or negedge rst_n)
    if (!rst_n) count_low <= '0;
    else count_low <= count_next[2:0];

  always_ff @(posedge count_high_clk or negedge rst_n)
    if (!rst_n) count_high <= '0;
    else count_high <= count_next[7:3];

  always_ff @(posedge control_clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      code        <= '0;
      bit_index   <= '0;
      pixel       <= 3'(TRIM_PIXEL);
      select      <= 1'b0;
      reset_pulse <= 1'b0;
      win_en      <= 1'b0;
      expose      <= 1'b0;
      compare     <= 1'b0;
      sample      <= 1'b0;
      trim_done   <= 1'b0;
    end else begin
      state       <= state_next;
      code        <= code_next;
      bit_index   <= bit_index_next;
      pixel       <= pixel_next;
      select      <= select_next;
      reset_pulse <= reset_pulse_next;
      win_en      <= win_en_next;
      expose      <= expose_next;
      compare     <= compare_next;
      sample      <= sample_next;
      trim_done   <= trim_done_next;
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
