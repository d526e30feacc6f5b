// ssece_ctrl shell whose reset also comes from a pulse at time zero.
`timescale 1ns / 1ps

// A deck that starts inside an open circuit holds rst_n high, because the pin also resets
// the phase latches into SC. The logic still needs a reset, so this shell gives it one for
// the first 200 ns. From reset the pulse ends inside the deck's own reset and changes nothing.
module reset_ctrl (
    input  logic [0:14] din,   // clk rst_n in_sc ps_up search_en code_in0..7 window_sel0..1
    output logic [0:12] dout   // sc_done ps_track_a ps_track_b ps_swap ps_strobe code0..7
);

  logic released = 1'b0;

  initial #200 released = 1'b1;

  ssece_ctrl_cosim core (
      .din ({din[0], din[1] & released, din[2:14]}),
      .dout(dout)
  );

endmodule
