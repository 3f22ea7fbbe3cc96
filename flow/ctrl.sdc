current_design ppfm_ctrl

# CLOCKS
# pol is the tank polarity at the 6.78 MHz carrier. The state register takes its falling edge and
# dwell_start its rising edge.
set period 147.5
create_clock -name pol -period $period [get_ports pol]

# The conduction windows are pulses of the same tank, so they are clocks in phase with pol. Each
# rising edge is placed at its tank peak (MP in the pol-high half, MN in the pol-low half), the
# latest a window can open, which leaves a quarter period before the MP count is read at the
# falling pol edge.
create_clock -name mp_win -period $period -waveform [list [expr {$period / 4}] [expr {$period / 2}]] [get_ports mp_win]
create_clock -name mn_win -period $period -waveform [list [expr {3 * $period / 4}] $period] [get_ports mn_win]

# done comes from the dwell timer's ramp, which runs only in the dwell and takes 113 to 181 ns
# over the crossed corners, so it is a clock of its own with no phase to pol. Its shortest period
# is used.
create_clock -name done -period 113 [get_ports done]

# PROPAGATED CLOCKS AFTER THE TREE
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# CROSSINGS BETWEEN DONE AND POL
# The state register reads done_seen only after the request has opened FW and the tank has swung
# for about half a period, and done itself reaches only the outputs. Each crossing is bounded at a
# quarter period, with no hold check.
set_max_delay [expr {$period / 4}] -ignore_clock_latency -from [get_clocks done] -to [get_clocks pol]
set_max_delay [expr {$period / 4}] -ignore_clock_latency -from [get_clocks pol] -to [get_clocks done]
set_false_path -hold -from [get_clocks done] -to [get_clocks pol]
set_false_path -hold -from [get_clocks pol] -to [get_clocks done]

# PORTS
# The requests, bias_ok, rst_n and silent are comparator, detector and pin levels with no phase to
# pol, and the arms reach gated drivers that act on the next pol edge. A fifth of the period on
# each side bounds these paths and leaves the level shifters' nanosecond well inside.
set_input_delay [expr {0.2 * $period}] -clock pol [get_ports {reg1 reg2 bias_ok rst_n silent}]
set_output_delay [expr {0.2 * $period}] -clock pol [all_outputs]

# The output inverters of the level shifters and the timer are about as strong as sg13g2_buf_1.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs] ;# shifter input stage, timer start gate or pol_watch enable

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
