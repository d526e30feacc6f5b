// Flat port shell of ssece_ctrl for ngspice d_cosim.
`timescale 1ns / 1ps

// d_cosim hands the first node of each bracket list to the leftmost bit of the vector,
// so both vectors are declared ascending and din[k] is the k-th node in the list.
module ssece_ctrl_cosim (
    input  logic [0:14] din,   // clk rst_n in_sc ps_up search_en code_in0..7 window_sel0..1
    output logic [0:12] dout   // sc_done ps_track_a ps_track_b ps_swap ps_strobe code0..7
);

  logic [7:0] code;

  ssece_ctrl ctrl (
      .clk       (din[0]),
      .rst_n     (din[1]),
      .in_sc     (din[2]),
      .ps_up     (din[3]),
      .search_en (din[4]),
      .code_in   ({din[12], din[11], din[10], din[9], din[8], din[7], din[6], din[5]}),
      .window_sel({din[14], din[13]}),
      .sc_done   (dout[0]),
      .ps_track_a(dout[1]),
      .ps_track_b(dout[2]),
      .ps_swap   (dout[3]),
      .ps_strobe (dout[4]),
      .code      (code)
  );

  assign dout[5:12] = {code[0], code[1], code[2], code[3], code[4], code[5], code[6], code[7]};

endmodule
