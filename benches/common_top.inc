* whole-circuit harness shared by the benches: supplies, bias, clock, reset, code inputs
* A deck sets .param code, search, wsel and hold_reset and instantiates the harvester.
XL vx lx inductor
XS vout 0 storage
.ic v(xs.nc)={vdd}

* host core rail through its grid resistance
VCORE vcore_src 0 {vcore}
RCORE vcore_src vcore 10

* 100 nA reference, counted from the storage
IBIAS vout ibias 100n

* counter clock: 31.25 kHz, 20 ns edges (10 to 90 %), 1 kohm; first rising edge one period in
* The edges are a tanh of a sine, so they set no breakpoints, and the step can grow between
* them. VMARK puts one breakpoint 15 ns after each rising edge, where the clock is past 90 %,
* so the logic sees every edge that it acts on within 15 ns of its time. The decks hold the
* step to 4 us: with 10 us a slope-detector transition early in OC fell inside one step at
* fast and in mismatch runs at slow, and Newton failed there.
BCLK clk_src 0 V={vcore/2}*(1+tanh(sin(6.283185307179586*31.25k*(time-31.01u))/1.787m))
RCLK clk_src clk 1k
VMARK clk_mark 0 PWL(0 0 31.025u 1 63.025u 0) r=31.025u
RMARK clk_mark 0 1meg

* reset released after 1 us, or never asserted where a deck sets hold_reset to start
* the latches in a phase of its own
VRST rst_src 0 PWL(0 {vcore*hold_reset} 1u {vcore*hold_reset} 1.02u {vcore})
RRST rst_src rst_n 1k

* static inputs through 1 kohm
VSE se_src 0 {vcore*search}
RSE se_src search_en 1k
VCI0 ci0_src 0 {vcore*(floor(code/1)-2*floor(code/2))}
VCI1 ci1_src 0 {vcore*(floor(code/2)-2*floor(code/4))}
VCI2 ci2_src 0 {vcore*(floor(code/4)-2*floor(code/8))}
VCI3 ci3_src 0 {vcore*(floor(code/8)-2*floor(code/16))}
VCI4 ci4_src 0 {vcore*(floor(code/16)-2*floor(code/32))}
VCI5 ci5_src 0 {vcore*(floor(code/32)-2*floor(code/64))}
VCI6 ci6_src 0 {vcore*(floor(code/64)-2*floor(code/128))}
VCI7 ci7_src 0 {vcore*(floor(code/128)-2*floor(code/256))}
RCI0 ci0_src code_in0 1k
RCI1 ci1_src code_in1 1k
RCI2 ci2_src code_in2 1k
RCI3 ci3_src code_in3 1k
RCI4 ci4_src code_in4 1k
RCI5 ci5_src code_in5 1k
RCI6 ci6_src code_in6 1k
RCI7 ci7_src code_in7 1k
VWS0 ws0_src 0 {vcore*(floor(wsel/1)-2*floor(wsel/2))}
VWS1 ws1_src 0 {vcore*(floor(wsel/2)-2*floor(wsel/4))}
RWS0 ws0_src window_sel0 1k
RWS1 ws1_src window_sel1 1k

XIP pa pb vx lx vout 0 vcore ibias clk rst_n search_en
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 code_in7 window_sel0 window_sel1
+ code0 code1 code2 code3 code4 code5 code6 code7 ssece

* host load on the code outputs
CCO0 code0 0 20f
CCO1 code1 0 20f
CCO2 code2 0 20f
CCO3 code3 0 20f
CCO4 code4 0 20f
CCO5 code5 0 20f
CCO6 code6 0 20f
CCO7 code7 0 20f

* rshunt (10 pA/V) and gmin let the operating point and the switching events converge
.options method=gear reltol=1e-4 rshunt=1e11 gmin=1e-10
