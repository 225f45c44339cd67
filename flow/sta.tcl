# LIBRARY
# One corner for each session, so that neither corner's delays leak into the other's.
set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
set corner  $::env(LPF_CORNER)
set results $::env(LPF_RESULTS)
read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libraries $corner]

# ROUTED DESIGN
# The platform's extraction rules hold one RC model, so the flow's single SPEF serves both corners.
read_db $results/6_final.odb
read_sdc $::env(LPF_SDC)
read_spef $results/6_final.spef

# ENDPOINTS
# An output with no timed path would drop out of the worst slack unseen, so each is counted.
set untimed 0
foreach port [all_outputs] {
    foreach delay {max min} {
        if {[llength [find_timing_paths -to $port -path_delay $delay]] == 0} {
            puts "untimed: [get_full_name $port] $delay"
            incr untimed
        }
    }
}

# REPORT
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
puts "corner = $corner"
puts "untimed_endpoints = $untimed"
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
