source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl cosim.tcl]

cosim::opened_in [file join $env(SIGNOFF_DIR) run.log]

foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        error "charge: $name is not set"
    }
}
set run $env(SIGNOFF_DIR)
set table [measure::read_table [file join $run charge.dat]]
set times [measure::column $table time]
set out [measure::column $table out]
set half [expr {[lindex [measure::column $table supply] end] / 2}]

# integrating capacitance and synapse unit of the simulated netlist
set corner [measure::cap_corner [file join $run run.sp] $env(SIGNOFF_TEMP)]
set netlist [measure::read_netlist [list $env(SIGNOFF_NETLIST)]]
set cint [measure::capacitance_between $netlist integrator sum out $corner]
set cint_f [dict get $cint total]
lassign [measure::unit_capacitor $netlist synapse $corner] unit_f units

# the window opens where the calibration reset ends and closes at the trip
set open [lindex [measure::edges $times [measure::column $table reset] $half fall] 0]
if {$open eq ""} {
    error "charge: rst never fell, so calibration did not end"
}
set trip [measure::first_after [measure::edges $times [measure::column $table fire] $half rise] $open]
if {$trip eq ""} {
    error "charge: the comparator never tripped after the calibration reset"
}
set spike_reset [measure::first_after [measure::edges $times [measure::column $table reset] $half rise] $trip]
if {$spike_reset eq ""} {
    error "charge: the record ends before the spike's reset"
}

set rises [measure::edges $times [measure::column $table strobe] $half rise]
set accepted {}
foreach rise $rises {
    lappend accepted [expr {[measure::value_at $times [measure::column $table accept] $rise] > $half}]
}
set count [lindex [dict get [measure::packets $rises $accepted [list $open] [list $trip] {}] counts] 0]
set last ""
foreach rise $rises accept $accepted {
    if {$rise > $open && $rise <= $trip && $accept} {
        set last $rise
    }
}
if {$count < 2} {
    error "charge: $count packets before the trip"
}

# The trip lies within the last packet's step. Its level is the reset level
# before the switch opened plus vth - vreset, and the step is read 0.1 us
# before its strobe and 0.1 us before the next strobe or the spike's reset.
set reset_level [measure::value_at $times $out [expr {$open - 0.1e-6}]]
set swing [expr {[measure::value_at $times [measure::column $table threshold] [expr {$open - 0.1e-6}]] - [measure::value_at $times [measure::column $table reference] [expr {$open - 0.1e-6}]]}]
set before [measure::value_at $times $out [expr {$last - 0.1e-6}]]
set after_time [expr {min($last + 3.9e-6, $spike_reset - 0.1e-6)}]
if {$after_time < $last + 1.5e-6} {
    error "charge: the spike's reset came [format %.2f [expr {1e6 * ($spike_reset - $last)}]] us after the last strobe, before its packet was in"
}
set after [measure::value_at $times $out $after_time]
set fraction [measure::step_fraction $before $after [expr {$reset_level + $swing}]]
set packets [expr {$count - 1 + $fraction}]

set error [measure::charge_error $count $unit_f $cint_f]
puts [format "events_per_spike = %d" $count]
puts [format "error_pct = %.3f" [expr {abs($error)}]]
puts [format "signed_error_pct = %.3f" $error]
puts [format "trip_packets = %.3f" $packets]
puts [format "trip_error_pct = %.3f" [measure::charge_error $packets $unit_f $cint_f]]
puts [format "last_step_mv = %.4f" [expr {1000 * ($after - $before)}]]
puts [format "vo_mv = %.3f" [expr {1000 * ($reset_level - [measure::value_at $times [measure::column $table reference] [expr {$open - 0.1e-6}]])}]]
puts [format "cint_ff = %.3f" [expr {1e15 * $cint_f}]]
puts [format "unit_ff = %.4f" [expr {1e15 * $unit_f}]]
puts "window from [format %.2f [expr {1e6 * $open}]] us to the trip at [format %.2f [expr {1e6 * $trip}]] us, last packet at [format %.2f [expr {1e6 * $last}]] us"
puts "trip level taken as the reset level [format %.5f $reset_level] V plus [format %.5f $swing] V, so the sub-packet figures leave out the threshold-swing error"
puts "cint: [dict get $cint cmim] cap_cmim, [dict get $cint parasitic] cparasitic and [dict get $cint plain] other capacitors between sum and out of subcircuit integrator in $env(SIGNOFF_NETLIST); unit: one of the $units equal cap_cmim of subcircuit synapse; both at [dict get $corner section] of cornerCAP.lib and $env(SIGNOFF_TEMP) C"
