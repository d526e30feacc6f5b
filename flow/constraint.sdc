current_design ssece_ctrl

set clk_period 32000.0
set io_delay [expr {0.2 * $clk_period}]
set asynchronous_inputs {in_sc ps_up}

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]

# PINS OF THE TOP
# rst_n is released in step with clk, so its recovery and removal are timed with the others.
set synchronous_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[lsearch -exact $asynchronous_inputs [get_name $port]] < 0} {
    lappend synchronous_inputs $port
  }
}
set_input_delay -max $io_delay -clock clk $synchronous_inputs
set_input_delay -min 0.0 -clock clk $synchronous_inputs
set level_outputs {ps_track_a ps_track_b}
set clocked_outputs {}
foreach port [all_outputs] {
  if {[lsearch -exact $level_outputs [get_name $port]] < 0} {
    lappend clocked_outputs $port
  }
}
set_output_delay -max $io_delay -clock clk $clocked_outputs
set_output_delay -min 0.0 -clock clk $clocked_outputs

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# PHASE LATCHES
# in_sc has no phase relation to clk, so it gets no hold check. Its delay to the
# synchroniser's first flop is held to 2 ns.
set_max_delay 2.0 -from [get_ports in_sc]

# TRACK LINES
# The track lines also follow in_sc through one gate with no clock between, because a
# short SC ends on the first edge that the synchroniser shows it. The power sense acts on
# their level, so they carry no output delay, and the path from in_sc is held to 100 ns.
set_max_delay 100.0 -from [get_ports in_sc] -to [get_ports $level_outputs]

# POWER-SENSE COMPARATOR
# ps_up moves only after the strobe that a clock edge launched, and it is read one clock
# later, so half a clock is left for the comparator. The minimum of zero covers the
# strobe falling on the same edge that reads ps_up.
set_input_delay -max [expr {0.5 * $clk_period}] -clock clk [get_ports ps_up]
set_input_delay -min 0.0 -clock clk [get_ports ps_up]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05
