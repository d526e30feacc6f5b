// code follows code_in one clock later while the search is off.
`timescale 1ns / 1ps

module tb_code_follow;

  ssece_env env ();

  int values[6] = '{5, 255, 128, 0, 64, 1};

  initial begin
    bit follows;
    bit registered;

    env.reset_search(1'b0);

    follows    = 1'b1;
    registered = 1'b1;
    foreach (values[index]) begin
      logic [7:0] previous;
      previous = env.code;
      @(negedge env.clk) env.code_in = values[index];
      #1 registered = registered && (env.code == previous);
      @(posedge env.clk);
      #1 follows = follows && (env.code == values[index]);
    end
    env.check(registered, "code holds until the next clock edge");
    env.check(follows, "code equals code_in one clock later");

    // during SCs and with in_sc toggling
    env.code_in = 8'd37;
    env.half_cycles(3, 120);
    env.check(env.code == 8'd37 && env.ps_strobe == 1'b0 && env.ps_track_a == 1'b0 && env.ps_track_b == 1'b0,
              "search_en = 0: code 37 held, no strobe and no track line over three SCs");

    // search on starts from 0, search off returns to code_in
    @(negedge env.clk) env.search_en = 1'b1;
    @(posedge env.clk);
    #1 env.check(env.code == 8'd0, "search_en = 1 restarts the search at code 0");
    env.half_cycles(3);
    env.check(env.code == 8'd64, "search moves to 64 after its first window");
    @(negedge env.clk) env.search_en = 1'b0;
    @(posedge env.clk);
    #1 env.check(env.code == 8'd37, "search_en = 0 returns code to code_in");

    env.finish("tb_code_follow");
  end

endmodule
