# Final timing at one library corner
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# list what is left unconstrained
check_setup -verbose

# print the worst paths
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3

# print the worst slacks
puts "sta: setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "sta: hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"

# check antennas once, at the slow corner
if {$::env(STA_ANTENNA) == 1} {
  check_antennas -verbose
}
