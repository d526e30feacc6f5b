* ssece_logic
.subckt ssece_logic clk rst_n in_sc ps_up search_en code_in0 code_in1 code_in2 code_in3
+ code_in4 code_in5 code_in6 code_in7 window_sel0 window_sel1 vcore gnd
+ sc_done ps_track_a ps_track_b ps_swap ps_strobe code0 code1 code2 code3 code4 code5 code6 code7

* input bridges
* One threshold at vcore/2 and no undefined band, because an X on clk would give
* Icarus two posedges per rising edge.
AIN [clk rst_n in_sc ps_up search_en code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ code_in6 code_in7 window_sel0 window_sel1]
+ [d_clk d_rst_n d_in_sc d_ps_up d_search_en d_code_in0 d_code_in1 d_code_in2 d_code_in3
+ d_code_in4 d_code_in5 d_code_in6 d_code_in7 d_window_sel0 d_window_sel1] ssece_logic_in
.model ssece_logic_in adc_bridge(in_low={vcore/2} in_high={vcore/2} rise_delay=1n fall_delay=1n)

* controller in Icarus
* d_cosim gives the first node of each list to the leftmost bit of the module's vector.
* ssece_ctrl_cosim declares din[0:14] and dout[0:12], so the k-th node here is bit k,
* in exactly the order of the ports above. The deck supplies .model ssece_ctrl_logic.
ACTRL [d_clk d_rst_n d_in_sc d_ps_up d_search_en d_code_in0 d_code_in1 d_code_in2 d_code_in3
+ d_code_in4 d_code_in5 d_code_in6 d_code_in7 d_window_sel0 d_window_sel1]
+ [q_sc_done q_ps_track_a q_ps_track_b q_ps_swap q_ps_strobe q_code0 q_code1 q_code2 q_code3
+ q_code4 q_code5 q_code6 q_code7] ssece_ctrl_logic

* output drivers
AOUT [q_sc_done q_ps_track_a q_ps_track_b q_ps_swap q_ps_strobe q_code0 q_code1 q_code2 q_code3
+ q_code4 q_code5 q_code6 q_code7]
+ [o_sc_done o_ps_track_a o_ps_track_b o_ps_swap o_ps_strobe o_code0 o_code1 o_code2 o_code3
+ o_code4 o_code5 o_code6 o_code7] ssece_logic_out
.model ssece_logic_out dac_bridge(out_low=0 out_high={vcore} out_undef={vcore/2}
+ t_rise=1.5n t_fall=1.5n)

* standard-cell output resistance and pin capacitance (estimates)
RSC o_sc_done sc_done 2k
RTA o_ps_track_a ps_track_a 2k
RTB o_ps_track_b ps_track_b 2k
RSW o_ps_swap ps_swap 2k
RST o_ps_strobe ps_strobe 2k
RC0 o_code0 code0 2k
RC1 o_code1 code1 2k
RC2 o_code2 code2 2k
RC3 o_code3 code3 2k
RC4 o_code4 code4 2k
RC5 o_code5 code5 2k
RC6 o_code6 code6 2k
RC7 o_code7 code7 2k
CSC sc_done gnd 5f
CTA ps_track_a gnd 5f
CTB ps_track_b gnd 5f
CSW ps_swap gnd 5f
CST ps_strobe gnd 5f
CC0 code0 gnd 5f
CC1 code1 gnd 5f
CC2 code2 gnd 5f
CC3 code3 gnd 5f
CC4 code4 gnd 5f
CC5 code5 gnd 5f
CC6 code6 gnd 5f
CC7 code7 gnd 5f
.ends
