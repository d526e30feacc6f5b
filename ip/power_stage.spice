* power_stage
.subckt power_stage pa pb vrec vx lx vout gnd vcore rst_n pk zc sc_done in_sc cmp_en pd_arm
.ends
