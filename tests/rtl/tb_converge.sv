// Closed-loop search on a peaked power curve with a comparator offset.
`timescale 1ns / 1ps

module tb_converge;

  ssece_env env ();

  task automatic converge(input real center, input real offset, input int window_sel);
    int lowest;
    int highest;

    env.peak_center = center;
    env.offset      = offset;
    env.window_sel  = window_sel[1:0];
    env.reset_search();
    env.half_cycles(2 * 40 * (window_sel == 0 ? 1 : 4) + 1);

    lowest  = 255;
    highest = 0;
    repeat (10) begin
      env.half_cycles(window_sel == 0 ? 2 : 8);
      if (env.code < lowest) lowest = env.code;
      if (env.code > highest) highest = env.code;
    end
    env.check(lowest >= int'(center) - 3 && highest <= int'(center) + 3 && env.step_now() == 1,
              $sformatf("peak at %0.0f, offset %0.2f, W select %0d: codes %0d..%0d", center, offset,
                        window_sel, lowest, highest));
  endtask

  initial begin
    env.mode = env.MODEL;
    converge(188.0, 0.0, 0);
    converge(188.0, 0.2, 0);
    converge(108.0, -0.2, 0);
    converge(108.0, 0.0, 1);
    env.finish("tb_converge");
  end

endmodule
