sequence: phase order and short-circuit length from reset, 52 Hz, 1.1 periods
.include benches/board.inc
.include benches/harvester_conditions.inc
.include ip/ssece_logic.spice
.include ip/ssece.spice
.model ssece_ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ssece_ctrl.vvp"])

.param code=32 search=0 wsel=3
XH pa pb harvester amp={drive_rated}
+ phase={code==0 ? rated_c0_phase : (code==64 ? rated_c64_phase : rated_c32_phase)}
+ vcm={code==0 ? rated_c0_vcm : (code==64 ? rated_c64_vcm : rated_c32_vcm)}
.include benches/common_top.inc

* the code as a voltage, so that the record carries it
VCODE code_level 0 {code}
RCODE code_level 0 1meg

.control
set num_threads=1
save v(xip.xps.s0) v(xip.xps.s1) v(xip.in_sc) v(vout) v(code_level) v(xip.vrec)
tran 2n 20.4m 0 10u
wrdata sequence_record.txt v(xip.xps.s0) v(xip.xps.s1) v(xip.in_sc) v(vout) v(code_level) v(xip.vrec)
meas tran vrec_max max v(xip.vrec)
echo "vrec_max_v = $&vrec_max"
.endc
.end
