// Hold of 1024 windows after convergence and the restart at step 8.
`timescale 1ns / 1ps

module tb_hold;

  ssece_env env ();

  localparam int HOLD = 1024;

  initial begin
    int first_held;
    int held;
    int codes[$];
    int center;
    int first_move;
    int next_move;

    env.mode       = env.TABLE;
    env.table_row  = 0;
    env.window_sel = 2'd0;
    env.reset_search();
    env.reference_start();
    env.checked_vibrate(2 * (HOLD + 80), env.peak_table_hz[0]);
    codes = env.decision_codes;

    // longest run of decisions that left the code where it was
    first_held = -1;
    held       = 0;
    for (int index = 1; index < codes.size(); index++) begin
      int run;
      run = 0;
      while (index + run < codes.size() && codes[index + run] == codes[index - 1]) run++;
      if (run > held) begin
        held       = run;
        first_held = index;
      end
    end
    center = codes[first_held - 1];
    env.check(held == HOLD - 1,
              $sformatf("code %0d held over %0d windows after decision %0d", center, held + 1, first_held));

    first_move = 0;
    next_move  = 0;
    if (first_held + held + 1 < codes.size()) begin
      first_move = codes[first_held + held] - center;
      next_move  = codes[first_held + held + 1] - codes[first_held + held];
    end
    env.check(first_move == 8, $sformatf("restart from %0d goes up by 8 (%0d)", center, first_move));
    env.check(next_move == 8 || next_move == -4,
              $sformatf("the next move keeps step 8 or reverses at step 4 (%0d)", next_move));
    env.check(env.ref_mismatches == 0,
              $sformatf("%0d decisions, %0d codes off the reference rules", codes.size(), env.ref_mismatches));
    env.finish("tb_hold");
  end

endmodule
