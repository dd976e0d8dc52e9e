# ============================================================================
# fusvern_ctrl.sdc  timing constraints of the controller
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# The pulse generator raises tick on both edges of the 100 MHz clk, so the
# registers run at a 5 ns period.
create_clock -name tick -period 5.0 [get_ports tick]
set_clock_uncertainty -setup 0.20 [get_clocks tick]
set_clock_uncertainty -hold  0.05 [get_clocks tick]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# Budgets count from the tick edge at the port, since the pulse generator
# times its pulses from the same clk edge. stepping leaves its retiming
# flip-flop after the up pulse ends (at most 1.5 ns), and cmp follows the
# same step.
set sampled [get_ports {cmp stepping}]
set_input_delay -clock tick -max 2.5 $sampled
set_input_delay -clock tick -min 0.5 $sampled

set_input_delay -clock tick -max 1.0 [get_ports {offset[*]}]
set_input_delay -clock tick -min 0.0 [get_ports {offset[*]}]

# arm and ended are asynchronous and enter two-stage synchronisers, so only
# the wire to the first stage is bounded and their hold is not checked.
set asynchronous [get_ports {arm ended}]
set_input_delay -clock tick 0.0 $asynchronous
set_max_delay 2.5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# On the first edge after rst_n rises, every register except the first
# synchroniser stages is loaded with its reset value again, so recovery and
# removal need no check.
set_false_path -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

set status [get_ports {pre ready done overflow timeout raw[*] code[*]}]
set_output_delay -clock tick -max 1.0 $status
set_output_delay -clock tick -min 0.0 $status

# pulse_en must move after the up pulse that retimes it has ended and settle
# before the next clk edge. T2 + gap + T1 is at most 1.5 ns at the slow corner
# and was read as 0.70 ns at ff_hot, kept as 1.0 ns at the fast corner.
# A session with both corners loaded, as in the flow, takes the fast value,
# which is the one that binds hold.
set up_pulse_end 1.0
if {[info exists ::env(FUSVERN_CORNER)] && $::env(FUSVERN_CORNER) eq "slow"} {
    set up_pulse_end 1.5
}
set_output_delay -clock tick -max 0.0 [get_ports pulse_en]
set_output_delay -clock tick -min [expr {-$up_pulse_end}] [get_ports pulse_en]
