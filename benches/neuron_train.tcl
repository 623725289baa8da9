# Writes benches/neuron_train.inc, the event sources of the neuron bench.
# Run from the project root: tclsh benches/neuron_train.tcl

# each burst is a list of events {excitatory_weight inhibitory_weight};
# four bursts net 120 units (1.2 thresholds), the last 60 units
set bursts {
    {{12 0} {9 3} {15 0} {7 0} {11 2} {13 0} {8 0} {14 0} {10 1} {6 0} {12 0} {9 0}}
    {{10 0} {14 0} {6 4} {12 0} {9 0} {15 0} {11 2} {7 0} {13 0} {8 0} {10 0} {11 0}}
    {{15 0} {8 0} {11 0} {9 5} {14 0} {7 0} {12 0} {10 0} {13 0} {6 1} {9 0} {12 0}}
    {{9 2} {13 0} {10 0} {15 0} {6 0} {12 3} {8 0} {14 0} {11 0} {7 0} {10 1} {11 0}}
    {{10 0} {7 0} {12 4} {9 0} {15 0} {11 0}}
}
set first 200e-6
set spacing 4e-6
set gap 40e-6
set high 1.5e-6
set edge 5e-9
set lead 1e-6

# event times and weights
set events {}
set start $first
foreach burst $bursts {
    set time $start
    foreach event $burst {
        lappend events [list $time {*}$event]
        set time [expr {$time + $spacing}]
    }
    set start [expr {$time - $spacing + $gap}]
}

proc us {seconds} {
    return [format %.4fu [expr {$seconds * 1e6}]]
}

proc strobe {port} {
    global events high edge
    set index [expr {$port eq "exc" ? 1 : 2}]
    set points [list 0 0]
    foreach event $events {
        set time [lindex $event 0]
        if {[lindex $event $index] == 0} {
            continue
        }
        lappend points [us $time] 0 [us [expr {$time + $edge}]] {{vdd}}
        lappend points [us [expr {$time + $high}]] {{vdd}} [us [expr {$time + $high + $edge}]] 0
    }
    return $points
}

# a weight bit changes 1 us before its event, after the previous strobe fell
proc weight_bit {port bit} {
    global events edge lead
    set index [expr {$port eq "exc" ? 1 : 2}]
    set level 0
    set points [list 0 0]
    foreach event $events {
        set next [expr {([lindex $event $index] >> $bit) & 1}]
        if {$next != $level} {
            set time [expr {[lindex $event 0] - $lead}]
            set from [expr {$level ? "{vdd}" : 0}]
            set to [expr {$next ? "{vdd}" : 0}]
            lappend points [us $time] $from [us [expr {$time + $edge}]] $to
            set level $next
        }
    }
    return $points
}

proc source_lines {name node points} {
    set lines [list "v$name ${node}_source 0 pwl("]
    foreach {time level} $points {
        lappend lines "+ $time $level"
    }
    lappend lines "+ )" "r$name ${node}_source $node 1k"
    return $lines
}

set lines [list "* event sources of the neuron bench, written by benches/neuron_train.tcl"]
foreach port {exc inh} {
    lappend lines {*}[source_lines ${port}_ev ${port}_ev [strobe $port]]
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        lappend lines {*}[source_lines ${port}_w$bit ${port}_w$bit [weight_bit $port $bit]]
    }
}
set channel [open benches/neuron_train.inc w]
puts $channel [join $lines \n]
close $channel
