# ------------------------------------------------------------------------------
# final_timing.tcl   derated slack of the routed design, one corner
# ------------------------------------------------------------------------------
foreach name {TIMING_LIB TIMING_ODB TIMING_SDC TIMING_SPEF} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts "error: $name not readable"
        exit 1
    }
}

# design at one library corner
read_db      $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)
read_sdc     $::env(TIMING_SDC)
read_spef    $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# worst paths
report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

check_setup -verbose

# An unconstrained design reports a huge slack, which must not pass.
set setup_slack [worst_slack -max]
set hold_slack  [worst_slack -min]
foreach slack [list $setup_slack $hold_slack] {
    if {![string is double -strict $slack] || $slack > 1e3} {
        puts "error: no constrained path, slack $slack"
        exit 1
    }
}
puts [format "setup_slack = %.4f" $setup_slack]
puts [format "hold_slack = %.4f" $hold_slack]
