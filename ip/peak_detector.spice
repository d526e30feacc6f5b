* peak_detector
.subckt peak_detector vrec vout gnd ib arm pk

* BIAS
* ib sinks 50 nA, unit source is w=1u l=8u at 10 nA
XMPB ib ib vout vout sg13_hv_pmos w=5u l=8u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* SLOPE SENSE
* Cd turns the slope of vrec into a current into x, and the peak is where it crosses zero.
* 50 pF gives about 0.6 nA at the 12 V/s that vrec falls 0.1 ms after a 2.8 V peak, so the
* mirrors trip on a clear signal. The extraction drives x to about -0.6 V; while arm is low
* a switch holds x at a replica of its own bias point, so every OC starts settled.
XCD vrec x cap_cmim w=183u l=183u
XMPR xr ib vout vout sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR xr xr gnd gnd sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRX x armn xr gnd sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1 x ib vout vout sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 x x gnd gnd sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 y ib vout vout sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 y x gnd gnd sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MN3 and MP3 copy the x branch so that the stage trips at y = x and adds no offset
XMP3 w ib vout vout sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 w y gnd gnd sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4 fall ib vout vout sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4 fall w gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ARM LEVEL
* MA trips near 0.4 V of vrec and its gate takes the full vrec swing
XMP5 lowv ib vout vout sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA lowv vrec gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP6 above ib vout vout sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN6 above lowv gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OVERVOLTAGE
* divider of vrec, reset while arm is low and floating through OC
XCT vrec tap cap_cmim w=36u l=36u
XCB tap gnd cap_cmim w=41u l=41u
XMR tap armn gnd gnd sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The trip level is the gate voltage of a 0.3/240 NMOS at 20 nA, near the current density
* where its process and temperature shifts partly cancel. With no reference it still moves
* from 2.91 V (fast) to 3.15 V (slow_high) in the peak_detector bench.
XMP7 hot ib vout vout sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT1 hot tap st1 gnd sg13_hv_nmos w=0.3u l=60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMT2 st1 tap st2 gnd sg13_hv_nmos w=0.3u l=60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMT3 st2 tap st3 gnd sg13_hv_nmos w=0.3u l=60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMT4 st3 tap gnd gnd sg13_hv_nmos w=0.3u l=60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP8 over ib vout vout sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN8 over hot gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ARM INVERTER
XMP10 armn arm vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN10 armn arm gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FIRE LOGIC
* pk = arm AND above AND (fall OR over), with no latch. Once armed, vrec stays above
* 0.4 V and keeps falling (or stays above the trip level) until arm drops, so pk holds.
* Static latches here were flipped by ngspice on rejected time steps with no input moving.
XMP11 armed_n arm vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP12 armed_n above vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN11 armed_n above n11 gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN12 n11 arm gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP13 p13 fall vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP14 quiet over p13 vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN13 quiet fall gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN14 quiet over gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP15 p15 armed_n vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP16 fire quiet p15 vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN15 fire armed_n gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN16 fire quiet gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT
XMP17 fire_n fire vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17 fire_n fire gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP18 pk fire_n vout vout sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN18 pk fire_n gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
* estimates, about 0.1 fF per um of Metal1
CWX x gnd 5f
CWXR xr gnd 2f
CWY y gnd 2f
CWW w gnd 2f
CWTAP tap gnd 5f
CWHOT hot gnd 2f
CWIB ib gnd 5f
CWPK pk gnd 3f
CWFALL fall gnd 2f
CWLOWV lowv gnd 2f
CWABOVE above gnd 2f
CWOVER over gnd 2f
CWARMN armn gnd 2f
CWARMED armed_n gnd 2f
CWQUIET quiet gnd 2f
CWFIRE fire gnd 2f
.ends
