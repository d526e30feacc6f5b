// No output is X or Z once reset has been asserted.
`timescale 1ns / 1ps

module tb_reset;

  ssece_env env ();

  logic [12:0] outputs;
  bit          checking = 1'b0;
  int          unknown = 0;
  bit          tracking;

  assign outputs = {env.sc_done, env.ps_track_a, env.ps_track_b, env.ps_swap, env.ps_strobe, env.code};

  always @(outputs or checking)
    if (checking && $isunknown(outputs)) begin
      unknown++;
      $display("note: unknown output %b at %0t", outputs, $time);
    end

  initial begin
    // reset while every input is still unknown
    env.in_sc      = 1'bx;
    env.search_en  = 1'bx;
    env.code_in    = 8'bx;
    env.window_sel = 2'bx;
    #5us;
    env.rst_n = 1'b0;
    #1;
    checking = 1'b1;
    env.check(outputs === 13'd0, $sformatf("outputs all 0 in reset (%b)", outputs));

    // release with the power stage held in SC, as after power-up
    env.in_sc      = 1'b1;
    env.search_en  = 1'b1;
    env.code_in    = 8'd0;
    env.window_sel = 2'd0;
    repeat (3) @(negedge env.clk);
    env.rst_n = 1'b1;
    repeat (3) @(negedge env.clk);
    env.in_sc = 1'b0;
    repeat (3) @(negedge env.clk);
    env.check(unknown == 0, "no unknown output through release with in_sc high");

    // search and fixed code after reset
    env.half_cycles(9);
    @(negedge env.clk) env.search_en = 1'b0;
    env.code_in = 8'd200;
    env.half_cycles(2);
    env.rst_n = 1'b0;
    #1 env.check(outputs === 13'd0, $sformatf("outputs all 0 in a second reset (%b)", outputs));
    #1us env.rst_n = 1'b1;
    env.half_cycles(2);
    env.check(unknown == 0, "no unknown output over searching and fixed-code SCs");

    // reset inside the SC that raises a track line
    @(negedge env.clk) env.search_en = 1'b1;
    env.half_cycle();
    @(negedge env.clk) env.in_sc = 1'b1;
    #1 tracking = env.ps_track_a | env.ps_track_b;
    env.rst_n = 1'b0;
    #1 env.check(tracking && outputs === 13'd0,
                 $sformatf("reset with a track line high clears every output (%b)", outputs));
    repeat (2) @(negedge env.clk);
    env.rst_n = 1'b1;
    repeat (3) @(negedge env.clk);
    env.in_sc = 1'b0;
    repeat (3) @(negedge env.clk);
    env.half_cycles(6);
    env.check(unknown == 0, $sformatf("no unknown output from the first reset on (%0d seen)", unknown));

    env.finish("tb_reset");
  end

endmodule
