# LU.b and the wide-metal spacing rules, measured on the drawn core's GDS

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl rules.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/rules.tcl LAYOUT.gds TOPCELL"
    exit 2
}
lassign $argv path top
set library [rules::read_gds $path]
proc layer {layer datatype} {
    global library top
    return [rules::layer_rectangles $library $top $layer $datatype]
}

set failures 0

# LU.b: N+ active outside the wells within 20 um of a contacted substrate tie
set nwell [rules::merge [layer 31 0]]
set active [rules::merge [layer 1 0]]
set psd [rules::merge [layer 14 0]]
set nplus [rules::subtract [rules::subtract [rules::subtract $active $psd] [layer 7 21]] $nwell]
set ties [rules::overlapping [rules::subtract [rules::intersect $active $psd] $nwell] [layer 6 0]]
if {[llength $nplus] == 0} {
    puts stderr "rules: no N+ active outside a well in $top, so LU.b measured nothing"
    exit 1
}
lassign [rules::farthest_point $nplus $ties 0.5] distance x y
if {$distance == Inf} {
    puts "lu_b_distance_um = Inf (no contacted substrate tie)"
    exit 1
}
puts [format "lu_b_distance_um = %.3f (at %.3f %.3f, limit 20, %d N+ rectangles, %d ties)" \
    $distance $x $y [llength $nplus] [llength $ties]]
if {$distance > 20.0} {
    incr failures
}

# wide-metal spacing: {name layer width run space}
set rules_table {
    M1.e     8 0.3  1.0  0.22
    M1.f     8 10.0 10.0 0.6
    M2.e    10 0.39 1.0  0.24
    M2.f    10 10.0 10.0 0.6
    M3.e    30 0.39 1.0  0.24
    M3.f    30 10.0 10.0 0.6
    M4.e    50 0.39 1.0  0.24
    M4.f    50 10.0 10.0 0.6
    M5.e    67 0.39 1.0  0.24
    M5.f    67 10.0 10.0 0.6
    TM2.bR 134 5.0  50.0 5.0
}
set cache [dict create]
foreach {rule number width run space} $rules_table {
    if {![dict exists $cache $number]} {
        dict set cache $number [layer $number 0]
    }
    set shapes [dict get $cache $number]
    set violations [rules::wide_spacing $shapes $width $run $space]
    puts [format "%s violations = %d (%d rectangles on layer %d)" $rule [llength $violations] [llength $shapes] $number]
    foreach violation [lrange $violations 0 9] {
        lassign $violation gap length x y
        puts [format "  %s gap %.3f um over %.3f um at %.3f %.3f" $rule $gap $length $x $y]
    }
    incr failures [llength $violations]
}
exit [expr {$failures > 0}]
