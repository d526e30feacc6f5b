* peak_detector
.subckt peak_detector vrec vout gnd ib arm pk
.ends
