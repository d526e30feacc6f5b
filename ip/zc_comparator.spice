* zc_comparator
.subckt zc_comparator vx vout gnd ib en zc

* ENABLE
XMENP en_b en vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN en_b en gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS CHAIN
* The ib diode is cut from the mirror while en is low, so the 50 nA stops too and the idle current is leakage only.
* The stage-1 tail sets the ZVC offset, so its mirrors run long and near strong inversion
* for a low gm/Id. bias_p slews on 50 nA alone, so it carries no more than about 30 um2 of gate.
XMIBD bias_p bias_p vout vout sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIBS bias_p en ib gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIBU bias_p en vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ib is grounded while cut off, so the bias mirror's output never floats
XMIBG ib en_b gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP bias_n bias_p vout vout sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 1 uA
XMBND bias_n bias_n gnd gnd sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBNL bias_n en_b gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN bias_c bias_n gnd gnd sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA
XMBCD bias_c bias_c vout vout sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBCU bias_c en vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second and third stage bias, late
* Stages 2 and 3 have their own short diode, so the long tail mirror above does not set their L.
* bias_m runs at 1 uA per um so the gates on bias_late stay small and charge within the delay.
XMBMP bias_m bias_c vout vout sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 uA
XMBMD bias_m bias_m gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBML bias_m en_b gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The RC holds the later stages off for about 300 ns after en rises to avoid a zc pulse while stage1 settles.
XRDELAY bias_m bias_late gnd rhigh w=0.5u l=120u
XCDELAY bias_late gnd cap_cmim w=12u l=12u

* FIRST STAGE
XMTAIL tail bias_c vout vout sg13_hv_pmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 8 uA
* Input pair wells sit on vout. The body effect lifts the tail and leaves drain headroom for the loads at 1.6 V.
XMINP load_gate vx tail vout sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; 80 um2 each for the offset, short and wide for a high gm/Id, so the pair steers on less overdrive
XMINN stage1 gnd tail vout sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMLD load_gate load_gate source_left gnd sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 40 um2 each, the largest offset term; wide for a low Vgs at 1.6 V
XMLM stage1 load_gate source_right gnd sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* load resistors
* About 8 kohm keeps the input pair saturated at 1.6 V up to about 1.6 times the nominal tail
* current at ss and 0 C, and 1.4 times at 70 C. Past that the ZVC offset runs away with the current.
XRLEFT source_left dummy_left gnd rhigh w=4u l=24u
XRRIGHT source_right offset_node gnd rhigh w=4u l=24u
XROFFSET offset_node gnd gnd rhigh w=4u l=8u ; about -14 mV ZVC offset with the boost on
* zc high shorts XROFFSET, and the always-on XMSWD matches the on-resistance of XMSW on the other side.
XMSW offset_node zc gnd gnd sg13_hv_nmos w=8u l=0.6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSWD dummy_left vout gnd gnd sg13_hv_nmos w=8u l=0.6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* The clamp keeps stage1 within a few tens of mV of load_gate, so the slow ZCC ramp finds it near its trip point.
XRCLAMP stage1 load_gate gnd rhigh w=0.5u l=100u

* BOOST
* det rises once vx falls below about 1 V, so the boost covers the end of EXT and all of TR.
XMDET det_low vx gnd gnd sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The cascode keeps det_low low, so XMDET never sees vout across its gate and drain while vx is negative.
XMDCAS det bias_p det_low gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDPU det bias_c vout vout sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 2 uA
XMDEN det en_b gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDIP det_b det vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDIN det_b det gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAILB tail_boost bias_c vout vout sg13_hv_pmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 8 uA
XMTAILS tail det_b tail_boost vout sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT2B tail2_boost bias_late gnd gnd sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; 40 uA, stage2 slews most of the ZVC swing
XMT2S tail2 det tail2_boost gnd sg13_hv_nmos w=16u l=0.6u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; wide, tail2 sits near 0.1 V at fast

* SECOND STAGE
XMT2 tail2 bias_late gnd gnd sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA
* stage2 is taken from the load_gate side to keep the Miller capacitance off stage1
XMP2A mirror2 stage1 tail2 gnd sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; wide and short for a low Vgs, since load_gate sits near 0.6 V at fast
XMP2B stage2 load_gate tail2 gnd sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMM2D mirror2 mirror2 vout vout sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMM2 stage2 mirror2 vout vout sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRCLAMP2 stage2 mirror2 gnd rhigh w=0.5u l=100u
XMS2U stage2 en vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* THIRD STAGE
* A copy of a mirror2 branch against a sink of one branch current, so it trips where stage2 equals mirror2.
XMS3 stage3 stage2 vout vout sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS3N stage3 bias_late gnd gnd sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* The boost scales this sink by five along with tail2, so the trip point stays where stage2 equals mirror2.
XMS3B stage3_boost bias_late gnd gnd sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMS3S stage3 det stage3_boost gnd sg13_hv_nmos w=8u l=0.6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS3L stage3 en_b gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT BUFFER
XMB1P drive stage3 vout vout sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1N drive stage3 gnd gnd sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2P zc drive vout vout sg13_hv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMB2N zc drive gnd gnd sg13_hv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; about 30 fF of power_stage input

.ends
