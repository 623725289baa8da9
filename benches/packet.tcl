source [file join [file dirname [info script]] .. tcl measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        error "packet: $name is not set"
    }
}
set run $env(SIGNOFF_DIR)
set table [measure::read_table [file join $run packet.dat]]
set times [measure::column $table time]
set out [measure::column $table out]

# integrating capacitance of the simulated netlist
set corner [measure::cap_corner [file join $run run.sp] $env(SIGNOFF_TEMP)]
set netlist [measure::read_netlist [list $env(SIGNOFF_NETLIST)]]
set cint [measure::capacitance_between $netlist integrator sum out $corner]
set cint_f [dict get $cint total]

# levels 0.5 us into each window, from 20 us, 10 us apart
set levels {}
for {set window 0} {$window <= 13} {incr window} {
    lappend levels [measure::value_at $times $out [expr {20.5e-6 + 10e-6 * $window}]]
}
set steps {}
foreach before [lrange $levels 0 end-1] after [lrange $levels 1 end] {
    lappend steps [expr {$after - $before}]
}

# the empty windows give the drift that every window carries
puts "empty windows in fC: [join [lmap index {0 6 12} {format %.4f [expr {1e15 * $cint_f * [lindex $steps $index]}]}]]"
set drift [expr {([lindex $steps 0] + [lindex $steps 6] + [lindex $steps 12]) / 3.0}]
puts [format "drift_fc = %.4f" [expr {1e15 * $cint_f * $drift}]]

# charge of each event in fC, positive in the port's own direction
# (excitatory raises out, inhibitory lowers it)
set weights {1 2 4 8 15}
set weight_errors {}
foreach port {exc inh} first {1 7} sign {1 -1} {
    set charges {}
    foreach weight $weights window {0 1 2 3 4} {
        set step [lindex $steps [expr {$first + $window}]]
        lappend charges [expr {$sign * 1e15 * $cint_f * ($step - $drift)}]
    }
    lassign [measure::line_fit $weights $charges] slope offset
    puts [format "%s_slope_fc = %.5f" $port $slope]
    puts [format "%s_offset_fc = %.5f" $port $offset]
    set residuals [lmap weight $weights charge $charges {expr {$charge - ($slope * $weight + $offset)}}]
    puts [format "%s_residual_fc = %.5f" $port [expr {abs([measure::worst $residuals])}]]
    puts "$port charge in fC for weights $weights: [join [lmap charge $charges {format %.4f $charge}]]"

    lassign [measure::weight_error $weights $charges] error weight
    puts [format "%s_weight_error_pct = %.3f" $port [expr {100 * $error}]]
    lappend weight_errors [list [expr {abs($error)}] $weight $port]
}

# every weight against w times the weight-1 packet, worst of both ports
lassign [lindex [lsort -real -decreasing -index 0 $weight_errors] 0] error weight port
puts [format "weight_error_pct = %.3f" [expr {100 * $error}]]
puts "largest weight error: $port weight $weight"
puts [format "cint_ff = %.3f" [expr {1e15 * $cint_f}]]
puts "cint: [dict get $cint cmim] cap_cmim, [dict get $cint parasitic] cparasitic and [dict get $cint plain] other capacitors between sum and out of subcircuit integrator in $env(SIGNOFF_NETLIST), cap_cmim at [dict get $corner section] of cornerCAP.lib and $env(SIGNOFF_TEMP) C"
