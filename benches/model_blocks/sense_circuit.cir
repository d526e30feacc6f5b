* Power sense alone, with the logic's lines from the bench. In the decision runs the holds
* are preset, so their sampling pedestals are not in that figure.
.param va=0.47
.param delta=0

* SUPPLIES AND BIAS
VOUT vout 0 {vdd}
VCORE vcore 0 {vcore}
VBIAS vbias 0 {vdd}
IBIAS vbias ibias 100n
XBIAS ibias vbias 0 vbias vbias ib_ps bias_mirror

* PIEZO SIDE
* mode 0: in_sc high holds the divider in reset, as in the first clock of an SC.
* mode 1: hold_a tracks vrec rising to vpeak and holds it at pk, for the divider ratio.
.param mode=0
.param vpeak=2.8
VREC vrec_src 0 PWL(0 0 0.2m 0 1.2m {vpeak*mode})
RREC vrec_src vrec 1k
CPZ vrec 0 24n
VINSC insc_src 0 PWL(0 {vcore} 0.1m {vcore} 0.10002m {vcore*(1-mode)})
RINSC insc_src in_sc 1k
VPK pk_src 0 PWL(0 0 1.3m 0 1.30002m {vdd*mode})
RPK pk_src pk 1k
VTRA tra_src 0 {vcore*mode}
RTRA tra_src track_a 1k
VTRB trb_src 0 0
RTRB trb_src track_b 1k

* STROBES
VSTB strobe_src 0 PWL(0 0 5u 0 5.02u {vcore} 37u {vcore} 37.02u 0 55u 0 55.02u {vcore} 87u {vcore} 87.02u 0)
RSTB strobe_src strobe 1k
VSWAP swap_src 0 PWL(0 0 45u 0 45.02u {vcore})
RSWAP swap_src swap 1k

XDUT vrec pk in_sc track_a track_b swap strobe vout 0 vcore ib_ps up power_sense
CUP up 0 30f
.ic v(xdut.hold_a)={va} v(xdut.hold_b)={va+delta}
.option method=gear

