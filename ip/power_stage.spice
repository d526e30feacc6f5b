* power_stage

* LIBRARY GATES, vout domain
* junction geometry follows the kit's own formulas for an odd finger count
.subckt ps_inv in out vdd gnd wn=1u ngn=1 wp=2.5u ngp=1
XMN out in gnd gnd sg13_hv_nmos w={wn} l=0.6u ng={ngn}
+ as={wn/ngn*(0.34u+(ngn-1)/2*0.38u)} ad={wn/ngn*(0.34u+(ngn-1)/2*0.38u)}
+ ps={2*(wn/ngn*((ngn-1)/2+1)+0.34u+(ngn-1)/2*0.38u)} pd={2*(wn/ngn*((ngn-1)/2+1)+0.34u+(ngn-1)/2*0.38u)}
XMP out in vdd vdd sg13_hv_pmos w={wp} l=0.5u ng={ngp}
+ as={wp/ngp*(0.34u+(ngp-1)/2*0.38u)} ad={wp/ngp*(0.34u+(ngp-1)/2*0.38u)}
+ ps={2*(wp/ngp*((ngp-1)/2+1)+0.34u+(ngp-1)/2*0.38u)} pd={2*(wp/ngp*((ngp-1)/2+1)+0.34u+(ngp-1)/2*0.38u)}
CW out gnd 2f
.ends

.subckt ps_nand2 a b out vdd gnd
XMNA out a mid gnd sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB mid b gnd gnd sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPA out a vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMPB out b vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
CW out gnd 2f
.ends

.subckt ps_nand3 a b c out vdd gnd
XMNA out a m1 gnd sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNB m1 b m2 gnd sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNC m2 c gnd gnd sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPA out a vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMPB out b vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMPC out c vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
CW out gnd 2f
.ends

.subckt ps_nor2 a b out vdd gnd
XMNA out a gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB out b gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA mid a vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPB out b mid vdd sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
CW out gnd 2f
.ends

.subckt ps_nor3 a b c out vdd gnd
XMNA out a gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB out b gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC out c gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA m1 a vdd vdd sg13_hv_pmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XMPB m2 b m1 vdd sg13_hv_pmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XMPC out c m2 vdd sg13_hv_pmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
CW out gnd 2f
.ends

* tapered buffer, non-inverting, about 4x a stage
.subckt ps_buf4 in out vdd gnd wn=40u ngn=4 wp=100u ngp=10
X1 in n1 vdd gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
X2 n1 n2 vdd gnd ps_inv wn={max(1u,wn/16)} ngn=1 wp={max(2.5u,wp/16)} ngp=1
X3 n2 n3 vdd gnd ps_inv wn={max(1u,wn/4)} ngn={max(1,floor(ngn/4))} wp={max(2.5u,wp/4)} ngp={max(1,floor(ngp/4))}
X4 n3 out vdd gnd ps_inv wn={wn} ngn={ngn} wp={wp} ngp={ngp}
.ends

* two-stage buffer, non-inverting
.subckt ps_buf2 in out vdd gnd wn=40u ngn=4 wp=100u ngp=10
X1 in n1 vdd gnd ps_inv wn={max(1u,wn/8)} ngn=1 wp={max(2.5u,wp/8)} ngp=1
X2 n1 out vdd gnd ps_inv wn={wn} ngn={ngn} wp={wp} ngp={ngp}
.ends

* tapered buffer, inverting
.subckt ps_buf3 in out vdd gnd wn=40u ngn=4 wp=100u ngp=10
X1 in n1 vdd gnd ps_inv wn={max(1u,wn/16)} ngn=1 wp={max(2.5u,wp/16)} ngp=1
X2 n1 n2 vdd gnd ps_inv wn={max(1u,wn/4)} ngn={max(1,floor(ngn/4))} wp={max(2.5u,wp/4)} ngp={max(1,floor(ngp/4))}
X3 n2 out vdd gnd ps_inv wn={wn} ngn={ngn} wp={wp} ngp={ngp}
.ends

* blanking delay: RC on rhigh and MIM, then squared up
* about 0.7 R C, so 270 kohm and 1 pF give about 200 ns
.subckt ps_delay in out vdd gnd rl=100u
X1 in n1 vdd gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
XR n1 n2 gnd rhigh w=0.5u l={rl}
XC n2 gnd cap_cmim w=26u l=26u
X2 n2 n3 vdd gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
X3 n3 n4 vdd gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
X4 n4 out vdd gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
.ends

* core to vout shifter; flips with 1.08 V on its inputs
.subckt ps_shift_up in out vcore vout gnd
XMNI inb in gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPI inb in vcore vcore sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* inputs see only vcore, so the short HV length is allowed; weak long loads let them win
XMN1 nb in gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 na inb gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 nb na vout vout sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 na nb vout vout sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 6 um MIM, about 55 fF, keeps the input edge from kicking na and nb below ground
* through the input devices' gate-drain capacitance as they turn off
XCNA na gnd cap_cmim w=6u l=6u
XCNB nb gnd cap_cmim w=6u l=6u
X1 na outb vout gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
X2 outb out vout gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
.ends

* vout to core shifter: HV inverters on vcore
.subckt ps_shift_down in out vcore gnd
XMN1 nb in gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 nb in vcore vcore sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 out nb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 out nb vcore vcore sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
CW out gnd 5f
.ends


.subckt power_stage pa pb vrec vx lx vout gnd vcore rst_n pk zc sc_done in_sc cmp_en pd_arm

* POWER SWITCHES
* M0 shorts the piezo in SC; 100 ohm empties Cp in a few us
XM0 pa g0 pb gnd sg13_hv_nmos w=100u l=0.6u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
* vrec held at ground in SC and TR, so every OC starts at 0 V and M1 cannot feed the piezo's
* residual into vx while vx carries the current sense
XMDIS vrec gdis gnd gnd sg13_hv_nmos w=200u l=0.6u ng=20 as=39p ad=38p ps=223.8u pd=203.8u
* M1: 16 mm, since its |Vgs| is vrec itself and falls through EXT; well on vrec
XM1 vx g1 vrec vrec sg13_hv_pmos w=16000u l=0.5u ng=1600 as=3043p ad=3040p ps=16645u pd=16624u
* M1N takes vrec the last volt down, where M1's |Vgs| runs out
XM1N vrec g1n vx gnd sg13_hv_nmos w=8000u l=0.6u ng=800 as=1523p ad=1520p ps=8325u pd=8304u
* M2: 1.6 mm gives 1 ohm at fast (1.5 kohm*um), about 1.7 ohm at slow
XM2 vx g2 gnd gnd sg13_hv_nmos w=1600u l=0.6u ng=160 as=307p ad=304p ps=1681u pd=1661u
* M3: 5 mm keeps the off current near 45 nA at fast, about 2.7 ohm at slow; well on vout
XM3 lx g3 vout vout sg13_hv_pmos w=5000u l=0.5u ng=500 as=953p ad=950p ps=5211u pd=5190u
* M4 stacked, 10 mm each for the 1.6 V gate drive: the upper gate sits at vout, so neither device sees more than vout when lx flies
* up to the M3 well diode between M4 off and M3 on
XM4A lx vout m4mid gnd sg13_hv_nmos w=10000u l=0.6u ng=1000 as=1903p ad=1900p ps=10405u pd=10384u
XM4B m4mid g4 gnd gnd sg13_hv_nmos w=10000u l=0.6u ng=1000 as=1903p ad=1900p ps=10405u pd=10384u

* M1 GATE
* pulled down in EXT, slowly on purpose: the timing at the flat peak is loose, and a soft turn-on
* spares the piezo side a step of several amperes into the vx capacitance
XM1PD g1 g1dn gnd gnd sg13_hv_nmos w=20u l=0.6u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* g1 follows vrec through OC, 40 us behind; vrec is held at ground in SC and TR, so M1 is off there
* with g1 low, and no pull-up from vout can forward-bias a junction into the vrec well
XRKEEP vrec g1 gnd rhigh w=0.5u l=370u

* RESET
XSR rst_n rst_nv vcore vout gnd ps_shift_up
* power-on: a long PMOS charges 0.5 pF, reset holds until it crosses vout/2
XMPOR porc gnd vout vout sg13_hv_pmos w=0.3u l=40u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCPOR porc gnd cap_cmim w=18u l=18u
XIPOR porc por vout gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
XIRN rst_nv rst_nvb vout gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
XRSTB rst_nvb por rstb vout gnd ps_nor2
* 4 um, since rst feeds both set gates' PMOS stacks
XRST rstb rst vout gnd ps_inv wn=4u ngn=1 wp=10u ngp=1

* PHASE LATCHES
* scdb and pkb use 4 um inverters to hold their nodes against the kick from the
* 7.5 um PMOS stacks of the set gates
* Gray code s1 s0: SC 00, OC 01, EXT 11, TR 10; every exit flips one bit
XSD sc_done scd vcore vout gnd ps_shift_up
XISD scd scdb vout gnd ps_inv wn=4u ngn=1 wp=10u ngp=1
XIPK pk pkb vout gnd ps_inv wn=4u ngn=1 wp=10u ngp=1
XIZC zc zcb vout gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1

* s0 set: SC and sc_done; reset: EXT, blanked, and zc
XSET0 scb scdb rst set0 vout gnd ps_nor3
XR0A ext extd zc r0a vout gnd ps_nand3
XRES0 r0a rstb res0 vout gnd ps_nand2
XL0A res0 s0b s0 vout gnd ps_nor2
XL0B set0 s0 s0b vout gnd ps_nor2

* s1 set: OC and pk; reset: TR, blanked, and zc low
XSET1 ocb pkb rst set1 vout gnd ps_nor3
XR1A tr trd zcb r1a vout gnd ps_nand3
XRES1 r1a rstb res1 vout gnd ps_nand2
XL1A res1 s1b s1 vout gnd ps_nor2
XL1B set1 s1 s1b vout gnd ps_nor2
* Each latch node carries about 24 fF of MIM, so a flip moves more charge than the
* simulator's truncation check ignores and no step can flip a latch unseen.
XCS0 s0 gnd cap_cmim w=4u l=4u
XCS0B s0b gnd cap_cmim w=4u l=4u
XCS1 s1 gnd cap_cmim w=4u l=4u
XCS1B s1b gnd cap_cmim w=4u l=4u

* DECODE
XDSC s0 s1 sc vout gnd ps_nor2
XDOC s0b s1 oc vout gnd ps_nor2
XDEXT s0b s1b ext vout gnd ps_nor2
XDTR s0 s1b tr vout gnd ps_nor2
XISC sc scb vout gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
XIOC oc ocb vout gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
XIEXT ext extb vout gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
XITR tr trb vout gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1

* blanking: EXT about 300 ns for the comparator wake-up, TR about 150 ns for its mode change
XDLE ext extd vout gnd ps_delay rl=200u
XDLT tr trd vout gnd ps_delay rl=100u

* OUTPUTS
XOIN sc in_sc vcore gnd ps_shift_down
XOARM oc pd_arm vout gnd ps_buf4 wn=1u ngn=1 wp=2.5u ngp=1
XOEN s1 cmp_en vout gnd ps_buf4 wn=1u ngn=1 wp=2.5u ngp=1

* DRIVERS
XDR0 sc g0 vout gnd ps_buf4 wn=8u ngn=1 wp=20u ngp=2
* M1 and M1N on in EXT once M2's gate is low, and off at ZVC only once M2's gate is high:
* break-before-make at EXT entry, make-before-break at ZVC, where vrec and vx are near 0 V
* and vx must not fall onto M2's junction
* m1on = s1 and not g2, built inverted so each driver takes one stage less
* The g2 sense trips low (about a third of vout), so M1N waits at EXT entry until M2 is
* nearly off and starts to turn off at ZVC as soon as M2 starts to conduct.
XG2S1 g2 g2s1 vout gnd ps_inv wn=3u ngn=1 wp=1u ngp=1
* r0a low is the ZVC itself, so M1N starts to turn off without waiting for the latch.
* r0a sits on the top device and g2s1 next to ground, because the stack's inner node
* kicked the weakly held g2s1 about 0.26 V above vout when r0a was lower down.
XM1ONB r0a s1 g2s1 m1onb vout gnd ps_nand3
XM1ON m1onb m1on vout gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
* g1 low in SC, EXT and TR; vrec is at ground in SC and TR
* 4 um holds sctr at ground when g1dnb falls through XG1DN's PMOS channel
XSCTR s0 sctr vout gnd ps_inv wn=4u ngn=1 wp=10u ngp=1
XG1DN m1on sctr g1dnb vout gnd ps_nor2
XDR1D g1dnb g1dn vout gnd ps_buf3 wn=20u ngn=2 wp=50u ngp=5
XDRDIS sctr gdis vout gnd ps_buf4 wn=8u ngn=1 wp=20u ngp=2
* weak pull-up: M1N turns on over tens of ns while M2's gate decays, and off at full strength
XDR1N m1onb g1n vout gnd ps_buf3 wn=40u ngn=4 wp=16u ngp=2

* M2 off at once when EXT starts, and on straight from the blanked zc at ZVC, ahead of the latch
XM2ON r0a ext m2on vout gnd ps_nand2
XDR2 m2on g2 vout gnd ps_buf2 wn=40u ngn=4 wp=100u ngp=10

* M3 and M4 break before make, each waits for the other's gate
XG4S1 g4 g4s1 vout gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
XG4S2 g4s1 g4s vout gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
XG3S g3 g3sb vout gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
XG3S2 g3sb g3s vout gnd ps_inv wn=1u ngn=1 wp=2.5u ngp=1
XM3ON trb g4s m3on vout gnd ps_nor2
* M4 also turns off straight from the blanked zc at ZVC
XM4ONB r0a trb g3s m4onb vout gnd ps_nand3
XDR3 m3on g3 vout gnd ps_buf3 wn=80u ngn=8 wp=200u ngp=20
* M4 off hard, on softly. After the ZCC lx sits at M3's diode, and a hard turn-on slewed it
* to ground in under a nanosecond. The 2 um pull-up spreads the fall over about 12 ns, and
* M4 carries no current again until the next EXT.
XDR4A m4onb m4n1 vout gnd ps_inv wn=2u ngn=1 wp=5u ngp=1
* 16 um pull-up, so the 64 um pull-down below starts at once
XDR4B m4n1 m4n2 vout gnd ps_inv wn=4u ngn=1 wp=16u ngp=2
XDR4C m4n2 g4 vout gnd ps_inv wn=64u ngn=8 wp=2u ngp=1

* DECOUPLING
* The drivers take amperes for a few ns; the storage sits behind bond wires and its ESR.
XCDEC1 vout gnd cap_cmim w=100u l=100u
XCDEC2 vout gnd cap_cmim w=100u l=100u

* wire load estimate
CWG1 g1 gnd 200f
CWG1N g1n gnd 200f
CWM4 m4mid gnd 200f
CWG2 g2 gnd 200f
CWG3 g3 gnd 200f
CWG4 g4 gnd 200f
CWVX vx gnd 400f
CWLX lx gnd 400f
.ends
