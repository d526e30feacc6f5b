* power_sense
.subckt power_sense vrec pk in_sc track_a track_b swap strobe vout gnd vcore ib up
.ends
