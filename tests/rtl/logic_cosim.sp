ssece_logic in ngspice through d_cosim, SC length at code 5
.include $ROOT/ip/ssece_logic.spice
.model ssece_ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ssece_ctrl.vvp"])
.param vcore=1.2

VCORE vcore 0 {vcore}

* clock, reset and SC pulses through 1 kohm with 20 ns edges
VCLK clk_src 0 pulse(0 {vcore} 16u 20n 20n 15.98u 32u)
VRST rst_src 0 pwl(0 0 50u 0 50.02u {vcore})
VSC sc_src 0 pwl(0 0 310u 0 310.02u {vcore} 550u {vcore} 550.02u 0
+ 1013u 0 1013.02u {vcore} 1263u {vcore} 1263.02u 0)
RCLK clk_src clk 1k
RRST rst_src rst_n 1k
RSC sc_src in_sc 1k
CCLK clk 0 20f
CRST rst_n 0 20f
CSC in_sc 0 20f

* code_in = 5, search off, W = 1
RHI vcore tie_hi 1k
RLO tie_lo 0 1k
XLOGIC clk rst_n in_sc tie_lo tie_lo tie_hi tie_lo tie_hi tie_lo tie_lo tie_lo tie_lo tie_lo
+ tie_lo tie_lo vcore 0 sc_done track_a track_b swap strobe code0 code1 code2 code3 code4
+ code5 code6 code7 ssece_logic

* next-stage loads
CLSC sc_done 0 30f
CLTA track_a 0 30f
CLTB track_b 0 30f
CLSW swap 0 30f
CLST strobe 0 30f
CL0 code0 0 30f
CL1 code1 0 30f
CL2 code2 0 30f
CL3 code3 0 30f
CL4 code4 0 30f
CL5 code5 0 30f
CL6 code6 0 30f
CL7 code7 0 30f

.control
set num_threads=1
tran 20n 1400u 0 5n
let half = 0.6

* a failed meas keeps its old value, so every result starts at -1
let sc1_rise = -1
let done1_rise = -1
let done1_fall = -1
let sc2_rise = -1
let done2_rise = -1
let done2_fall = -1
let clk16 = -1
let clk19 = -1
let clk38 = -1
let clk41 = -1
let code0_end = -1
let code1_end = -1
let code2_end = -1

* first pulse: in_sc rises 26 us before the edge at 336 us
meas tran sc1_rise when v(in_sc)=half rise=1
meas tran done1_rise when v(sc_done)=half rise=1
meas tran done1_fall when v(sc_done)=half fall=1
* second pulse: in_sc rises 27 us before the edge at 1040 us
meas tran sc2_rise when v(in_sc)=half rise=2
meas tran done2_rise when v(sc_done)=half rise=2
meas tran done2_fall when v(sc_done)=half fall=2
meas tran clk16 when v(clk)=half rise=16
meas tran clk19 when v(clk)=half rise=19
meas tran clk38 when v(clk)=half rise=38
meas tran clk41 when v(clk)=half rise=41
meas tran code0_end find v(code0) at=1390u
meas tran code1_end find v(code1) at=1390u
meas tran code2_end find v(code2) at=1390u

let fails = 0
if sc1_rise < 0 or done1_rise < 0 or done1_fall < 0 or sc2_rise < 0 or done2_rise < 0 or done2_fall < 0
  let fails = fails + 1
end
if clk16 < 0 or clk19 < 0 or clk38 < 0 or clk41 < 0 or code0_end < 0 or code1_end < 0 or code2_end < 0
  let fails = fails + 1
end

* SC length in clocks from the in_sc rise, and delay of sc_done after the clock crossing
let sc1_clocks = (done1_rise - sc1_rise) / 32u
let sc2_clocks = (done2_rise - sc2_rise) / 32u
let done1_delay_ns = (done1_rise - clk16) * 1e9
let done2_delay_ns = (done2_rise - clk38) * 1e9
let end1_delay_ns = (done1_fall - clk19) * 1e9
let end2_delay_ns = (done2_fall - clk41) * 1e9
echo "sc1_clocks = $&sc1_clocks"
echo "sc2_clocks = $&sc2_clocks"
echo "done1_delay_ns = $&done1_delay_ns"
echo "done2_delay_ns = $&done2_delay_ns"
echo "end1_delay_ns = $&end1_delay_ns"
echo "end2_delay_ns = $&end2_delay_ns"

if sc1_clocks < 5 or sc1_clocks > 6 or sc2_clocks < 5 or sc2_clocks > 6
  let fails = fails + 1
end
if done1_delay_ns < 1 or done1_delay_ns > 10 or done2_delay_ns < 1 or done2_delay_ns > 10
  let fails = fails + 1
end
if end1_delay_ns < 1 or end1_delay_ns > 10 or end2_delay_ns < 1 or end2_delay_ns > 10
  let fails = fails + 1
end
if code0_end < half or code1_end > half or code2_end < half
  let fails = fails + 1
end
if fails = 0
  echo "PASS logic_cosim sc_done 6 clocks after in_sc at code 5"
else
  echo "FAIL logic_cosim ($&fails checks)"
end
.endc
.end
