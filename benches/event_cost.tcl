source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl cosim.tcl]

cosim::opened_in [file join $env(SIGNOFF_DIR) run.log]

set events 10
set reports [measure::usage [file join $env(SIGNOFF_DIR) run.log]]
if {[llength $reports] != 2} {
    error "event_cost: [llength $reports] usage reports in the log, two are needed"
}
lassign $reports before after
lassign [lmap a $after b $before {expr {$a - $b}}] seconds iterations points
if {$seconds <= 0 || $iterations <= 0 || $points <= 0} {
    error "event_cost: the event window took $seconds s, $iterations iterations and $points time points"
}

set table [measure::read_table [file join $env(SIGNOFF_DIR) event_cost.dat]]
set times [measure::column $table time]
set half [expr {[lindex [measure::column $table supply] end] / 2}]
set edges {}
foreach port {excitatory inhibitory} {
    foreach direction {rise fall} {
        lappend edges {*}[measure::edges $times [measure::column $table $port] $half $direction]
    }
}
if {[llength $edges] != 2 * $events} {
    error "event_cost: [llength $edges] strobe edges in the record, [expr {2 * $events}] are expected"
}
foreach port {excitatory inhibitory} {
    foreach rise [measure::edges $times [measure::column $table $port] $half rise] {
        if {[measure::value_at $times [measure::column $table accept] $rise] < $half} {
            error "event_cost: the strobe at $rise was not accepted"
        }
    }
}

# the window of an edge also holds the 100 ns steps of the quiet time after it
set counts [measure::points_after $times $edges 1e-6]
set total 0
foreach count $counts {
    incr total $count
}
puts [format "cpu_s_per_event = %.3f" [expr {$seconds / $events}]]
puts [format "iterations_per_event = %.0f" [expr {double($iterations) / $events}]]
puts [format "points_per_event = %.1f" [expr {double($points) / $events}]]
puts [format "points_per_strobe_edge = %.1f" [expr {double($total) / [llength $edges]}]]
