* body of the controller_power deck; the command adds the header, the cells and the logic image
.include benches/board.inc
.include benches/harvester_conditions.inc
.include ip/ssece_logic.spice
.include ip/ssece.spice
.param code=64 search=0 wsel=3 hold_reset=0
XH pa pb harvester amp={rated_c64_amp} freq={rated_c64_freq} phase={rated_c64_phase} vcm={rated_c64_vcm}
.include benches/common_top.inc

.control
set num_threads=1
save v(vout) v(xip.pk) @n.xip.xps.xm3.nsg13_hv_pmos[ids] @r.xs.rs[i]
tran 2n 29.4m 0 4u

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
