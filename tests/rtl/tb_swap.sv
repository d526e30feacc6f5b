// A comparator stuck at one answer must never make a window better.
`timescale 1ns / 1ps

module tb_swap;

  ssece_env env ();

  logic [7:0] expected[8] = '{8'd64, 8'd32, 8'd48, 8'd40, 8'd44, 8'd42, 8'd43, 8'd42};

  task automatic run_stuck(input string name);
    string seen;
    bit    ok;

    env.reset_search();
    env.half_cycles(3);
    seen = $sformatf("%0d", env.code);
    ok   = (env.code == expected[0]);
    for (int index = 1; index < 8; index++) begin
      env.half_cycles(2);
      seen = {seen, $sformatf(" %0d", env.code)};
      ok   = ok && (env.code == expected[index]);
    end
    env.check(ok, $sformatf("%s: every window worse (%s)", name, seen));
  endtask

  initial begin
    env.mode = env.ALWAYS_UP;
    run_stuck("ps_up stuck at 1");

    env.mode   = env.MODEL;
    env.offset = 1.0e6;
    run_stuck("comparator offset far above the peaks");

    env.offset = -1.0e6;
    run_stuck("comparator offset far below the peaks");

    env.finish("tb_swap");
  end

endmodule
