switching: gate stress and junction bias through one SC, OC, EXT and TR at the highest peak
.include benches/board.inc
.include ip/ssece_logic.spice
.include ip/ssece.spice
.model ssece_ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ssece_ctrl.vvp"])
.param code=0 search=0 wsel=3 hold_reset=0

* PIEZO
* Cp is charged by a quarter cosine of current at eight times the vibration frequency, so the
* open circuit takes 0.6 ms instead of 9 ms; the peak would reach 3.2 V, above the highest
* steady peak, so the early-extraction level sets it where the detector fires there first.
.param vpk_drive=3.2 fdrive=416 t0=60u
.param ipz={24n*vpk_drive*2*3.14159265*fdrive}
.param tstop={t0+0.25/fdrive+200u}
CP pa pb 24n
RPA pa 0 1g
RPB pb 0 1g
BPZ pb pa I = time > t0 ? ipz*cos(2*3.14159265*fdrive*(time-t0)) : 0
.include benches/common_top.inc

* latches from reset
* The operating point holds the phase latches in SC, as the reset leaves them, with the
* power-on reset capacitor charged, so it has one solution and needs no transient fallback.
.ic v(xip.xps.s0)=0 v(xip.xps.s0b)={vdd} v(xip.xps.s1)=0 v(xip.xps.s1b)={vdd}
.ic v(xip.xps.g3)={vdd} v(xip.xps.porc)={vdd}

.csparam t0={t0}
.tran 2n {tstop} 0 4u
.control
set num_threads=1
save allv
run
write switching.raw
listing e > switching_devices.txt
meas tran vpz_max max v(pa)
echo "piezo_max_v = $&vpz_max"

* ZVC TO THE SWITCHES
* from vx falling through 0 V at the end of EXT to M2 on and to M1N and M4 off
let half = v(vout)[0]/2
let t_ext = -1
let t_up = -1
let t_zvc = -1
let t_m2 = -1
let t_m1n = -1
let t_m4 = -1
meas tran t_ext when v(xip.xps.s1)=half rise=1 from=$&t0
meas tran t_up when v(vx)=0.5 rise=1 from=$&t_ext
meas tran t_zvc when v(vx)=0 fall=1 from=$&t_up
meas tran t_m2 when v(xip.xps.g2)=half rise=1 from=$&t_zvc
meas tran t_m1n when v(xip.xps.g1n)=half fall=1 from=$&t_zvc
meas tran t_m4 when v(xip.xps.g4)=half fall=1 from=$&t_zvc
if t_zvc > 0 & t_m2 > t_zvc & t_m1n > t_zvc & t_m4 > t_zvc
  let zvc_m2_ns = 1e9*(t_m2-t_zvc)
  let zvc_chain_ns = zvc_m2_ns
  if 1e9*(t_m1n-t_zvc) > zvc_chain_ns
    let zvc_chain_ns = 1e9*(t_m1n-t_zvc)
  end
  if 1e9*(t_m4-t_zvc) > zvc_chain_ns
    let zvc_chain_ns = 1e9*(t_m4-t_zvc)
  end
  echo "zvc_to_m2_ns = $&zvc_m2_ns"
  echo "zvc_chain_ns = $&zvc_chain_ns"
else
  echo "switching: ZVC or a switch edge not found"
end
.endc
.end
