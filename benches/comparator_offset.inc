* STIMULUS
VEN en_drive 0 PWL(0 0 200n 0 220n {vdd})
REN en_drive en 1k
* Down at 1 mV/us to -180 mV, past the widest ZVC threshold of the mismatch runs, a step back to -10 mV with zc high, then up at 0.5 mV/us through 0.
VX vx_drive 0 PWL(0 20m 3u 20m 203u -180m 205u -180m 206u -10m 210u -10m 250u 10m)
RX vx_drive vx 1

* DEVICE UNDER TEST
XDUT vx vout 0 ib en zc zc_comparator
CLOAD zc 0 30f

.control
set num_threads=1
save v(vx) v(zc) v(vout)
tran 20n 250u
let half = v(vout)[0]/2

let zvc_time = -1
let zcc_time = -1
meas tran zvc_time when v(zc)=$&half rise=1 from=3u to=205u
meas tran zcc_time when v(zc)=$&half fall=1 from=210u

if zvc_time > 0
  meas tran zvc_vx find v(vx) at=$&zvc_time
  let zvc_mv = zvc_vx*1000
  echo "zvc_threshold_mv = $&zvc_mv"
else
  echo "zvc_threshold_mv = 1000"
end
if zcc_time > 0
  meas tran zcc_vx find v(vx) at=$&zcc_time
  let zcc_mv = zcc_vx*1000
  echo "offset_mv = $&zcc_mv"
else
  echo "offset_mv = 1000"
end
.endc
