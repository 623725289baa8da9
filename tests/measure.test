package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
set cases [file join $here cases]
configure -tmpdir [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]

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

# values left by signoff

test row_values-1 {values of one row in the file's order, other rows left out} -body {
    measure::row_values [file join $cases values.csv] threshold_error
} -result {{{tt sample 1} 0.1365} {{tt sample 2} -0.25} {{tt sample 3} 2.6}}

test row_values-2 {a row of one value} -body {
    measure::row_values [file join $cases values.csv] trim_step
} -result {{{tt sample 1} 0.6363}}

test row_values-3 {missing file fails} -body {
    measure::row_values [file join $cases absent.csv] threshold_error
} -returnCodes error -match glob -result {row_values: no readable file*}

test row_values-4 {absent row fails} -body {
    measure::row_values [file join $cases values.csv] trim_range
} -returnCodes error -match glob -result {*has no value of row trim_range}

test row_values-5 {empty value fails} -body {
    measure::row_values [file join $cases values_garbled.csv] threshold_error
} -returnCodes error -match glob -result {*line 3 has '' as the value of threshold_error}

test row_values-6 {short line fails} -body {
    measure::row_values [file join $cases values_short.csv] threshold_error
} -returnCodes error -match glob -result {*line 2 has 4 fields, expected 5}

test row_values-7 {a waveform table is not a values file} -body {
    measure::row_values [file join $cases strobes.dat] threshold_error
} -returnCodes error -match glob -result {*does not begin with the header*}

# edges and interpolation

test first-after-known {the first edge after the start, not the first of all} -body {
    measure::first_after {1e-6 3e-6 5e-6} 2e-6
} -result 3e-6

test first-after-strict {an edge exactly at the start does not count} -body {
    measure::first_after {1e-6 3e-6 5e-6} 3e-6
} -result 5e-6

test first-after-none {no edge after the start gives an empty result} -body {
    list [measure::first_after {1e-6 3e-6} 4e-6] [measure::first_after {} 0]
} -result {{} {}}

test first-after-garbled {a garbled time fails} -body {
    measure::first_after {1e-6 x 5e-6} 2e-6
} -returnCodes error -match glob -result {*not a number*}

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

test charge_error-1 {packets equal to the units of cint} -body {
    near [measure::charge_error 100 10e-15 1000e-15] 0.0 1e-9
} -result 1

test charge_error-2 {three packets more and three fewer} -body {
    list [near [measure::charge_error 103 10e-15 1000e-15] 3.0 1e-9] [near [measure::charge_error 97 10e-15 1000e-15] -3.0 1e-9]
} -result {1 1}

test charge_error-3 {a split last packet and wiring in cint} -body {
    # 101.5 units against 100 units and 2 fF of wiring
    near [measure::charge_error 101.5 10e-15 1002e-15] [expr {100.0 * (1015.0 - 1002.0) / 1002.0}] 1e-9
} -result 1

test charge_error-4 {unit and cint swapped reads far off} -body {
    expr {abs([measure::charge_error 100 1000e-15 10e-15]) > 1e5}
} -result 1

test charge_error-5 {garbled or zero input fails} -body {
    list [catch {measure::charge_error x 10e-15 1e-12} one] $one [catch {measure::charge_error 100 10e-15 0} two] $two
} -match glob -result {1 {charge_error: not a number: 'x'} 1 {*must be positive*}}

test step_fraction-1 {rising step of 2.5 mV crossed 1 mV up} -body {
    near [measure::step_fraction 0.8400 0.8425 0.8410] 0.4 1e-9
} -result 1

test step_fraction-2 {falling step crossed 1 mV down} -body {
    near [measure::step_fraction 0.8500 0.8475 0.8490] 0.4 1e-9
} -result 1

test step_fraction-3 {level past the step gives more than one} -body {
    near [measure::step_fraction 0.8400 0.8425 0.8450] 2.0 1e-9
} -result 1

test step_fraction-4 {flat step fails} -body {
    measure::step_fraction 0.84 0.84 0.841
} -returnCodes error -match glob -result {*the step is zero}

test step_fraction-5 {missing input fails} -body {
    measure::step_fraction 0.84 {} 0.841
} -returnCodes error -match glob -result {step_fraction: not a number*}

test line_fit-1 {weights 1 to 15 on a known line} -body {
    set ys [lmap w {1 2 4 8 15} {expr {2.5 * $w - 0.02}}]
    all_near [measure::line_fit {1 2 4 8 15} $ys] {2.5 -0.02} 1e-12
} -result 1

test line_fit-2 {same points in the other order} -body {
    set ys [lmap w {15 8 4 2 1} {expr {2.5 * $w - 0.02}}]
    all_near [measure::line_fit {15 8 4 2 1} $ys] {2.5 -0.02} 1e-12
} -result 1

test line_fit-3 {falling line and a positive offset} -body {
    all_near [measure::line_fit {0 1 2} {0.5 -1.5 -3.5}] {-2.0 0.5} 1e-12
} -result 1

test line_fit-4 {scatter about the line averages out} -body {
    all_near [measure::line_fit {0 0 1 1} {1 -1 3 1}] {2.0 0.0} 1e-12
} -result 1

test line_fit-5 {one x value fails} -body {
    measure::line_fit {2 2 2} {1 2 3}
} -returnCodes error -match glob -result {*every x is the same}

test line_fit-6 {unequal lengths and garbled values fail} -body {
    list [catch {measure::line_fit {1 2 3} {1 2}} one] $one [catch {measure::line_fit {1 2} {1 y}} two] $two
} -result {1 {line_fit: 3 points of x against 2 of y} 1 {line_fit: not a number: 'y'}}

test weight_error-1 {one weight off by a known fraction} -body {
    set charges [lmap w {1 2 4 8 15} {expr {$w == 8 ? 7 * 2.5 : $w * 2.5}}]
    lassign [measure::weight_error {1 2 4 8 15} $charges] error weight
    list [near $error -0.125 1e-12] $weight
} -result {1 8}

test weight_error-2 {the larger error wins in either order, with its sign} -body {
    set first [measure::weight_error {1 2 4} {2.0 4.02 8.2}]
    set second [measure::weight_error {1 4 2} {2.0 7.8 4.02}]
    list [near [lindex $first 0] 0.025 1e-12] [lindex $first 1] [near [lindex $second 0] -0.025 1e-12] [lindex $second 1]
} -result {1 4 1 4}

test weight_error-3 {a doubled weight-1 charge halves every ratio} -body {
    lassign [measure::weight_error {1 2 15} {5.0 5.0 37.5}] error weight
    list [near $error -0.5 1e-12] $weight
} -result {1 2}

test weight_error-4 {a first weight other than 1, a zero unit and garbled input fail} -body {
    list [catch {measure::weight_error {2 4} {1 2}} one] $one \
        [catch {measure::weight_error {1 2} {0 2}} two] $two \
        [catch {measure::weight_error {1 2} {1 x}} three] $three \
        [catch {measure::weight_error {1 2 4} {1 2}} four] $four
} -result {1 {weight_error: the first weight is 2, not 1} 1 {weight_error: the weight-1 charge is zero} 1 {weight_error: not a number: 'x'} 1 {weight_error: 3 weights against 2 charges}}

# operating-point currents, against ammeters on each terminal of the kit's
# devices at tt (off switches between 0.6 and 0.85 V, gates at the rails)

test terminal_current-1 {nmos with drain above source} -body {
    set d [measure::terminal_current d 1 1 5.6952e-13 1.8011e-13 -7.4664e-13]
    set s [measure::terminal_current s 1 1 5.6952e-13 1.8011e-13 -7.4664e-13]
    list [near $d 5.6977e-13 1e-15] [near $s 1.7986e-13 1e-15]
} -result {1 1}

test terminal_current-2 {nmos with source above drain, exchanged} -body {
    set d [measure::terminal_current d 1 -1 5.6952e-13 1.8011e-13 -7.4664e-13]
    set s [measure::terminal_current s 1 -1 5.6952e-13 1.8011e-13 -7.4664e-13]
    list [near $d 1.7986e-13 1e-15] [near $s 5.6977e-13 1e-15]
} -result {1 1}

test terminal_current-3 {pmos with drain above source, exchanged, and its gate} -body {
    set d [measure::terminal_current d -1 -1 6.1471e-13 3.0320e-13 -8.6878e-13]
    set s [measure::terminal_current s -1 -1 6.1471e-13 3.0320e-13 -8.6878e-13]
    set g [measure::terminal_current g -1 -1 6.1471e-13 3.0320e-13 -8.6878e-13]
    list [near $d -3.0295e-13 1e-15] [near $s -6.1496e-13 1e-15] [near $g 8.6886e-13 1e-15]
} -result {1 1 1}

test terminal_current-4 {pmos with source above drain} -body {
    set d [measure::terminal_current d -1 1 6.1471e-13 3.0320e-13 -8.6878e-13]
    set s [measure::terminal_current s -1 1 6.1471e-13 3.0320e-13 -8.6878e-13]
    list [near $d -6.1496e-13 1e-15] [near $s -3.0295e-13 1e-15]
} -result {1 1}

test terminal_current-5 {channel type that is neither sign fails} -body {
    measure::terminal_current d 0.5 1 1e-12 1e-12 1e-12
} -returnCodes error -match glob -result {*ctype is 0.5, not 1 or -1}

test terminal_current-6 {bulk terminal and garbled current fail} -body {
    list [catch {measure::terminal_current b 1 1 1e-12 1e-12 1e-12} one] $one [catch {measure::terminal_current d 1 1 nan 1e-12 1e-12} two] $two
} -result {1 {terminal_current: terminal must be d, s or g, got 'b'} 1 {terminal_current: not a number: 'nan'}}

# netlists

test spice_number-1 {scale suffixes} -body {
    set ratios [lmap text {2.53u 5f 0.2F 1meg 1m 10k 1e-15 3 .5p 40E-18} want {2.53e-6 5e-15 0.2e-15 1e6 1e-3 1e4 1e-15 3 0.5e-12 40e-18} {
        expr {[measure::spice_number $text] / $want}
    }]
    all_near $ratios [lrepeat 10 1.0] 1e-12
} -result 1

test spice_number-2 {unit letters after the suffix} -body {
    near [measure::spice_number 10fF] 10e-15 1e-24
} -result 1

test spice_number-3 {garbled numbers fail} -body {
    list [catch {measure::spice_number abc} one] $one [catch {measure::spice_number 1.2.3} two]
} -result {1 {spice_number: not a number: 'abc'} 1}

test read_netlist-1 {subcircuits, ports and joined continuations} -body {
    set netlist [measure::read_netlist [list [file join $cases column.spice]]]
    list [lsort [dict keys $netlist]] [dict get $netlist integrator ports] [lindex [dict get $netlist integrator lines] 2]
} -result {{{} amp integrator mixed switch synapse} {inp inn sum out vdd vss} {xc1 out sum cap_cmim w=2.53u l=2.53u m=2}}

test read_netlist-2 {comments and control blocks are dropped} -body {
    set netlist [measure::read_netlist [list [file join $cases column.spice]]]
    list [lmap fields [dict get $netlist {} lines] {lindex $fields 0}] [lindex [dict get $netlist switch lines] end]
} -result {{xdut xrst xsyn vjoin} {xdummy b vss b vss sg13_lv_nmos w=0.15u l=0.13u}}

test read_netlist-3 {missing file fails} -body {
    measure::read_netlist [list [file join $cases absent.spice]]
} -returnCodes error -match glob -result {read_netlist: no readable file*}

test read_netlist-4 {subcircuit without .ends fails} -body {
    set path [makeFile ".subckt open a b\nr1 a b 1k\n" open.spice]
    measure::read_netlist [list $path]
} -returnCodes error -match glob -result {*subcircuit open*has no .ends}

test devices_on-1 {every leaf on sum through the hierarchy} -body {
    set netlist [measure::read_netlist [list [file join $cases column.spice]]]
    lsort [measure::devices_on $netlist sum]
} -result {{vjoin v 0} {xdut.cwire c 0} {xdut.xamp.xm1 sg13_lv_nmos 1} {xdut.xc0 cap_cmim 0} {xdut.xc1 cap_cmim 1} {xdut.xpar cparasitic 0} {xdut.xtop cparasitic 0} {xrst.xdummy sg13_lv_nmos {0 2}} {xrst.xmn sg13_lv_nmos 2} {xrst.xmp sg13_lv_pmos 2} {xsyn.xsw.xmn sg13_lv_nmos 0} {xsyn.xsw.xmp sg13_lv_pmos 0}}

test devices_on-2 {a net inside an instance is not the top-level net} -body {
    set netlist [measure::read_netlist [list [file join $cases column.spice]]]
    lsort [measure::devices_on $netlist la]
} -result {}

test devices_on-3 {instance with the wrong number of nodes fails} -body {
    set path [makeFile ".subckt pair a b\nr1 a b 1k\n.ends\nx1 sum pair\n" pair.spice]
    measure::devices_on [measure::read_netlist [list $path]] sum
} -returnCodes error -match glob -result {devices_on: x1 has 1 nodes, pair has 2 ports}

proc corner_deck {section} {
    global cases
    makeFile ".lib [file join $cases cornerCAP.lib] $section\n.temp 27\n" corner.sp
}

test cap_corner-1 {typical plates at 27 C} -body {
    set corner [measure::cap_corner [corner_deck cap_typ] 27]
    list [dict get $corner section] [near [dict get $corner area] 1.5e-15 1e-24] [near [dict get $corner edge] 40e-18 1e-27] [near [dict get $corner temperature_factor] 1.0 1e-12] [dict get $corner cap_cpara]
} -result {cap_typ 1 1 1 1.0}

test cap_corner-2 {best case at 70 C, not the section with the longer name} -body {
    set corner [measure::cap_corner [corner_deck cap_bcs] 70]
    list [near [dict get $corner area] 1.35e-15 1e-24] [near [dict get $corner temperature_factor] [expr {1 + 3.6e-6 * 43 + 2e-9 * 43 ** 2}] 1e-12] [near [dict get $corner cap_cpara] 0.9 1e-12]
} -result {1 1 1}

test cap_corner-3 {missing section, no corner line and a parameter expression fail} -body {
    set one [catch {measure::cap_corner [corner_deck cap_wcs] 27} first]
    set two [catch {measure::cap_corner [makeFile ".temp 27\n" bare.sp] 27} second]
    set three [catch {measure::cap_corner [corner_deck cap_odd] 27} third]
    list $one $first $two $second $three $third
} -match glob -result {1 {*has no section cap_wcs} 1 {*loads no section of cornerCAP.lib} 1 {*not a plain number*}}

test cmim_value-1 {synapse unit at typical, and at the best case} -body {
    set typical [measure::cap_corner [corner_deck cap_typ] 27]
    set best [measure::cap_corner [corner_deck cap_bcs] 27]
    # 1.5 fF/um2 times 6.4009 um2 and 40 aF/um times 10.12 um; ngspice
    # gives 9.0474 fF for the unit at bcs and 70 C
    list [near [measure::cmim_value $typical 2.53u 2.53u] 10.00615e-15 1e-20] [near [measure::cmim_value $best 2.53u 2.53u] 9.046015e-15 1e-20]
} -result {1 1}

test cmim_value-2 {zero size fails} -body {
    measure::cmim_value [measure::cap_corner [corner_deck cap_typ] 27] 0 2.53u
} -returnCodes error -match glob -result {*sizes must be positive*}

test capacitance_between-1 {units, a double unit, wiring and a parasitic between sum and out} -body {
    set netlist [measure::read_netlist [list [file join $cases column.spice]]]
    set result [measure::capacitance_between $netlist integrator sum out [measure::cap_corner [corner_deck cap_typ] 27]]
    list [near [dict get $result total] [expr {3 * 10.00615e-15 + 0.2e-15 + 1e-15}] 1e-21] [dict get $result cmim] [dict get $result parasitic] [dict get $result plain]
} -result {1 2 1 1}

test capacitance_between-2 {best case scales the kit's capacitors and not the wiring} -body {
    set netlist [measure::read_netlist [list [file join $cases column.spice]]]
    set result [measure::capacitance_between $netlist integrator out sum [measure::cap_corner [corner_deck cap_bcs] 27]]
    near [dict get $result total] [expr {3 * 9.046015e-15 + 0.2e-15 + 0.9e-15}] 1e-21
} -result 1

test capacitance_between-3 {a resistor between the nets fails} -body {
    set netlist [measure::read_netlist [list [file join $cases column.spice]]]
    measure::capacitance_between $netlist mixed sum out [measure::cap_corner [corner_deck cap_typ] 27]
} -returnCodes error -match glob -result {*rleak (r) lies between sum and out}

test capacitance_between-4 {unknown subcircuit or port fails} -body {
    set netlist [measure::read_netlist [list [file join $cases column.spice]]]
    set corner [measure::cap_corner [corner_deck cap_typ] 27]
    list [catch {measure::capacitance_between $netlist core sum out $corner} one] $one [catch {measure::capacitance_between $netlist integrator sum vmem $corner} two] $two
} -result {1 {capacitance_between: no subcircuit core in the netlist} 1 {capacitance_between: integrator has no port vmem}}

test unit_capacitor-1 {three equal units} -body {
    set netlist [measure::read_netlist [list [file join $cases column.spice]]]
    lassign [measure::unit_capacitor $netlist synapse [measure::cap_corner [corner_deck cap_typ] 27]] value count
    list [near $value 10.00615e-15 1e-21] $count
} -result {1 3}

test unit_capacitor-2 {units of two sizes or none fail} -body {
    set netlist [measure::read_netlist [list [file join $cases column.spice]]]
    set corner [measure::cap_corner [corner_deck cap_typ] 27]
    list [catch {measure::unit_capacitor $netlist mixed $corner} one] $one [catch {measure::unit_capacitor $netlist switch $corner} two] $two
} -match glob -result {1 {*differ in size*} 1 {unit_capacitor: switch has no cap_cmim}}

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

# flow reports

test drc_violations-1 {three entries} -body {
    measure::drc_violations [file join $cases drc.rpt]
} -result 3

test drc_violations-2 {empty report holds none} -body {
    measure::drc_violations [file join $cases empty.dat]
} -result 0

test drc_violations-3 {missing report fails} -body {
    measure::drc_violations [file join $cases absent.rpt]
} -returnCodes error -match glob -result {drc_violations: no readable file*}

test drc_violations-4 {entry without a box fails} -body {
    measure::drc_violations [file join $cases drc_unboxed.rpt]
} -returnCodes error -match glob -result {*line 3 starts a violation before the last one's box}

test drc_violations-5 {stray line fails} -body {
    measure::drc_violations [file join $cases drc_garbled.rpt]
} -returnCodes error -match glob -result {*line 4 is no part of a violation*}

test drc_violations-6 {report cut inside an entry fails} -body {
    measure::drc_violations [file join $cases drc_cut.rpt]
} -returnCodes error -match glob -result {*ends inside a violation}

test flow_count-1 {counts by key} -body {
    set path [file join $cases route_metrics.json]
    list [measure::flow_count $path detailedroute__route__drc_errors] \
        [measure::flow_count $path detailedroute__antenna__violating__nets] \
        [measure::flow_count $path detailedroute__route__drc_errors__iter:0]
} -result {3 2 56}

test flow_count-2 {missing file fails} -body {
    measure::flow_count [file join $cases absent.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {flow_count: no readable file*}

test flow_count-3 {missing key fails} -body {
    measure::flow_count [file join $cases route_metrics.json] finish__timing__setup__ws
} -returnCodes error -match glob -result {*has no metric finish__timing__setup__ws}

test flow_count-4 {garbled file fails} -body {
    measure::flow_count [file join $cases route_metrics_garbled.json] detailedroute__route__net
} -returnCodes error -match glob -result {*holds no JSON object}

test flow_count-5 {negative count fails} -body {
    measure::flow_count [file join $cases route_metrics_negative.json] detailedroute__antenna_diodes_count
} -returnCodes error -match glob -result {*has '-1' as detailedroute__antenna_diodes_count}

test flow_count-6 {text that is no object fails} -body {
    measure::flow_count [file join $cases drc.rpt] detailedroute__route__net
} -returnCodes error -match glob -result {*holds no JSON object}

test sta_setup_findings-1 {a clean check_setup gives no finding} -body {
    measure::sta_setup_findings [file join $cases sta_setup_clean.log]
} -result {}

test sta_setup_findings-2 {missing input delay and unconstrained endpoint} -body {
    set findings [measure::sta_setup_findings [file join $cases sta_setup_unconstrained.log]]
    list [llength $findings] [lindex $findings 0] [lindex $findings 3]
} -result {4 {Warning: There is 1 input port missing set_input_delay.} {decision$_DFF_NN0_/D}}

test sta_setup_findings-3 {a log without the marks fails} -body {
    measure::sta_setup_findings [file join $cases sta_slack.log]
} -returnCodes error -match glob -result {*has no check_setup section between its marks}

test sta_setup_findings-4 {missing log fails} -body {
    measure::sta_setup_findings [file join $cases absent.log]
} -returnCodes error -match glob -result {sta_setup_findings: no readable file*}

test sta_slacks-1 {setup then hold} -body {
    measure::sta_slacks [file join $cases sta_slack.log]
} -result {1999.0299 0.2791}

test sta_slacks-2 {negative slacks in the other order} -body {
    measure::sta_slacks [file join $cases sta_slack_negative.log]
} -result {-3.5 -0.0412}

test sta_slacks-3 {missing log fails} -body {
    measure::sta_slacks [file join $cases absent.log]
} -returnCodes error -match glob -result {sta_slacks: no readable file*}

test sta_slacks-4 {unconstrained design fails} -body {
    measure::sta_slacks [file join $cases sta_slack_unconstrained.log]
} -returnCodes error -match glob -result {sta_slacks: not a number: 'INF'}

test sta_slacks-5 {repeated report fails} -body {
    measure::sta_slacks [file join $cases sta_slack_twice.log]
} -returnCodes error -match glob -result {*has 2 lines of worst slack min, expected one}

test sta_slacks-6 {log without a report fails} -body {
    measure::sta_slacks [file join $cases usage.log]
} -returnCodes error -match glob -result {*has 0 lines of worst slack max, expected one}

test least-1 {smallest in both orders} -body {
    list [measure::least {0.28 0.12}] [measure::least {0.12 0.28}] [measure::least {1999 -0.5}] [measure::least {-0.5 1999}]
} -result {0.12 0.12 -0.5 -0.5}

test least-2 {empty list fails} -body {
    measure::least {}
} -returnCodes error -match glob -result {*at least 1 values*}

test least-3 {garbled value fails} -body {
    measure::least {0.2 nan}
} -returnCodes error -match glob -result {least: not a number: 'nan'}

# charge of events

test window_charges-1 {constant current and a triangle, ends interpolated} -body {
    set constant [measure::window_charges {0 10} {2 2} {{1 3} {2.5 7.5}}]
    set triangle [measure::window_charges {0 1 2 3 4} {0 0 2 0 0} {{0.5 3.5} {1.5 2}}]
    list [all_near $constant {4 10} 1e-12] [all_near $triangle {2 0.75} 1e-12]
} -result {1 1}

test window_charges-2 {current out of the node gives a negative charge} -body {
    near [measure::window_charges {0 1 2} {0 -3e-6 0} {{0 2}}] -3e-6 1e-18
} -result 1

test window_charges-3 {window beyond the record fails} -body {
    measure::window_charges {0 1 2} {0 1 0} {{1 3}}
} -returnCodes error -match glob -result {*leaves the record}

test window_charges-4 {window that ends before it starts fails} -body {
    measure::window_charges {0 1 2} {0 1 0} {{1.5 0.5}}
} -returnCodes error -match glob -result {*ends before it starts}

test window_charges-5 {garbled current fails} -body {
    measure::window_charges {0 1 2} {0 nan 0} {{0 2}}
} -returnCodes error -match glob -result {window_charges: not a number: 'nan'}

test window_charges-6 {time running backwards fails} -body {
    measure::window_charges {0 2 1} {0 1 0} {{0 1}}
} -returnCodes error -match glob -result {*time runs backwards at 1}

test window_charges-7 {record of unequal lengths fails} -body {
    measure::window_charges {0 1 2} {0 1} {{0 1}}
} -returnCodes error -match glob -result {*3 times against 2 currents}

test meter_charges-1 {a step that decays through the resistor, and a steady level} -body {
    set times {}
    set levels {}
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 1e-3}]
        lappend times $time
        lappend levels [expr {$time < 1 ? 0.0 : 3.0 * exp(-($time - 1) / 2.0)}]
    }
    set decay [measure::meter_charges $times $levels {{0.5 3.5} {2 3}} 2 1]
    set steady [measure::meter_charges {0 10} {2 2} {{1 4}} 1e-12 4]
    list [all_near $decay {6 0} 0.01] [all_near $steady 1.5 1e-12]
} -result {1 1}

test meter_charges-2 {resistance of zero fails} -body {
    measure::meter_charges {0 1 2} {0 1 1} {{0 2}} 1e-12 0
} -returnCodes error -match glob -result {*must be positive*}

test meter_charges-3 {garbled level fails} -body {
    measure::meter_charges {0 1 2} {0 x 1} {{0 2}} 1e-12 1e7
} -returnCodes error -match glob -result {*not a number: 'x'}

test partial_pct-1 {nearer of none and full} -body {
    list [measure::partial_pct 0.3 0 1] [measure::partial_pct 0.7 0 1] [measure::partial_pct 1.02 0 1] [measure::partial_pct -0.01 0 1]
} -match glob -result {30.0* 30.0* 2.0* 1.0*}

test partial_pct-2 {outcome named, and a negative packet} -body {
    list [measure::partial_pct 0.3 0 1 full] [measure::partial_pct 0.3 0 1 none] [measure::partial_pct -0.25 0.05 -1.95]
} -match glob -result {70.0* 30.0* 15.0*}

test partial_pct-3 {no packet equal to the full packet fails} -body {
    measure::partial_pct 0.3 1 1
} -returnCodes error -match glob -result {*equals no packet}

test partial_pct-4 {unknown outcome fails} -body {
    measure::partial_pct 0.3 0 1 half
} -returnCodes error -match glob -result {*outcome must be nearer, none or full*}

test partial_pct-5 {garbled charge fails} -body {
    measure::partial_pct abc 0 1
} -returnCodes error -match glob -result {partial_pct: not a number: 'abc'}

test largest_at-1 {largest and its index in both orders} -body {
    list [measure::largest_at {0.2 3.5 1}] [measure::largest_at {3.5 0.2 1}] [measure::largest_at {0 -1 -0.5}]
} -result {{3.5 1} {3.5 0} {0 0}}

test largest_at-2 {empty list fails} -body {
    measure::largest_at {}
} -returnCodes error -match glob -result {*at least 1 values*}

test largest_at-3 {garbled value fails} -body {
    measure::largest_at {0.2 inf}
} -returnCodes error -match glob -result {largest_at: not a number: 'inf'}

cleanupTests
