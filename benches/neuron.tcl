source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl cosim.tcl]

cosim::opened_in [file join $env(SIGNOFF_DIR) run.log]

set table [measure::read_table [file join $env(SIGNOFF_DIR) neuron.dat]]
set times [measure::column $table time]
set half [expr {[lindex [measure::column $table supply] end] / 2}]

set spikes [measure::edges $times [measure::column $table spike_level] $half rise]
puts "spikes = [llength $spikes]"

# strobes of both ports that rose between a trip and the end of its reset
set rises {}
foreach port {excitatory inhibitory} {
    lappend rises {*}[measure::edges $times [measure::column $table $port] $half rise]
}
set rises [lsort -real $rises]
set accepted {}
foreach rise $rises {
    lappend accepted [expr {[measure::value_at $times [measure::column $table accept] $rise] > $half}]
}
set opens [measure::edges $times [measure::column $table reset] $half fall]
set trips {}
foreach trip [measure::edges $times [measure::column $table fire] $half rise] {
    if {[llength $opens] > 0 && $trip > [lindex $opens 0]} {
        lappend trips $trip
    }
}
set lost 0
if {[llength $trips] > 0} {
    set result [measure::packets $rises $accepted $opens $trips [lrange $opens 1 end]]
    set lost [dict get $result lost]
}
puts "lost_strobes = $lost"

# dead time of each spike, from the trip to the end of its reset
foreach trip $trips {
    set open [measure::first_after $opens $trip]
    if {$open ne ""} {
        puts [format "dead_time_us = %.2f" [expr {1e6 * ($open - $trip)}]]
    }
}
puts "strobes = [llength $rises]"
