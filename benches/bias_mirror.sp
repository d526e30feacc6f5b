bias_mirror output currents

* SUPPLY AND BIAS
VOUT vout 0 {vdd}
IBIAS vout ibias 100n
XB ibias vout 0 ncmp npd nps bias_mirror

* BLOCK LOADS
* each output sees the diode of its block, through the enable switch where the block has one
VCMP vout dcmp 0
VPD vout dpd 0
VPS vout dps 0
XSCMP ncmp vout scmp 0 sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLCMP scmp scmp dcmp vout sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPD npd npd dpd vout sg13_hv_pmos w=2.5u l=8u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XSPS nps vout sps 0 sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPS sps sps dps vout sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.control
set num_threads=1
op
let icmp = i(vcmp)*1e9
let ipd = i(vpd)*1e9
let ips = i(vps)*1e9
echo "ib_cmp_na = $&icmp"
echo "ib_pd_na = $&ipd"
echo "ib_ps_na = $&ips"

* error of each copy against its share of the 100 nA (50, 25 and 25 nA)
let err_cmp = (icmp/50 - 1)*100
let err_pd = (ipd/25 - 1)*100
let err_ps = (ips/25 - 1)*100
echo "copy_error_pct = $&err_cmp"
echo "copy_error_pct = $&err_pd"
echo "copy_error_pct = $&err_ps"
.endc
.end
