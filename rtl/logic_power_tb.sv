// Activity of the synthesized controller at code 64 and 52 Hz for the power estimate.
`timescale 1ns / 1ps

module logic_power_tb;

  localparam time CLOCK = 32us;
  localparam int PERIODS = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       in_sc = 1'b0;
  logic       ps_up = 1'b0;
  logic       sc_done;
  logic       ps_track_a;
  logic       ps_track_b;
  logic       ps_swap;
  logic       ps_strobe;
  logic [7:0] code;

  ssece_ctrl dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .in_sc     (in_sc),
      .ps_up     (ps_up),
      .search_en (1'b1),
      .code_in   (8'd64),
      .window_sel(2'd3),
      .sc_done   (sc_done),
      .ps_track_a(ps_track_a),
      .ps_track_b(ps_track_b),
      .ps_swap   (ps_swap),
      .ps_strobe (ps_strobe),
      .code      (code)
  );

  always #(CLOCK / 2) clk = !clk;

  // comparator answer changes at each strobe
  always @(posedge ps_strobe) ps_up = !ps_up;

  // 19.23 ms period, so the half-periods alternate between 300 and 301 clocks. in_sc rises
  // 7 us after an edge and stays high for 65 clocks.
  initial begin
    $dumpfile(`VCD_FILE);
    $dumpvars(0, dut);

    #(3 * CLOCK + 7us) rst_n = 1'b1;
    for (int half = 0; half < 2 * PERIODS; half++) begin
      in_sc = 1'b1;
      #(65 * CLOCK) in_sc = 1'b0;
      #((half % 2 == 0 ? 235 : 236) * CLOCK);
    end

    $display("logic_power_tb done at %0t", $time);
    $finish;
  end

endmodule
