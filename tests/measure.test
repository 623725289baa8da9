package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc all_near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values want $expected {
        if {![near $value $want $tolerance]} {
            return 0
        }
    }
    return 1
}

# waveform table

test read_table-1 {vectors of a wrdata file} -body {
    set table [measure::read_table [file join $cases strobes.dat]]
    list [dict keys $table] [llength [measure::column $table time]] [lindex [measure::column $table v(ev)] 2]
} -result {{time v(ev) v(accept)} 9 1.2}

test read_table-2 {missing file fails} -body {
    measure::read_table [file join $cases absent.dat]
} -returnCodes error -match glob -result {read_table: no readable file*}

test read_table-3 {empty file fails} -body {
    measure::read_table [file join $cases empty.dat]
} -returnCodes error -match glob -result {*fewer than two rows*}

test read_table-4 {short row fails} -body {
    measure::read_table [file join $cases ragged.dat]
} -returnCodes error -match glob -result {*line 3 has 2 fields, expected 3}

test read_table-5 {garbled number fails} -body {
    measure::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*line 3 has 'nan' in v(ev)}

test read_table-6 {file without header fails} -body {
    measure::read_table [file join $cases headless.dat]
} -returnCodes error -match glob -result {*no header line*}

test column-1 {unknown vector fails} -body {
    measure::column [measure::read_table [file join $cases strobes.dat]] v(fire)
} -returnCodes error -match glob -result {column: no vector 'v(fire)'*}

# edges and interpolation

test edges-1 {rising strobe edges at half supply} -body {
    set table [measure::read_table [file join $cases strobes.dat]]
    all_near [measure::edges [measure::column $table time] [measure::column $table v(ev)] 0.6 rise] {1.05e-6 4.05e-6} 1e-12
} -result 1

test edges-2 {falling edges are not the rising ones} -body {
    set table [measure::read_table [file join $cases strobes.dat]]
    all_near [measure::edges [measure::column $table time] [measure::column $table v(ev)] 0.6 fall] {2.05e-6 5.05e-6} 1e-12
} -result 1

test edges-3 {unknown direction fails} -body {
    measure::edges {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {edges: direction must be*}

test edges-4 {unequal lengths fail} -body {
    measure::edges {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*3 times against 2 values}

test value_at-1 {interpolates between samples} -body {
    set table [measure::read_table [file join $cases strobes.dat]]
    set times [measure::column $table time]
    set accept [measure::column $table v(accept)]
    list [near [measure::value_at $times $accept 1.05e-6] 1.2 1e-12] [near [measure::value_at $times $accept 3e-6] 0.631579 1e-6]
} -result {1 1}

test value_at-2 {time outside the record fails} -body {
    measure::value_at {0 1} {0 1} 2
} -returnCodes error -match glob -result {*outside the record}

test crossing-1 {rising sweep} -body {
    near [measure::crossing {0.84 0.85 0.86} {0 0.2 1.2} 0.6] 0.854 1e-9
} -result 1

test crossing-2 {falling sweep} -body {
    near [measure::crossing {0.84 0.85 0.86} {1.2 1.0 0.0} 0.6] 0.854 1e-9
} -result 1

test crossing-3 {no crossing fails} -body {
    measure::crossing {0.84 0.85 0.86} {0 0.1 0.2} 0.6
} -returnCodes error -match glob -result {*never crosses 0.6}

test crossing-4 {garbled point fails} -body {
    measure::crossing {0.84 x 0.86} {0 0.1 1.2} 0.6
} -returnCodes error -match glob -result {crossing: not a number: 'x'}

# trim search

proc decisions_for {trip} {
    set decisions {}
    for {set code 0} {$code < 32} {incr code} {
        lappend decisions [expr {$code > $trip}]
    }
    return $decisions
}

test search-1 {finds the last code below the trip, every code} -body {
    set misses {}
    for {set trip 0} {$trip < 32} {incr trip} {
        set code [measure::search [decisions_for $trip]]
        if {$code != $trip} {
            lappend misses "$trip->$code"
        }
    }
    set misses
} -result {}

test search-2 {comparator high at every code ends at 0} -body {
    measure::search [lrepeat 32 1]
} -result 0

test search-3 {comparator low at every code ends at 31} -body {
    measure::search [lrepeat 32 0]
} -result 31

test search-4 {the decisions at trial codes alone set the result} -body {
    # only codes 16, 8, 12, 14 and 13 are tried for a trip at 13
    set decisions [lrepeat 32 0]
    foreach code {16 14} {
        lset decisions $code 1
    }
    measure::search $decisions
} -result 13

test search-5 {wrong number of decisions fails} -body {
    measure::search [lrepeat 31 0]
} -returnCodes error -match glob -result {search: needs 32 decisions, got 31}

test search-6 {decision that is not 0 or 1 fails} -body {
    measure::search [lreplace [lrepeat 32 0] 5 5 0.5]
} -returnCodes error -match glob -result {*'0.5' is neither 0 nor 1}

# steps and margins

test largest_step-1 {rising steps, largest in the middle} -body {
    measure::largest_step {0 1 3 4}
} -result {2 1}

test largest_step-2 {same steps falling} -body {
    measure::largest_step {4 3 1 0}
} -result {2 1}

test largest_step-3 {largest first} -body {
    measure::largest_step {0 5 6 7}
} -result {5 0}

test largest_step-4 {largest last} -body {
    measure::largest_step {7 6 5 0}
} -result {5 2}

test largest_step-5 {one value fails} -body {
    measure::largest_step {1}
} -returnCodes error -match glob -result {*at least 2 values*}

test linear_floor-1 {falling staircase that shortens below 0.2} -body {
    measure::linear_floor {0.6 0.5 0.4 0.3 0.2 0.15 0.14} 0.01
} -result 0.2

test linear_floor-2 {rising staircase, short step first after two full ones} -body {
    measure::linear_floor {0.1 0.2 0.3 0.35 0.4} 0.01
} -result 0.3

test linear_floor-3 {a step twice too long also ends the range} -body {
    measure::linear_floor {0.6 0.5 0.4 0.2 0.1} 0.01
} -result 0.4

test linear_floor-4 {every step full gives the last level} -body {
    measure::linear_floor {0.6 0.5 0.4 0.3} 0.01
} -result 0.3

test linear_floor-5 {tolerance decides a step 5 percent short} -body {
    list [measure::linear_floor {1.0 0.9 0.805 0.7} 0.01] [measure::linear_floor {1.0 0.9 0.805 0.7} 0.1]
} -result {0.9 0.7}

test linear_floor-6 {two levels fail} -body {
    measure::linear_floor {0.6 0.5} 0.01
} -returnCodes error -match glob -result {*at least 3 values*}

test linear_floor-7 {garbled level fails} -body {
    measure::linear_floor {0.6 x 0.4} 0.01
} -returnCodes error -match glob -result {*not a number*}

test linear_floor-8 {flat start fails} -body {
    measure::linear_floor {0.6 0.6 0.5} 0.01
} -returnCodes error -match glob -result {*first step is zero*}

test code_margin-1 {margin to the nearer end} -body {
    list [measure::code_margin 3] [measure::code_margin 29] [measure::code_margin 16] [measure::code_margin 15] [measure::code_margin 0]
} -result {3 2 15 15 0}

test code_margin-2 {code outside the range fails} -body {
    measure::code_margin 32
} -returnCodes error -match glob -result {*not one of 0 to 31}

test code_margin-3 {garbled code fails} -body {
    measure::code_margin 3.5
} -returnCodes error -match glob -result {*not one of 0 to 31}

test swing_error-1 {trip above the nominal swing is positive} -body {
    near [measure::swing_error 0.853 0.601 0.85 0.6] 0.002 1e-12
} -result 1

test swing_error-2 {reset level above the trip swaps the sign} -body {
    near [measure::swing_error 0.849 0.601 0.85 0.6] -0.002 1e-12
} -result 1

test swing_error-3 {missing input fails} -body {
    measure::swing_error 0.85 {} 0.85 0.6
} -returnCodes error -match glob -result {swing_error: not a number*}

# second-order relations

test phase_margin-1 {overshoot of 19.75 percent gives a damping of 0.4588 and 48.4 degrees} -body {
    list [near [measure::damping 0.1975] 0.4588 0.0005] [near [measure::phase_margin 0.1975] 48.4 0.1]
} -result {1 1}

test phase_margin-2 {smaller overshoot gives a larger margin} -body {
    near [measure::phase_margin 0.05] 64.6 0.2
} -result 1

test phase_margin-3 {overshoot given in percent fails} -body {
    measure::phase_margin 19.75
} -returnCodes error -match glob -result {*not between 0 and 1*}

test phase_margin-4 {no overshoot fails} -body {
    measure::phase_margin 0
} -returnCodes error -match glob -result {*not between 0 and 1*}

test overshoot-1 {rising step of 1 with a peak of 1.2} -body {
    near [measure::overshoot {0 1 2 3 4 5} {0 0 1.2 0.95 1.0 1.0} 1] 0.2 1e-12
} -result 1

test overshoot-2 {falling step with an undershoot} -body {
    near [measure::overshoot {0 1 2 3 4 5} {1 1 -0.2 0.05 0 0} 1] 0.2 1e-12
} -result 1

test overshoot-3 {half the step, same peak ratio} -body {
    near [measure::overshoot {0 1 2 3 4 5} {0 0 0.6 0.48 0.5 0.5} 1] 0.2 1e-12
} -result 1

test overshoot-4 {flat record fails} -body {
    measure::overshoot {0 1 2 3} {0.5 0.5 0.5 0.5} 1
} -returnCodes error -match glob -result {*holds no step}

# event counting

test packets-1 {accepted strobes per window and strobes lost in dead time} -body {
    measure::packets {1 2 3 4 5 6 7 8} {1 1 1 1 0 0 1 1} {0.5 6.5} {4.5 9} {6.5 {}}
} -result {counts {4 2} lost 2}

test packets-2 {a strobe refused before the trip is neither counted nor lost} -body {
    measure::packets {1 2 3} {1 0 1} {0.5} {3.5} {5}
} -result {counts 2 lost 0}

test packets-3 {no trip fails} -body {
    measure::packets {1 2} {1 1} {0.5} {} {}
} -returnCodes error -match glob -result {packets: no trip*}

test packets-4 {window opening after its trip fails} -body {
    measure::packets {1 2} {1 1} {3} {2.5} {4}
} -returnCodes error -match glob -result {*opens at 3, after its trip*}

test charge_error-1 {exact count} -body {
    measure::charge_error 100 1 100
} -result 0.0

test charge_error-2 {three packets more and three fewer} -body {
    list [measure::charge_error 103 1 100] [measure::charge_error 97 1 100]
} -result {3.0 -3.0}

test charge_error-3 {weight multiplies the packet} -body {
    measure::charge_error 52 2 100
} -result 4.0

test charge_error-4 {garbled count fails} -body {
    measure::charge_error 10.5 1 100
} -returnCodes error -match glob -result {*'10.5' is not a count}

test worst-1 {largest magnitude in both orders} -body {
    list [measure::worst {2 -3}] [measure::worst {-3 2}] [measure::worst {3 -2}] [measure::worst {-2 3}]
} -result {-3 -3 3 3}

test worst-2 {empty list fails} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*at least 1 values*}

# simulation cost

test usage-1 {two reports in order} -body {
    measure::usage [file join $cases usage.log]
} -result {{61.25 16208 3412} {102.5 24007 5012}}

test usage-2 {missing file fails} -body {
    measure::usage [file join $cases absent.log]
} -returnCodes error -match glob -result {usage: no readable file*}

test usage-3 {log without a report fails} -body {
    measure::usage [file join $cases strobes.dat]
} -returnCodes error -match glob -result {*holds no usage report}

test usage-4 {garbled time fails} -body {
    measure::usage [file join $cases usage_garbled.log]
} -returnCodes error -match glob -result {usage: not a number: 'nan'}

test usage-5 {report cut short fails} -body {
    measure::usage [file join $cases usage_unpaired.log]
} -returnCodes error -match glob -result {*ends inside a report}

test usage-6 {fields out of order fail} -body {
    measure::usage [file join $cases usage_order.log]
} -returnCodes error -match glob -result {*gives points out of the order*}

test points_after-1 {points in each window} -body {
    measure::points_after {0 1 2 2.5 3 4 7 8 9 10} {2 7} 2
} -result {3 2}

test points_after-2 {edges keep their order} -body {
    measure::points_after {0 1 2 2.5 3 4 7 8 9 10} {7 2} 2
} -result {2 3}

test points_after-3 {window past the record fails} -body {
    measure::points_after {0 1 2 2.5 3 4 7 8 9 10} {2 9} 2
} -returnCodes error -match glob -result {*window after 9 leaves the record}

test points_after-4 {empty window fails} -body {
    measure::points_after {0 1 2 3} {1} 0
} -returnCodes error -match glob -result {*window must be positive*}

test points_after-5 {garbled time fails} -body {
    measure::points_after {0 1 x 3} {1} 1
} -returnCodes error -match glob -result {points_after: not a number: 'x'}

cleanupTests
