zc_comparator offset and ZVC threshold, slow ramps

* SUPPLIES AND BIAS
VOUT vout 0 {vdd}
* The bias mirror's 50 nA share, so the comparator stands alone
IIB ib 0 50n

.include benches/comparator_offset.inc
.end
