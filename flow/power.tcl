# DESIGN AT TYPICAL
read_liberty $::env(QUELL_LIBERTY)
read_verilog $::env(QUELL_NETLIST)
link_design quell_sar

set ::clock_tree_built 1
set ::start_period_ns 2500
read_sdc $::env(QUELL_SDC)
read_spef $::env(QUELL_SPEF)

# ACTIVITY
# Calibrating takes the nets' toggles from the gate-level run. Holding sets
# every net but the clock still: after done no register changes, and the
# clock tree and the flops' clock pins keep toggling at the start rate.
switch $::env(QUELL_PHASE) {
  calibrating {
    read_vcd -scope sar_tb/dut/routed $::env(QUELL_VCD)
    report_activity_annotation
  }
  holding {
    set_power_activity -global -activity 0 -duty 0
    set_power_activity -input -activity 0 -duty 0
  }
  default {
    error "unknown phase $::env(QUELL_PHASE)"
  }
}

# POWER
report_power -digits 4
