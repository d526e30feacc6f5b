* Input noise of the power-sense comparator, strobe held high at DC. The holds are fed
* from the bench through 1 kohm so the operating point is defined. This is an estimate:
* the comparator is strobed, and ngspice has no periodic noise analysis.
.param va=0.47

* SUPPLIES AND BIAS
VOUT vout 0 {vdd}
VCORE vcore 0 {vcore}
VBIAS vbias 0 {vdd}
IBIAS vbias ibias 100n
XBIAS ibias vbias 0 vbias vbias ib_ps bias_mirror

* INPUTS
CPZ vrec 0 24n
RPZ vrec 0 1meg
VINSC insc_src 0 {vcore}
RINSC insc_src in_sc 1k
VPK pk_src 0 0
RPK pk_src pk 1k
VTRA tra_src 0 0
RTRA tra_src track_a 1k
VTRB trb_src 0 0
RTRB trb_src track_b 1k
VSWAP swap_src 0 0
RSWAP swap_src swap 1k
VSTB strobe_src 0 {vcore}
RSTB strobe_src strobe 1k
VA va_src 0 DC {va} AC 1
RA va_src xdut.hold_a 1k
VB vb_src 0 DC {va}
RB vb_src xdut.hold_b 1k

XDUT vrec pk in_sc track_a track_b swap strobe vout 0 vcore ib_ps up power_sense

.control
set num_threads=1
op
let out1 = v(xdut.out_1)
let out2 = v(xdut.out_2)
echo "out_1_v = $&out1"
echo "out_2_v = $&out2"
noise v(xdut.out_2) VA dec 10 10 100meg
setplot noise1
let gain_dc = onoise_spectrum[0]/inoise_spectrum[0]
echo "gain_dc = $&gain_dc"
setplot noise2
let rms_out = onoise_total
echo "onoise_total_v = $&rms_out"
.endc
