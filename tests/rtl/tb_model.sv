// Search from code 0 on the model's settled peaks, W = 16.
`timescale 1ns / 1ps

module tb_model;

  ssece_env env ();

  localparam int PERIODS = 500;

  task automatic converge(input int row);
    real frequency;
    int  best;
    real share;

    frequency = env.peak_table_hz[row];
    best      = env.table_optimum(row);
    env.mode       = env.TABLE;
    env.table_row  = row;
    env.window_sel = 2'd3;
    env.reset_search();
    env.reference_start();
    env.checked_vibrate(2 * PERIODS, frequency);

    share = 100.0 * (env.peak_of(env.code) / env.peak_of(best)) ** 2;
    env.check(env.code >= best - 3 && env.code <= best + 3,
              $sformatf("%0.0f Hz: code %0d after %0d periods, optimum %0d, %0.1f %% of its power",
                        frequency, env.code, PERIODS, best, share));
    env.check(env.ref_mismatches == 0,
              $sformatf("%0.0f Hz: %0d decisions, %0d codes off the reference rules", frequency,
                        env.decision_codes.size(), env.ref_mismatches));
  endtask

  initial begin
    for (int row = 0; row < env.PEAK_ROWS; row++) converge(row);
    env.finish("tb_model");
  end

endmodule
