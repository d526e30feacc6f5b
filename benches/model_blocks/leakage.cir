* OC leakage of the switch network at the peak, from the bench source's current. The latches
* sit in OC (s1 s0 = 01), and vrec stays put, so the detector never fires.
.ic v(xps.s0)={vdd} v(xps.s0b)=0 v(xps.s1)=0 v(xps.s1b)={vdd} v(vrec)={vpeak}
VPZ pz_src 0 {vpeak}
RPZ pz_src pa 1k
VPB pb 0 0

.control
set num_threads=1
save i(vpz) v(pa)
tran 0.5u 200u 0 2u
let drawn = -1
meas tran drawn avg i(vpz) from=100u to=200u
let level = -1
meas tran level find v(pa) at=200u
echo "leakage_a = $&drawn"
echo "leakage_level_v = $&level"
.endc
