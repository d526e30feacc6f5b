* bias_mirror
.subckt bias_mirror ibias vout gnd ib_cmp ib_pd ib_ps

* reference diode, 4 units of 25 nA
* long L for matching and output resistance, W/L keeps the units near weak inversion
XMREF0 ibias ibias gnd gnd sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMREF1 ibias ibias gnd gnd sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMREF2 ibias ibias gnd gnd sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMREF3 ibias ibias gnd gnd sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* zc_comparator, 50 nA
XMCMP0 ib_cmp ibias gnd gnd sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCMP1 ib_cmp ibias gnd gnd sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* peak_detector, 25 nA
XMPD0 ib_pd ibias gnd gnd sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power_sense, 25 nA
XMPS0 ib_ps ibias gnd gnd sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load estimate: 20 um of Metal1 per net at about 0.1 fF/um
CWIB ibias gnd 2f
CWCMP ib_cmp gnd 5f
CWPD ib_pd gnd 5f
CWPS ib_ps gnd 5f
.ends
