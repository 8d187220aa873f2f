current_design quell_sar

# START CLOCK
# Every register of quell_sar triggers on the falling edge of start. The clock
# keeps start's own waveform (rising at 0, falling at half the period), so the
# registers launch and capture at the falling edge. 2500 ns is the 400 kHz
# start rate, and the timing script sets start_period_ns to 1000 for 1 MHz.
if {![info exists ::start_period_ns]} {
  set ::start_period_ns 2500
}
set start_low_ns [expr {$::start_period_ns / 2.0}]
create_clock -name start -period $::start_period_ns -waveform [list 0 $start_low_ns] [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVERS AND LOADS
# start reaches the controller through a kit buffer, and each output drives one.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {dec rst_n}]
set_load 0.01 [all_outputs]

# COMPARATOR DECISION
# dec leaves the output latch after start rises and is settled 500 ns later,
# so it is captured at the falling edge that follows.
set_input_delay -clock start -max 500 [get_ports dec]
set_input_delay -clock start -min 0 [get_ports dec]

# TRIM DAC
# Outputs change after the falling edge and steer the DAC, which must settle
# before start rises. The logic gets a tenth of start low, the DAC the rest.
set logic_share_ns [expr {0.1 * $start_low_ns}]
set_output_delay -clock start -max [expr {$start_low_ns - $logic_share_ns}] [all_outputs]
set_output_delay -clock start -min 0 [all_outputs]

# RESET
# rst_n is asynchronous to start and reaches only the synchroniser's reset
# pins. Its path keeps a bound in place of the recovery check, and no hold.
set_input_delay -clock start 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $logic_share_ns
set_false_path -hold -from [get_ports rst_n]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
