package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl transient.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# settling

set times {0 1 2 3 4 5 6 7 8 9 10}
set values {0 0 0.5 1.2 0.9 1.02 0.99 1.0 1.0 1.0 1.0}

test settle_time-1 {last sample outside the band} -body {
    list [transient::settle_time $times $values 1 10 1.0 0.05] [transient::settle_time $times $values 1 10 1.0 0.015]
} -result {3 4}

test settle_time-2 {a record that never leaves the band} -body {
    transient::settle_time $times $values 7 10 1.0 0.05
} -result 0

test settle_time-3 {a window outside the record fails} -body {
    transient::settle_time $times $values 1 12 1.0 0.05
} -returnCodes error -match glob -result {*outside the record or is empty}

test settle_time-4 {a garbled value fails} -body {
    transient::settle_time $times [lreplace $values 3 3 nan] 1 10 1.0 0.05
} -returnCodes error -match glob -result {*not a number*}

# trip points

set input {-3 -2 -1 0 1 2 3 2 1 0 -1 -2 -3}
set output {0 0 0 0 0 1.2 1.2 1.2 1.2 1.2 0 0 0}
set times13 {0 1 2 3 4 5 6 7 8 9 10 11 12}

test trip_points-1 {one rise and one fall with their inputs} -body {
    lassign [transient::trip_points $times13 $input $output 0.6] rises falls trips
    list $rises $falls [near [lindex $trips 0] 1.5 1e-9] [near [lindex $trips 1] -0.5 1e-9]
} -result {1 1 1 1}

test trip_points-2 {a chattering output counts every rise} -body {
    set chatter {0 0 0 0 1.2 0 1.2 1.2 1.2 1.2 0 0 0}
    lrange [transient::trip_points $times13 $input $chatter 0.6] 0 1
} -result {2 2}

test trip_points-3 {an output that never rises has no trip points} -body {
    transient::trip_points $times13 $input [lmap value $output {expr {0}}] 0.6
} -result {0 0 {}}

test trip_points-4 {an output that falls only before its first rise fails} -body {
    transient::trip_points $times13 $input {1.2 1.2 0 0 0 0 0 0 0 0 1.2 1.2 1.2} 0.6
} -returnCodes error -match glob -result {*falls only before it first rises}

cleanupTests
