* body of the controller_power deck; the command adds the header, the cells and the logic image
.include benches/board.inc
.include benches/harvester_conditions.inc
.include ip/ssece_logic.spice
.include ip/ssece.spice
.param code=64 search=0 wsel=3 hold_reset=1
XH pa pb harvester amp={open_c64_amp} freq=52 phase={open_c64_phase} vcm={open_c64_vcm}
+ im={open_c64_im} vp={open_c64_vp}
.param tstop={open_c64_lead+2*open_c64_half+0.3m}
.include benches/common_top.inc

* latches in OC shortly before a peak, as in the extraction deck
.ic v(xip.xps.s0)={vdd} v(xip.xps.s0b)=0 v(xip.xps.s1)=0 v(xip.xps.s1b)={vdd}
.ic v(xip.xps.g3)={vdd} v(xip.xps.porc)={vdd}
.csparam tstop={tstop}

.control
set num_threads=1
save v(vout) v(xip.pk) @n.xip.xps.xm3.nsg13_hv_pmos[ids] @r.xs.rs[i]
tran 2n $&tstop 0 4u

* The storage takes what M3 delivers less what the controller draws, so the controller's
* current is M3's current less the storage's charging current.
let i3 = @n.xip.xps.xm3.nsg13_hv_pmos[ids]
let istore = @r.xs.rs[i]
let pctrl = v(vout)*(i3-istore)
let tpk1 = -1
let tpk3 = -1
meas tran tpk1 when v(xip.pk)=v(vout)[0]/2 rise=1
meas tran tpk3 when v(xip.pk)=v(vout)[0]/2 rise=3
if tpk3 > tpk1
  meas tran ectrl integ pctrl from=tpk1 to=tpk3
  let period = tpk3-tpk1
  let analog_w = ectrl/period
  echo "analog_w = $&analog_w"
  echo "period_s = $&period"
end
.endc
.end
