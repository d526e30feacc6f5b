// Half-cycle driver, sample-hold and comparator model around ssece_ctrl.
`timescale 1ns / 1ps

module ssece_env;

  localparam time HALF_CLOCK = 16us;

  // comparator modes
  localparam int ORACLE    = 0;  // answers so that the newer hold reads oracle_better
  localparam int ALWAYS_UP = 1;
  localparam int MODEL     = 2;  // holds take peak_of(code), offset added to the + input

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

  // BOOKKEEPING
  int  failures = 0;
  int  clocks = 0;
  int  sc_count = 0;
  int  strobes_since_track = 0;
  int  mode = ORACLE;
  bit  oracle_better = 1'b1;
  real hold_a = 0.0;
  real hold_b = 0.0;
  real offset = 0.0;
  real peak_center = 188.0;

  always @(posedge clk) clocks++;

  task automatic check(input bit ok, input string what);
    if (ok) $display("PASS %s", what);
    else begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic flag(input string what);
    failures++;
    $display("FAIL %s (at %0t)", what, $time);
  endtask

  function automatic real peak_of(input int value);
    return 1000.0 - (value - peak_center) * (value - peak_center) / 16.0;
  endfunction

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

  always @(posedge ps_strobe) begin
    strobes_since_track++;
    if (!(ps_track_a ^ ps_track_b)) flag("strobe without exactly one newer hold");
    if (ps_swap != (strobes_since_track == 2)) flag("swap wrong for this strobe");
    @(posedge clk);
    if (!ps_strobe) flag("strobe shorter than one clock");
  end

  always @(ps_swap) if (ps_strobe) flag("swap moved during a strobe");

  // HALF CYCLE
  // in_sc rises on a falling clock edge, so SC entries are exactly interval clocks apart.
  // The SC must end at code + 1 clocks, counted from the first rising edge.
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
    if (sc_clocks != sc_code + 1)
      flag($sformatf("SC %0d lasted %0d clocks at code %0d", sc_count, sc_clocks, sc_code));
    #100 in_sc = 1'b0;

    // peak near the end of OC
    while (clocks < start + interval - 4) @(negedge clk);
    if (ps_track_a) hold_a = peak_of(sc_code);
    if (ps_track_b) hold_b = peak_of(sc_code);

    while (clocks < start + interval - 1) @(negedge clk);
  endtask

  task automatic half_cycles(input int count, input int interval = 300);
    repeat (count) half_cycle(interval);
  endtask

  task automatic reset_search(input bit enable = 1'b1);
    rst_n     = 1'b0;
    search_en = enable;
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
    dut.entry_index  = dut.last_entry;
  endtask

  function automatic int step_now();
    return 1 << dut.step_log;
  endfunction

  task automatic finish(input string name);
    if (failures == 0) begin
      $display("PASS %s", name);
      $finish;
    end
    $display("FAIL %s (%0d failures)", name, failures);
    $fatal(1, "%s failed", name);
  endtask

endmodule
