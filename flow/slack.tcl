# Each corner's Liberty is loaded alone, since a session that holds both
# corners can mix their clock latencies.

foreach name {IGURON_LIBERTY IGURON_NETLIST IGURON_SPEF IGURON_SDC} {
    if {![info exists env($name)] || ![file readable $env($name)]} {
        puts "slack: $name names no readable file"
        exit 1
    }
}

read_liberty $env(IGURON_LIBERTY)
read_verilog $env(IGURON_NETLIST)
link_design controller
read_spef $env(IGURON_SPEF)
read_sdc $env(IGURON_SDC)
set_propagated_clock [all_clocks]

# the flow bench fails on anything that check_setup prints between the marks
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
exit
