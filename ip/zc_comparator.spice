* zc_comparator
.subckt zc_comparator vx vout gnd ib en zc

* ENABLE
XMENP en_b en vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN en_b en gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS CHAIN
* The ib diode is cut from the mirror while en is low, so the 50 nA stops too and the idle current is leakage only.
XMIBD bias_p bias_p vout vout sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIBS bias_p en ib gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIBU bias_p en vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ib is grounded while cut off, so the bias mirror's output never floats
XMIBG ib en_b gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP bias_n bias_p vout vout sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 200 nA
XMBND bias_n bias_n gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBNL bias_n en_b gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN bias_c bias_n gnd gnd sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 1 uA
XMBCD bias_c bias_c vout vout sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBCU bias_c en vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second and third stage bias, late
* The RC holds the later stages off for about 300 ns after en rises to avoid a zc pulse while stage1 settles.
XRDELAY bias_n bias_late gnd rhigh w=0.5u l=200u
XCDELAY bias_late gnd cap_cmim w=12u l=12u

* FIRST STAGE
XMTAIL tail bias_c vout vout sg13_hv_pmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 8 uA
* Input pair wells sit on vout. The body effect lifts the tail and leaves drain headroom for the loads at 1.6 V.
XMINP load_gate vx tail vout sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 40 um2 each for about 1 mV sigma
XMINN stage1 gnd tail vout sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLD load_gate load_gate source_left gnd sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLM stage1 load_gate source_right gnd sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* load resistors
XRLEFT source_left dummy_left gnd rhigh w=1u l=35u
XRRIGHT source_right offset_node gnd rhigh w=1u l=35u
XROFFSET offset_node gnd gnd rhigh w=1u l=12.5u ; about -40 mV ZVC offset
* zc high shorts XROFFSET, and the always-on XMSWD matches the on-resistance of XMSW on the other side.
XMSW offset_node zc gnd gnd sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSWD dummy_left vout gnd gnd sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The clamp keeps stage1 within a few tens of mV of load_gate, so the slow ZCC ramp finds it near its trip point.
XRCLAMP stage1 load_gate gnd rhigh w=0.5u l=100u

* SECOND STAGE
XMT2 tail2 bias_late gnd gnd sg13_hv_nmos w=50u l=1u ng=1 as=17p ad=17p ps=100.7u pd=100.7u ; 10 uA
* stage2 is taken from the load_gate side to keep the Miller capacitance off stage1
XMP2A mirror2 stage1 tail2 gnd sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMP2B stage2 load_gate tail2 gnd sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMM2D mirror2 mirror2 vout vout sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMM2 stage2 mirror2 vout vout sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRCLAMP2 stage2 mirror2 gnd rhigh w=0.5u l=100u
XMS2U stage2 en vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* THIRD STAGE
* Half a mirror2 branch, so it trips where stage2 equals mirror2.
XMS3 stage3 stage2 vout vout sg13_hv_pmos w=2.0u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS3N stage3 bias_late gnd gnd sg13_hv_nmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.68u pd=25.68u
XMS3L stage3 en_b gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT BUFFER
XMB1P drive stage3 vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1N drive stage3 gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2P zc drive vout vout sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMB2N zc drive gnd gnd sg13_hv_nmos w=1.5u l=0.6u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; about 30 fF of power_stage input

* wire load estimates
CWTAIL tail gnd 3f
CWGATE load_gate gnd 3f
CWS1 stage1 gnd 3f
CWS2 stage2 gnd 2f
CWS3 stage3 gnd 2f
CWZC zc gnd 3f
.ends
