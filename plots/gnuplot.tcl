set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

namespace eval ::plot {}

# gnuplot data block of equal-length columns
proc ::plot::block {name args} {
    set length [llength [lindex $args 0]]
    foreach column $args {
        if {[llength $column] != $length} {
            error "block $name: columns of [llength $column] and $length values"
        }
    }
    set lines [list "\$$name << EOD"]
    for {set index 0} {$index < $length} {incr index} {
        set row {}
        foreach column $args {
            lappend row [lindex $column $index]
        }
        lappend lines [join $row " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

proc ::plot::terminal {png} {
    return [join [list \
        "set terminal pngcairo size 800,500 font 'sans,10'" \
        "set output '$png'" \
        "set grid" \
        "set key top right"] \n]
}

# Writes the gnuplot input and draws it. gnuplot can exit 0 after an error,
# so the picture itself is checked.
proc ::plot::draw {script png text} {
    file mkdir [file dirname $script]
    set channel [open $script w]
    puts $channel $text
    close $channel
    file delete -force $png
    if {[catch {exec gnuplot $script 2>@1} log]} {
        error "gnuplot failed on $script: $log"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no picture $png from $script: $log"
    }
}

proc ::plot::arguments {usage count} {
    global argv
    if {[llength $argv] != $count} {
        puts stderr "usage: tclsh $usage"
        exit 1
    }
    return $argv
}
