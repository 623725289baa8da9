source [file join [file dirname [info script]] .. tcl measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) floor.dat]]
set times [measure::column $table time]
set out [measure::column $table out]

# levels 0.1 us before each event and after the last one
set levels {}
for {set event 0} {$event <= 24} {incr event} {
    lappend levels [measure::value_at $times $out [expr {10e-6 + 4e-6 * $event - 0.1e-6}]]
}
set floor [measure::linear_floor $levels 0.01]
puts [format "first_step_mv = %.3f" [expr {1000 * ([lindex $levels 1] - [lindex $levels 0])}]]
puts [format "floor_v = %.4f" $floor]
