sequence: phase order and short-circuit length from reset, from forced latch states and from the settled open circuit, 52 Hz
.include benches/board.inc
.include benches/harvester_conditions.inc
.include ip/ssece_logic.spice
.include ip/ssece.spice
.model ssece_ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/reset_ctrl.vvp"])

* start 0 is from reset, 1 from the latches in EXT, 2 from the latches in TR, 3 from the
* settled open circuit shortly before a peak
.param code=32 search=0 wsel=3 start=3

* From reset the harvester starts partway into an open circuit with Cp empty, so the first
* half-cycle is short and the run ends after the second peak. The open-circuit start runs at
* the low drive, where the settled peak is at the bottom of the detector's range, and ends in
* the open circuit after the next short circuit. 1.5 ms are kept for the detector's delay,
* which reaches about 1 ms under mismatch at 1.6 V.
XH pa pb harvester amp={start==3 ? low_amp : drive_rated} phase={start==3 ? low_phase : approach_phase}
+ vcm={start==3 ? low_vcm : approach_vcm} im={start==3 ? low_im : approach_im} vp={start==3 ? low_vp : 0}
.param approach_phase={code==0 ? approach_c0_phase : (code==64 ? approach_c64_phase : approach_c32_phase)}
.param approach_vcm={code==0 ? approach_c0_vcm : (code==64 ? approach_c64_vcm : approach_c32_vcm)}
.param approach_im={code==0 ? approach_c0_im : (code==64 ? approach_c64_im : approach_c32_im)}
.param approach_stop={code==0 ? approach_c0_stop : (code==64 ? approach_c64_stop : approach_c32_stop)}
.param low_amp={code==0 ? low_c0_amp : (code==64 ? low_c64_amp : low_c32_amp)}
.param low_phase={code==0 ? low_c0_phase : (code==64 ? low_c64_phase : low_c32_phase)}
.param low_vcm={code==0 ? low_c0_vcm : (code==64 ? low_c64_vcm : low_c32_vcm)}
.param low_im={code==0 ? low_c0_im : (code==64 ? low_c64_im : low_c32_im)}
.param low_vp={code==0 ? low_c0_vp : (code==64 ? low_c64_vp : low_c32_vp)}
.param stop_time={start==3 ? low_c32_lead+1.5m+(code+1)*32u+0.1m : approach_stop}
.param hold_reset={start==3 ? 1 : 0}
.include benches/common_top.inc

* POWER-UP STATE
* The operating point holds the phase latches in the chosen state with the storage charged.
* From reset and from the open circuit the power-on reset capacitor is charged, and from the
* forced states it is empty. M3's gate is held off there, so the inductor starts from zero
* current and not from the DC current that TR would drive through M2 and M3.
.ic v(xip.xps.s0)={start==0 || start==2 ? 0 : vdd} v(xip.xps.s0b)={start==0 || start==2 ? vdd : 0}
.ic v(xip.xps.s1)={start==1 || start==2 ? vdd : 0} v(xip.xps.s1b)={start==1 || start==2 ? 0 : vdd}
.ic v(xip.xps.g3)={vdd} v(xip.xps.porc)={start==0 || start==3 ? vdd : 0}

* the code as a voltage, so that the record carries it
VCODE code_level 0 {code}
RCODE code_level 0 1meg

VSTART start_level 0 {start}
RSTART start_level 0 1meg

VSTOP stop_level 0 PWL(0 0 {stop_time} 0 {stop_time+1u} 1)

.control
set num_threads=1
save v(xip.xps.s0) v(xip.xps.s1) v(xip.in_sc) v(vout) v(code_level) v(xip.vrec) i(l.xl.lx) v(stop_level)
+ v(start_level)
stop when v(stop_level) > 0.5
tran 2n 30m 0 4u
wrdata sequence_record.txt v(xip.xps.s0) v(xip.xps.s1) v(xip.in_sc) v(vout) v(code_level) v(xip.vrec)
+ v(start_level)

let vrec_max = -1
meas tran vrec_max max v(xip.vrec)
if vrec_max > 0
  echo "vrec_max_v = $&vrec_max"
end

* inductor current while the latches leave the forced state
let il_start = abs(i(l.xl.lx))
let il_start_max = -1
meas tran il_start_max max il_start from=0 to=5u
if il_start_max >= 0
  let il_start_ma = 1000*il_start_max
  echo "start_inductor_ma = $&il_start_ma"
end
.endc
.end
