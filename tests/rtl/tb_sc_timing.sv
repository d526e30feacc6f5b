// SC length against code with in_sc asynchronous to the clock.
`timescale 1ns / 1ps

module tb_sc_timing;

  ssece_env env ();

  localparam time CLOCK = 32us;

  // Raise in_sc at a given delay after a rising edge, count the edges until sc_done, then
  // drop in_sc and check that sc_done falls on the second edge, once the synchroniser
  // has passed the low level.
  task automatic short_circuit(input logic [7:0] value, input time phase, input logic [7:0] change_to,
                               output int edges, output time length);
    time start;

    @(posedge env.clk);
    #phase;
    env.in_sc = 1'b1;
    start = $time;
    edges = 0;
    while (!env.sc_done && edges < 300) begin
      @(posedge env.clk);
      edges++;
      if (edges == 10) env.code_in = change_to;
      #1;
    end
    length = $time - 1 - start;

    #(CLOCK / 3);
    env.in_sc = 1'b0;
    if (!env.sc_done) env.flag("sc_done fell before in_sc was sampled low");
    repeat (2) @(posedge env.clk);
    #1;
    if (env.sc_done) env.flag("sc_done still high two edges after in_sc fell");
    repeat (3) @(posedge env.clk);
  endtask

  time phases[3] = '{1ns, 16us, CLOCK - 1ns};
  int  values[4] = '{0, 1, 64, 255};

  initial begin
    int  edges;
    int  expected;
    time length;
    bit  held;

    env.reset_search(1'b0);

    for (int index = 0; index < 3; index++) begin
      for (int value_index = 0; value_index < 4; value_index++) begin
        logic [7:0] value;
        value = values[value_index];
        env.code_in = value;
        repeat (2) @(posedge env.clk);
        short_circuit(value, phases[index], value, edges, length);
        expected = (value == 0) ? 2 : value + 1;
        env.check(edges == expected && length > (expected - 1) * CLOCK && length <= expected * CLOCK,
                  $sformatf("code %0d, in_sc %0d ns after an edge: sc_done on edge %0d, %0.3f clocks",
                            value, phases[index], edges, real'(length) / real'(CLOCK)));
      end
    end

    // the counter keeps its code through the SC
    env.code_in = 8'd64;
    repeat (2) @(posedge env.clk);
    short_circuit(8'd64, 5us, 8'd1, edges, length);
    env.check(edges == 65, $sformatf("code_in 64 -> 1 inside the SC: SC still %0d clocks", edges));
    short_circuit(8'd1, 5us, 8'd1, edges, length);
    env.check(edges == 2, $sformatf("next SC takes code 1: %0d clocks", edges));

    // sc_done holds while in_sc stays high
    env.code_in = 8'd3;
    repeat (2) @(posedge env.clk);
    @(negedge env.clk) env.in_sc = 1'b1;
    repeat (4) @(posedge env.clk);
    #1;
    held = env.sc_done;
    repeat (20) begin
      @(posedge env.clk);
      #1;
      held = held && env.sc_done;
    end
    env.check(held, "sc_done stays high while in_sc stays high");
    env.in_sc = 1'b0;
    @(posedge env.clk);
    #1;
    held = env.sc_done;
    @(posedge env.clk);
    #1;
    env.check(held && !env.sc_done, "sc_done low on the second edge after in_sc falls");

    env.finish("tb_sc_timing");
  end

endmodule
