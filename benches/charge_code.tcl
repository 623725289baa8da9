source [file join [file dirname [info script]] .. tcl measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        error "charge_code: $name is not set"
    }
}
set run $env(SIGNOFF_DIR)
set table [measure::read_table [file join $run charge_code.dat]]
set times [measure::column $table time]
set half [expr {[lindex [measure::column $table supply] end] / 2}]

set corner [measure::cap_corner [file join $run run.sp] $env(SIGNOFF_TEMP)]
set netlist [measure::read_netlist [list $env(SIGNOFF_NETLIST)]]
set cint_f [dict get [measure::capacitance_between $netlist integrator sum out $corner] total]
set unit_f [lindex [measure::unit_capacitor $netlist synapse $corner] 0]

set open [lindex [measure::edges $times [measure::column $table reset] $half fall] 0]
if {$open eq ""} {
    error "charge_code: no release from reset"
}
set trip [measure::first_after [measure::edges $times [measure::column $table trip] $half rise] $open]
if {$trip eq ""} {
    error "charge_code: no trip after the release from reset"
}
set rises [measure::edges $times [measure::column $table strobe] $half rise]
set accepted [lrepeat [llength $rises] 1]
set count [lindex [dict get [measure::packets $rises $accepted [list $open] [list $trip] {}] counts] 0]

# the last packet split at the reset level plus vth - vreset, as in the charge bench
set level [measure::column $table level]
set last ""
foreach rise $rises {
    if {$rise > $open && $rise <= $trip} {
        set last $rise
    }
}
set reset_level [measure::value_at $times $level [expr {$open - 0.1e-6}]]
set before [measure::value_at $times $level [expr {$last - 0.1e-6}]]
set after [measure::value_at $times $level [expr {$last + 3.9e-6}]]
set packets [expr {$count - 1 + [measure::step_fraction $before $after [expr {$reset_level + 0.25}]]}]

set error [measure::charge_error $count $unit_f $cint_f]
puts [format "events_per_spike = %d" $count]
puts [format "signed_error_pct = %.3f" $error]
puts [format "trip_packets = %.3f" $packets]
puts [format "trip_error_pct = %.3f" [measure::charge_error $packets $unit_f $cint_f]]
puts [format "reset_level_v = %.5f" $reset_level]
