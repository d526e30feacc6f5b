// Search start, hold ping-pong and window lengths.
`timescale 1ns / 1ps

module tb_search;

  ssece_env env ();

  initial begin
    // W = 1 from reset
    env.reset_search();
    env.half_cycles(2);
    env.check(env.code == 8'd0, "code stays 0 until the first window has a sample");
    env.half_cycle();
    env.check(env.code == 8'd64 && env.strobes_since_track == 0,
              "first window only samples, then code 0 -> 64 without a strobe");

    env.oracle_better = 1'b1;
    env.half_cycles(2);
    env.check(env.code == 8'd128 && env.dut.direction_up && env.step_now() == 64,
              "better keeps direction and step: 64 -> 128");

    env.oracle_better = 1'b0;
    env.half_cycles(2);
    env.check(env.code == 8'd96 && !env.dut.direction_up && env.step_now() == 32,
              "worse reverses and halves: 128 -> 96, step 32");

    env.oracle_better = 1'b1;
    env.half_cycles(2);
    env.check(env.code == 8'd64 && env.step_now() == 32, "better going down: 96 -> 64");

    env.oracle_better = 1'b0;
    env.half_cycles(2);
    env.check(env.code == 8'd80 && env.dut.direction_up && env.step_now() == 16,
              "worse going down: 64 -> 80, step 16");
    env.check(env.track_log == "ABABA", $sformatf("holds take turns A, B, A (%s)", env.track_log));

    // window lengths
    for (int select = 1; select < 4; select++) begin
      int width;
      width = (select == 1) ? 4 : (select == 2) ? 8 : 16;
      env.window_sel = select[1:0];
      env.reset_search();
      env.oracle_better = 1'b1;
      env.half_cycles(2 * width);
      env.check(env.code == 8'd0, $sformatf("W = %0d: no move before the first window ends", width));
      env.half_cycle();
      env.check(env.code == 8'd64, $sformatf("W = %0d: first move after %0d SCs", width, 2 * width + 1));
      env.half_cycles(2 * width - 1);
      env.check(env.code == 8'd64, $sformatf("W = %0d: code held through the window", width));
      env.half_cycle();
      env.check(env.code == 8'd128, $sformatf("W = %0d: decision every %0d SCs", width, 2 * width));
    end

    env.finish("tb_search");
  end

endmodule
