package require Tcl 8.6

namespace eval ::rules {
    namespace export *
}

# gds stream reading

proc ::rules::gds_real {bytes} {
    if {[binary scan $bytes Wu whole] != 1} {
        error "rules: a real number of fewer than 8 bytes"
    }
    set first [expr {($whole >> 56) & 0xff}]
    set mantissa [expr {double($whole & 0x00ffffffffffffff) / 72057594037927936.0}]
    if {$mantissa == 0.0} {
        return 0.0
    }
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    return [expr {$sign * $mantissa * pow(16.0, $exponent)}]
}

# Returns a dict: units (metres per database unit), shapes (by structure, a
# list of {layer datatype xy}) and references (by structure, a list of dicts
# with name x y angle mirror mag columns rows column_step row_step).
proc ::rules::read_gds {path} {
    if {![file exists $path]} {
        error "rules: no layout file $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set position 0
    set shapes [dict create]
    set references [dict create]
    set units ""
    set current ""
    set element ""
    set ended 0
    while {$position < $size} {
        if {$position + 4 > $size} {
            error "rules: $path ends inside a record header"
        }
        binary scan $data @${position}Sucucu length type datatype
        if {$length < 4 || $position + $length > $size} {
            error "rules: $path has a broken record at byte $position"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length
        switch -- $type {
            3 {
                set units [gds_real [string range $body 8 15]]
            }
            4 {
                set ended 1
                break
            }
            5 {
                set current ""
            }
            6 {
                set current [string trimright $body \0]
                dict set shapes $current {}
                dict set references $current {}
            }
            7 {
                set current ""
            }
            8 - 9 - 45 {
                set element [dict create kind [expr {$type == 9 ? "path" : "boundary"}] width 0 pathtype 0]
            }
            10 - 11 {
                set element [dict create kind [expr {$type == 10 ? "sref" : "aref"}] \
                    angle 0.0 mirror 0 mag 1.0 columns 1 rows 1]
            }
            12 {
                set element [dict create kind text]
            }
            13 {
                binary scan $body S layer
                dict set element layer $layer
            }
            14 - 46 {
                binary scan $body S value
                dict set element datatype $value
            }
            15 {
                binary scan $body I width
                dict set element width [expr {abs($width)}]
            }
            16 {
                binary scan $body I* coordinates
                dict set element xy $coordinates
            }
            18 {
                dict set element name [string trimright $body \0]
            }
            19 {
                binary scan $body SS columns rows
                dict set element columns $columns
                dict set element rows $rows
            }
            26 {
                binary scan $body Su flags
                dict set element mirror [expr {($flags & 0x8000) != 0}]
            }
            27 {
                dict set element mag [gds_real $body]
            }
            28 {
                dict set element angle [gds_real $body]
            }
            33 {
                binary scan $body S pathtype
                dict set element pathtype $pathtype
            }
            17 {
                if {$current eq "" || $element eq ""} {
                    error "rules: $path has an element outside a structure"
                }
                add_element shapes references $current $element
                set element ""
            }
        }
    }
    if {!$ended} {
        error "rules: $path has no end of library"
    }
    if {$units eq ""} {
        error "rules: $path has no units"
    }
    return [dict create units $units shapes $shapes references $references]
}

proc ::rules::add_element {shapesName referencesName current element} {
    upvar 1 $shapesName shapes $referencesName references
    switch -- [dict get $element kind] {
        boundary {
            dict lappend shapes $current \
                [list [dict get $element layer] [dict get $element datatype] [lrange [dict get $element xy] 0 end-2]]
        }
        path {
            set width [dict get $element width]
            foreach {x1 y1 x2 y2} [path_rectangles [dict get $element xy] $width [dict get $element pathtype]] {
                dict lappend shapes $current \
                    [list [dict get $element layer] [dict get $element datatype] [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]]
            }
        }
        sref - aref {
            set xy [dict get $element xy]
            set reference [dict create name [dict get $element name] x [lindex $xy 0] y [lindex $xy 1] \
                angle [dict get $element angle] mirror [dict get $element mirror] mag [dict get $element mag] \
                columns [dict get $element columns] rows [dict get $element rows] \
                column_step {0 0} row_step {0 0}]
            if {[dict get $element kind] eq "aref"} {
                lassign $xy x0 y0 xc yc xr yr
                set columns [dict get $element columns]
                set rows [dict get $element rows]
                dict set reference column_step [list [expr {($xc - $x0) / $columns}] [expr {($yc - $y0) / $columns}]]
                dict set reference row_step [list [expr {($xr - $x0) / $rows}] [expr {($yr - $y0) / $rows}]]
            }
            dict lappend references $current $reference
        }
    }
}

# manhattan paths only; each segment becomes one rectangle
proc ::rules::path_rectangles {xy width pathtype} {
    set half [expr {$width / 2.0}]
    set extension [expr {$pathtype == 2 ? $half : 0}]
    set rectangles {}
    foreach {x1 y1} [lrange $xy 0 end-2] {x2 y2} [lrange $xy 2 end] {
        if {$x2 eq ""} {
            break
        }
        if {$x1 == $x2} {
            lappend rectangles [expr {$x1 - $half}] [expr {min($y1, $y2) - $extension}] \
                [expr {$x1 + $half}] [expr {max($y1, $y2) + $extension}]
        } elseif {$y1 == $y2} {
            lappend rectangles [expr {min($x1, $x2) - $extension}] [expr {$y1 - $half}] \
                [expr {max($x1, $x2) + $extension}] [expr {$y1 + $half}]
        } else {
            error "rules: a path that is not manhattan"
        }
    }
    return $rectangles
}

# Flattened rectangles of one layer and datatype, in micrometres, as a list
# of {x1 y1 x2 y2}. Polygons are cut into horizontal slabs.
proc ::rules::layer_rectangles {library top layer datatype} {
    if {![dict exists $library shapes $top]} {
        error "rules: no structure $top in the layout"
    }
    set scale [expr {[dict get $library units] * 1e6}]
    set rectangles {}
    flatten $library $top {1 0 0 1 0 0} $layer $datatype $scale rectangles 0
    return $rectangles
}

# transform {a b c d e f}: x' = a x + b y + e, y' = c x + d y + f
proc ::rules::flatten {library name transform layer datatype scale resultName depth} {
    upvar 1 $resultName result
    if {$depth > 32} {
        error "rules: references nested deeper than 32 levels"
    }
    if {![dict exists $library shapes $name]} {
        error "rules: reference to a missing structure $name"
    }
    lassign $transform a b c d e f
    foreach shape [dict get $library shapes $name] {
        lassign $shape shape_layer shape_datatype xy
        if {$shape_layer != $layer || $shape_datatype != $datatype} {
            continue
        }
        set points {}
        foreach {x y} $xy {
            lappend points [expr {($a * $x + $b * $y + $e) * $scale}] [expr {($c * $x + $d * $y + $f) * $scale}]
        }
        foreach rectangle [polygon_rectangles $points] {
            lappend result $rectangle
        }
    }
    foreach reference [dict get $library references $name] {
        set angle [dict get $reference angle]
        set quarter [expr {round($angle / 90.0)}]
        if {abs($angle - 90.0 * $quarter) > 1e-6} {
            error "rules: a reference turned by $angle degrees"
        }
        set cosine [lindex {1 0 -1 0} [expr {$quarter % 4}]]
        set sine [lindex {0 1 0 -1} [expr {$quarter % 4}]]
        set mag [dict get $reference mag]
        set mirror [expr {[dict get $reference mirror] ? -1 : 1}]
        # child point p: mirror in x first, then magnify, then turn
        set ra [expr {$mag * $cosine}]
        set rb [expr {-$mag * $sine * $mirror}]
        set rc [expr {$mag * $sine}]
        set rd [expr {$mag * $cosine * $mirror}]
        lassign [dict get $reference column_step] cx cy
        lassign [dict get $reference row_step] rx ry
        for {set row 0} {$row < [dict get $reference rows]} {incr row} {
            for {set column 0} {$column < [dict get $reference columns]} {incr column} {
                set ox [expr {[dict get $reference x] + $column * $cx + $row * $rx}]
                set oy [expr {[dict get $reference y] + $column * $cy + $row * $ry}]
                set child [list \
                    [expr {$a * $ra + $b * $rc}] [expr {$a * $rb + $b * $rd}] \
                    [expr {$c * $ra + $d * $rc}] [expr {$c * $rb + $d * $rd}] \
                    [expr {$a * $ox + $b * $oy + $e}] [expr {$c * $ox + $d * $oy + $f}]]
                flatten $library [dict get $reference name] $child $layer $datatype $scale result [expr {$depth + 1}]
            }
        }
    }
}

# manhattan polygon to horizontal slabs, by the even-odd rule
proc ::rules::polygon_rectangles {points} {
    set count [expr {[llength $points] / 2}]
    if {$count < 3} {
        error "rules: a polygon with fewer than three points"
    }
    set edges {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        set x1 [lindex $points [expr {2 * $i}]]
        set y1 [lindex $points [expr {2 * $i + 1}]]
        set x2 [lindex $points [expr {2 * $j}]]
        set y2 [lindex $points [expr {2 * $j + 1}]]
        if {abs($x1 - $x2) > 1e-9 && abs($y1 - $y2) > 1e-9} {
            error "rules: a polygon edge that is not manhattan"
        }
        if {abs($x1 - $x2) <= 1e-9 && abs($y1 - $y2) > 1e-9} {
            lappend edges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        }
        lappend ys $y1
    }
    set ys [lsort -real -unique $ys]
    set rectangles {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set middle [expr {($low + $high) / 2.0}]
        set crossings {}
        foreach edge $edges {
            lassign $edge x bottom top
            if {$bottom < $middle && $middle < $top} {
                lappend crossings $x
            }
        }
        set crossings [lsort -real $crossings]
        foreach {left right} $crossings {
            if {$right > $left} {
                lappend rectangles [list $left $low $right $high]
            }
        }
    }
    return $rectangles
}

# rectangle sets

# Union of rectangles as maximal horizontal slabs, then slabs of equal span
# stacked on each other joined into one rectangle.
proc ::rules::merge {rectangles} {
    if {[llength $rectangles] == 0} {
        return {}
    }
    set ys {}
    foreach rectangle $rectangles {
        lappend ys [lindex $rectangle 1] [lindex $rectangle 3]
    }
    set ys [lsort -real -unique $ys]
    set sorted [lsort -real -index 1 $rectangles]
    set next 0
    set active {}
    set strips {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        while {$next < [llength $sorted] && [lindex $sorted $next 1] <= $low} {
            lappend active [lindex $sorted $next]
            incr next
        }
        set kept {}
        set spans {}
        foreach rectangle $active {
            if {[lindex $rectangle 3] > $low} {
                lappend kept $rectangle
                if {[lindex $rectangle 3] >= $high} {
                    lappend spans [list [lindex $rectangle 0] [lindex $rectangle 2]]
                }
            }
        }
        set active $kept
        set spans [lsort -real -index 0 $spans]
        set left ""
        foreach span $spans {
            lassign $span x1 x2
            if {$left eq ""} {
                lassign $span left right
            } elseif {$x1 <= $right} {
                set right [expr {max($right, $x2)}]
            } else {
                lappend strips [list $left $low $right $high]
                lassign $span left right
            }
        }
        if {$left ne ""} {
            lappend strips [list $left $low $right $high]
        }
    }

    # join strips of equal span that touch vertically
    set open [dict create]
    set merged {}
    foreach strip [lsort -real -index 1 $strips] {
        lassign $strip x1 y1 x2 y2
        set key "$x1 $x2 $y1"
        if {[dict exists $open $key]} {
            set bottom [dict get $open $key]
            dict unset open $key
        } else {
            set bottom $y1
        }
        dict set open "$x1 $x2 $y2" $bottom
    }
    dict for {key bottom} $open {
        lassign $key x1 x2 top
        lappend merged [list $x1 $bottom $x2 $top]
    }
    return [lsort -real -index 0 [lsort -real -index 1 $merged]]
}

proc ::rules::subtract {rectangles holes} {
    set result $rectangles
    foreach hole $holes {
        lassign $hole hx1 hy1 hx2 hy2
        set next {}
        foreach rectangle $result {
            lassign $rectangle x1 y1 x2 y2
            if {$hx1 >= $x2 || $hx2 <= $x1 || $hy1 >= $y2 || $hy2 <= $y1} {
                lappend next $rectangle
                continue
            }
            if {$hy1 > $y1} {
                lappend next [list $x1 $y1 $x2 $hy1]
            }
            if {$hy2 < $y2} {
                lappend next [list $x1 $hy2 $x2 $y2]
            }
            set bottom [expr {max($y1, $hy1)}]
            set top [expr {min($y2, $hy2)}]
            if {$hx1 > $x1} {
                lappend next [list $x1 $bottom $hx1 $top]
            }
            if {$hx2 < $x2} {
                lappend next [list $hx2 $bottom $x2 $top]
            }
        }
        set result $next
    }
    return $result
}

proc ::rules::intersect {rectangles others} {
    set result {}
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        foreach other $others {
            lassign $other ox1 oy1 ox2 oy2
            set left [expr {max($x1, $ox1)}]
            set bottom [expr {max($y1, $oy1)}]
            set right [expr {min($x2, $ox2)}]
            set top [expr {min($y2, $oy2)}]
            if {$right > $left && $top > $bottom} {
                lappend result [list $left $bottom $right $top]
            }
        }
    }
    return $result
}

proc ::rules::overlapping {rectangles others} {
    set result {}
    foreach rectangle $rectangles {
        if {[llength [intersect [list $rectangle] $others]] > 0} {
            lappend result $rectangle
        }
    }
    return $result
}

proc ::rules::point_distance {x y rectangle} {
    lassign $rectangle x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0.0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0.0, $y - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

# LU.b: the largest distance from any point of the areas to the nearest tie,
# sampled on a grid of at most step um that includes every corner. Returns
# {distance x y}; the distance is infinite where there is no tie.
proc ::rules::farthest_point {areas ties step} {
    set worst {0.0 {} {}}
    foreach area $areas {
        lassign $area x1 y1 x2 y2
        set columns [expr {max(1, int(ceil(($x2 - $x1) / $step)))}]
        set rows [expr {max(1, int(ceil(($y2 - $y1) / $step)))}]
        for {set i 0} {$i <= $columns} {incr i} {
            set x [expr {$x1 + ($x2 - $x1) * $i / double($columns)}]
            for {set j 0} {$j <= $rows} {incr j} {
                set y [expr {$y1 + ($y2 - $y1) * $j / double($rows)}]
                set nearest Inf
                foreach tie $ties {
                    set distance [point_distance $x $y $tie]
                    if {$distance < $nearest} {
                        set nearest $distance
                        if {$nearest <= [lindex $worst 0]} {
                            break
                        }
                    }
                }
                if {$nearest > [lindex $worst 0]} {
                    set worst [list $nearest $x $y]
                }
            }
        }
    }
    return $worst
}

# Spacing beside wide lines. Every pair of separate merged rectangles whose
# projections overlap by more than run um, at least one wider than width um,
# must stand at least space um apart. Returns the violations as
# {gap run x y} at the middle of the gap.
proc ::rules::wide_spacing {rectangles width run space} {
    set shapes [lsort -real -index 0 [merge $rectangles]]
    set violations {}
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] ax1 ay1 ax2 ay2
        set wide_a [expr {min($ax2 - $ax1, $ay2 - $ay1) > $width}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] bx1 by1 bx2 by2
            # sorted by left edge, so no later shape can come closer
            if {$bx1 >= $ax2 + $space} {
                break
            }
            if {!$wide_a && min($bx2 - $bx1, $by2 - $by1) <= $width} {
                continue
            }
            set xrun [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set yrun [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$xrun > $run && $yrun < 0} {
                set gap [expr {-$yrun}]
                if {$gap < $space - 1e-9} {
                    lappend violations [list $gap $xrun \
                        [expr {(max($ax1, $bx1) + min($ax2, $bx2)) / 2.0}] \
                        [expr {(min($ay2, $by2) + max($ay1, $by1)) / 2.0}]]
                }
            } elseif {$yrun > $run && $xrun < 0} {
                set gap [expr {-$xrun}]
                if {$gap < $space - 1e-9} {
                    lappend violations [list $gap $yrun \
                        [expr {(min($ax2, $bx2) + max($ax1, $bx1)) / 2.0}] \
                        [expr {(max($ay1, $by1) + min($ay2, $by2)) / 2.0}]]
                }
            }
        }
    }
    return $violations
}
