// Windows that hold an interval over 340 clocks are judged worse.
`timescale 1ns / 1ps

module tb_skip;

  ssece_env env ();

  initial begin
    env.reset_search();
    env.oracle_better = 1'b1;

    // intervals of exactly 340 clocks are not a skipped peak
    env.preset(8'd100, 1'b1, 8);
    env.half_cycle(340);
    env.half_cycle(340);
    env.check(env.code == 8'd108, "intervals of 340 clocks, better: 100 -> 108");

    // 341 clocks in the last interval of the window
    env.half_cycle(300);
    env.half_cycle(300);
    env.check(env.code == 8'd116, "intervals of 300 clocks, better: 108 -> 116");
    env.half_cycle(341);
    env.half_cycle(300);
    env.check(env.code == 8'd112 && !env.dut.direction_up && env.step_now() == 4,
              "341 clocks before the decision SC, better reads worse: 116 -> 112");

    // 341 clocks from the decision SC count in the window that starts there
    env.half_cycle(300);
    env.half_cycle(341);
    env.check(env.code == 8'd108, "long interval after the decision SC leaves that decision alone: 112 -> 108");
    env.half_cycle(300);
    env.check(env.code == 8'd108, "no decision on the track SC");
    env.half_cycle(300);
    env.check(env.code == 8'd110 && env.dut.direction_up && env.step_now() == 2,
              "341 clocks at the start of the window, better reads worse: 108 -> 110");

    // a long gap with no SC at all
    env.half_cycle(300);
    env.half_cycle(1200);
    env.check(env.code == 8'd112, "decision before the gap: 110 -> 112");
    env.half_cycles(2);
    env.check(env.code == 8'd111 && env.step_now() == 1, "1200-clock gap reads worse: 112 -> 111");

    env.finish("tb_skip");
  end

endmodule
