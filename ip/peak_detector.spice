* peak_detector
.subckt peak_detector vrec vout gnd ib arm pk

* BIAS
* ib sinks 25 nA, unit source is w=1u l=8u at 10 nA
XMPB ib ib vout vout sg13_hv_pmos w=2.5u l=8u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* SLOPE SENSE
* Cd turns the slope of vrec into a current into x, and the peak is where it crosses zero.
* The delay is about Cd/gm of MN1 (85 us at 10 nA) plus the time the falling slope needs
* to beat the current offset of MP1, MP2, MN1 and MN2, and the product of the two depends
* on neither Cd nor the bias. Larger mirrors load y and lose more in nominal delay than
* they gain in matching.
XCD vrec x cap_cmim w=129u l=129u
* replica of x, with MNG stacked on it for the clamp gate
XMPR xg ib vout vout sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNG xg xg xr gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNR xr xr gnd gnd sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* X CLAMP
* While arm is low MXF holds x one gate-source drop below xg and sources the 30 to 40 uA
* that Cd draws as vrec falls by 3 V in EXT, so x stays above ground. MXF is ten times MNG
* and sees the same source voltage at the bias point, so afterwards it charges x at about
* 100 nA and leaves it a few tens of mV above its bias within one clock.
* MXN switches on the x side. In OC xs floats up and MXN's gate sits 0.5 V below x. A
* switch on the vout side leaked about 50 pA into x at fast and added 19 us to pk_delay.
XMXF vout xg xs gnd sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMXN xs armn x gnd sg13_hv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 1 pF holds xg against the Cgs of MXF while x falls
XCXG xg gnd cap_cmim w=26u l=26u

* SLOPE COMPARATOR
XMP1 x ib vout vout sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 x x gnd gnd sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 y ib vout vout sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 y x gnd gnd sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MN3 and MP3 copy the x branch so that the stage trips near y = x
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
* MLR sets lowv high once vrec is down while arm is low. MP5 alone takes some 20 us
* to recover it after an extraction, and with a one-clock SC a stale above let pk fire
* as soon as arm rose. MLS limits the pull-up to 40 nA, so lowv is still low when vrec
* undershoots at the ZVC and MA's gate does not see vout plus the undershoot.
XMLS lr ib vout vout sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLR lowv arm lr vout sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* EARLY-EXTRACTION DIVIDER
* reset while arm is low and floating through OC, 3.15 V of vrec gives vref at tap
XCT vrec tap cap_cmim w=36u l=36u
XCB tap gnd cap_cmim w=46u l=46.28u
XMR tap armn gnd gnd sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* REFERENCE CORE
* NA and NB hold ea = rt, so R1 carries dVbe/R1 (PNP areas 1:24), about 10 nA at 27 C.
* Their offset reaches vref multiplied by about 6.5, hence the large gates. The PMOS
* mirrors run in weak inversion to fit in 1.6 V and are made large to match.
XPA na pg vout vout sg13_hv_pmos w=20u l=50u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPB pg pg vout vout sg13_hv_pmos w=20u l=50u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XNA na na ea gnd sg13_hv_nmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XNB pg na rt gnd sg13_hv_nmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* R1 and R2 are split into segments of about 460 um, as they will be drawn. As single
* 3 mm and 9 mm devices they left the operating point without a solution.
XR1A rt r1n1 gnd rhigh w=0.5u l=470.2u
XR1B r1n1 r1n2 gnd rhigh w=0.5u l=470.2u
XR1C r1n2 r1n3 gnd rhigh w=0.5u l=470.2u
XR1D r1n3 r1n4 gnd rhigh w=0.5u l=470.2u
XR1E r1n4 r1n5 gnd rhigh w=0.5u l=470.2u
XR1F r1n5 eb gnd rhigh w=0.5u l=470.2u
XQA gnd gnd ea pnpMPA
XQB gnd gnd eb pnpMPA a=48p

* REFERENCE OUTPUT
* twice the core current through R2 and one PNP, zero TC near 1.17 V
XPC0 vref pg vout vout sg13_hv_pmos w=20u l=50u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPC1 vref pg vout vout sg13_hv_pmos w=20u l=50u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XR2A vref r2n1 gnd rhigh w=0.5u l=457.5u
XR2B r2n1 r2n2 gnd rhigh w=0.5u l=457.5u
XR2C r2n2 r2n3 gnd rhigh w=0.5u l=457.5u
XR2D r2n3 r2n4 gnd rhigh w=0.5u l=457.5u
XR2E r2n4 r2n5 gnd rhigh w=0.5u l=457.5u
XR2F r2n5 r2n6 gnd rhigh w=0.5u l=457.5u
XR2G r2n6 r2n7 gnd rhigh w=0.5u l=457.5u
XR2H r2n7 r2n8 gnd rhigh w=0.5u l=457.5u
XR2I r2n8 r2n9 gnd rhigh w=0.5u l=457.5u
XR2J r2n9 r2n10 gnd rhigh w=0.5u l=457.5u
XR2K r2n10 r2n11 gnd rhigh w=0.5u l=457.5u
XR2L r2n11 r2n12 gnd rhigh w=0.5u l=457.5u
XR2M r2n12 r2n13 gnd rhigh w=0.5u l=457.5u
XR2N r2n13 r2n14 gnd rhigh w=0.5u l=457.5u
XR2O r2n14 r2n15 gnd rhigh w=0.5u l=457.5u
XR2P r2n15 r2n16 gnd rhigh w=0.5u l=457.5u
XR2Q r2n16 r2n17 gnd rhigh w=0.5u l=457.5u
XR2R r2n17 r2n18 gnd rhigh w=0.5u l=457.5u
XR2S r2n18 r2n19 gnd rhigh w=0.5u l=457.5u
XR2T r2n19 ec gnd rhigh w=0.5u l=457.5u
XQC gnd gnd ec pnpMPA

* OPERATING-POINT CLAMPS
* p+/n-well junctions to vout on the resistor nodes, reverse biased in operation. Without
* them the operating point failed at typ or converged only for some netlist orders. They
* are the drains of off PMOS (gate, source and well on vout, 10 um long to keep the
* channel's leakage far below the junction's): the kit's antenna diode, used first, has a
* 170 kohm series resistance to a nearly uncharged inner node, and transients stopped on
* that node with timestep too small.
XMDCV vref vout vout vout sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDCN na vout vout vout sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDCR rt vout vout vout sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* REFERENCE START-UP
* About 1.5 nA from ib pulls pg down while vref is low. Once vref is up, ND sinks it.
XPS kick ib vout vout sg13_hv_pmos w=0.3u l=16u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND kick vref gnd gnd sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNS pg kick gnd gnd sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* EARLY-EXTRACTION COMPARATOR
* 5 nA tail from the replica bias xr
XMCT cs xr gnd gnd sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCP d1 tap cs gnd sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMCN o1 vref cs gnd sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMLD d1 d1 vout vout sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLO o1 d1 vout vout sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MOR holds o1 low while arm is low, so over is already low when OC starts; at 5 nA the
* comparator alone needs tens of us to recover from the last trip
XMOR o1 armn gnd gnd sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC2 hot o1 vout vout sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2N hot xr gnd gnd sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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

* TRANSITION LOADS
* Every slow logic node carries about 24 fF of MIM, so a transition at nanoamperes moves more
* charge than the truncation check ignores and the time step follows it.
XCLLOWV lowv gnd cap_cmim w=4u l=4u
XCLABOVE above gnd cap_cmim w=4u l=4u
XCLY y gnd cap_cmim w=3u l=3u
XCLW w gnd cap_cmim w=3u l=3u
XCLFALL fall gnd cap_cmim w=4u l=4u
XCLHOT hot gnd cap_cmim w=4u l=4u
XCLOVER over gnd cap_cmim w=4u l=4u
XCLO1 o1 gnd cap_cmim w=4u l=4u
XCLARMEDN armed_n gnd cap_cmim w=4u l=4u
* quiet carries 4 pF and fire_n 1 pF. fall reaches the NOR on a ramp that the step control
* does not see, so the step has grown to about 0.5 us when MN13 starts to conduct, and with
* 24 fF on quiet Newton failed on that step in about one 1.6 V mismatch run in five. The
* large load keeps quiet within a few hundred mV per step, and its ramp moves enough charge
* that the step is short again before fire and pk switch. Cost: under 1 us of pk delay.
XCLQUIET quiet gnd cap_cmim w=52u l=52u
XCLFIRE fire gnd cap_cmim w=4u l=4u
XCLFIREN fire_n gnd cap_cmim w=26u l=26u

* WIRE LOADS
* estimates, about 0.1 fF per um of Metal1
CWX x gnd 5f
CWXR xr gnd 2f
CWXG xg gnd 3f
CWXS xs gnd 3f
CWY y gnd 2f
CWW w gnd 2f
CWTAP tap gnd 5f
CWHOT hot gnd 2f
CWVREF vref gnd 5f
CWO1 o1 gnd 2f
CWD1 d1 gnd 2f
CWCS cs gnd 2f
CWPG pg gnd 5f
CWNA na gnd 5f
CWKICK kick gnd 2f
CWIB ib gnd 5f
CWPK pk gnd 3f
CWFALL fall gnd 2f
CWLOWV lowv gnd 2f
CWLR lr gnd 1f
CWABOVE above gnd 2f
CWOVER over gnd 2f
CWARMN armn gnd 2f
CWARMED armed_n gnd 2f
CWQUIET quiet gnd 2f
CWFIRE fire gnd 2f
.ends
