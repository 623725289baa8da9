source [file join [file dirname [info script]] .. tcl transient.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) slow_crossing.dat]]
set fire [measure::column $table fire]
lassign [transient::trip_points [measure::column $table time] [measure::column $table input] \
    $fire [expr {[tcl::mathfunc::max {*}$fire] / 2}]] rises falls trips
puts "fire_edges = $rises"
puts "fire_falls = $falls"

# The comparator's delay at 5 mV/ms adds about 0.02 mV to the hysteresis
# read here, which a comparator without hysteresis shows alone.
if {[llength $trips] == 2} {
    lassign $trips up down
    puts [format "trip_up_mv = %.4f" [expr {1000 * $up}]]
    puts [format "trip_down_mv = %.4f" [expr {1000 * $down}]]
    puts [format "hysteresis_mv = %.4f" [expr {1000 * ($up - $down)}]]
}
