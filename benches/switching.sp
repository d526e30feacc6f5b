switching: gate stress and junction bias through one SC, OC, EXT and TR at the highest peak
.include benches/board.inc
.include ip/ssece_logic.spice
.include ip/ssece.spice
.model ssece_ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ssece_ctrl.vvp"])
.param code=0 search=0 wsel=3

* PIEZO
* Cp is charged by a quarter cosine of current at four times the vibration frequency, so the
* open circuit takes 1.2 ms instead of 9 ms; the peak would reach 3.2 V, above the highest
* steady peak, so the early-extraction level sets it where the detector fires there first.
.param vpk_drive=3.2 fdrive=208 t0=60u
.param ipz={24n*vpk_drive*2*3.14159265*fdrive}
.param tstop={t0+0.25/fdrive+300u}
CP pa pb 24n
RPA pa 0 1g
RPB pb 0 1g
BPZ pb pa I = time > t0 ? ipz*cos(2*3.14159265*fdrive*(time-t0)) : 0
.include benches/common_top.inc

.tran 2n {tstop} 0 10u
.control
set num_threads=1
save allv
run
write switching.raw
meas tran vpz_max max v(pa)
echo "piezo_max_v = $&vpz_max"
.endc
.end
