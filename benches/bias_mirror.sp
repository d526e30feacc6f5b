bias_mirror output currents
* each output loaded by a PMOS diode from vout, as in the blocks
VOUT vout 0 {vdd}
IBIAS vout ibias 100n
XB ibias vout 0 ncmp npd nps bias_mirror
VCMP vout dcmp 0
VPD vout dpd 0
VPS vout dps 0
XLCMP ncmp ncmp dcmp vout sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPD npd npd dpd vout sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPS nps nps dps vout sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.control
set num_threads=1
op
let icmp = i(vcmp)*1e9
let ipd = i(vpd)*1e9
let ips = i(vps)*1e9
echo "ib_cmp_na = $&icmp"
echo "ib_pd_na = $&ipd"
echo "ib_ps_na = $&ips"
.endc
.end
