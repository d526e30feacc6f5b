sequence: phase order and short-circuit length, from reset and from both forbidden latch states
.include benches/board.inc
.include benches/harvester_conditions.inc
.include ip/ssece_logic.spice
.include ip/ssece.spice
.model ssece_ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ssece_ctrl.vvp"])
.param code=64 search=0 wsel=3
XH pa pb harvester amp={drive_rated}
+ phase={code==0 ? rated_c0_phase : rated_c64_phase} vcm={code==0 ? rated_c0_vcm : rated_c64_vcm}
.include benches/common_top.inc

* latch state at the start: (0, 0) is SC; the forbidden starts are TR (s1 only) and EXT (both)
.param start_s0=0 start_s1=0
.ic v(xip.xps.s0)={vdd*start_s0} v(xip.xps.s0b)={vdd*(1-start_s0)}
.ic v(xip.xps.s1)={vdd*start_s1} v(xip.xps.s1b)={vdd*(1-start_s1)}

* the code as a voltage, so that the record carries it
VCODE code_level 0 {code}
RCODE code_level 0 1meg

.control
set num_threads=1
save v(xip.xps.s0) v(xip.xps.s1) v(xip.in_sc) v(vout) v(code_level) v(xip.vrec)

* RUN 1: from reset, 1.1 periods
tran 2n 21.2m 0 10u
wrdata $SIGNOFF_DIR/sequence_reset.txt v(xip.xps.s0) v(xip.xps.s1) v(xip.in_sc) v(vout) v(code_level) v(xip.vrec)
meas tran vrec_max max v(xip.vrec)
echo "vrec_max_v = $&vrec_max"

* RUN 2: latches start in TR, with the storage behind M3
alterparam start_s0=0
alterparam start_s1=1
reset
tran 2n 0.2m 0 10u
wrdata $SIGNOFF_DIR/sequence_from_tr.txt v(xip.xps.s0) v(xip.xps.s1) v(xip.in_sc) v(vout) v(code_level) v(xip.vrec)

* RUN 3: latches start in EXT
alterparam start_s0=1
alterparam start_s1=1
reset
tran 2n 0.2m 0 10u
wrdata $SIGNOFF_DIR/sequence_from_ext.txt v(xip.xps.s0) v(xip.xps.s1) v(xip.in_sc) v(vout) v(code_level) v(xip.vrec)
.endc
.end
