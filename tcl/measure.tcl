package provide iguron::measure 1.0

namespace eval ::measure {
    namespace export *
}

proc ::measure::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$what: not a number: '$value'"
    }
    return $value
}

proc ::measure::numbers {values what {least 1}} {
    if {[llength $values] < $least} {
        error "$what: needs at least $least values, got [llength $values]"
    }
    foreach value $values {
        number $value $what
    }
    return $values
}

# waveform table

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames:
# one header line of vector names, then one row of numbers per time point.
proc ::measure::read_table {path} {
    if {![file readable $path]} {
        error "read_table: no readable file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "read_table: $path holds fewer than two rows of data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "read_table: $path has no header line of vector names"
        }
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "read_table: $path line [expr {$row + 1}] has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "read_table: $path line [expr {$row + 1}] has '$field' in $name"
            }
            dict lappend table $name $field
        }
        incr row
    }
    return $table
}

proc ::measure::column {table name} {
    if {![dict exists $table $name]} {
        error "column: no vector '$name' in the table (has [dict keys $table])"
    }
    return [dict get $table $name]
}

# interpolation and edges

proc ::measure::value_at {times values time} {
    numbers $times value_at 2
    if {[llength $times] != [llength $values]} {
        error "value_at: [llength $times] times against [llength $values] values"
    }
    number $time value_at
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "value_at: time $time lies outside the record"
    }
    set index 1
    while {[lindex $times $index] < $time} {
        incr index
    }
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Times at which values cross level in the given direction (rise or fall),
# interpolated between samples.
proc ::measure::edges {times values level direction} {
    numbers $times edges 2
    numbers $values edges 2
    number $level edges
    if {[llength $times] != [llength $values]} {
        error "edges: [llength $times] times against [llength $values] values"
    }
    if {$direction ni {rise fall}} {
        error "edges: direction must be rise or fall, got '$direction'"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previous < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous > $level && $value <= $level}]
        }
        if {$crossed} {
            lappend found [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# First x at which ys crosses level, either way, interpolated.
proc ::measure::crossing {xs ys level} {
    numbers $xs crossing 2
    numbers $ys crossing 2
    number $level crossing
    if {[llength $xs] != [llength $ys]} {
        error "crossing: [llength $xs] points of x against [llength $ys] of y"
    }
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {($y0 - $level) * ($y1 - $level) <= 0 && $y0 != $y1} {
            return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    error "crossing: the sweep never crosses $level"
}

# trim search

# The controller's successive-approximation rule on static comparator
# decisions: a trial bit is kept where the comparator stays low. A repeat of
# a search that ends at 0 or 31 gives the same code on static decisions.
proc ::measure::search {decisions} {
    if {[llength $decisions] != 32} {
        error "search: needs 32 decisions, got [llength $decisions]"
    }
    foreach decision $decisions {
        if {$decision ni {0 1}} {
            error "search: decision '$decision' is neither 0 nor 1"
        }
    }
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[lindex $decisions $trial] == 0} {
            set code $trial
        }
    }
    return $code
}

# Largest magnitude of the difference between neighbours, and the index of
# its lower member.
proc ::measure::largest_step {values} {
    numbers $values largest_step 2
    set largest -1
    set where -1
    for {set index 0} {$index < [llength $values] - 1} {incr index} {
        set step [expr {abs([lindex $values [expr {$index + 1}]] - [lindex $values $index])}]
        if {$step > $largest} {
            set largest $step
            set where $index
        }
    }
    return [list $largest $where]
}

# Lowest level of a staircase reached by steps that all stay within
# tolerance (a fraction) of the first step.
proc ::measure::linear_floor {levels tolerance} {
    numbers $levels linear_floor 3
    number $tolerance linear_floor
    set first [expr {[lindex $levels 1] - [lindex $levels 0]}]
    if {$first == 0} {
        error "linear_floor: the first step is zero"
    }
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set step [expr {[lindex $levels $index] - [lindex $levels [expr {$index - 1}]]}]
        if {abs($step - $first) > $tolerance * abs($first)} {
            return [lindex $levels [expr {$index - 1}]]
        }
    }
    return [lindex $levels end]
}

proc ::measure::code_margin {code {codes 32}} {
    if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
        error "code_margin: code '$code' is not one of 0 to [expr {$codes - 1}]"
    }
    return [expr {min($code, $codes - 1 - $code)}]
}

# Signed error of the threshold swing: trip minus reset level against vth minus vreset.
proc ::measure::swing_error {trip reset vth vreset} {
    foreach value [list $trip $reset $vth $vreset] {
        number $value swing_error
    }
    return [expr {($trip - $reset) - ($vth - $vreset)}]
}

# second-order relations

proc ::measure::damping {overshoot} {
    number $overshoot damping
    if {$overshoot <= 0 || $overshoot >= 1} {
        error "damping: overshoot $overshoot is not between 0 and 1 (a fraction)"
    }
    set log [expr {log($overshoot)}]
    return [expr {-$log / sqrt(acos(-1) ** 2 + $log ** 2)}]
}

proc ::measure::phase_margin {overshoot} {
    set zeta [damping $overshoot]
    set root [expr {sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)}]
    return [expr {atan(2 * $zeta / $root) * 180 / acos(-1)}]
}

# Overshoot of a step response as a fraction of the step, from the final
# value of the record.
proc ::measure::overshoot {times values start} {
    numbers $times overshoot 3
    numbers $values overshoot 3
    set initial [value_at $times $values $start]
    set final [lindex $values end]
    set step [expr {$final - $initial}]
    if {abs($step) < 1e-12} {
        error "overshoot: the record holds no step"
    }
    set peak 0.0
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        set excess [expr {($value - $final) / $step}]
        if {$excess > $peak} {
            set peak $excess
        }
    }
    return $peak
}

# event counting

# Sorts strobe rises into spikes. Each trip closes a window that opened at
# the previous reset's end; a strobe rise inside it with accept high counts
# as a packet. Strobes between a trip and the end of its reset, with accept
# low, are the ones lost in dead time. Returns a dict with the packet count
# of each window and the number of strobes lost.
proc ::measure::packets {rises accepted opens trips closes} {
    if {[llength $rises] != [llength $accepted]} {
        error "packets: [llength $rises] strobes against [llength $accepted] accept samples"
    }
    if {[llength $trips] == 0} {
        error "packets: no trip in the record"
    }
    if {[llength $opens] < [llength $trips]} {
        error "packets: [llength $trips] trips but only [llength $opens] window starts"
    }
    set counts {}
    foreach open [lrange $opens 0 [expr {[llength $trips] - 1}]] trip $trips {
        if {$open >= $trip} {
            error "packets: a window opens at $open, after its trip at $trip"
        }
        set count 0
        foreach rise $rises accept $accepted {
            if {$rise > $open && $rise <= $trip && $accept} {
                incr count
            }
        }
        lappend counts $count
    }
    set lost 0
    foreach trip $trips close $closes {
        if {$close eq ""} {
            set close Inf
        }
        foreach rise $rises accept $accepted {
            if {$rise > $trip && $rise < $close && !$accept} {
                incr lost
            }
        }
    }
    return [dict create counts $counts lost $lost]
}

# Charge per spike against the integrating capacitance times the threshold
# swing, in percent: units of the synapse's unit capacitor accepted per
# spike against the units in the integrating capacitor.
proc ::measure::charge_error {count weight units} {
    foreach value [list $count $weight $units] {
        if {![string is integer -strict $value] || $value < 0} {
            error "charge_error: '$value' is not a count"
        }
    }
    if {$units == 0} {
        error "charge_error: the integrating capacitor has no units"
    }
    return [expr {100.0 * ($count * $weight - $units) / $units}]
}

# Largest of a list by magnitude, sign kept.
proc ::measure::worst {values} {
    numbers $values worst 1
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# simulation cost

# Analysis time in seconds, transient iterations and accepted time points
# of each report that 'rusage time traniter accept' printed into an ngspice
# log, in order.
proc ::measure::usage {path} {
    if {![file readable $path]} {
        error "usage: no readable file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set fields {
        seconds {^Total analysis time \(seconds\) = (\S*)}
        iterations {^Transient iterations = (\S*)}
        points {^Accepted timepoints = (\S*)}
    }
    set reports {}
    set report {}
    foreach line [split $text \n] {
        foreach {name pattern} $fields {
            if {![regexp $pattern $line -> value]} {
                continue
            }
            if {$name ne [lindex $fields [expr {2 * [llength $report]}]]} {
                error "usage: $path gives $name out of the order time, iterations, points"
            }
            if {$name eq "seconds"} {
                lappend report [number $value usage]
            } elseif {![string is integer -strict $value] || $value < 0} {
                error "usage: $path has '$value' as a count of $name"
            } else {
                lappend report $value
            }
            if {[llength $report] == 3} {
                lappend reports $report
                set report {}
            }
        }
    }
    if {[llength $report] > 0} {
        error "usage: $path ends inside a report"
    }
    if {[llength $reports] == 0} {
        error "usage: $path holds no usage report"
    }
    return $reports
}

# Number of time points from each edge up to, not including, the edge plus window.
proc ::measure::points_after {times edges window} {
    numbers $times points_after 2
    numbers $edges points_after 1
    number $window points_after
    if {$window <= 0} {
        error "points_after: the window must be positive, got $window"
    }
    set counts {}
    foreach edge $edges {
        if {$edge < [lindex $times 0] || $edge + $window > [lindex $times end]} {
            error "points_after: the window after $edge leaves the record"
        }
        set count 0
        foreach time $times {
            if {$time >= $edge && $time < $edge + $window} {
                incr count
            }
        }
        lappend counts $count
    }
    return $counts
}
