zc_comparator enable, ZVC delay, ZCC error and supply current

.param ramp = {(7 + (vdd - 1.6)*8/1.7)*1e3}
.param t_zcc = 4.2u
.param t_end = {t_zcc + 0.04/ramp}

* SUPPLIES AND BIAS
VOUT vout 0 {vdd}
VBIAS vbias 0 {vdd}
IBIAS vbias ibias 100n
XBIAS ibias vbias 0 ib ib_pd ib_ps bias_mirror
VPD vbias ib_pd 0
VPS vbias ib_ps 0

* STIMULUS
VEN en_drive 0 PWL(0 0 200n 0 220n {vdd} 11u {vdd} 11.02u 0)
REN en_drive en 1k
* ZVC as in the extraction bench at typ: vx falls from 2 V through the boost threshold, eases from 1 V
* to 0.6 V in 120 ns once M1 runs out of drive, then collapses onto M2's body diode within 25 ns.
* The ZCC ramp follows from -30 mV.
VX vx_drive 0 PWL(0 2 2.6u 2 3u 1 3.12u 0.6 3.145u -0.58 3.6u -0.58 3.65u -30m {t_zcc} -30m {t_end} 10m)
RX vx_drive vx 1

* DEVICE UNDER TEST
XDUT vx vout 0 ib en zc zc_comparator
CLOAD zc 0 30f

.control
set num_threads=1
save v(vx) v(zc) v(vout) i(vout)
tran 2n 26u
let half = v(vout)[0]/2
let supply = -i(vout)

let cross_time = -1
let zvc_time = -1
let zcc_time = -1
meas tran cross_time when v(vx)=0 fall=1
meas tran zvc_time when v(zc)=$&half rise=1 from=2.9u
meas tran zcc_time when v(zc)=$&half fall=1 from=3.65u

if cross_time > 0 and zvc_time > cross_time
  let zvc_ns = (zvc_time - cross_time)*1e9
  echo "zvc_delay_ns = $&zvc_ns"
else
  echo "zvc_delay_ns = 1e6"
end
if zcc_time > 0
  meas tran zcc_vx find v(vx) at=$&zcc_time
  let zcc_mv = zcc_vx*1000
  echo "zcc_error_mv = $&zcc_mv"
else
  echo "zcc_error_mv = 1000"
end

meas tran burst_mean avg supply from=300n to=11u
meas tran idle_mean avg supply from=16u to=26u
let burst = burst_mean*1e6
let idle = idle_mean*1e9
echo "burst_ua = $&burst"
echo "idle_na = $&idle"
.endc
.end
