// ssece_ctrl preset for one search decision of the tracking bench.
`timescale 1ns / 1ps

// The deck drives the preset code on code_in: 128 (settled after 96, must go on to 160)
// or 224 (settled after 192, must turn back to 208). The search is forced on with W = 1,
// whatever the deck drives on search_en and window_sel.
module tracking_ctrl (
    input  logic [0:14] din,   // clk rst_n in_sc ps_up search_en code_in0..7 window_sel0..1
    output logic [0:12] dout   // sc_done ps_track_a ps_track_b ps_swap ps_strobe code0..7
);

  logic [7:0] code;

  ssece_ctrl ctrl (
      .clk       (din[0]),
      .rst_n     (din[1]),
      .in_sc     (din[2]),
      .ps_up     (din[3]),
      .search_en (1'b1),
      .code_in   (8'd0),
      .window_sel(2'd0),
      .sc_done   (dout[0]),
      .ps_track_a(dout[1]),
      .ps_track_b(dout[2]),
      .ps_swap   (dout[3]),
      .ps_strobe (dout[4]),
      .code      (code)
  );

  assign dout[5:12] = {code[0], code[1], code[2], code[3], code[4], code[5], code[6], code[7]};

  // SEARCH STATE PRESET
  // Written on the rising edge of rst_n, between clock edges, so the first SC after reset
  // is the last SC of a window: track A is armed and rises at once because the circuit
  // starts in SC, and the SC after it compares A (newer) with B (older, preset by the
  // bench) and makes the decision.
  always @(posedge din[1]) begin
    ctrl.search_active = 1'b1;
    ctrl.code          = {din[12], din[11], din[10], din[9], din[8], din[7], din[6], din[5]};
    ctrl.direction_up  = 1'b1;
    ctrl.step_log      = 3'd5;  // step 32
    ctrl.older_valid   = 1'b1;
    ctrl.track_hold_b  = 1'b0;
    ctrl.armed_a       = 1'b1;
    ctrl.entry_index   = 5'd1;
  end

endmodule
