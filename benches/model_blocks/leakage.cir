* OC leakage of the switch network at the peak, from the bench source's current. The latches
* sit in OC (s1 s0 = 01), and vrec stays put, so the detector never fires.
.ic v(xps.s0)={vdd} v(xps.s0b)=0 v(xps.s1)=0 v(xps.s1b)={vdd} v(vrec)={vpeak}
VPZ pz_src 0 {vpeak}
RPZ pz_src pa 1k
VPB pb 0 0

.control
set num_threads=1
save i(vpz) v(pa)
tran 0.1u 20u 0 0.5u
let drawn = -1
meas tran drawn avg i(vpz) from=10u to=20u
let level = -1
meas tran level find v(pa) at=20u
echo "leakage_a = $&drawn"
echo "leakage_level_v = $&level"
.endc
