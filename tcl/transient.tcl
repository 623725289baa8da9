package provide iguron::transient 1.0

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::transient {
    namespace export *
}

# Time after start at which values last leave final plus or minus
# tolerance before stop, or zero where they never do.
proc ::transient::settle_time {times values start stop final tolerance} {
    measure::numbers $times settle_time 2
    measure::numbers $values settle_time 2
    foreach value [list $start $stop $final $tolerance] {
        measure::number $value settle_time
    }
    if {[llength $times] != [llength $values]} {
        error "settle_time: [llength $times] times against [llength $values] values"
    }
    if {$stop <= $start || $start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "settle_time: the window from $start to $stop lies outside the record or is empty"
    }
    set last $start
    foreach time $times value $values {
        if {$time > $start && $time < $stop && abs($value - $final) > $tolerance} {
            set last $time
        }
    }
    return [expr {$last - $start}]
}

# Input at the first rise and at the last fall of an output through level.
# Returns the rising edges, the falling edges, and the two trip points
# where the output has both edges.
proc ::transient::trip_points {times input output level} {
    set rises [measure::edges $times $output $level rise]
    set falls [measure::edges $times $output $level fall]
    set trips {}
    if {[llength $rises] > 0 && [llength $falls] > 0} {
        if {[lindex $falls end] < [lindex $rises 0]} {
            error "trip_points: the output falls only before it first rises"
        }
        set trips [list [measure::value_at $times $input [lindex $rises 0]] [measure::value_at $times $input [lindex $falls end]]]
    }
    return [list [llength $rises] [llength $falls] $trips]
}
