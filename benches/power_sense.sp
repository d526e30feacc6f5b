power_sense droop, extraction kick, decision and supply

* SUPPLIES AND BIAS
VOUT vout 0 {vdd}
VCORE vcore 0 {vcore}
VBIAS vbias 0 {vdd}
IBIAS vbias ibias 100n
XBIAS ibias vbias 0 vbias vbias ib_ps bias_mirror

* PIEZO AND EXTRACTION
* The short circuit releases vrec at tsc and the true peak falls at half a period.
* The extraction switch closes 1 us after pk and empties the piezo in about 4 us.
.param freq=54
.param tsc=0.75m
.param vpeak=2.8
.param tpeak={0.5/freq}
.param text={tpeak+1u}
.param ipk={vpeak*24n*2*3.14159265*freq/(1+cos(2*3.14159265*freq*tsc))}
IPZ 0 vrec SIN(0 {ipk} {freq})
RNVC vrec cp 3
CPZ cp 0 24n
VSC scctl 0 PWL(0 1 {tsc} 1 {tsc+1u} 0)
SSC cp 0 scctl 0 swbench
VEXT extctl 0 PWL(0 0 {text} 0 {text+20n} 1)
SEXT cp rext extctl 0 swbench
REXT rext 0 40
.model swbench sw vt=0.5 vh=0.1 ron=1 roff=1e12

* LOGIC INPUTS
* hold_a starts tracking inside SC, holds at pk, and the next SC strobes twice,
* first with swap low and then with swap high
.param tstrobe1={tpeak+100u}
.param tstrobe2={tpeak+150u}
.param tscnext={tpeak+50u}
VINSC insc_src 0 PWL(0 {vcore} {tsc} {vcore} {tsc+20n} 0 {tscnext} 0 {tscnext+20n} {vcore} {tpeak+300u} {vcore} {tpeak+300u+20n} 0)
RINSC insc_src in_sc 1k
VTRA tra_src 0 PWL(0 0 200u 0 {200u+20n} {vcore})
RTRA tra_src track_a 1k
VTRB trb_src 0 0
RTRB trb_src track_b 1k
VSWAP swap_src 0 PWL(0 0 {tstrobe1+40u} 0 {tstrobe1+40u+20n} {vcore} {tstrobe2+40u} {vcore} {tstrobe2+40u+20n} 0)
RSWAP swap_src swap 1k
VSTB strobe_src 0 PWL(0 0 {tstrobe1} 0 {tstrobe1+20n} {vcore} {tstrobe1+32u} {vcore} {tstrobe1+32u+20n} 0
+ {tstrobe2} 0 {tstrobe2+20n} {vcore} {tstrobe2+32u} {vcore} {tstrobe2+32u+20n} 0)
RSTB strobe_src strobe 1k
VPK pk_src 0 PWL(0 0 {tpeak} 0 {tpeak+20n} {vdd} {text+200n} {vdd} {text+220n} 0)
RPK pk_src pk 1k

* DEVICE UNDER TEST
* hold_b is preset as the older sample
.param hold_b_start=0.47
XDUT vrec pk in_sc track_a track_b swap strobe vout 0 vcore ib_ps up power_sense
CUP up 0 30f
.ic v(xdut.hold_a)=0 v(xdut.hold_b)={hold_b_start}

* Gear integration, because the trapezoidal rule stalls on vrec at pk in the ff corner
.option method=gear

.control
set num_threads=1
save vrec pk up vout vcore i(vout) i(vcore) xdut.hold_a xdut.hold_b xdut.tap xdut.switch_a xdut.reset
let tpeak = 0.5/54
let text = tpeak + 1u
set tpeak = "$&tpeak"
set text = "$&text"
set stop_short = 9.6m

* TRACK AND HOLD
tran 1u $stop_short 0 5u
let half = v(vout)[0]/2

* switch timing
let tpk = -1
let topen = -1
let treset = -1
meas tran tpk when v(pk)=half rise=1
meas tran topen when v(xdut.switch_a)=0.5 fall=1
meas tran treset when v(xdut.reset)=half rise=1
if (tpk > 0) & (topen > 0) & (treset > 0)
  let open_ns = (topen - tpk)*1e9
  let gap_ns = (treset - topen)*1e9
  echo "hold_open_ns = $&open_ns"
  echo "reset_after_open_ns = $&gap_ns"
else
  echo "hold_open_ns = 9999"
  echo "reset_after_open_ns = -9999"
end

* kick across the vrec fall
let t_before = $text - 100n
let t_after = $text + 8u
let t_tap = $tpeak - 100n
let ha_before = -1
let ha_after = -1
let hb_before = -1
let hb_after = -1
let tap_peak = -1
let tap_min = 9
meas tran ha_before find v(xdut.hold_a) at=$&t_before
meas tran ha_after find v(xdut.hold_a) at=$&t_after
meas tran hb_before find v(xdut.hold_b) at=$&t_before
meas tran hb_after find v(xdut.hold_b) at=$&t_after
meas tran tap_min min v(xdut.tap) from=$text to=$&t_after
meas tran tap_peak find v(xdut.tap) at=$&t_tap
set sampled = 0
if (ha_before > 0) & (ha_after > 0) & (hb_before > 0) & (hb_after > 0) & (tap_peak > 0)
  set sampled = 1
end
if $sampled = 1
  let kick_a = (ha_after - ha_before)*1e3
  let kick_b = (hb_after - hb_before)*1e3
  let pedestal = (ha_before - tap_peak)*1e3
else
  let kick_a = 9999
  let kick_b = 9999
  let pedestal = 9999
end
let tap_min_mv = tap_min*1e3
echo "extraction_kick_mv_a = $&kick_a"
echo "extraction_kick_mv_b = $&kick_b"
echo "tap_min_mv = $&tap_min_mv"

* sampling pedestal
echo "hold_a_v = $&ha_before"
echo "pedestal_mv = $&pedestal"
let hb_low = ha_before - 2m
let hb_high = ha_before + 2m
set hb_low = "$&hb_low"
set hb_high = "$&hb_high"

* DECISIONS IN BOTH ORDERS
* hold_b is preset 2 mV below, then 2 mV above, the sample that hold_a takes
foreach case 1 2
  if $case = 1
    alterparam hold_b_start=$hb_low
  else
    alterparam hold_b_start=$hb_high
  end
  reset
  tran 1u $stop_short 0 5u
  let half_core = v(vcore)[0]/2
  let t1 = $tpeak + 102u
  let t2 = $tpeak + 152u
  let tq = $tpeak + 95u
  let d1 = -1
  let d2 = -1
  let dq = -1
  meas tran d1 find v(up) at=$&t1
  meas tran d2 find v(up) at=$&t2
  meas tran dq find v(up) at=$&tq
  let up_1 = 0
  let up_2 = 0
  if d1 > half_core
    let up_1 = 1
  end
  if d2 > half_core
    let up_2 = 1
  end
  if (d1 < -0.5) | (d2 < -0.5) | (dq > half_core) | ($sampled = 0)
    let up_1 = 9
    let up_2 = 9
  end
  if $case = 1
    echo "up_1_above = $&up_1"
    echo "up_2_above = $&up_2"
  else
    echo "up_1_below = $&up_1"
    echo "up_2_below = $&up_2"
  end
end

* QUIET WINDOW
* Large steps are fine here because only the drift of the held values is used.
alterparam hold_b_start=0.47
reset
tran 1u 0.3 0 1m
let window = 0.308
let t_start = $tpeak + 400u
let ha_start = -1
let ha_end = -1
let hb_zero = -1
let hb_end = -1
meas tran ha_start find v(xdut.hold_a) at=$&t_start
meas tran ha_end find v(xdut.hold_a) at=0.3
meas tran hb_zero find v(xdut.hold_b) at=0
meas tran hb_end find v(xdut.hold_b) at=0.3
if (ha_start > 0) & (ha_end > 0) & (hb_zero > 0) & (hb_end > 0)
  let droop_a = (ha_end - ha_start)*1e3*window/(0.3 - t_start)
  let droop_b = (hb_end - hb_zero)*1e3*window/0.3
else
  let droop_a = 9999
  let droop_b = 9999
end
echo "droop_mv = $&droop_a"
echo "droop_mv = $&droop_b"

* supply, 32 half-cycles and one strobe pair per window
let vc = v(vcore)[0]
let t_mid = $tpeak + 80u
let t_done = $tpeak + 300u
let iq = 1
let iqc = 1
let qhalf = 1
let qstrobe = 1
let qhalfc = 1
let qstrobec = 1
meas tran iq avg i(vout) from=0.1 to=0.3
meas tran iqc avg i(vcore) from=0.1 to=0.3
meas tran qhalf integ i(vout) from=0 to=$&t_mid
meas tran qstrobe integ i(vout) from=$&t_mid to=$&t_done
meas tran qhalfc integ i(vcore) from=0 to=$&t_mid
meas tran qstrobec integ i(vcore) from=$&t_mid to=$&t_done
if (iq < 1) & (iqc < 1) & (qhalf < 1) & (qstrobe < 1) & (qhalfc < 1) & (qstrobec < 1)
  let qh = -qhalf + iq*t_mid
  let qs = -qstrobe + iq*(t_done - t_mid)
  let qhc = -qhalfc + iqc*t_mid
  let qsc = -qstrobec + iqc*(t_done - t_mid)
  let supply = -iq + (32*qh + qs)/window
  let supply_core = -iqc + (32*qhc + qsc)/window
  let supply_na = supply*1e9
  let power_nw = (supply*v(vout)[0] + supply_core*vc)*1e9
else
  let supply_na = 9999
  let power_nw = 9999
end
echo "supply_na = $&supply_na"
echo "power_nw = $&power_nw"
.endc
.end
