tracking: one search decision on transistors from the settled harvester, 52 Hz, search drive
.include benches/board.inc
.include benches/harvester_conditions.inc
.include ip/ssece_logic.spice
.include ip/ssece.spice
* The wrapper presets the search one SC before a decision, with the new code taken from code_in.
.model ssece_ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tracking_ctrl.vvp"])

* case 1: settled at 128 after 96 (better, must go on to 160)
* case 2: settled at 224 after 192 (worse, must turn back to 208)
.param case=1
.param code={case==1 ? 128 : 224} search=1 wsel=0 hold_reset=0
.param expected={case==1 ? 160 : 208}
.param older_peak={case==1 ? search_c96_peak : search_c192_peak}
XH pa pb harvester amp={drive_search}
+ phase={case==1 ? search_c128_phase : search_c224_phase} vcm={case==1 ? search_c128_vcm : search_c224_vcm}
.include benches/common_top.inc

* latches from reset
* The operating point holds the phase latches in SC, as the reset leaves them, with the
* power-on reset capacitor charged, so it has one solution and needs no transient fallback.
.ic v(xip.xps.s0)=0 v(xip.xps.s0b)={vdd} v(xip.xps.s1)=0 v(xip.xps.s1b)={vdd}
.ic v(xip.xps.g3)={vdd} v(xip.xps.porc)={vdd}

* older sample: the settled peak of the previous code through the divider
* 10 pF over 10 pF plus the 50 pF hold and the switch and wiring (0.1686 read in the power_sense bench)
.ic v(xip.xsns.hold_b)={0.1686*older_peak}

VEXP expected_level 0 {expected}
REXP expected_level 0 1meg

.control
set num_threads=1
save v(xip.vrec) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(expected_level) v(xip.strobe) v(xip.xsns.hold_a) v(xip.xsns.hold_b) v(vcore)
tran 2n 10.4m 0 4u

let vc = v(vcore)[0]
let n = length(time) - 1
let final = 0
let bit = 1
foreach node code0 code1 code2 code3 code4 code5 code6 code7
  let level = v($node)[n]
  if level > vc/2
    let final = final + bit
  end
  let bit = 2*bit
end
let want = v(expected_level)[0]
meas tran vrec_max max v(xip.vrec)
meas tran newer_v max v(xip.xsns.hold_a) from=10.2m to=10.4m
let older = v(xip.xsns.hold_b)[n]
* the expected code comes back from the matrix solution, so compare within half a code
let right = 0
if abs(final - want) < 0.5
  let right = 1
end
echo "right_decision = $&right"
echo "decision_code = $&final"
echo "vrec_max_v = $&vrec_max"
echo "newer_hold_v = $&newer_v"
echo "older_hold_v = $&older"
.endc
.end
