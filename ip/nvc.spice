* nvc
.subckt nvc pa pb vrec gnd

* PMOS pair, wells on vrec
* 12 mm: the gates are driven by the piezo voltage itself, so the width sets the residual it leaves
* L 0.5 um because the gates see the whole piezo swing
XMPA vrec pb pa vrec sg13_hv_pmos w=12000u l=0.5u ng=1200 as=2283p ad=2280p ps=12489u pd=12468u
XMPB vrec pa pb vrec sg13_hv_pmos w=12000u l=0.5u ng=1200 as=2283p ad=2280p ps=12489u pd=12468u

* NMOS pair, return path to ground
* half the PMOS width gives about the same resistance
XMNA pa pb gnd gnd sg13_hv_nmos w=6000u l=0.6u ng=600 as=1143p ad=1140p ps=6249u pd=6228u
XMNB pb pa gnd gnd sg13_hv_nmos w=6000u l=0.6u ng=600 as=1143p ad=1140p ps=6249u pd=6228u

* wire load estimate: wide Metal3/Metal4 buses over the device arrays
CWPA pa gnd 400f
CWPB pb gnd 400f
CWREC vrec gnd 400f
.ends
