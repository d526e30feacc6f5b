* bench models: harvester, inductor, storage

* harvester equivalent: sine source, Lm, Rm, Cm in series, feeding Cp
* A start state is taken right after a peak, where the mechanical current is zero, so only
* Cm's voltage is carried over. The operating point leaves Cm at the source's value, and VCM
* steps in the difference within 1 us, which moves the 1932 H branch current by nanoamperes.
.subckt harvester pa pb amp=1 freq=52 phase=0 vcm=0
VS ns pb SIN(0 {amp} {freq} 0 0 {phase})
LM ns nl 1932
RM nl nr 24.8k
VCM nr nc PWL(0 0 1u {vcm-amp*sin(phase*3.141592653589793/180)})
CM nc pa 5.04n
CP pa pb 24n
* 1 Gohm to ground gives the floating piezo a DC path for the operating point
RPA pa 0 1g
RPB pb 0 1g
.ends

* off-chip inductor, 220 uH, Q 20 at 69.3 kHz
.subckt inductor vx lx
LX vx nmid 220u
RX nmid lx 4.79
.ends

* storage, 10 uF with 0.1 ohm; a deck sets its charge with .ic on node nc
.subckt storage vout gnd
RS vout nc 0.1
CS nc gnd 10u
.ends
