// Short-circuit counter and perturb-and-observe code search of the SSECE interface.
`timescale 1ns / 1ps

module ssece_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       in_sc,
    input  logic       ps_up,
    input  logic       search_en,
    input  logic [7:0] code_in,
    input  logic [1:0] window_sel,
    output logic       sc_done,
    output logic       ps_track_a,
    output logic       ps_track_b,
    output logic       ps_swap,
    output logic       ps_strobe,
    output logic [7:0] code
);

  localparam logic [2:0] FIRST_STEP_LOG   = 3'd6;  // step 64
  localparam logic [2:0] RESTART_STEP_LOG = 3'd3;  // step 8
  localparam int unsigned SKIP_CLOCKS = 340;

  // STATE
  logic       in_sc_meta;      // first synchroniser flop, read by the second only
  logic       in_sc_sync;
  logic       in_sc_last;
  logic [7:0] remaining;       // SC clocks left, frozen at 1
  logic       reached;
  logic [8:0] interval_count;
  logic       search_active;
  logic       direction_up;
  logic [2:0] step_log;        // step = 2**step_log
  logic [4:0] entry_index;     // SC entries seen in this window
  logic       track_hold_b;    // hold that takes the next window's sample
  logic       armed_a;
  logic       armed_b;
  logic       sample_seen;     // the armed hold has been through its SC
  logic       older_valid;
  logic [2:0] sense_step;
  logic       first_up;
  logic       second_up;
  logic       peak_skipped;
  logic [1:0] reversals;       // reversals made at step 1
  logic       holding;
  logic [9:0] hold_windows;

  logic       sc_entry;
  logic [7:0] count_code;
  logic [4:0] last_entry;
  logic       compare_ready;
  logic       newer_above;
  logic       better;
  logic [7:0] next_code;
  logic       next_direction_up;
  logic [2:0] next_step_log;
  logic       reversal;

  // SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      in_sc_meta <= 1'b0;
      in_sc_sync <= 1'b0;
      in_sc_last <= 1'b0;
    end else begin
      in_sc_meta <= in_sc;
      in_sc_sync <= in_sc_meta;
      in_sc_last <= in_sc_sync;
    end

  assign sc_entry = in_sc_sync && !in_sc_last;

  // SHORT-CIRCUIT COUNTER
  // in_sc_sync first shows the SC on edge 2, so codes 0 and 1 both end there and code N
  // on edge N + 1.
  assign count_code = search_en ? code : code_in;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remaining <= 8'd0;
      reached   <= 1'b0;
    end else if (!in_sc_sync) begin
      // With the search off the count takes code_in itself, so the SC that is running
      // when reset ends already has the set length rather than the reset code.
      remaining <= count_code;
      reached   <= (count_code <= 8'd1);
    end else begin
      if (remaining > 8'd1) remaining <= remaining - 8'd1;
      if (remaining == 8'd2) reached <= 1'b1;
    end
  end

  // Both inputs of this AND are flops. They only move in opposite directions when the
  // counted code crosses 1 on the second edge of an SC, which takes a code_in or
  // search_en change on that very edge.
  assign sc_done = in_sc_sync & reached;

  // INTERVAL TIMER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      interval_count <= 9'd0;
    end else if (sc_entry) begin
      interval_count <= 9'd1;
    end else if (interval_count != 9'h1ff) begin
      interval_count <= interval_count + 9'd1;
    end
  end

  // 2W - 1 for W = 1, 4, 8, 16
  always_comb
    case (window_sel)
      2'd0:    last_entry = 5'd1;
      2'd1:    last_entry = 5'd7;
      2'd2:    last_entry = 5'd15;
      default: last_entry = 5'd31;
    endcase

  // TRACK LINES
  // A code-0 or code-1 SC ends on edge 2, the first edge that in_sc_sync shows it, so no
  // flop can raise the track line inside it. The line is therefore raised by in_sc itself,
  // gated with a hold armed early in the OC before, which closes the hold through the
  // whole SC (it resets with the divider) without sampling in_sc. in_sc_sync and then
  // sample_seen keep it high through the OC, and the strobes drop it.
  assign ps_track_a = armed_a & (in_sc | in_sc_sync | sample_seen);
  assign ps_track_b = armed_b & (in_sc | in_sc_sync | sample_seen);

  // DECISION
  // No strobe while the code is held. The holds still take turns, so the first decision
  // after the restart finds the held code's peak in the older hold.
  assign compare_ready = sample_seen & older_valid & !holding;
  assign newer_above   = armed_b ? (!first_up && second_up) : (first_up && !second_up);
  assign better        = compare_ready ? (newer_above && !peak_skipped) : 1'b1;

  // halving, down to step 1
  function automatic logic [2:0] halved(input logic [2:0] log_step);
    return (log_step == 3'd0) ? 3'd0 : log_step - 3'd1;
  endfunction

  // Step rule, kept in one place. A move that would leave 0..255 reverses, halves the
  // step once more and goes inward in the same decision, which counts as one reversal.
  // The restart after a hold goes up from the held code at step 8 through the same rule.
  always_comb begin
    logic       up_before;
    logic       direction;
    logic       crossed;
    logic [2:0] log_step;
    logic [7:0] below_step;

    up_before = holding ? 1'b1 : direction_up;
    log_step  = holding ? RESTART_STEP_LOG : step_log;
    direction = better ? up_before : !up_before;
    if (!better) log_step = halved(log_step);

    // code + step passes 255 when code[7:log_step] is all ones, code - step passes 0
    // when it is all zeros
    below_step = (8'd1 << log_step) - 8'd1;
    crossed    = direction ? ((code | below_step) == 8'hff) : ((code & ~below_step) == 8'h00);
    if (crossed) begin
      direction = !direction;
      log_step  = halved(log_step);
    end

    next_code         = direction ? code + (8'd1 << log_step) : code - (8'd1 << log_step);
    next_direction_up = direction;
    next_step_log     = log_step;
    reversal          = !better || crossed;
  end

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code           <= 8'd0;
      search_active  <= 1'b0;
      direction_up   <= 1'b1;
      step_log       <= FIRST_STEP_LOG;
      entry_index    <= 5'd0;
      track_hold_b   <= 1'b0;
      armed_a        <= 1'b0;
      armed_b        <= 1'b0;
      sample_seen    <= 1'b0;
      older_valid    <= 1'b0;
      sense_step     <= 3'd0;
      first_up       <= 1'b0;
      second_up      <= 1'b0;
      peak_skipped   <= 1'b0;
      reversals      <= 2'd0;
      holding        <= 1'b0;
      hold_windows   <= 10'd0;
      ps_swap        <= 1'b0;
      ps_strobe      <= 1'b0;
    end else if (!search_en) begin
      code           <= code_in;
      search_active  <= 1'b0;
      direction_up   <= 1'b1;
      step_log       <= FIRST_STEP_LOG;
      entry_index    <= 5'd0;
      track_hold_b   <= 1'b0;
      armed_a        <= 1'b0;
      armed_b        <= 1'b0;
      sample_seen    <= 1'b0;
      older_valid    <= 1'b0;
      sense_step     <= 3'd0;
      peak_skipped   <= 1'b0;
      reversals      <= 2'd0;
      holding        <= 1'b0;
      hold_windows   <= 10'd0;
      ps_swap        <= 1'b0;
      ps_strobe      <= 1'b0;
    end else if (!search_active) begin
      code          <= 8'd0;
      search_active <= 1'b1;
    end else begin
      // arm the next hold once the SC before the window's last one is over
      if (!armed_a && !armed_b && !in_sc_sync && sense_step == 3'd0 && entry_index == last_entry) begin
        armed_a <= !track_hold_b;
        armed_b <= track_hold_b;
      end
      if ((armed_a || armed_b) && in_sc_sync) sample_seen <= 1'b1;

      // count entries and skipped peaks
      if (sc_entry) begin
        entry_index <= (entry_index >= last_entry) ? 5'd0 : entry_index + 5'd1;
        if (interval_count > SKIP_CLOCKS[8:0]) peak_skipped <= 1'b1;
      end

      // compare the holds twice, then decide
      case (sense_step)
        3'd0: if (sc_entry && entry_index == 5'd0) begin
          ps_strobe  <= compare_ready;
          sense_step <= 3'd1;
        end
        3'd1: begin
          first_up   <= ps_up;
          ps_strobe  <= 1'b0;
          sense_step <= 3'd2;
        end
        3'd2: begin
          ps_swap    <= compare_ready;
          sense_step <= 3'd3;
        end
        3'd3: begin
          ps_strobe  <= compare_ready;
          sense_step <= 3'd4;
        end
        3'd4: begin
          second_up  <= ps_up;
          ps_strobe  <= 1'b0;
          sense_step <= 3'd5;
        end
        default: begin
          if (sample_seen) begin
            track_hold_b <= !track_hold_b;
            older_valid  <= 1'b1;

            // The held code is the one this decision moves to, and the count covers
            // reversals made at step 1, not the one that halves the step to 1.
            if (holding) begin
              hold_windows <= hold_windows + 10'd1;
              if (hold_windows == 10'h3ff) begin
                holding      <= 1'b0;
                code         <= next_code;
                direction_up <= next_direction_up;
                step_log     <= next_step_log;
              end
            end else begin
              code         <= next_code;
              direction_up <= next_direction_up;
              step_log     <= next_step_log;
              if (reversal && step_log == 3'd0) begin
                reversals <= reversals + 2'd1;
                if (reversals == 2'd3) begin
                  holding      <= 1'b1;
                  hold_windows <= 10'd0;
                end
              end
            end
          end
          ps_swap      <= 1'b0;
          armed_a      <= 1'b0;
          armed_b      <= 1'b0;
          sample_seen  <= 1'b0;
          peak_skipped <= 1'b0;
          sense_step   <= 3'd0;
        end
      endcase
    end
  end

endmodule
