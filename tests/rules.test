package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl rules.tcl]

# small gds writer for the cases, database unit 1 nm

proc record {type datatype {body ""}} {
    return [binary format Sucucu [expr {4 + [string length $body]}] $type $datatype]$body
}

proc real8 {value} {
    if {$value == 0} {
        return [binary format Wu 0]
    }
    set exponent 64
    set mantissa $value
    while {$mantissa >= 1.0} {
        set mantissa [expr {$mantissa / 16.0}]
        incr exponent
    }
    while {$mantissa < 0.0625} {
        set mantissa [expr {$mantissa * 16.0}]
        incr exponent -1
    }
    set bits [expr {wide(round($mantissa * 72057594037927936.0))}]
    return [binary format Wu [expr {($exponent << 56) | ($bits & 0x00ffffffffffffff)}]]
}

proc name_record {type name} {
    if {[string length $name] % 2} {
        append name \0
    }
    return [record $type 6 $name]
}

proc box {layer datatype x1 y1 x2 y2} {
    return [record 8 0][record 13 2 [binary format S $layer]][record 14 2 [binary format S $datatype]][record 16 3 [binary format I* [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]][record 17 0]
}

proc polygon {layer datatype points} {
    lappend points {*}[lrange $points 0 1]
    return [record 8 0][record 13 2 [binary format S $layer]][record 14 2 [binary format S $datatype]][record 16 3 [binary format I* $points]][record 17 0]
}

proc sref {name x y {angle 0} {mirror 0}} {
    set text [record 10 0][name_record 18 $name]
    if {$angle != 0 || $mirror} {
        append text [record 26 1 [binary format Su [expr {$mirror ? 0x8000 : 0}]]]
        if {$angle != 0} {
            append text [record 28 5 [real8 $angle]]
        }
    }
    return $text[record 16 3 [binary format II $x $y]][record 17 0]
}

proc aref {name columns rows x y column_x row_y} {
    return [record 11 0][name_record 18 $name][record 19 2 [binary format SS $columns $rows]][record 16 3 [binary format I6 [list $x $y $column_x $y $x $row_y]]][record 17 0]
}

proc path {layer width points} {
    return [record 9 0][record 13 2 [binary format S $layer]][record 14 2 [binary format S 0]][record 15 3 [binary format I $width]][record 16 3 [binary format I* $points]][record 17 0]
}

proc structure {name elements} {
    return [record 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]][name_record 6 $name][join $elements ""][record 7 0]
}

proc library {structures {end 1}} {
    set text [record 0 2 [binary format S 600]]
    append text [record 1 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append text [name_record 2 cases]
    append text [record 3 5 [real8 1e-3][real8 1e-9]]
    append text [join $structures ""]
    if {$end} {
        append text [record 4 0]
    }
    return $text
}

proc write_case {name bytes} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

proc rounded {rectangles} {
    set result {}
    foreach rectangle $rectangles {
        set row {}
        foreach value $rectangle {
            lappend row [format %.3f $value]
        }
        lappend result $row
    }
    return [lsort $result]
}

# reading

test gds-real-units {the database unit of 1 nm reads back} -body {
    format %.6e [rules::gds_real [real8 1e-9]]
} -result 1.000000e-09

test gds-real-known-bytes {0.001 from its standard encoding} -body {
    format %.9f [rules::gds_real [binary format H* 3e4189374bc6a7ef]]
} -result 0.001000000

test gds-flatten-turned-reference {a child turned by 90 degrees and moved} -body {
    set path [write_case turned.gds [library [list \
        [structure child [list [box 8 0 0 0 1000 500]]] \
        [structure top [list [sref child 2000 0 90]]]]]]
    set library [rules::read_gds $path]
    rounded [rules::layer_rectangles $library top 8 0]
} -result {{1.500 0.000 2.000 1.000}}

test gds-flatten-mirrored-reference {a child mirrored about x and moved} -body {
    set path [write_case mirrored.gds [library [list \
        [structure child [list [box 8 0 0 200 1000 500]]] \
        [structure top [list [sref child 0 3000 0 1] [box 10 0 0 0 100 100]]]]]]
    set library [rules::read_gds $path]
    list [rounded [rules::layer_rectangles $library top 8 0]] [rounded [rules::layer_rectangles $library top 10 0]]
} -result {{{0.000 2.500 1.000 2.800}} {{0.000 0.000 0.100 0.100}}}

test gds-array-reference {a 3 by 2 array of a child gives six copies at its pitch} -body {
    set path [write_case array.gds [library [list \
        [structure child [list [box 8 0 0 0 100 100]]] \
        [structure top [list [aref child 3 2 0 0 3000 2000]]]]]]
    set library [rules::read_gds $path]
    rounded [rules::layer_rectangles $library top 8 0]
} -result {{0.000 0.000 0.100 0.100} {0.000 1.000 0.100 1.100} {1.000 0.000 1.100 0.100} {1.000 1.000 1.100 1.100} {2.000 0.000 2.100 0.100} {2.000 1.000 2.100 1.100}}

test gds-path {a bent path of width 0.2 um becomes two rectangles} -body {
    set path [write_case path.gds [library [list [structure top [list [path 8 200 {0 0 1000 0 1000 2000}]]]]]]
    set library [rules::read_gds $path]
    rounded [rules::layer_rectangles $library top 8 0]
} -result {{0.000 -0.100 1.000 0.100} {0.900 0.000 1.100 2.000}}

test gds-missing-file {a missing layout fails} -body {
    rules::read_gds [file join [temporaryDirectory] absent.gds]
} -returnCodes error -match glob -result {*no layout file*}

test gds-truncated {a stream cut inside a record fails} -body {
    set bytes [library [list [structure top [list [box 8 0 0 0 10 10]]]]]
    rules::read_gds [write_case truncated.gds [string range $bytes 0 end-9]]
} -returnCodes error -match glob -result {*rules:*}

test gds-no-end {a stream without its end of library fails} -body {
    rules::read_gds [write_case open.gds [library [list [structure top [list [box 8 0 0 0 10 10]]]] 0]]
} -returnCodes error -match glob -result {*no end of library*}

test gds-missing-top {asking for an absent top cell fails} -body {
    set library [rules::read_gds [write_case top.gds [library [list [structure top [list [box 8 0 0 0 10 10]]]]]]]
    rules::layer_rectangles $library other 8 0
} -returnCodes error -match glob -result {*no structure other*}

# geometry

test polygon-l-shape {an L shape becomes two slabs of its area} -body {
    rounded [rules::polygon_rectangles {0 0 3 0 3 1 1 1 1 2 0 2}]
} -result {{0.000 0.000 3.000 1.000} {0.000 1.000 1.000 2.000}}

test polygon-slanted {a slanted edge fails} -body {
    rules::polygon_rectangles {0 0 3 0 2 1 0 1}
} -returnCodes error -match glob -result {*not manhattan*}

test merge-overlap {two overlapping rectangles give their union} -body {
    set merged [rules::merge {{0 0 2 1} {1 0 3 1}}]
    rounded $merged
} -result {{0.000 0.000 3.000 1.000}}

test merge-stack {equal spans stacked join into one bar} -body {
    rounded [rules::merge {{0 1 1 2} {0 0 1 1} {0 2 1 5}}]
} -result {{0.000 0.000 1.000 5.000}}

test subtract-hole {a hole in the middle leaves four pieces of the right area} -body {
    set area 0
    foreach rectangle [rules::subtract {{0 0 4 4}} {{1 1 2 2}}] {
        lassign $rectangle x1 y1 x2 y2
        set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
    }
    set area
} -result 15

# LU.b

test lub-just-inside {a tie 19.95 um away passes} -body {
    lassign [rules::farthest_point {{0 0 1 1}} {{19.95 0 22 1}} 0.5] distance
    expr {$distance <= 20.0 ? "pass [format %.2f $distance]" : "fail"}
} -result {pass 19.95}

test lub-just-past {a tie 20.05 um away fails} -body {
    lassign [rules::farthest_point {{0 0 1 1}} {{20.05 0 22 1}} 0.5] distance
    expr {$distance > 20.0 ? "fail [format %.2f $distance]" : "pass"}
} -result {fail 20.05}

test lub-nearest-either-order {the nearer of two ties counts in either order} -body {
    set a [lindex [rules::farthest_point {{0 0 1 1}} {{5 0 6 1} {30 0 31 1}} 0.5] 0]
    set b [lindex [rules::farthest_point {{0 0 1 1}} {{30 0 31 1} {5 0 6 1}} 0.5] 0]
    list [format %.2f $a] [format %.2f $b]
} -result {5.00 5.00}

test lub-worst-either-order {the farther of two areas counts in either order} -body {
    set a [lindex [rules::farthest_point {{0 0 1 1} {-10 0 -9 1}} {{2 0 3 1}} 0.5] 0]
    set b [lindex [rules::farthest_point {{-10 0 -9 1} {0 0 1 1}} {{2 0 3 1}} 0.5] 0]
    list [format %.2f $a] [format %.2f $b]
} -result {12.00 12.00}

test lub-no-tie {no tie at all is infinitely far} -body {
    lindex [rules::farthest_point {{0 0 1 1}} {} 0.5] 0
} -result Inf

# wide-metal spacing

test wide-metal1-just-inside {0.22 um beside a 0.31 um line passes} -body {
    llength [rules::wide_spacing {{0 0 2 0.31} {0 0.53 2 0.7}} 0.3 1.0 0.22]
} -result 0

test wide-metal1-just-past {0.21 um beside a 0.31 um line fails} -body {
    lindex [rules::wide_spacing {{0 0 2 0.31} {0 0.52 2 0.7}} 0.3 1.0 0.22] 0 0
} -match glob -result 0.21*

test wide-metal1-either-order {the wide line may come second} -body {
    llength [rules::wide_spacing {{0 0.52 2 0.7} {0 0 2 0.31}} 0.3 1.0 0.22]
} -result 1

test wide-metal1-narrow {two narrow lines are not judged} -body {
    llength [rules::wide_spacing {{0 0 2 0.29} {0 0.5 2 0.7}} 0.3 1.0 0.22]
} -result 0

test wide-metal1-short-run {a run of 0.9 um is not judged} -body {
    llength [rules::wide_spacing {{0 0 2 0.31} {1.1 0.52 3 0.7}} 0.3 1.0 0.22]
} -result 0

test wide-metal1-side-by-side {the rule holds along x too} -body {
    lindex [rules::wide_spacing {{0 0 0.31 2} {0.52 0 0.7 2}} 0.3 1.0 0.22] 0 0
} -match glob -result 0.21*

test wide-metal-ten {0.59 um beside a 10.1 um line over 10.1 um fails, 0.61 passes} -body {
    list [llength [rules::wide_spacing {{0 0 10.1 10.1} {0 10.69 10.1 11}} 10.0 10.0 0.6]] \
        [llength [rules::wide_spacing {{0 0 10.1 10.1} {0 10.71 10.1 11}} 10.0 10.0 0.6]]
} -result {1 0}

test wide-topmetal2 {4.9 um beside a 5.1 um line over 51 um fails, 5.1 passes} -body {
    list [llength [rules::wide_spacing {{0 0 51 5.1} {0 10 51 12}} 5.0 50.0 5.0]] \
        [llength [rules::wide_spacing {{0 0 51 5.1} {0 10.2 51 12}} 5.0 50.0 5.0]]
} -result {1 0}

# whole script on a layout

test script-far-nplus {an N+ area 25 um from its tie fails the script} -body {
    set path [write_case far.gds [library [list [structure core [list \
        [box 1 0 0 0 1000 1000] \
        [box 1 0 25000 0 26000 1000] [box 14 0 24800 -200 26200 1200] [box 6 0 25400 400 25600 600]]]]]]
    set status [catch {exec [info nameofexecutable] [file join $root layout rules.tcl] $path core} output]
    list $status [regexp {lu_b_distance_um = 25\.0} $output]
} -result {1 1}

test script-near-nplus {the same area 15 um from its tie passes} -body {
    set path [write_case near.gds [library [list [structure core [list \
        [box 1 0 0 0 1000 1000] \
        [box 1 0 15000 0 16000 1000] [box 14 0 14800 -200 16200 1200] [box 6 0 15400 400 15600 600]]]]]]
    set status [catch {exec [info nameofexecutable] [file join $root layout rules.tcl] $path core} output]
    list $status [regexp {lu_b_distance_um = 15\.0} $output]
} -result {0 1}

test script-uncontacted-tie {a tie without a contact does not count} -body {
    set path [write_case bare.gds [library [list [structure core [list \
        [box 1 0 0 0 1000 1000] \
        [box 1 0 15000 0 16000 1000] [box 14 0 14800 -200 16200 1200]]]]]]
    set status [catch {exec [info nameofexecutable] [file join $root layout rules.tcl] $path core} output]
    list $status [regexp {lu_b_distance_um = Inf} $output]
} -result {1 1}

test script-wide-metal {a metal2 gap of 0.2 um beside a wide line fails the script} -body {
    set path [write_case metal.gds [library [list [structure core [list \
        [box 1 0 0 0 1000 1000] \
        [box 1 0 5000 0 6000 1000] [box 14 0 4800 -200 6200 1200] [box 6 0 5400 400 5600 600] \
        [box 10 0 0 3000 5000 3500] [box 10 0 0 3700 5000 3900]]]]]]
    set status [catch {exec [info nameofexecutable] [file join $root layout rules.tcl] $path core} output]
    list $status [regexp {M2.e violations = 1} $output]
} -result {1 1}

foreach name {array path turned mirrored truncated open top far near bare metal} {
    removeFile $name.gds
}
cleanupTests
