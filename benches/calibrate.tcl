source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl cosim.tcl]

cosim::opened_in [file join $env(SIGNOFF_DIR) run.log]

set table [measure::read_table [file join $env(SIGNOFF_DIR) calibrate.dat]]
set times [measure::column $table time]
set half [expr {[lindex [measure::column $table supply] end] / 2}]

set enable [lindex [measure::edges $times [measure::column $table en_level] $half rise] 0]
set done [lindex [measure::edges $times [measure::column $table done_level] $half rise] 0]
if {$enable eq "" || $done eq ""} {
    error "calibrate: enable or done never rose"
}
puts [format "time_us = %.2f" [expr {1e6 * ($done - $enable)}]]

# calibrated code, read at the first event
set code 0
foreach bit {4 3 2 1 0} {
    set level [measure::value_at $times [measure::column $table trim$bit] 199e-6]
    set code [expr {2 * $code + ($level > $half)}]
}
puts "code = $code"

# reset level just before the first event, trip where fire first rises after it
set vmem [measure::column $table vmem_level]
set reset [measure::value_at $times $vmem 199e-6]
set trip_time [measure::first_after [measure::edges $times [measure::column $table fire_level] $half rise] 200e-6]
if {$trip_time eq ""} {
    error "calibrate: the comparator never tripped after the events"
}
set trip [measure::value_at $times $vmem $trip_time]
set error [measure::swing_error $trip $reset 0.85 0.6]
puts [format "error_mv = %.4f" [expr {1000 * abs($error)}]]
puts [format "signed_error_mv = %.4f" [expr {1000 * $error}]]
puts [format "trip_us = %.2f" [expr {1e6 * $trip_time}]]
