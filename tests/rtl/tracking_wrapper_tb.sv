// One decision through the tracking bench wrapper, as the cosim deck will see it.
`timescale 1ns / 1ps

module tracking_wrapper_tb #(
    parameter int CASE = 1
);

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        in_sc = 1'b1;
  logic        ps_up;
  logic [0:12] dout;
  logic [7:0]  code;
  int          failures = 0;

  // code_in carries the preset code, bit 0 first as the deck's nodes do
  localparam logic [7:0] PRESET = (CASE == 1) ? 8'd128 : 8'd224;

  tracking_ctrl wrapper (
      .din ({clk, rst_n, in_sc, ps_up, 1'b0, PRESET[0], PRESET[1], PRESET[2], PRESET[3],
             PRESET[4], PRESET[5], PRESET[6], PRESET[7], 2'd3}),
      .dout(dout)
  );

  assign code = {dout[12], dout[11], dout[10], dout[9], dout[8], dout[7], dout[6], dout[5]};

  always #16us clk = !clk;

  // case 1: the newer hold A is above B; case 2: below
  always @* ps_up = !dout[4] ? 1'bx : ((CASE == 1) ^ dout[3]);

  function automatic int expected_sc(input int which);
    return (which == 1) ? 129 : 225;
  endfunction

  task automatic end_sc(input int limit);
    int count = 0;
    while (!dout[0] && count < limit) begin
      @(posedge clk);
      count++;
      #1;
    end
    #100 in_sc = 1'b0;
  endtask

  initial begin
    int expected;
    expected = (CASE == 1) ? 160 : 208;

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    end_sc(300);
    if (!dout[1]) begin
      failures++;
      $display("FAIL track A not raised in the first SC");
    end
    // next SC 300 clocks after the first, below the skipped-peak limit
    repeat (300 - expected_sc(CASE)) @(negedge clk);
    in_sc = 1'b1;
    end_sc(300);
    repeat (10) @(negedge clk);

    if (code == expected && failures == 0) $display("PASS tracking case %0d: code %0d", CASE, code);
    else $fatal(1, "FAIL tracking case %0d: code %0d, expected %0d", CASE, code, expected);
    $finish;
  end

endmodule
