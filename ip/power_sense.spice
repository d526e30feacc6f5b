* power_sense
.subckt power_sense vrec pk in_sc track_a track_b swap strobe vout gnd vcore ib up

* LEVEL SHIFTERS
* The HV pull-downs see only vcore on their gates, so they use the short HV length,
* and the weak 0.3/2 PMOS lets them flip the latch at 1.08 V against 3.3 V.
* About 55 fF of MIM on each shifter node keeps a fast input edge from kicking it below
* ground through the input device's gate-drain capacitance.
XCTAH track_a_hv gnd cap_cmim w=6u l=6u
XCTAN track_a_hv_n gnd cap_cmim w=6u l=6u
XCTBH track_b_hv gnd cap_cmim w=6u l=6u
XCTBN track_b_hv_n gnd cap_cmim w=6u l=6u
XCSWH swap_hv gnd cap_cmim w=6u l=6u
XCSWN swap_hv_n gnd cap_cmim w=6u l=6u
XCSTH strobe_hv gnd cap_cmim w=6u l=6u
XCSTN strobe_hv_n gnd cap_cmim w=6u l=6u
XCSCH in_sc_hv gnd cap_cmim w=6u l=6u
XCSCN in_sc_hv_n gnd cap_cmim w=6u l=6u

* track_a
XMPITA track_a_core_n track_a vcore vcore sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNITA track_a_core_n track_a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNSTA track_a_hv_n track_a gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNRTA track_a_hv track_a_core_n gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPSTA track_a_hv_n track_a_hv vout vout sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPRTA track_a_hv track_a_hv_n vout vout sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* track_b
XMPITB track_b_core_n track_b vcore vcore sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNITB track_b_core_n track_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNSTB track_b_hv_n track_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNRTB track_b_hv track_b_core_n gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPSTB track_b_hv_n track_b_hv vout vout sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPRTB track_b_hv track_b_hv_n vout vout sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* swap
XMPISW swap_core_n swap vcore vcore sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNISW swap_core_n swap gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNSSW swap_hv_n swap gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNRSW swap_hv swap_core_n gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPSSW swap_hv_n swap_hv vout vout sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPRSW swap_hv swap_hv_n vout vout sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* strobe
XMPIST strobe_core_n strobe vcore vcore sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNIST strobe_core_n strobe gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNSST strobe_hv_n strobe gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNRST strobe_hv strobe_core_n gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPSST strobe_hv_n strobe_hv vout vout sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPRST strobe_hv strobe_hv_n vout vout sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* in_sc
XMPISC in_sc_core_n in_sc vcore vcore sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNISC in_sc_core_n in_sc gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNSSC in_sc_hv_n in_sc gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNRSC in_sc_hv in_sc_core_n gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPSSC in_sc_hv_n in_sc_hv vout vout sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPRSC in_sc_hv in_sc_hv_n vout vout sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* HOLD CONTROL A
* Each held latch node carries about 24 fF of MIM, so a flip moves more charge than the
* simulator's truncation check ignores and no step can flip the latch unseen.
XCHELDA held_a gnd cap_cmim w=4u l=4u
XCHELDNA held_n_a gnd cap_cmim w=4u l=4u
XCHELDB held_b gnd cap_cmim w=4u l=4u
XCHELDNB held_n_b gnd cap_cmim w=4u l=4u
* held_a is a latch set by pk while track_a is high and cleared while track_a is low, and
* switch_a = track_a AND NOT held_a. Gating the set with track keeps the idle latch out of
* the set-and-clear state at every peak.
XMPHA1 nha1 held_n_a vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPHA2 held_a track_a_hv_n nha1 vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNHA1 held_a track_a_hv_n gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNHA2 held_a held_n_a gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPHA3 nha3 held_a vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPHA4 held_n_a pk nha3 vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPHA7 held_n_a track_a_hv nha3 vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNHA3 held_n_a pk nsa gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNHA7 nsa track_a_hv gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNHA4 held_n_a held_a gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPHA5 nha5 held_a vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPHA6 switch_a track_a_hv_n nha5 vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNHA5 switch_a track_a_hv_n gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNHA6 switch_a held_a gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HOLD CONTROL B
XMPHB1 nhb1 held_n_b vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPHB2 held_b track_b_hv_n nhb1 vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNHB1 held_b track_b_hv_n gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNHB2 held_b held_n_b gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPHB3 nhb3 held_b vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPHB4 held_n_b pk nhb3 vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPHB7 held_n_b track_b_hv nhb3 vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNHB3 held_n_b pk nsb gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNHB7 nsb track_b_hv gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNHB4 held_n_b held_b gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPHB5 nhb5 held_b vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPHB6 switch_b track_b_hv_n nhb5 vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNHB5 switch_b track_b_hv_n gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNHB6 switch_b held_b gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TAP RESET
* no_switch trips near 0.5 V through the weak PMOS stack, so the reset closes only
* after both hold switches are well off (break before make)
XMPR1 nr1 switch_a vout vout sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR2 no_switch switch_b nr1 vout sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR1 no_switch switch_a gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR2 no_switch switch_b gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR3 nr3 in_sc_hv vout vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR4 reset_n no_switch nr3 vout sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR3 reset_n in_sc_hv gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNR4 reset_n no_switch gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPR5 reset reset_n vout vout sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNR5 reset reset_n gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DIVIDER AND HOLDS
XCDIV vrec tap cap_cmim w=82u l=82u
* 4 um keeps tap within a few tens of mV of gnd while the extraction pulls 10 pF down
XMRST tap reset gnd gnd sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Minimum width and a 10 um length keep the held droop near 0.23 mV per 308 ms
* (power_sense bench, fast).
XMSWA hold_a switch_a tap gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSWB hold_b switch_b tap gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCHA hold_a gnd cap_cmim w=182u l=182u
XCHB hold_b gnd cap_cmim w=182u l=182u

* INPUT SWAP
XMXAP in_p swap_hv_n hold_a gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXBN in_n swap_hv_n hold_b gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXAN in_n swap_hv hold_a gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXBP in_p swap_hv hold_b gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* COMPARATOR BIAS
* The diode is cut from ib between strobes and its gate is pulled to vout, so ib sinks
* its 25 nA only while strobe is high and the mirror draws only leakage otherwise.
* Short mirror gates let bias_p settle in about 0.5 us.
XMPB bias_p bias_p vout vout sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSB bias_p strobe_hv ib gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBU bias_p strobe_hv vout vout sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ib is grounded between strobes, so the bias mirror's output never floats
XMIBG ib strobe_hv_n gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PREAMP
* 400 nA tail while strobed. The PMOS pair sits in its own well at tail to keep
* 0.48 V inputs working at vout = 1.6 V.
XMPT tail bias_p vout vout sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Pair and loads are sized for random offset (about 1.4 mV sigma at typ). The long loads
* run near strong inversion, so their threshold mismatch counts at under half.
XMPIN1 out_1 in_p tail tail sg13_hv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMPIN2 out_2 in_n tail tail sg13_hv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMNL1 out_1 out_1 gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNL2 out_2 out_1 gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Gate load on out_2 to balance the two load gates on out_1. Without it out_2 runs ahead of
* out_1 at each strobe and a small input takes about 5 us to pull it back.
XMNCB gnd out_2 gnd gnd sg13_hv_nmos w=2u l=12u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Tail and both outputs are held at gnd between strobes. A floating tail drifts for hundreds
* of ms and its swing couples onto the holds through the pair's gate capacitance.
XMNCT tail strobe_hv_n gnd gnd sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC1 out_1 strobe_hv_n gnd gnd sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNCL out_2 strobe_hv_n gnd gnd sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SECOND STAGE
* MN2S matches MNL1 at the same 200 nA, so it trips at out_2 = out_1
XMP2S out_3 bias_p vout vout sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2S out_3 out_2 gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPCL out_3 strobe_hv vout vout sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT TO VCORE
XMPUP up out_3 vcore vcore sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNUP up out_3 gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
* estimates, about 0.1 fF per um of Metal1
CWTAP tap gnd 20f
CWHOLDA hold_a gnd 10f
CWHOLDB hold_b gnd 10f
CWINP in_p gnd 5f
CWINN in_n gnd 5f
CWSWITCHA switch_a gnd 3f
CWSWITCHB switch_b gnd 3f
CWRESET reset gnd 5f
CWOUT3 out_3 gnd 3f
CWUP up gnd 3f
CWIB ib gnd 5f
.ends
