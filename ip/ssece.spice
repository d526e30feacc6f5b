* ssece
.subckt ssece pa pb vx lx vout gnd vcore ibias clk rst_n search_en
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 code_in7 window_sel0 window_sel1
+ code0 code1 code2 code3 code4 code5 code6 code7
XNVC pa pb vrec gnd nvc
XPS pa pb vrec vx lx vout gnd vcore rst_n pk zc sc_done in_sc cmp_en pd_arm power_stage
XZC vx vout gnd ib_cmp cmp_en zc zc_comparator
XPD vrec vout gnd ib_pd pd_arm pk peak_detector
XSNS vrec pk in_sc track_a track_b swap strobe vout gnd vcore ib_ps up power_sense
XBIAS ibias vout gnd ib_cmp ib_pd ib_ps bias_mirror
XCTRL clk rst_n in_sc up search_en code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ code_in6 code_in7 window_sel0 window_sel1 vcore gnd sc_done track_a track_b swap strobe
+ code0 code1 code2 code3 code4 code5 code6 code7 ssece_logic
.ends
