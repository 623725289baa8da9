package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl leak_op.tcl]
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

# two pulses from 2 to 4 us and 6 to 8 us, moving 1 fC and then -3 fC
set times {0 1e-6 2e-6 2.5e-6 4e-6 5e-6 6e-6 6.5e-6 8e-6 9e-6 10e-6}
set signal {0 0 0 1.2 1.2 0 0 1.2 1.2 0 0}
set charges {0 0 0 1e-15 1e-15 1e-15 1e-15 -2e-15 -2e-15 -2e-15 -2e-15}

# charge of each operation

test operation_charges-1 {each pulse with its own charge, in order} -body {
    set found [leak_op::operation_charges $times $charges $signal 0.6 0.5e-6 0.5e-6]
    list [all_near [lmap {rise fall charge} $found {set rise}] {2.25e-6 6.25e-6} 1e-12] \
        [all_near [lmap {rise fall charge} $found {set fall}] {4.5e-6 8.5e-6} 1e-12] \
        [all_near [lmap {rise fall charge} $found {set charge}] {1e-15 -3e-15} 1e-20]
} -result {1 1 1}

test operation_charges-2 {a window that leaves the record fails} -body {
    leak_op::operation_charges $times $charges $signal 0.6 0.5e-6 2e-6
} -returnCodes error -match glob -result {*leaves the record}

test operation_charges-3 {a pulse that never falls fails} -body {
    leak_op::operation_charges {0 1e-6 2e-6 3e-6} {0 0 1e-15 1e-15} {0 0 1.2 1.2} 0.6 0.1e-6 0.1e-6
} -returnCodes error -match glob -result {*never falls}

test operation_charges-4 {a signal without pulses fails} -body {
    leak_op::operation_charges $times $charges [lmap value $signal {expr {0}}] 0.6 0.5e-6 0.5e-6
} -returnCodes error -match glob -result {*never rises*}

# levels

test level_charges-1 {mean charge at each level of out less sum} -body {
    set means [leak_op::level_charges {0.2 2e-15 0.2 2.2e-15 -0.2 -2e-15 0 1e-17}]
    list [lsort [dict keys $means]] [near [dict get $means 0.200] 2.1e-15 1e-21] [near [dict get $means -0.200] -2e-15 1e-21]
} -result {{-0.200 0.000 0.200} 1 1}

test level_charges-2 {an odd list fails} -body {
    leak_op::level_charges {0.2 2e-15 0.4}
} -returnCodes error -match glob -result {*pairs of level and charge*}

test level_charges-3 {a garbled charge fails} -body {
    leak_op::level_charges {0.2 nan}
} -returnCodes error -match glob -result {*not a number*}

test injection-1 {charge at out equal to sum} -body {
    leak_op::injection {0.2 2e-15 0.0002 -1.5e-17 -0.2 -2e-15}
} -result -1.5e-17

test injection-2 {no operation at the level of sum fails} -body {
    leak_op::injection {0.2 2e-15 -0.2 -2e-15}
} -returnCodes error -match glob -result {*no operation with out at the level of sum}

# charge against the unit

test charge_error-1 {worst level, either order} -body {
    set first [leak_op::charge_error {0.2 2.06e-15 -0.2 -1.9e-15 0 1e-17} 10e-15]
    set second [leak_op::charge_error {0 1e-17 -0.2 -1.9e-15 0.2 2.06e-15} 10e-15]
    list [near [lindex $first 0] -0.05 1e-9] [near [lindex $first 1] -0.2 1e-9] [expr {$first eq $second}]
} -result {1 1 1}

test charge_error-2 {a second unit reads as 100 %} -body {
    lassign [leak_op::charge_error {0.2 4e-15 -0.2 -4e-15} 10e-15] error level
    near $error 1.0 1e-9
} -result 1

test charge_error-3 {a sign swap reads as -200 %} -body {
    lassign [leak_op::charge_error {0.2 -2e-15} 10e-15] error level
    near $error -2.0 1e-9
} -result 1

test charge_error-4 {no level away from sum fails} -body {
    leak_op::charge_error {0 1e-17 0.005 5e-17} 10e-15
} -returnCodes error -match glob -result {*no operation with out away from sum}

test charge_error-5 {a unit of zero fails} -body {
    leak_op::charge_error {0.2 2e-15} 0
} -returnCodes error -match glob -result {*must be positive*}

# resting level

test rest_offset-1 {charge and current into sum lower out} -body {
    near [leak_op::rest_offset 1e-17 1e-12 10e-6 10e-15] -2e-3 1e-12
} -result 1

test rest_offset-2 {current out of sum raises out, and the period scales it} -body {
    list [near [leak_op::rest_offset 0 -1e-12 40e-6 10e-15] 4e-3 1e-12] [near [leak_op::rest_offset 5e-18 -1e-12 10e-6 10e-15] 0.5e-3 1e-12]
} -result {1 1}

test rest_offset-3 {a capacitance of zero fails} -body {
    leak_op::rest_offset 1e-17 1e-12 10e-6 0
} -returnCodes error -match glob -result {*must be positive}

# leaf run

test read_leaf-1 {operations of a recorded run} -body {
    set operations [leak_op::read_leaf [file join $cases leak_op.dat]]
    list [all_near [lmap {level charge} $operations {set level}] {0 0.2} 1e-9] \
        [all_near [lmap {level charge} $operations {set charge}] {-1.2e-17 2.05e-15} 1e-21]
} -result {1 1}

test read_leaf-2 {a garbled record fails} -body {
    leak_op::read_leaf [file join $cases leak_op_garbled.dat]
} -returnCodes error -match glob -result {*'nan' in charge}

test read_leaf-3 {a missing record fails} -body {
    leak_op::read_leaf [file join $cases absent.dat]
} -returnCodes error -match glob -result {read_table: no readable file*}

test leaf_deck-1 {out steps between levels in the low half of the clock} -body {
    set deck [leak_op::leaf_deck header.spice cells.spice {0.6 0.8 0.4} 2]
    list [regexp -line {^vout out 0 pwl\(0 0.6 2.2e-05 0.6 2.21e-05 0.8 4.2e-05 0.8 4.21e-05 0.4\)$} $deck] \
        [regexp -line {^tran 10n 6.2e-05 0 20n$} $deck] \
        [regexp -line {^xdut leak sum out vreset vdd 0 leak$} $deck] \
        [string match "*.include header.spice\n.include cells.spice\n*" $deck]
} -result {1 1 1 1}

test leaf_deck-2 {no levels fails} -body {
    leak_op::leaf_deck header.spice cells.spice {}
} -returnCodes error -match glob -result {*at least one out level*}

cleanupTests
