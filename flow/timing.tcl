# DESIGN AT ONE CORNER
read_liberty $::env(QUELL_LIBERTY)
read_verilog $::env(QUELL_NETLIST)
link_design quell_sar

set ::clock_tree_built 1
set ::start_period_ns $::env(QUELL_START_PERIOD_NS)
read_sdc $::env(QUELL_SDC)
read_spef $::env(QUELL_SPEF)

# CONSTRAINTS
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if {$problems ne ""} {
  puts $problems
  error "check_setup is not clean"
}

# PARASITICS
# The extraction leaves out outputs that drive nothing (unused half-adder
# sums, the tie cell's spare output, the tree's dummy load). An unannotated
# driver with a load stops the run.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
foreach line [split $annotation "\n"] {
  if {![regexp {^ (\S+)$} $line -> driver]} {
    continue
  }
  set pin [get_pins -quiet $driver]
  if {[llength $pin] != 1} {
    error "unannotated driver $driver is not found"
  }
  # An output that has no net at all comes back as NULL.
  set net [get_nets -quiet -of_objects $pin]
  if {[llength $net] == 0 || $net eq "NULL"} {
    continue
  }
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  set ports [get_ports -quiet -of_objects $net]
  if {[llength $loads] + [llength $ports] > 0} {
    error "net of $driver has loads but no parasitics"
  }
}

# SLACK
puts "corner $::env(QUELL_CORNER), start period $::start_period_ns ns"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# PATHS FOR THE RECORD
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_clock_skew -digits 4
