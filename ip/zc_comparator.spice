* zc_comparator
.subckt zc_comparator vx vout gnd ib en zc
.ends
