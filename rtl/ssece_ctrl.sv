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

  localparam logic [2:0] FIRST_STEP_LOG = 3'd6;  // step 64
  localparam int unsigned SKIP_CLOCKS = 340;

  // STATE
  logic       in_sc_q;         // the one sampler of in_sc for the counter
  logic [7:0] sc_code;         // code frozen for the running SC
  logic [7:0] elapsed;         // SC clocks after the first
  logic       reached;
  logic       search_active;
  logic       direction_up;
  logic [2:0] step_log;        // step = 2**step_log
  logic [4:0] entry_index;     // SC entries seen in this window
  logic       track_hold_b;    // hold that takes this window's sample
  logic       older_valid;
  logic [2:0] sense_step;
  logic       first_up;
  logic       second_up;
  logic [8:0] interval_count;
  logic       peak_skipped;

  logic       sc_entry;
  logic       sc_start;
  logic [4:0] last_entry;
  logic       sample_taken;
  logic       compare_ready;
  logic       newer_above;
  logic       better;
  logic [7:0] next_code;
  logic       next_direction_up;
  logic [2:0] next_step_log;

  // SHORT-CIRCUIT COUNTER
  // in_sc is sampled by a single flop with no second synchronizer stage, so the first
  // edge that sees it high is clock 1. A metastable sample has most of a 32 us clock
  // to resolve before anything reads it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) in_sc_q <= 1'b0;
    else        in_sc_q <= in_sc;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sc_code <= 8'd0;
      elapsed <= 8'd0;
      reached <= 1'b1;
    end else if (!in_sc_q) begin
      // With the search off the count takes code_in itself, so the SC that is running
      // when reset ends already has the set length rather than the reset code.
      sc_code <= search_en ? code : code_in;
      elapsed <= 8'd0;
      reached <= ((search_en ? code : code_in) == 8'd0);
    end else begin
      if (elapsed != 8'hff) elapsed <= elapsed + 8'd1;
      if ({1'b0, elapsed} + 9'd1 == {1'b0, sc_code}) reached <= 1'b1;
    end
  end

  // Both inputs of this AND are flops. They only move in opposite directions when
  // code_in crosses 0 on the clock before an SC starts, which the search never does.
  assign sc_done = in_sc_q & reached;

  // SC ENTRY AND INTERVAL TIMER
  assign sc_entry   = in_sc_q && (elapsed == 8'd0);

  // 2W - 1 for W = 1, 4, 8, 16
  always_comb
    case (window_sel)
      2'd0:    last_entry = 5'd1;
      2'd1:    last_entry = 5'd7;
      2'd2:    last_entry = 5'd15;
      default: last_entry = 5'd31;
    endcase

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      interval_count <= 9'd0;
    end else if (sc_entry) begin
      interval_count <= 9'd1;
    end else if (interval_count != 9'h1ff) begin
      interval_count <= interval_count + 9'd1;
    end
  end

  // DECISION
  assign sample_taken  = ps_track_a | ps_track_b;
  assign compare_ready = sample_taken & older_valid;
  assign newer_above   = ps_track_b ? (!first_up && second_up) : (first_up && !second_up);
  assign better        = compare_ready ? (newer_above && !peak_skipped) : 1'b1;

  // Step rule, kept in one place. A move that would leave 0..255 reverses and halves
  // once more and goes inward in the same decision.
  always_comb begin
    logic       direction;
    logic [2:0] log_step;
    logic [9:0] target;

    direction = better ? direction_up : !direction_up;
    log_step  = (better || step_log == 3'd0) ? step_log : step_log - 3'd1;
    target    = direction ? {2'b00, code} + (10'd1 << log_step) : {2'b00, code} - (10'd1 << log_step);

    if (target > 10'd255) begin
      direction = !direction;
      if (log_step != 3'd0) log_step = log_step - 3'd1;
      target = direction ? {2'b00, code} + (10'd1 << log_step) : {2'b00, code} - (10'd1 << log_step);
    end

    next_code         = 8'(target);
    next_direction_up = direction;
    next_step_log     = log_step;
  end

  // SEARCH
  // The track line rises on the same edge as in_sc_q, because a code-0 SC holds only
  // that edge. The raw in_sc is therefore sampled here too; a missed sample is caught
  // one clock later through in_sc_q.
  assign sc_start = (!in_sc_q && in_sc) || sc_entry;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code           <= 8'd0;
      search_active  <= 1'b0;
      direction_up   <= 1'b1;
      step_log       <= FIRST_STEP_LOG;
      entry_index    <= 5'd0;
      track_hold_b   <= 1'b0;
      older_valid    <= 1'b0;
      sense_step     <= 3'd0;
      first_up       <= 1'b0;
      second_up      <= 1'b0;
      peak_skipped   <= 1'b0;
      ps_track_a     <= 1'b0;
      ps_track_b     <= 1'b0;
      ps_swap        <= 1'b0;
      ps_strobe      <= 1'b0;
    end else if (!search_en) begin
      code           <= code_in;
      search_active  <= 1'b0;
      direction_up   <= 1'b1;
      step_log       <= FIRST_STEP_LOG;
      entry_index    <= 5'd0;
      track_hold_b   <= 1'b0;
      older_valid    <= 1'b0;
      sense_step     <= 3'd0;
      peak_skipped   <= 1'b0;
      ps_track_a     <= 1'b0;
      ps_track_b     <= 1'b0;
      ps_swap        <= 1'b0;
      ps_strobe      <= 1'b0;
    end else if (!search_active) begin
      code          <= 8'd0;
      search_active <= 1'b1;
    end else begin
      // track the last OC of the window
      if (sc_start && entry_index == last_entry && sense_step == 3'd0 && !sample_taken) begin
        ps_track_a <= !track_hold_b;
        ps_track_b <= track_hold_b;
      end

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
          if (sample_taken) begin
            code         <= next_code;
            direction_up <= next_direction_up;
            step_log     <= next_step_log;
            track_hold_b <= !track_hold_b;
            older_valid  <= 1'b1;
          end
          ps_swap      <= 1'b0;
          ps_track_a   <= 1'b0;
          ps_track_b   <= 1'b0;
          peak_skipped <= 1'b0;
          sense_step   <= 3'd0;
        end
      endcase
    end
  end

endmodule
