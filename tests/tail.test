package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl tail.tcl]
set cases [file join $here cases]

proc leaves_of {path} {
    tail::leaves [measure::read_netlist [list $path]]
}

# element names

test plain_names-1 {brackets leave element names and nothing else} -body {
    tail::plain_names "XM5\[1\] tail nb vss vss sg13_lv_nmos w=10u\nXMU ua1\[1\] nb vss vss sg13_lv_nmos\n* XM\[0\] comment"
} -result "XM5_1 tail nb vss vss sg13_lv_nmos w=10u\nXMU ua1\[1\] nb vss vss sg13_lv_nmos\n* XM\[0\] comment"

# leaves

test leaves-1 {every leaf with its nets through the hierarchy} -body {
    set found [leaves_of [file join $cases tail.spice]]
    list [llength $found] [lindex [lsearch -exact -inline -index 0 $found {xdut.xm5[0]}] 2] [lindex [lsearch -exact -inline -index 0 $found xcmp.xma] 2]
} -result {12 {0 nb xdut.tail 0} {xcmp.d1 out xcmp.tail 0}}

# tails

test tail_devices-1 {op-amp tail with drain and source either way round} -body {
    lsort [tail::tail_devices [leaves_of [file join $cases tail.spice]] inn nb 0]
} -result {{{xdut.xm5[0]} 5.0} {{xdut.xm5[1]} 5.0}}

test tail_devices-2 {comparator tail, with m on the pair} -body {
    tail::tail_devices [leaves_of [file join $cases tail.spice]] out nb 0
} -result {{xcmp.xmt 5.0}}

test tail_devices-3 {no device on the input fails} -body {
    tail::tail_devices [leaves_of [file join $cases tail.spice]] vth_absent nb 0
} -returnCodes error -match glob -result {*no NMOS has its gate on vth_absent}

test tail_devices-4 {no tail on the bias line fails} -body {
    tail::tail_devices [leaves_of [file join $cases tail.spice]] inn other 0
} -returnCodes error -match glob -result {*no NMOS with its gate on other joins*}

test tail_devices-5 {a pair that shares no net fails} -body {
    set path [makeFile ".subckt two a b nb vss\nxm1 x a s1 vss sg13_lv_nmos w=1u l=1u\nxm2 y a s2 vss sg13_lv_nmos w=1u l=1u\n.ends\nxd in in nb 0 two\n" two.spice]
    tail::tail_devices [leaves_of $path] in nb 0
} -returnCodes error -match glob -result {*share no net}

# ratio

test ratio_error-1 {two units against twice the bias current} -body {
    list [expr {abs([tail::ratio_error 210e-9 100e-9 10.0 5.0] - 0.05) < 1e-12}] \
        [expr {abs([tail::ratio_error 100e-9 100e-9 10.0 5.0] + 0.5) < 1e-12}] \
        [expr {abs([tail::ratio_error 100e-9 100e-9 5.0 10.0] - 1.0) < 1e-12}]
} -result {1 1 1}

test ratio_error-2 {a bias current of zero fails} -body {
    tail::ratio_error 100e-9 0 10.0 5.0
} -returnCodes error -match glob -result {*must be positive}

test ratio_error-3 {a garbled current fails} -body {
    tail::ratio_error nan 100e-9 10.0 5.0
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
