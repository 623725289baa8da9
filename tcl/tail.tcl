package provide iguron::tail 1.0

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::tail {
    namespace export *
}

# A netlist with brackets in its element names renamed (xm5[1] to xm5_1),
# because ngspice cannot read the operating point of such a device.
proc ::tail::plain_names {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^([xXmM]\S*)(.*)$} $line -> name rest]} {
            set line "[string map {[ _ ] {}} $name]$rest"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Every leaf element under the top-level lines, each as its dotted path,
# its model, the nets of its nodes in order and its parameters.
proc ::tail::leaves {netlist} {
    return [measure::leaves $netlist]
}

# Tail of the NMOS pair whose gate is on input: the NMOS devices with their
# gate on bias between ground and a net that every device of the pair
# shares. Drain and source are taken either way round, as an extraction
# may name them. Returns each as its path and its W/L.
proc ::tail::tail_devices {leaves input bias ground} {
    set shared ""
    foreach leaf $leaves {
        lassign $leaf path model nets
        if {$model ne "sg13_lv_nmos" || [lindex $nets 1] ne $input} {
            continue
        }
        set ends [list [lindex $nets 0] [lindex $nets 2]]
        if {$shared eq ""} {
            set shared $ends
        } else {
            set shared [lmap net $shared {expr {$net in $ends ? $net : [continue]}}]
        }
        if {[llength $shared] == 0} {
            error "tail_devices: the NMOS gates on $input share no net"
        }
    }
    if {$shared eq ""} {
        error "tail_devices: no NMOS has its gate on $input"
    }
    set found {}
    foreach leaf $leaves {
        lassign $leaf path model nets parameters
        if {$model ne "sg13_lv_nmos" || [lindex $nets 1] ne $bias} {
            continue
        }
        set ends [lsort [list [lindex $nets 0] [lindex $nets 2]]]
        if {[llength [lmap net $shared {expr {[lsort [list $net $ground]] eq $ends ? $net : [continue]}}]] == 0} {
            continue
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "tail_devices: $path has no $key"
            }
        }
        set ratio [expr {[measure::spice_number [dict get $parameters w]] / [measure::spice_number [dict get $parameters l]]}]
        lappend found [list $path [expr {$ratio * [measure::spice_number [dict get $parameters m]]}]]
    }
    if {[llength $found] == 0} {
        error "tail_devices: no NMOS with its gate on $bias joins the pair on $input to $ground"
    }
    return $found
}

# Error of a tail current against its share of the bias current, where the
# tail and the diode are given by their W/L.
proc ::tail::ratio_error {current reference tail unit} {
    foreach value [list $current $reference $tail $unit] {
        measure::number $value ratio_error
    }
    if {$reference <= 0 || $tail <= 0 || $unit <= 0} {
        error "ratio_error: reference current and sizes must be positive"
    }
    set expected [expr {$reference * $tail / $unit}]
    return [expr {($current - $expected) / $expected}]
}
