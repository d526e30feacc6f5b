* bench models: harvester, inductor, storage

* harvester equivalent: sine source, Rm, Cm and Lm in series, driving the piezo's Cp
* The mechanical branch is a loop of its own, tied to the piezo by a voltage and a current
* source, with Lm made of a gyrator and a capacitor. A 1932 H inductor in the circuit matrix
* left it ill-conditioned once a switching event cut the time step, and the run stopped.
* The operating point leaves Cm at the source's value and carries no mechanical current. VCM
* steps in the rest of Cm's voltage within 1 us, and IM charges CL to the start current (im)
* in the same microsecond. A start right after a peak has im = 0. A start inside an open
* circuit has the piezo charged to vp, which IQ steps in over 100 us. A faster step passed
* the detector's arm level before its slope stage had seen vrec rise, and pk fired at once.
.subckt harvester pa pb amp=1 freq=52 phase=0 vcm=0 im=0 vp=0
VS m1 0 SIN(0 {amp} {freq} 0 0 {phase})
RM m1 m3 24.8k
VCM m3 m4 PWL(0 0 1u {vcm-amp*sin(phase*3.141592653589793/180)})
CM m4 m5 5.04n
VSENSE m5 m6 0
EP m6 k1 pa pb 1
* Lm = CL / g^2 with g = 1 mS, and the branch current is g v(k2)
G1 0 k2 k1 0 1m
CL k2 0 1.932m
G2 k1 0 k2 0 1m
IM 0 k2 PWL(0 0 0.5u {2*1.932m*im/1m/1u} 1u 0)
FP pb pa VSENSE 1
CP pa pb 24n
IQ pb pa PWL(0 0 1u {24n*vp/99u} 99u {24n*vp/99u} 100u 0)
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
