// Half-cycle driver, power-sense model and check bookkeeping around ssece_ctrl.
`timescale 1ns / 1ps

module ssece_env;

  localparam time HALF_CLOCK = 16us;

  // comparator modes
  localparam int ORACLE    = 0;  // answers so that the newer hold reads oracle_better
  localparam int ALWAYS_UP = 1;
  localparam int MODEL     = 2;  // holds take peak_of(code), offset added to the + input
  localparam int TABLE     = 3;  // holds take the model's settled peak at table_row

  // DUT
  logic       clk = 1'b0;
  logic       rst_n;
  logic       in_sc = 1'b0;
  logic       ps_up;
  logic       search_en = 1'b0;
  logic [7:0] code_in = 8'd0;
  logic [1:0] window_sel = 2'd0;
  logic       sc_done;
  logic       ps_track_a;
  logic       ps_track_b;
  logic       ps_swap;
  logic       ps_strobe;
  logic [7:0] code;

  ssece_ctrl dut (.*);

  always #HALF_CLOCK clk = !clk;

  `include "peak_table.svh"

  // BOOKKEEPING
  int  checks = 0;
  int  failures = 0;
  int  clocks = 0;
  int  sc_count = 0;
  int  strobes_since_track = 0;
  int  mode = ORACLE;
  int  table_row = 0;
  bit  oracle_better = 1'b1;
  real offset = 0.0;
  real peak_center = 188.0;

  always @(posedge clk) clocks++;

  task automatic check(input bit ok, input string what);
    checks++;
    if (ok) $display("PASS %s", what);
    else begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic flag(input string what);
    checks++;
    failures++;
    $display("FAIL %s (at %0t)", what, $time);
  endtask

  function automatic real peak_of(input int value);
    if (mode == TABLE) return peak_table_v[table_row][value];
    return 1000.0 - (value - peak_center) * (value - peak_center) / 16.0;
  endfunction

  function automatic int table_optimum(input int row);
    int best = 0;
    for (int value = 1; value < 256; value++)
      if (peak_table_v[row][value] > peak_table_v[row][best]) best = value;
    return best;
  endfunction

  function automatic int window_length();
    return (window_sel == 2'd0) ? 1 : (window_sel == 2'd1) ? 4 : (window_sel == 2'd2) ? 8 : 16;
  endfunction

  // SAMPLE-HOLDS
  // Each hold follows the power sense: its switch is the track line while not yet held,
  // the divider resets it in SC, pk holds it, and a low track line clears the held latch.
  bit  held_a = 1'b0;
  bit  held_b = 1'b0;
  bit  reset_a = 1'b0;
  bit  reset_b = 1'b0;
  real hold_a = 0.0;
  real hold_b = 0.0;
  int  taken_a = -1;           // half-cycle whose peak the hold carries
  int  taken_b = -1;
  logic switch_a;
  logic switch_b;

  assign switch_a = ps_track_a && !held_a;
  assign switch_b = ps_track_b && !held_b;

  always @(negedge ps_track_a) held_a = 1'b0;
  always @(negedge ps_track_b) held_b = 1'b0;

  always @(switch_a or in_sc)
    if (!switch_a) reset_a = 1'b0;
    else if (in_sc) begin
      reset_a = 1'b1;
      hold_a  = 0.0;
    end

  always @(switch_b or in_sc)
    if (!switch_b) reset_b = 1'b0;
    else if (in_sc) begin
      reset_b = 1'b1;
      hold_b  = 0.0;
    end

  task automatic peak_detected(input real level);
    if (switch_a) begin
      if (!reset_a) flag("hold A joined the divider after its SC");
      hold_a  = level;
      taken_a = sc_count;
      held_a  = 1'b1;
    end
    if (switch_b) begin
      if (!reset_b) flag("hold B joined the divider after its SC");
      hold_b  = level;
      taken_b = sc_count;
      held_b  = 1'b1;
    end
  endtask

  // COMPARATOR
  // The output is unknown outside a strobe, so a read at the wrong time shows up as X.
  always @* begin
    logic plus_is_newer;
    real  plus_level;
    real  minus_level;

    plus_is_newer = ps_swap ? ps_track_b : ps_track_a;
    plus_level    = ps_swap ? hold_b : hold_a;
    minus_level   = ps_swap ? hold_a : hold_b;
    if (!ps_strobe) ps_up = 1'bx;
    else if (mode == ALWAYS_UP) ps_up = 1'b1;
    else if (mode == ORACLE) ps_up = (plus_is_newer == oracle_better);
    else ps_up = (plus_level + offset > minus_level);
  end

  // PROTOCOL MONITORS
  string track_log = "";

  always @(posedge ps_track_a or posedge ps_track_b) begin
    track_log = {track_log, ps_track_a ? "A" : "B"};
    if (!in_sc) flag("track line rose outside an SC");
    if (ps_track_a && ps_track_b) flag("both track lines high");
    strobes_since_track = 0;
  end

  always @(negedge ps_track_a or negedge ps_track_b)
    if (strobes_since_track != 0 && strobes_since_track != 2)
      flag($sformatf("track line fell after %0d strobes", strobes_since_track));

  // The newer hold must carry the window's last peak and the older one the peak a window
  // before it.
  always @(posedge ps_strobe) begin
    int newer;
    int older;

    strobes_since_track++;
    if (!(ps_track_a ^ ps_track_b)) flag("strobe without exactly one newer hold");
    if (ps_swap != (strobes_since_track == 2)) flag("swap wrong for this strobe");
    newer = ps_track_a ? taken_a : taken_b;
    older = ps_track_a ? taken_b : taken_a;
    if (newer != sc_count - 1 || older != newer - 2 * window_length())
      flag($sformatf("strobe in SC %0d compares the peaks of half-cycles %0d and %0d", sc_count, newer, older));
    @(posedge clk);
    if (!ps_strobe) flag("strobe shorter than one clock");
  end

  always @(ps_swap) if (ps_strobe) flag("swap moved during a strobe");

  // HALF CYCLE
  // in_sc rises on a falling clock edge, so SC entries are exactly interval clocks apart.
  // The SC must end on rising edge max(code, 1) + 1, counted from the first edge.
  task automatic half_cycle(input int interval = 300);
    int   start;
    int   sc_clocks;
    logic [7:0] sc_code;

    @(negedge clk);
    start   = clocks;
    // with the search off the counter takes code_in at SC entry, one clock ahead of code
    sc_code = search_en ? code : code_in;
    in_sc   = 1'b1;
    sc_count++;

    sc_clocks = 0;
    while (!sc_done && sc_clocks < 300) begin
      @(posedge clk);
      sc_clocks++;
      #1;
    end
    if (sc_clocks != ((sc_code == 8'd0) ? 2 : sc_code + 1))
      flag($sformatf("SC %0d lasted %0d clocks at code %0d", sc_count, sc_clocks, sc_code));
    #100 in_sc = 1'b0;

    // peak near the end of OC
    while (clocks < start + interval - 4) @(negedge clk);
    peak_detected(peak_of(sc_code));

    while (clocks < start + interval - 1) @(negedge clk);
  endtask

  task automatic half_cycles(input int count, input int interval = 300);
    repeat (count) half_cycle(interval);
  endtask

  // Half-cycles of a vibration at the given frequency, as whole clocks that keep the phase.
  real phase_clocks = 0.0;

  task automatic vibrate(input int count, input real frequency);
    repeat (count) begin
      int interval;
      phase_clocks += 1.0 / (2.0 * frequency * 32.0e-6);
      interval = int'($floor(phase_clocks));
      phase_clocks -= interval;
      half_cycle(interval);
    end
  endtask

  // REFERENCE SEARCH
  // The search rules written out once more, fed with the same peaks, give the code that
  // every decision must reach.
  int  sc_base = 0;
  int  ref_code;
  int  ref_step;
  bit  ref_up;
  int  ref_reversals;
  int  ref_hold_left;
  bit  ref_have_older;
  real ref_older;
  int  ref_mismatches;
  int  decision_codes[$];

  task automatic reference_start();
    sc_base        = sc_count;
    ref_code       = 0;
    ref_step       = 64;
    ref_up         = 1'b1;
    ref_reversals  = 0;
    ref_hold_left  = 0;
    ref_have_older = 1'b0;
    ref_mismatches = 0;
    decision_codes.delete();
  endtask

  task automatic reference_move(input bit better, input bit count_reversal);
    int  target;
    bit  reversed;
    bit  step_was_one;

    step_was_one = (ref_step == 1);
    reversed     = !better;
    if (!better) begin
      ref_up   = !ref_up;
      ref_step = (ref_step > 1) ? ref_step / 2 : 1;
    end
    target = ref_up ? ref_code + ref_step : ref_code - ref_step;
    if (target < 0 || target > 255) begin
      reversed = 1'b1;
      ref_up   = !ref_up;
      ref_step = (ref_step > 1) ? ref_step / 2 : 1;
      target   = ref_up ? ref_code + ref_step : ref_code - ref_step;
    end
    ref_code = target;

    if (count_reversal && reversed && step_was_one) begin
      ref_reversals++;
      if (ref_reversals == 4) begin
        ref_reversals = 0;
        ref_hold_left = 1024;
      end
    end
  endtask

  task automatic reference_decide(input bit skipped);
    real newer;
    newer = peak_of(ref_code);
    if (ref_hold_left > 0) begin
      ref_hold_left--;
      if (ref_hold_left == 0) begin
        ref_step = 8;
        ref_up   = 1'b1;
        reference_move(1'b1, 1'b0);
      end
    end else begin
      reference_move(!ref_have_older || (newer > ref_older && !skipped), 1'b1);
    end
    ref_have_older = 1'b1;
    ref_older      = newer;
    decision_codes.push_back(ref_code);
  endtask

  // Half-cycles at the given frequency, with the code checked against the reference after
  // each one. A decision falls in the first SC of every window after the first.
  task automatic checked_vibrate(input int count, input real frequency);
    repeat (count) begin
      int index;
      vibrate(1, frequency);
      index = sc_count - sc_base;
      if (index > 1 && (index - 1) % (2 * window_length()) == 0) reference_decide(1'b0);
      if (code != ref_code) begin
        if (ref_mismatches == 0)
          $display("note: half-cycle %0d, code %0d against %0d from the reference", index, code, ref_code);
        ref_mismatches++;
        ref_code = code;
      end
    end
  endtask

  task automatic reset_search(input bit enable = 1'b1);
    rst_n     = 1'b0;
    search_en = enable;
    held_a    = 1'b0;
    held_b    = 1'b0;
    taken_a   = -1;
    taken_b   = -1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
  endtask

  // Preset between clock edges, so the next SC is the last one of a window with an
  // older sample already in hold B.
  task automatic preset(input logic [7:0] value, input bit up, input int step);
    @(negedge clk);
    dut.code         = value;
    dut.direction_up = up;
    dut.step_log     = $clog2(step);
    dut.older_valid  = 1'b1;
    dut.track_hold_b = 1'b0;
    dut.armed_a      = 1'b0;
    dut.armed_b      = 1'b0;
    dut.sample_seen  = 1'b0;
    dut.sense_step   = 3'd0;
    dut.reversals    = 2'd0;
    dut.holding      = 1'b0;
    dut.entry_index  = dut.last_entry;
    taken_b          = sc_count + 1 - 2 * window_length();
  endtask

  function automatic int step_now();
    return 1 << dut.step_log;
  endfunction

  task automatic finish(input string name);
    $display("DONE %s: %0d checks, %0d failed", name, checks, failures);
    $finish;
  endtask

endmodule
