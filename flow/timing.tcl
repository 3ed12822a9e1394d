read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if { ![check_setup -verbose] } {
    puts "the constraints leave paths untimed"
    exit 1
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "endpoints [llength [sta::endpoints]]"
puts "setup [sta::worst_slack -max]"
puts "hold [sta::worst_slack -min]"
