peak_detector timing, early-extraction level and supply

* SUPPLIES AND BIAS
VOUT vout 0 {vdd}
VBIAS vbias 0 {vdd}
IBIAS vbias ibias 100n
XBIAS ibias vbias 0 vbias ib_pd vbias bias_mirror

* PIEZO
* The piezo current runs from t = 0 and the short circuit releases vrec at tsc, so the
* true peak of vrec falls at half a period whatever tsc is.
.param freq=54
.param tsc=0.75m
.param vpeak=2.8
.param ipk={vpeak*24n*2*3.14159265*freq/(1+cos(2*3.14159265*freq*tsc))}
IPZ 0 vrec SIN(0 {ipk} {freq})
* ramp for the early-extraction level: 400 V/s on Cp from tsc up to 3.3 V, then held
.param iramp=0
.param tramp_end={tsc+3.3/400}
IRMP 0 vrec PWL(0 {iramp} {tramp_end} {iramp} {tramp_end+1u} 0)
RNVC vrec cp 3
CPZ cp 0 24n
VSC scctl 0 PWL(0 1 {tsc} 1 {tsc+1u} 0)
SSC cp 0 scctl 0 swsc
.model swsc sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ARM
* arm rises with OC and falls 1 ms after the true peak, which checks the reset
.param tarm_off={0.5/freq+1m}
VARM armsrc 0 PWL(0 0 {tsc} 0 {tsc+20n} {vdd} {tarm_off} {vdd} {tarm_off+20n} 0)
RARM armsrc arm 1k

* DEVICE UNDER TEST
XDUT vrec vout 0 ib_pd arm pk peak_detector
CLOAD pk 0 50f

.control
set num_threads=1
save vrec pk arm vout i(vout)
let tpeak = 0.5/54
let tarm_off = tpeak + 1m
set hold_ok = 1

* TIMING AT 2.9 V AND 1.0 V
foreach case 1 2
  if $case = 1
    alterparam vpeak=2.9
  else
    alterparam vpeak=1.0
  end
  reset
  tran 2u 10.5m 0 5u
  let half = v(vout)[0]/2
  let tpk = -1
  meas tran tpk when v(pk)=half rise=1
  let delay = 99
  let pk_low = -1
  if tpk > 0
    let delay = (tpk - tpeak)*1e3
    let t_hold = tpk + 5u
    let t_drop = tarm_off - 1u
    meas tran pk_low min v(pk) from=$&t_hold to=$&t_drop
  end
  if pk_low < 0.9*v(vout)[0]
    set hold_ok = 0
  end
  echo "pk_delay_ms = $&delay"

  * supply and reset, from the 2.9 V run
  if $case = 1
    let tarm = -1
    meas tran tarm when v(vrec)=0.4 rise=1
    let iavg = 1
    if (tarm > 0) & (tpk > tarm)
      meas tran iavg avg i(vout) from=$&tarm to=$&tpk
      let supply = -iavg*1e9
      let power = supply*v(vout)[0]
      echo "supply_na = $&supply"
      echo "power_nw = $&power"
    else
      echo "supply_na = 9999"
      echo "power_nw = 9999"
    end
    let pkend = 9
    meas tran pkend find v(pk) at=10.4m
    if pkend < 0.1*v(vout)[0]
      echo "pk_reset_ok = 1"
    else
      echo "pk_reset_ok = 0"
    end
  end
end

* EARLY-EXTRACTION LEVEL
* pk rises during a 0.4 mV/us ramp of vrec, so vrec at pk is the level within a few mV
alterparam vpeak=0
alterparam iramp=9.6u
reset
tran 2u 10.5m 0 5u
let half = v(vout)[0]/2
let tpk = -1
let pk_low = -1
let vth = 99
meas tran tpk when v(pk)=half rise=1
if tpk > 0
  meas tran vth find v(vrec) when v(pk)=half rise=1
  let t_hold = tpk + 5u
  let t_drop = tarm_off - 1u
  meas tran pk_low min v(pk) from=$&t_hold to=$&t_drop
end
echo "threshold_v = $&vth"
if pk_low < 0.9*v(vout)[0]
  set hold_ok = 0
end
echo "pk_hold_ok = $hold_ok"
.endc
.end
