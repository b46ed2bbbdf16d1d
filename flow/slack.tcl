# =============================================================================
# slack.tcl : worst setup and hold slack of routed ctrl, per corner
# =============================================================================
read_db $::env(FLOW_ODB)

define_corners slow fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)

read_sdc  $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

foreach corner {slow fast} {
  puts [format "slack %s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts [format "slack %s hold %.4f"  $corner [sta::worst_slack -corner $corner -min]]
}
report_checks -path_delay max -corner slow -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -corner fast -format full_clock_expanded -fields {slew cap}
