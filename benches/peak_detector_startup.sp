peak_detector reference start-up from a flat supply

* SUPPLY AND BIAS
* vout and the bench bias rise together in 100 us, from zero current everywhere
.param tramp=100u
VOUT vout 0 PWL(0 0 {tramp} {vdd})
IBIAS vout ibias PWL(0 0 {tramp} 100n)
XBIAS ibias vout 0 ncmp ib_pd nps bias_mirror
VCMP vout ncmp 0
VPS vout nps 0

* DEVICE UNDER TEST
* vrec and arm held low through the source impedances of the benches
RVREC vrec 0 1k
RARM arm 0 1k
XDUT vrec vout 0 ib_pd arm pk peak_detector
CLOAD pk 0 50f

.control
set num_threads=1
save xdut.vref vout
tran 1u 3m 0 2u

* settled value and its drift over the last half millisecond
let vfinal = -1
let vlate = -1
meas tran vfinal find v(xdut.vref) at=2.99m
meas tran vlate find v(xdut.vref) at=2.5m
echo "vref_v = $&vfinal"

* last exit from a 1 % band around the settled value
let t_low = 0
let t_high = 0
let startup = 99
if (vfinal > 1.0) & (vfinal < 1.35) & (abs(vlate - vfinal) < 0.002*vfinal)
  let band_low = 0.99*vfinal
  let band_high = 1.01*vfinal
  meas tran t_low when v(xdut.vref)=$&band_low cross=last
  meas tran t_high when v(xdut.vref)=$&band_high cross=last
  let t_last = t_low
  if t_high > t_low
    let t_last = t_high
  end
  let startup = (t_last - 100u)*1e3
end
echo "startup_ms = $&startup"
.endc
.end
