zc_comparator offset and ZVC threshold, slow ramps, ib from bias_mirror

* SUPPLIES AND BIAS
VOUT vout 0 {vdd}
* ib from the bias mirror as in the top level, its 100 nA drawn from vout
IBIAS vout ibias 100n
XBIAS ibias vout 0 ib ib_pd ib_ps bias_mirror
VPD vout ib_pd 0
VPS vout ib_ps 0

.include benches/comparator_offset.inc
.end
