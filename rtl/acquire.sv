`timescale 1ns / 1ps

module acquire (
    input  logic       reference_clock,
    input  logic       oscillator_clock,
    input  logic       power_down,
    input  logic       reset_n,
    output logic [4:0] trim,
    output logic       injection_enable,
    output logic       ready
);

  localparam int unsigned WindowCycles = 256;
  localparam logic [8:0] TargetCount = 9'd256;
  localparam logic [2:0] LastBitStep = 3'd4;
  localparam logic [2:0] NeighbourStep = 3'd5;

  typedef enum logic [2:0] {
    RECOVER,
    SETTLE,
    COUNT,
    CLOSE,
    DONE
  } state_t;

  logic power_down_set;
  logic power_down_meta;
  logic power_down_sync;
  logic power_down_gate;

  logic clocks_enabled;
  logic ref_clock;
  logic out_clock;
  logic count_clock;

  logic ref_reset_n;
  logic out_reset_n;

  state_t state;
  logic [2:0] search_step;
  logic [4:0] test_bit;
  logic [7:0] window_timer;
  logic [8:0] held_count;
  logic held_is_upper;
  logic window_open;
  logic window_seen;
  logic settle_request;

  logic window_meta;
  logic window_sync;
  logic window_previous;
  logic settle_meta;
  logic settle_sync;
  logic [4:0] settle_count;
  logic [8:0] count;

  logic window_ack_meta;
  logic window_ack;
  logic settle_ack_meta;
  logic settle_ack;
  logic settled_meta;
  logic settled;

  logic [8:0] lower_count;
  logic [8:0] upper_count;
  logic [8:0] lower_distance;
  logic [8:0] upper_distance;
  logic upper_is_nearer;
  logic [4:0] kept_code;

  // power-down synchroniser
  // PD sets the first flop at once, so that a pulse shorter than a reference period is still seen,
  // and reaches the controller through a second flop on the ungated reference. The clock gates take
  // a third flop, so the controller is clocked at least once with PD seen before its clock stops.
  assign power_down_set = power_down | ~reset_n;

  always_ff @(posedge reference_clock or posedge power_down_set) begin
    if (power_down_set) power_down_meta <= 1'b1;
    else power_down_meta <= 1'b0;
  end

  always_ff @(posedge reference_clock or negedge reset_n) begin
    if (!reset_n) begin
      power_down_sync <= 1'b1;
      power_down_gate <= 1'b1;
    end else begin
      power_down_sync <= power_down_meta;
      power_down_gate <= power_down_sync;
    end
  end

  // clock gates
  assign clocks_enabled = ~(ready | power_down_gate);

  clock_gate reference_gate (
      .clock        (reference_clock),
      .enable       (clocks_enabled),
      .gated_clock  (ref_clock)
  );

  clock_gate oscillator_gate (
      .clock        (oscillator_clock),
      .enable       (clocks_enabled),
      .gated_clock  (out_clock)
  );

  clock_gate count_gate (
      .clock        (out_clock),
      .enable       (window_sync),
      .gated_clock  (count_clock)
  );

  // reset release per domain
  reset_release reference_release (
      .clock       (ref_clock),
      .reset_n     (reset_n),
      .released_n  (ref_reset_n)
  );

  reset_release oscillator_release (
      .clock       (out_clock),
      .reset_n     (reset_n),
      .released_n  (out_reset_n)
  );

  // requests into the oscillator domain
  always_ff @(posedge out_clock or negedge out_reset_n) begin
    if (!out_reset_n) begin
      window_meta     <= 1'b0;
      window_sync     <= 1'b0;
      window_previous <= 1'b0;
      settle_meta     <= 1'b0;
      settle_sync     <= 1'b0;
    end else begin
      window_meta     <= window_open;
      window_sync     <= window_meta;
      window_previous <= window_sync;
      settle_meta     <= settle_request;
      settle_sync     <= settle_meta;
    end
  end

  // settling edge counter
  always_ff @(posedge out_clock or negedge out_reset_n) begin
    if (!out_reset_n) settle_count <= '0;
    else if (!settle_sync) settle_count <= '0;
    else if (!settle_count[4]) settle_count <= settle_count + 5'd1;
  end

  // window counter
  // The first gated edge of a window loads one, so a count left by an aborted window is never added to.
  always_ff @(posedge count_clock or negedge out_reset_n) begin
    if (!out_reset_n) count <= '0;
    else if (!window_previous) count <= 9'd1;
    else if (count != '1) count <= count + 9'd1;
  end

  // acknowledgements into the reference domain
  always_ff @(posedge ref_clock or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      window_ack_meta <= 1'b0;
      window_ack      <= 1'b0;
      settle_ack_meta <= 1'b0;
      settle_ack      <= 1'b0;
      settled_meta    <= 1'b0;
      settled         <= 1'b0;
    end else begin
      window_ack_meta <= window_sync;
      window_ack      <= window_ack_meta;
      settle_ack_meta <= settle_sync;
      settle_ack      <= settle_ack_meta;
      settled_meta    <= settle_count[4];
      settled         <= settled_meta;
    end
  end

  // search decisions
  // Steps 0 to 4 test trim bits 4 to 0, step 5 is the neighbour window, and steps 6 and 7 end the
  // search, so no value of the step leaves the search without an end.
  assign test_bit = (search_step <= LastBitStep) ? 5'b10000 >> search_step : 5'b00000;
  assign kept_code = (count > TargetCount) ? trim & ~test_bit : trim;

  // neighbour comparison
  // The last bit window ran either the final code or its upper neighbour, so its count is held and
  // only the other code of the pair takes a window of its own.
  assign lower_count = held_is_upper ? count : held_count;
  assign upper_count = held_is_upper ? held_count : count;
  assign lower_distance = (lower_count > TargetCount) ? lower_count - TargetCount
                                                      : TargetCount - lower_count;
  assign upper_distance = (upper_count > TargetCount) ? upper_count - TargetCount
                                                      : TargetCount - upper_count;
  assign upper_is_nearer = upper_distance < lower_distance;

  // injection follows READY from its own flop
  assign injection_enable = ready;

  // search controller
  always_ff @(posedge ref_clock or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      state            <= RECOVER;
      search_step      <= '0;
      trim             <= 5'd16;
      held_count       <= '0;
      held_is_upper    <= 1'b0;
      window_timer     <= '0;
      window_open      <= 1'b0;
      window_seen      <= 1'b0;
      settle_request   <= 1'b0;
      ready            <= 1'b0;
    end else if (power_down_sync && state != DONE) begin
      state          <= RECOVER;
      window_open    <= 1'b0;
      settle_request <= 1'b0;
    end else begin
      case (state)
        RECOVER: begin
          if (!window_ack && !settle_ack && !settled) begin
            settle_request <= 1'b1;
            state          <= SETTLE;
          end
        end

        SETTLE: begin
          if (settled) begin
            settle_request <= 1'b0;
            window_open    <= 1'b1;
            window_seen    <= 1'b0;
            window_timer   <= '0;
            state          <= COUNT;
          end
        end

        COUNT: begin
          if (window_ack) window_seen <= 1'b1;
          window_timer <= window_timer + 8'd1;
          if (window_timer == 8'(WindowCycles - 1)) begin
            window_open <= 1'b0;
            state       <= CLOSE;
          end
        end

        CLOSE: begin
          if (window_ack) window_seen <= 1'b1;
          if (window_seen && !window_ack) begin
            state <= RECOVER;
            if (search_step < LastBitStep) begin
              search_step <= search_step + 3'd1;
              trim        <= kept_code | (test_bit >> 1);
            end else if (search_step == LastBitStep) begin
              search_step   <= NeighbourStep;
              held_count    <= count;
              held_is_upper <= count > TargetCount;
              if (count > TargetCount) trim <= kept_code;
              else if (kept_code == 5'd31) state <= DONE;
              else trim <= kept_code + 5'd1;
            end else if (search_step == NeighbourStep) begin
              if (upper_is_nearer && held_is_upper) trim <= trim + 5'd1;
              if (!upper_is_nearer && !held_is_upper) trim <= trim - 5'd1;
              state <= DONE;
            end else begin
              state <= DONE;
            end
          end
        end

        DONE: ready <= 1'b1;

        default: state <= RECOVER;
      endcase
    end
  end

endmodule
