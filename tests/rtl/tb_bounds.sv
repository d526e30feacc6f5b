// Moves at the ends of the code range.
`timescale 1ns / 1ps

module tb_bounds;

  ssece_env env ();

  task automatic decide(input logic [7:0] start, input bit up, input int step, input bit better,
                        input logic [7:0] expect_code, input bit expect_up, input int expect_step,
                        input string what);
    env.preset(start, up, step);
    env.oracle_better = better;
    env.half_cycles(2);
    env.check(env.code == expect_code && env.dut.direction_up == expect_up && env.step_now() == expect_step,
              $sformatf("%s: got %0d %s step %0d", what, env.code, env.dut.direction_up ? "up" : "down",
                        env.step_now()));
  endtask

  initial begin
    env.reset_search();

    // lower bound
    decide(8'd16, 1'b0, 32, 1'b1, 8'd32, 1'b1, 16, "16 down step 32, better, crosses 0 -> 32 up step 16");
    env.oracle_better = 1'b1;
    env.half_cycles(2);
    env.check(env.code == 8'd48 && env.step_now() == 16, "next better after the bound keeps going up: 48");
    decide(8'd8, 1'b0, 16, 1'b1, 8'd16, 1'b1, 8, "8 down step 16, better -> 16 up step 8");
    decide(8'd64, 1'b0, 64, 1'b1, 8'd0, 1'b0, 64, "64 down step 64 lands on 0 without a reversal");
    decide(8'd2, 1'b1, 8, 1'b0, 8'd4, 1'b1, 2, "2 up step 8, worse, reversed move crosses 0 -> 4 up step 2");

    // upper bound
    decide(8'd240, 1'b1, 16, 1'b1, 8'd232, 1'b0, 8, "240 up step 16, better, crosses 255 -> 232 down step 8");
    env.oracle_better = 1'b1;
    env.half_cycles(2);
    env.check(env.code == 8'd224 && env.step_now() == 8, "next better after the bound keeps going down: 224");
    decide(8'd240, 1'b1, 32, 1'b1, 8'd224, 1'b0, 16, "240 up step 32, better -> 224 down step 16");
    decide(8'd191, 1'b1, 64, 1'b1, 8'd255, 1'b1, 64, "191 up step 64 lands on 255 without a reversal");
    decide(8'd255, 1'b1, 1, 1'b1, 8'd254, 1'b0, 1, "255 up step 1, better -> 254, step stays 1");

    env.finish("tb_bounds");
  end

endmodule
