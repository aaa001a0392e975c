# Timing and power of the routed controller, run by flow/ctrl_flow.py in openroad
set ::clock_tree_built 1

# Slow and fast libraries for timing, typical for power
if {$::env(CTRL_MODE) eq "timing"} {
  define_corners slow fast
  read_liberty -corner slow $::env(CTRL_SLOW_LIB)
  read_liberty -corner fast $::env(CTRL_FAST_LIB)
} else {
  read_liberty $::env(CTRL_TYPICAL_LIB)
}
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)
read_spef $::env(CTRL_SPEF)

# Worst slack at each corner
if {$::env(CTRL_MODE) eq "timing"} {
  check_setup -verbose
  foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4
    report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4
    # worst_slack_scene gives seconds
    set scene [sta::find_scene $corner]
    puts "setup_slack $corner = [format %.4f [expr {1e9 * [sta::worst_slack_scene $scene max]}]]"
    puts "hold_slack $corner = [format %.4f [expr {1e9 * [sta::worst_slack_scene $scene min]}]]"
  }
  exit
}

# Power at typical, with the activity of the routed netlist's simulation
read_vcd -scope $::env(CTRL_SCOPE) $::env(CTRL_VCD)
report_activity_annotation
report_power -digits 6
