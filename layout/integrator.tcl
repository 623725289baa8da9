set input_w 2.0
set input_l 8.0
set load_w 1.0
set load_l 4.0
set tail_w 10.0
set tail_l 2.0
set tail_count 2
set second_w 6.0
set second_l 2.0
set sink_w 10.0
set sink_l 2.0
set sink_top 10
set sink_bottom 5
set cint_side 2.53
set cint_units 10
set cint_pitch 4.33
set cc_side 18.2
set rz_w 0.5
set rz_l 57.78
set rz_segments 9
set unit_w 1.5
set unit_l 12.0
set unit_series 3
set logic_pw 1.0
set logic_nw 0.5
set logic_l 0.5
set dac_rows {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 hA 0 hB 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}

units microns
snap internal
drc off
random seed 1

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# via stack between two metal levels, centred at x y
proc stack {x y from to} {
    set pad {0 0.3 0.4 0.4 0.4 0.8 1.64 2.0}
    set cut {0 0.2 0.2 0.2 0.2 0.62 1.9}
    for {set level $from} {$level <= $to} {incr level} {
        set half [expr {[lindex $pad $level] / 2}]
        rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {[lindex $cut $level] / 2}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# substrate and well ties with contacts along their length
proc tie {kind x1 y1 x2 y2} {
    set diff [dict get {p psubdiff n nsubdiff} $kind]
    set cont [dict get {p psubdiffcont n nsubdiffcont} $kind]
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set mid [expr {($y1 + $y2) / 2}]
        rect $cont [expr {$x1 + 0.12}] [expr {$mid - 0.08}] [expr {$x2 - 0.12}] [expr {$mid + 0.08}]
        rect metal1 [expr {$x1 + 0.07}] [expr {$mid - 0.15}] [expr {$x2 - 0.07}] [expr {$mid + 0.15}]
    } else {
        set mid [expr {($x1 + $x2) / 2}]
        rect $cont [expr {$mid - 0.08}] [expr {$y1 + 0.12}] [expr {$mid + 0.08}] [expr {$y2 - 0.12}]
        rect metal1 [expr {$mid - 0.15}] [expr {$y1 + 0.07}] [expr {$mid + 0.15}] [expr {$y2 - 0.07}]
    }
}

# one cell definition for each device size, placed by its centre
proc device {type args} {
    global devices
    set key [list $type {*}$args]
    if {![info exists devices($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$type scratch {*}$args
        set devices($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $devices($key)
}

# devices with gate contacts on one side only have their origin 0.095 um
# off the diffusion centre, towards the contacts
proc place {def x y} {
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc newcell {name} {
    load $name
    box 0 0 0 0
}

# trim DAC unit row: three series devices joined on Metal1, gate contact rows
# shared with the neighbouring rows
set unit_pitch [expr {$unit_l + 0.89}]
set row_length [expr {$unit_series * $unit_pitch - 0.21}]
set row_pitch [expr {$unit_w + 0.44}]
set head_lo [expr {$unit_w / 2 + 0.14}]
set head_hi [expr {$unit_w / 2 + 0.30}]
set spine_x [expr {$row_length + 0.75}]
set tie_left -0.55
set tie_right [expr {$row_length + 1.3}]

newcell dac_unit
for {set k 0} {$k < $unit_series} {incr k} {
    set drain [expr {$k == 0 ? 100 : 0}]
    set source [expr {$k == $unit_series - 1 ? 100 : 0}]
    place [device sg13_lv_nmos w $unit_w l $unit_l viagate 0 viadrn $drain viasrc $source] \
        [expr {0.34 + $unit_l / 2 + $k * $unit_pitch}] 0
}
for {set k 1} {$k < $unit_series} {incr k} {
    set x [expr {$k * $unit_pitch - 0.55}]
    rect metal1 [expr {$x + 0.06}] [expr {0.07 - $unit_w / 2}] [expr {$x + 0.83}] [expr {$unit_w / 2 - 0.07}]
}
foreach side {1 -1} {
    rect metal1 0.36 [expr {$side * $head_lo}] [expr {$spine_x + 0.15}] [expr {$side * $head_hi}]
}

# dummy rows, every terminal on the comb at the outer side
foreach {name side} {dac_dummy_lo -1 dac_dummy_hi 1} {
    newcell $name
    for {set k 0} {$k < $unit_series} {incr k} {
        place [device sg13_lv_nmos w $unit_w l $unit_l viagate 0 viadrn 0 viasrc 0] \
            [expr {0.34 + $unit_l / 2 + $k * $unit_pitch}] 0
    }
    rect metal1 [expr {$tie_left - 0.15}] [expr {$side * $head_lo}] [expr {$row_length - 0.02}] [expr {$side * $head_hi}]
    for {set k 0} {$k <= $unit_series} {incr k} {
        set x [expr {$k == 0 ? 0 : $k * $unit_pitch - 0.55}]
        set width [expr {$k == 0 || $k == $unit_series ? 0.26 : 0.77}]
        rect metal1 [expr {$x + 0.06}] [expr {-$side * ($unit_w / 2 - 0.07)}] [expr {$x + 0.06 + $width}] [expr {$side * $head_hi}]
    }
}

# unit array with its steering buses on the left
newcell dac_array
set bus_x {h -1.65 0 -2.45 1 -3.25 2 -4.05 3 -4.85 4 -5.65}
set link_x [expr {$row_length + 0.64}]
set last [expr {[llength $dac_rows] - 1}]
set dummy_gap 2.5
set top_row [expr {$last * $row_pitch}]
for {set r 0} {$r <= $last} {incr r} {
    set y [expr {$r * $row_pitch}]
    place dac_unit 0 $y
    set bit [lindex $dac_rows $r]
    if {$bit eq "hB"} {
        hwire metal2 $y $tie_left 0.25
        stack $tie_left $y 1 2
    } else {
        set x [dict get $bus_x [string map {hA h} $bit]]
        hwire metal2 $y [expr {$x - 0.2}] 0.25
        stack $x $y 2 3
    }
    set right [expr {$row_length - 0.15}]
    if {$bit in {hA hB}} {
        stack $right $y 2 3
        hwire metal3 $y $right [expr {$link_x + 0.15}]
        lappend link_y $y
    } else {
        hwire metal2 $y [expr {$row_length - 0.25}] [expr {$tie_right + 0.2}]
        stack $tie_right $y 1 2
    }
}
vwire metal3 $link_x {*}$link_y
place dac_dummy_lo 0 [expr {-$dummy_gap}]
place dac_dummy_hi 0 [expr {$top_row + $dummy_gap}]
vwire metal1 $spine_x [expr {-$head_hi}] [expr {$top_row + $head_hi}]
stack $spine_x [expr {$top_row + $head_hi - 0.15}] 1 4

set tie_lo [expr {-$dummy_gap - $unit_w / 2 - 0.37 - 0.8}]
set tie_hi [expr {$top_row + $dummy_gap + $unit_w / 2 + 0.37 + 0.8}]
foreach x [list $tie_left $tie_right] {
    tie p [expr {$x - 0.3}] $tie_lo [expr {$x + 0.3}] $tie_hi
}
foreach y [list $tie_lo [expr {$tie_hi - 0.6}]] {
    tie p [expr {$tie_left - 0.3}] $y [expr {$tie_right + 0.3}] [expr {$y + 0.6}]
}

# bit channel: two inverters and the steering pair, the P and N gates joined
# in poly across the well edge
set channel_pitch 5.0
set row_n 3.2
set row_p 5.2
foreach name {dac_channel dac_channel_h} {
    newcell $name
    foreach {x drain source} {-1.5 100 0 1.5 0 100} {
        set vias [list viadrn $drain viasrc $source]
        place [device sg13_lv_nmos w $logic_nw l $logic_l topc 1 botc 0 {*}$vias] $x 0.095
        place [device sg13_lv_nmos w $logic_nw l $logic_l topc 0 botc 0 {*}$vias] $x $row_n
        set contacts [expr {$x < 0 ? {topc 1 botc 0} : {topc 0 botc 0}}]
        place [device sg13_lv_pmos w $logic_pw l $logic_l {*}$contacts {*}$vias] $x [expr {$row_p + ($x < 0 ? 0.095 : 0)}]
    }
    foreach y [list 0 $row_n $row_p] {
        hwire metal1 $y -1.21 1.21
    }
    foreach x {-1.5 1.5} {
        rect poly [expr {$x - 0.25}] [expr {$row_n + 0.3}] [expr {$x + 0.25}] [expr {$row_p - 0.55}]
    }
    set gap [expr {$row_n + 1.0}]
    rect polycont 1.42 [expr {$gap - 0.08}] 1.58 [expr {$gap + 0.08}]
    hwire metal1 $gap -2.09 1.65
    stack -1.94 $gap 1 2
    vwire metal2 -1.94 [expr {$row_n - 0.2}] [expr {$row_p - 0.2}] 0.2
    vwire metal2 1.94 [expr {$row_n - 0.2}] [expr {$row_p - 0.2}] 0.2
    vwire metal1 0 $row_p [expr {$row_p + 1.7}]
    vwire metal1 0 1.45 $row_n

    # inverter outputs down to the steering gates
    foreach {x drop} {-1.94 -1.5 1.94 1.5} {
        vwire metal2 $x 2.05 [expr {$row_n - 0.2}] 0.2
        hwire metal2 2.2 [expr {min($x, $drop) - 0.14}] [expr {max($x, $drop) + 0.14}]
        vwire metal2 $drop 0.6 2.35 0.28
    }
    vwire metal2 -1.5 [expr {$row_p + 0.6}] [expr {$row_p + 2.6}] 0.28
    # the half unit steers to la on the second inverter's output, the bits on the first
    set la_side [expr {$name eq "dac_channel_h" ? 1.94 : -1.94}]
    vwire metal2 $la_side -1.95 -0.1 0.2
    vwire metal2 [expr {-$la_side}] -1.0 -0.1 0.2
    stack [expr {-$la_side}] -1.0 2 3
    stack 0 0 1 4
}

# trim DAC: unit array, bus jogs on Metal4 and the bit channels above
newcell dac
place dac_array 0 0
set channels {4 3 2 1 0 h}
set row_s [expr {$tie_hi + 6.3}]
set first_x 3.0
set jog_y [expr {$tie_hi + 0.8}]
foreach bit [lreverse $channels] {
    set index [lsearch $channels $bit]
    set x [expr {$first_x + $index * $channel_pitch}]
    set bus [dict get $bus_x $bit]
    set rows [lsearch -all $dac_rows [expr {$bit eq "h" ? "hA" : $bit}]]
    vwire metal3 $bus [expr {[lindex $rows 0] * $row_pitch}] $jog_y
    stack $bus $jog_y 3 4
    hwire metal4 $jog_y $bus $x
    vwire metal4 $x $jog_y $row_s
    place [expr {$bit eq "h" ? "dac_channel_h" : "dac_channel"}] $x $row_s
    set jog_y [expr {$jog_y + 0.8}]
}
set logic_left [expr {$first_x - 2.5}]
set logic_right [expr {$first_x + 5 * $channel_pitch + 2.5}]
tie p $logic_left [expr {$row_s + 1.3}] $logic_right [expr {$row_s + 1.9}]
tie n $logic_left [expr {$row_s + $row_p + 1.25}] $logic_right [expr {$row_s + $row_p + 1.85}]
rect nwell [expr {$logic_left - 0.3}] [expr {$row_s + $row_n + 1.19}] [expr {$logic_right + 0.3}] [expr {$row_s + $row_p + 2.1}]
vwire metal1 [expr {$logic_right + 0.5}] [expr {$tie_hi - 0.3}] [expr {$row_s + 1.75}]
hwire metal1 [expr {$row_s + 1.6}] [expr {$logic_right - 0.2}] [expr {$logic_right + 0.65}]
set la_y [expr {$row_s - 1.8}]
set lb_y [expr {$row_s - 1.0}]

# common-centroid quad: two rows of four fingers on one diffusion each, ABBA
# over BAAB, gate contacts on the outer sides and the drains and sources
# joined on four Metal3 lines between the rows
proc quad {name type w l top bottom} {
    global quad
    newcell $name
    set pitch [expr {$l + 0.38}]
    set y1 [expr {$w / 2 + 1.65}]
    set lines {la_a 1.05 lb 0.35 mid -0.35 la_b -1.05}
    set edge [expr {$w / 2 - 0.03}]
    place [device $type w $w l $l nf 4 topc 1 botc 0] 0 [expr {$y1 + 0.095}]
    place [device $type w $w l $l nf 4 topc 0 botc 1] 0 [expr {-$y1 - 0.095}]
    foreach k {0 1 2 3 4} upper {la_a mid lb mid la_a} lower {lb mid la_b mid lb} {
        set x [expr {($k - 2) * $pitch}]
        if {$upper eq "mid"} {
            vwire metal2 $x [expr {$edge - $y1}] [expr {$y1 - $edge}] 0.2
            stack $x [dict get $lines mid] 2 3
            continue
        }
        vwire metal2 $x [dict get $lines $upper] [expr {$y1 - $edge}] 0.2
        stack $x [dict get $lines $upper] 2 3
        vwire metal2 $x [expr {$edge - $y1}] [dict get $lines $lower] 0.2
        stack $x [dict get $lines $lower] 2 3
    }

    # gates, one line per net on each side
    foreach side {1 -1} nets [list $top $bottom] {
        set head [expr {$side * ($y1 + $w / 2 + 0.22)}]
        set names [lsort -unique $nets]
        foreach j {0 1 2 3} net $nets {
            set x [expr {($j - 1.5) * $pitch}]
            set line [expr {$side * ($y1 + $w / 2 + 0.9 + 0.7 * [lsearch $names $net])}]
            vwire metal2 $x $head $line
            stack $x $line 2 3
        }
        if {[llength $names] == 1} {
            rect metal1 [expr {0.06 - 2 * $pitch}] [expr {$side * ($y1 + $w / 2 + 0.115)}] \
                [expr {2 * $pitch - 0.06}] [expr {$side * ($y1 + $w / 2 + 0.325)}]
        }
    }

    # end dummies with every terminal on one comb
    set offset [expr {2 * $pitch + 0.17 + 0.8 + 0.34 + $l / 2}]
    set dummy [device $type w $w l $l nf 1 viagate 0 viadrn 0 viasrc 0]
    foreach x [list [expr {-$offset}] $offset] {
        foreach side {1 -1} {
            place $dummy $x [expr {$side * $y1}]
            set y [expr {$side * $y1}]
            rect metal1 [expr {$x - $l / 2 - 0.28}] [expr {$y + $side * ($w / 2 + 0.14)}] \
                [expr {$x + $l / 2 + 0.28}] [expr {$y + $side * ($w / 2 + 0.30)}]
            foreach end {-1 1} {
                set column [expr {$x + $end * ($l / 2 + 0.19)}]
                rect metal1 [expr {$column - 0.13}] [expr {$y - $side * ($w / 2 - 0.07)}] \
                    [expr {$column + 0.13}] [expr {$y + $side * ($w / 2 + 0.30)}]
            }
        }
    }
    dict set quad $name [dict create pitch $pitch y1 $y1 dummy $offset]
}

quad input_quad sg13_lv_nmos $input_w $input_l {inn inp inp inn} {inp inn inn inp}
quad load_quad sg13_lv_pmos $load_w $load_l {la la la la} {la la la la}

# op-amp: mirror load above the input quad, tail and second-stage sink below
newcell opamp
set load_y 12.8
set bottom_y -12.6
set in [dict get $quad input_quad]
set ld [dict get $quad load_quad]
place input_quad 0 0
place load_quad 0 $load_y
set la_x -18.05
set inn_x -17.35
set inp_x 17.35
set lb_x 18.05
set tail_x -19.12
set out_x 20.81

# input quad lines and joins
set edge [expr {2 * [dict get $in pitch] + 0.2}]
set finger [expr {1.5 * [dict get $in pitch] + 0.2}]
foreach y {1.05 -1.05} { hwire metal3 $y [expr {$la_x - 0.15}] $edge }
hwire metal3 0.35 [expr {-$edge}] [expr {$lb_x + 0.15}]
hwire metal3 -0.35 [expr {$tail_x - 0.15}] $edge
set inn_line [expr {[dict get $in y1] + $input_w / 2 + 0.9}]
set inp_line [expr {$inn_line + 0.7}]
foreach side {1 -1} {
    hwire metal3 [expr {$side * $inn_line}] [expr {$inn_x - 0.15}] $finger
    hwire metal3 [expr {$side * $inp_line}] [expr {-$finger}] [expr {$inp_x + 0.15}]
    stack $inn_x [expr {$side * $inn_line}] 3 4
    stack $inp_x [expr {$side * $inp_line}] 3 4
}
vwire metal4 $inn_x [expr {-$inn_line}] $inn_line
vwire metal4 $inp_x [expr {-$inp_line}] $inp_line
foreach y {1.05 -1.05} { stack $la_x $y 3 4 }
stack $lb_x 0.35 3 4
stack $tail_x -0.35 3 4

# load quad lines and joins
set ledge [expr {2 * [dict get $ld pitch] + 0.2}]
set lfinger [expr {1.5 * [dict get $ld pitch] + 0.2}]
set gate_line [expr {[dict get $ld y1] + $load_w / 2 + 0.9}]
foreach y [list 1.05 -1.05 $gate_line [expr {-$gate_line}]] {
    set right [expr {abs($y) > 2 ? $lfinger : $ledge}]
    hwire metal3 [expr {$load_y + $y}] [expr {$la_x - 0.15}] $right
    stack $la_x [expr {$load_y + $y}] 3 4
}
hwire metal3 [expr {$load_y + 0.35}] [expr {-$ledge}] [expr {$lb_x + 0.15}]
stack $lb_x [expr {$load_y + 0.35}] 3 4
vwire metal4 $la_x -1.05 [expr {$load_y + $gate_line}]

# quad rings: substrate ties around the input pair, well ties around the load
set ring_x [expr {[dict get $in dummy] + $input_l / 2 + 0.6}]
set ring_y [expr {$inp_line + 0.75}]
proc ring {kind x y cx cy} {
    tie $kind [expr {$cx - $x - 0.6}] [expr {$cy - $y - 0.6}] [expr {$cx - $x}] [expr {$cy + $y + 0.6}]
    tie $kind [expr {$cx + $x}] [expr {$cy - $y - 0.6}] [expr {$cx + $x + 0.6}] [expr {$cy + $y + 0.6}]
    tie $kind [expr {$cx - $x - 0.6}] [expr {$cy - $y - 0.6}] [expr {$cx + $x + 0.6}] [expr {$cy - $y}]
    tie $kind [expr {$cx - $x - 0.6}] [expr {$cy + $y}] [expr {$cx + $x + 0.6}] [expr {$cy + $y + 0.6}]
}
ring p $ring_x $ring_y 0 0
set lring_x [expr {[dict get $ld dummy] + $load_l / 2 + 0.6}]
set lring_y [expr {$gate_line + 0.75}]
ring n $lring_x $lring_y 0 $load_y
foreach {name length ring cy} [list input_quad $input_l $ring_x 0 load_quad $load_l $lring_x $load_y] {
    set q [dict get $quad $name]
    set w [expr {$name eq "input_quad" ? $input_w : $load_w}]
    foreach x [list [expr {-[dict get $q dummy]}] [dict get $q dummy]] {
        foreach side {1 -1} {
            set y [expr {$cy + $side * ([dict get $q y1] + $w / 2 + 0.22)}]
            set outer [expr {$x > 0 ? $ring + 0.45 : -$ring - 0.45}]
            hwire metal1 $y [expr {$x + ($x > 0 ? 1 : -1) * ($length / 2 + 0.2)}] $outer 0.16
        }
    }
}
hwire metal3 [expr {$load_y - 0.35}] [expr {-$lring_x - 0.45}] [expr {$lring_x + 0.45}]
foreach x [list [expr {-$lring_x - 0.3}] [expr {$lring_x + 0.3}]] { stack $x [expr {$load_y - 0.35}] 1 3 }

# second stage pmos beside the load, in the same well
set m6_x 22.0
place [device sg13_lv_pmos w $second_w l $second_l nf 1 topc 1 botc 0] $m6_x [expr {$load_y + 0.095}]
set m6_gate [expr {$load_y + $second_w / 2 + 0.9}]
vwire metal2 $m6_x [expr {$load_y + $second_w / 2 + 0.2}] $m6_gate
stack $m6_x $m6_gate 2 3
hwire metal3 $m6_gate [expr {$lb_x - 0.15}] $m6_x
stack $lb_x $m6_gate 3 4
vwire metal4 $lb_x 0.35 $m6_gate
set m6_drain [expr {$m6_x - $second_l / 2 - 0.19}]
set m6_source [expr {$m6_x + $second_l / 2 + 0.19}]
stack $m6_drain $load_y 2 4
tie n [expr {$m6_x + 2.3}] [expr {$load_y - 3}] [expr {$m6_x + 2.9}] [expr {$load_y + 3}]
hwire metal1 $load_y $m6_source [expr {$m6_x + 2.75}]
rect nwell [expr {-$lring_x - 1.1}] [expr {$load_y - $lring_y - 1.1}] [expr {$m6_x + 3.4}] [expr {$load_y + $lring_y + 1.1}]

# tail pair and the self-cascode sink, every gate on nb
set m5_x -21.5
set m8_x 1.5
set fpitch [expr {$sink_l + 0.38}]
place [device sg13_lv_nmos w $tail_w l $tail_l nf $tail_count topc 1 botc 0] $m5_x [expr {$bottom_y + 0.095}]
set sink_count [expr {$sink_top + $sink_bottom}]
place [device sg13_lv_nmos w $sink_w l $sink_l nf $sink_count topc 1 botc 0] $m8_x [expr {$bottom_y + 0.095}]
set bar_lo [expr {$bottom_y + $sink_w / 2 + 0.115}]
set bar_hi [expr {$bottom_y + $sink_w / 2 + 0.325}]
rect metal1 [expr {$m5_x - $fpitch + 0.23}] $bar_lo [expr {$m5_x + $fpitch - 0.23}] $bar_hi
set sink_half [expr {$sink_count / 2.0 * $fpitch}]
rect metal1 [expr {$m8_x - $sink_half + 0.23}] $bar_lo [expr {$m8_x + $sink_half - 0.23}] $bar_hi
set nb_y [expr {$bottom_y + $sink_w / 2 + 0.22}]
stack [expr {$m5_x - $fpitch / 2}] $nb_y 2 3
stack [expr {$m8_x - $sink_half + $fpitch / 2}] $nb_y 2 3
set opamp_nb_y $nb_y
set out_y [expr {$bottom_y + 3.0}]
set sx_y [expr {$bottom_y + 1.0}]
set tail_y [expr {$bottom_y + 2.0}]
set tie_y [expr {$bottom_y - $sink_w / 2 - 1.0}]
foreach x [list [expr {$m5_x - $fpitch}] [expr {$m5_x + $fpitch}]] { stack $x $tail_y 2 3 }
hwire metal3 $tail_y [expr {$m5_x - $fpitch}] [expr {$m5_x + $fpitch}]
vwire metal4 $tail_x -0.35 $tail_y
stack $tail_x $tail_y 3 4
vwire metal1 $m5_x [expr {$bottom_y - $sink_w / 2 + 0.1}] $tie_y
for {set k 0} {$k <= $sink_count} {incr k} {
    set x [expr {$m8_x - $sink_half + $k * $fpitch}]
    if {$k > $sink_top} {
        set net [expr {$k % 2 ? "vss" : "sx"}]
    } else {
        set net [expr {$k % 2 ? "out" : "sx"}]
    }
    switch $net {
        out { stack $x $out_y 2 3 }
        sx { stack $x $sx_y 2 3 }
        vss { vwire metal1 $x [expr {$bottom_y - $sink_w / 2 + 0.1}] $tie_y }
    }
}
hwire metal3 $out_y [expr {$m8_x - $sink_half + $fpitch}] [expr {$out_x + 0.15}]
hwire metal3 $sx_y [expr {$m8_x - $sink_half}] [expr {$m8_x - $sink_half + ($sink_count - 1) * $fpitch}]
stack $out_x $out_y 3 4
vwire metal4 $out_x $out_y $load_y
tie p [expr {$m5_x - 4}] [expr {$tie_y - 0.3}] [expr {$out_x + 0.5}] [expr {$tie_y + 0.3}]

# cint: 10 by 10 units inside a ring of dummies, bottom plates joined on
# Metal5, top plates on one TopMetal1 strap a column and one along the first
# row. Every TopMetal1 crossing of a gap adds capacitance from sum to out, so
# the straps form a tree and the Metal5 tabs are kept out from under them.
# The ring's top plates reach the bottom plates through TopVia1 beyond the
# top row, and out arrives there on Via4, both away from the capacitor
# contacts as Magic's rules ask.
newcell cint
set p $cint_pitch
set n [expr {$cint_units + 1}]
set unit [device cap_cmim w $cint_side l $cint_side]
set plate [expr {$cint_side / 2 + 0.6}]
set pad [expr {$cint_side / 2 - 0.2}]
for {set i 0} {$i <= $n} {incr i} {
    for {set j 0} {$j <= $n} {incr j} {
        place $unit [expr {$i * $p}] [expr {$j * $p}]
        if {$i < $n} {
            rect metal5 [expr {$i * $p + $plate}] [expr {$j * $p + 1.2}] [expr {($i + 1) * $p - $plate}] [expr {$j * $p + 1.8}]
            rect metal5 [expr {$j * $p + 1.2}] [expr {$i * $p + $plate}] [expr {$j * $p + 1.8}] [expr {($i + 1) * $p - $plate}]
        }
    }
}
for {set i 1} {$i < $n} {incr i} {
    vwire metal6 [expr {$i * $p}] [expr {$p - $pad}] [expr {($n - 1) * $p + $pad}] 1.64
}
hwire metal6 $p [expr {$p - $pad}] [expr {($n - 1) * $p + $pad}] 1.64
foreach edge [list 0 [expr {$n * $p}]] {
    vwire metal6 $edge [expr {-$pad}] [expr {$n * $p + $pad}] 1.64
    hwire metal6 $edge [expr {-$pad}] [expr {$n * $p + $pad}] 1.64
}
set beyond [expr {$n * $p + $plate + 1.0}]
foreach i {1 5 9} {
    vwire metal6 [expr {$i * $p}] [expr {$n * $p}] $beyond 1.64
    vwire metal5 [expr {$i * $p}] [expr {$n * $p}] [expr {$beyond + 0.4}] 0.8
    stack [expr {$i * $p}] $beyond 5 6
}
set sum_x [expr {($n / 2) * $p}]
stack $sum_x $p 6 7

# compensation capacitor with its top plate brought out beyond the bottom plate
newcell cc
place [device cap_cmim w $cc_side l $cc_side] 0 0
set cz_y [expr {$cc_side / 2 + 2.0}]
set cz_x 0.46
vwire metal6 $cz_x [expr {$cc_side / 2 - 1.0}] $cz_y 1.64
stack $cz_x $cz_y 2 6

# nulling resistor: straight segments in series, joined on Metal1 at
# alternate ends
newcell rz
set rz_def [device rppd w $rz_w l $rz_l nx $rz_segments bar 0 vias 0]
place $rz_def 0 0
set rz_end [expr {$rz_l / 2 + 0.24}]
for {set k 0} {$k < $rz_segments - 1} {incr k} {
    set x [expr {($k - ($rz_segments - 1) / 2.0) * 0.98}]
    set y [expr {$k % 2 ? $rz_end : -$rz_end}]
    hwire metal1 $y [expr {$x - 0.23}] [expr {$x + 0.98 + 0.23}] 0.29
}
set rz_first [expr {-($rz_segments - 1) / 2.0 * 0.98}]
stack $rz_first $rz_end 1 2
stack [expr {-$rz_first}] [expr {-$rz_end}] 1 2

# rppd: Magic leaves EXTBlock out of the GDS, so it is added as a mask hint
# on the resistor poly grown by 0.18 um
load $rz_def
set half_x [expr {($rz_segments - 1) / 2.0 * 0.98 + 0.25 + 0.18}]
set half_y [expr {$rz_l / 2 + 0.43 + 0.18}]
property MASKHINTS_EXTBLOCK "[expr {-$half_x}] [expr {-$half_y}] $half_x $half_y"

# core: trim DAC on the left, op-amp above cint, cc and rz on the right
newcell integrator
set dac_dx [expr {1.0 - [dict get $bus_x 4] + 0.2}]
set dac_dy [expr {1.0 - $tie_lo}]
set dac_right [expr {$dac_dx + $tie_right + 0.3}]
place dac $dac_dx $dac_dy
set cint_x [expr {$dac_right + 1.0 + $plate}]
set cint_y [expr {1.0 + $plate}]
place cint $cint_x $cint_y
set x0 [expr {$dac_right + 1.0 + $ring_x + 0.6}]
set y0 [expr {$dac_dy + $la_y - 2.6}]
place opamp $x0 $y0
set cint_right [expr {$cint_x + $n * $p + $plate}]
set cc_x [expr {$cint_right + 1.0 + $cc_side / 2 + 0.6}]
set cc_y [expr {1.0 + $cc_side / 2 + 0.6}]
place cc $cc_x $cc_y
set rz_x [expr {$x0 + max($ring_x + 0.6, $m6_x + 3.4) + 1.0 + ($rz_segments - 1) / 2.0 * 0.98 + 1.27}]
set rz_y [expr {$cc_y + $cz_y + 2.5 + $rz_l / 2 + 1.3}]
place rz $rz_x $rz_y
set right [expr {$cc_x + $cc_side / 2 + 0.6}]
set top [expr {$y0 + $load_y + $lring_y + 2.6}]

# bias currents into la and lb
set la_abs [expr {$dac_dy + $la_y}]
set lb_abs [expr {$dac_dy + $lb_y}]
hwire metal2 $la_abs [expr {$dac_dx + $first_x - 2.04}] [expr {$x0 + $la_x + 0.2}]
stack [expr {$x0 + $la_x}] $la_abs 2 4
hwire metal3 $lb_abs [expr {$dac_dx + $first_x + 1.84}] [expr {$x0 + $lb_x + 0.15}]
stack [expr {$x0 + $lb_x}] $lb_abs 3 4

# nb from the port to the unit array and the op-amp sinks
set nb_x [expr {$dac_dx + $spine_x}]
set nb_abs [expr {$y0 + $opamp_nb_y}]
vwire metal4 $nb_x $nb_abs $top
stack $nb_x $nb_abs 3 4
hwire metal3 $nb_abs $nb_x [expr {$x0 + $m8_x - $sink_half + $fpitch / 2}]

# output to the bottom plates, nulling resistor and compensation capacitor
set out_abs [expr {$x0 + $out_x}]
set out_tab [expr {$cint_y + $beyond}]
vwire metal4 $out_abs $out_tab [expr {$y0 + $out_y}]
vwire metal5 $out_abs [expr {$cint_y + $n * $p}] [expr {$out_tab + 0.3}] 0.6
stack $out_abs $out_tab 4 5
set tab_y [expr {$cint_y + round(($cc_y - $cint_y) / $p) * $p}]
rect metal5 [expr {$cint_right - 0.1}] [expr {$tab_y - 0.5}] [expr {$cc_x - $cc_side / 2}] [expr {$tab_y + 0.5}]
set rz_top [expr {$rz_x + $rz_first}]
hwire metal3 [expr {$y0 + $m6_gate}] [expr {$x0 + $m6_x}] [expr {$rz_top + 0.15}]
vwire metal3 $rz_top [expr {$rz_y + $rz_end}] [expr {$y0 + $m6_gate}]
stack $rz_top [expr {$rz_y + $rz_end}] 2 3
set rz_bottom [expr {$rz_x - $rz_first}]
vwire metal2 $rz_bottom [expr {$cc_y + $cz_y}] [expr {$rz_y - $rz_end}]
hwire metal2 [expr {$cc_y + $cz_y}] [expr {$cc_x + $cz_x}] [expr {$rz_bottom + 0.2}]

# substrate ties joined to the array ring
set bridge_y [expr {$y0 - 4.0}]
hwire metal1 $bridge_y [expr {$dac_right - 0.3}] [expr {$x0 - $ring_x - 0.3}]
set sink_tie [expr {$y0 + $tie_y}]
hwire metal1 $sink_tie [expr {$dac_right - 0.3}] [expr {$x0 + $m5_x - 3.8}]
hwire metal1 $sink_tie [expr {$x0 + $out_x + 0.3}] [expr {$rz_x + $rz_first - 0.81}]

# supply rail along the top edge
rect metal3 1.0 [expr {$top - 0.8}] $right $top
set rail [expr {$top - 0.4}]
set ntap_abs [expr {$dac_dy + $row_s + $row_p + 1.55}]
set vdd_x [expr {$dac_dx + $logic_right + 1.2}]
hwire metal1 $ntap_abs [expr {$dac_dx + $logic_right - 0.2}] [expr {$vdd_x + 0.15}]
set ring_top [expr {$y0 + $load_y + $lring_y + 0.3}]
set m6_tap [expr {$x0 + $m6_x + 2.6}]
foreach {x y} [list $vdd_x $ntap_abs [expr {$x0 - 5}] $ring_top [expr {$x0 + 5}] $ring_top $m6_tap [expr {$y0 + $load_y + 2.9}]] {
    vwire metal1 $x $y $rail
    stack $x $rail 1 3
}

# ports in the schematic's order, each on metal at the cell edge
proc pin {index name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}
set inn_abs [expr {$x0 + $inn_x}]
set inp_abs [expr {$x0 + $inp_x}]
vwire metal4 $inn_abs [expr {$y0 + $inn_line}] $top
vwire metal4 $inp_abs [expr {$y0 + $inp_line}] $top
set sum_abs [expr {$cint_x + $sum_x}]
vwire metal7 $sum_abs 0 [expr {$cint_y + $p}] 2.0
rect metal5 [expr {$cc_x - 1.0}] 0 [expr {$cc_x + 1.0}] 1.1
set index 1
foreach {name layer x y} [list inp metal4 $inp_abs $top inn metal4 $inn_abs $top sum metal7 $sum_abs 0 out metal5 $cc_x 0] {
    set half [expr {$layer eq "metal7" ? 1.0 : 0.15}]
    set y1 [expr {$y > 0 ? $y - 0.3 : 0}]
    pin $index $name $layer [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y1 + 0.3}]
    incr index
}
foreach bit $channels {
    set x [expr {$dac_dx + $first_x + [lsearch $channels $bit] * $channel_pitch - 1.5}]
    vwire metal2 $x [expr {$dac_dy + $row_s + $row_p + 2.6}] $top 0.28
    pin $index [expr {$bit eq "h" ? "cal" : "trim$bit"}] metal2 [expr {$x - 0.14}] [expr {$top - 0.3}] [expr {$x + 0.14}] $top
    incr index
}
pin $index nb metal4 [expr {$nb_x - 0.15}] [expr {$top - 0.3}] [expr {$nb_x + 0.15}] $top
pin [incr index] vdd metal3 1.0 [expr {$top - 0.8}] 2.0 $top
set vss_x [expr {$dac_dx + 20}]
pin [incr index] vss metal1 [expr {$vss_x - 0.15}] 0 [expr {$vss_x + 0.15}] [expr {$dac_dy + $tie_lo + 0.3}]

select top cell
writeall force
gds write integrator.gds
quit -noprompt
