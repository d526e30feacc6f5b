* nvc
.subckt nvc pa pb vrec gnd

* PMOS pair, wells on vrec
* 6 mm for about 2 ohm at tt 2.5 V, since the extraction current (about 30 mA) flows here
* L 0.5 um because the gates see the whole piezo swing
XMPA vrec pb pa vrec sg13_hv_pmos w=6000u l=0.5u ng=600 as=1143p ad=1140p ps=6249u pd=6228u
XMPB vrec pa pb vrec sg13_hv_pmos w=6000u l=0.5u ng=600 as=1143p ad=1140p ps=6249u pd=6228u

* NMOS pair, return path to ground
* half the PMOS width gives about the same resistance
XMNA pa pb gnd gnd sg13_hv_nmos w=3000u l=0.6u ng=300 as=573p ad=570p ps=3135u pd=3114u
XMNB pb pa gnd gnd sg13_hv_nmos w=3000u l=0.6u ng=300 as=573p ad=570p ps=3135u pd=3114u

* wire load estimate: wide Metal3/Metal4 buses over the device arrays
CWPA pa gnd 400f
CWPB pb gnd 400f
CWREC vrec gnd 400f
.ends
