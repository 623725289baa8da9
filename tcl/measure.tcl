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

# Values of one row in a spec/values.csv that signoff leaves, as a list of
# {where value} pairs in the file's order.
proc ::measure::row_values {path row} {
    if {![file readable $path]} {
        error "row_values: no readable file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "row_values: $path does not begin with the header row,where,value,unit,netlist"
    }
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "row_values: $path line $number has [llength $fields] fields, expected 5"
        }
        lassign $fields name where value
        if {$name ne $row} {
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "row_values: $path line $number has '$value' as the value of $row"
        }
        lappend found [list $where $value]
    }
    if {[llength $found] == 0} {
        error "row_values: $path has no value of row $row"
    }
    return $found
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

# First of the times later than start, or "" where there is none.
proc ::measure::first_after {times start} {
    numbers $times first_after 0
    number $start first_after
    foreach time $times {
        if {$time > $start} {
            return $time
        }
    }
    return ""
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
# swing, in percent: packets of the synapse's unit capacitor (a fraction
# where the last packet is split at the trip) against cint.
proc ::measure::charge_error {packets unit cint} {
    foreach value [list $packets $unit $cint] {
        number $value charge_error
    }
    if {$packets < 0} {
        error "charge_error: negative packet count $packets"
    }
    if {$unit <= 0 || $cint <= 0} {
        error "charge_error: capacitances must be positive, got $unit and $cint"
    }
    return [expr {100.0 * ($packets * $unit - $cint) / $cint}]
}

# Part of the step from before to after that lies below level.
proc ::measure::step_fraction {before after level} {
    foreach value [list $before $after $level] {
        number $value step_fraction
    }
    if {$after == $before} {
        error "step_fraction: the step is zero"
    }
    return [expr {double($level - $before) / ($after - $before)}]
}

# Least-squares straight line through the points, as {slope offset}.
proc ::measure::line_fit {xs ys} {
    numbers $xs line_fit 2
    numbers $ys line_fit 2
    if {[llength $xs] != [llength $ys]} {
        error "line_fit: [llength $xs] points of x against [llength $ys] of y"
    }
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "line_fit: every x is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Worst relative error of each weight's charge against the weight times the
# weight-1 charge, as {error weight}. The first weight must be 1.
proc ::measure::weight_error {weights charges} {
    numbers $weights weight_error 2
    numbers $charges weight_error 2
    if {[llength $weights] != [llength $charges]} {
        error "weight_error: [llength $weights] weights against [llength $charges] charges"
    }
    if {[lindex $weights 0] != 1} {
        error "weight_error: the first weight is [lindex $weights 0], not 1"
    }
    set unit [lindex $charges 0]
    if {$unit == 0} {
        error "weight_error: the weight-1 charge is zero"
    }
    set worst 0.0
    set worst_weight [lindex $weights 1]
    foreach weight [lrange $weights 1 end] charge [lrange $charges 1 end] {
        set error [expr {($charge - $weight * $unit) / double($weight * $unit)}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set worst_weight $weight
        }
    }
    return [list $worst $worst_weight]
}

# operating-point currents

# Current into terminal d, s or g of a PSP device from its operating-point
# outputs. PSP gives them in the NMOS sense (ctype -1 for a PMOS) and, where
# it has exchanged drain and source (sdint -1), the drain's current under
# ise and the source's under ide.
proc ::measure::terminal_current {terminal ctype sdint ide ise ige} {
    foreach value [list $ctype $sdint $ide $ise $ige] {
        number $value terminal_current
    }
    foreach {name value} [list ctype $ctype sdint $sdint] {
        if {abs(abs($value) - 1) > 1e-6} {
            error "terminal_current: $name is $value, not 1 or -1"
        }
    }
    switch -- $terminal {
        d {set current [expr {$sdint > 0 ? $ide : $ise}]}
        s {set current [expr {$sdint > 0 ? $ise : $ide}]}
        g {set current $ige}
        default {error "terminal_current: terminal must be d, s or g, got '$terminal'"}
    }
    return [expr {($ctype > 0 ? 1 : -1) * $current}]
}

# netlists

# Value of a SPICE number with an optional scale suffix (2.53u, 5f, 1meg).
proc ::measure::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?[a-z]*$} $text -> mantissa suffix]} {
        error "spice_number: not a number: '$text'"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# Reads SPICE netlists into a dict: each subcircuit by name, as ports and
# element lines, and the top-level element lines under the empty name.
# Continuations are joined, and comments, control blocks and dot lines other
# than .subckt and .ends are dropped. Names are lower case, as in ngspice.
proc ::measure::read_netlist {paths} {
    set netlist [dict create {} [dict create ports {} lines {}]]
    foreach path $paths {
        if {![file readable $path]} {
            error "read_netlist: no readable file $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set joined {}
        foreach line [split [string tolower $text] \n] {
            set line [string trim [regsub {;.*$} $line {}]]
            if {[string index $line 0] eq "+"} {
                if {[llength $joined] == 0} {
                    error "read_netlist: $path begins with a continuation line"
                }
                lset joined end "[lindex $joined end] [string range $line 1 end]"
            } else {
                lappend joined $line
            }
        }
        set current {}
        set control 0
        foreach line $joined {
            set fields [regexp -all -inline {\S+} $line]
            set first [lindex $fields 0]
            if {$control} {
                if {$first eq ".endc"} {
                    set control 0
                }
                continue
            }
            if {$first eq "" || [string index $first 0] eq "*"} {
                continue
            }
            switch -- $first {
                .control {
                    set control 1
                }
                .subckt {
                    if {$current ne ""} {
                        error "read_netlist: subcircuit [lindex $fields 1] inside $current in $path"
                    }
                    set current [lindex $fields 1]
                    set ports {}
                    foreach field [lrange $fields 2 end] {
                        if {[string match *=* $field] || $field eq "params:"} {
                            break
                        }
                        lappend ports $field
                    }
                    dict set netlist $current [dict create ports $ports lines {}]
                }
                .ends {
                    if {$current eq ""} {
                        error "read_netlist: .ends without .subckt in $path"
                    }
                    set current {}
                }
                default {
                    if {[string index $first 0] ne "."} {
                        dict with netlist $current {
                            lappend lines $fields
                        }
                    }
                }
            }
        }
        if {$current ne ""} {
            error "read_netlist: subcircuit $current in $path has no .ends"
        }
    }
    return $netlist
}

# Nodes and model of an element line: the nodes, and the subcircuit of an X
# line or the element's letter.
proc ::measure::element_nodes {fields} {
    set name [lindex $fields 0]
    set letter [string index $name 0]
    switch -- $letter {
        x {
            set plain {}
            foreach field [lrange $fields 1 end] {
                if {[string match *=* $field]} {
                    break
                }
                lappend plain $field
            }
            if {[llength $plain] < 2} {
                error "element_nodes: instance $name has no subcircuit"
            }
            return [list [lrange $plain 0 end-1] [lindex $plain end]]
        }
        r - c - l - v - i - d - b {
            set count 2
        }
        e - g - f - h {
            set count 2
        }
        m {
            set count 4
        }
        default {
            error "element_nodes: element $name of a kind not handled here"
        }
    }
    if {[llength $fields] < $count + 1} {
        error "element_nodes: element $name has fewer than $count nodes"
    }
    return [list [lrange $fields 1 $count] $letter]
}

# Every leaf element under the top-level lines, found down through every
# subcircuit that the netlist defines, each as its dotted instance path, its
# model (subcircuit or element letter), the nets of its nodes in order and
# its parameters. A caller's name heads any error.
proc ::measure::leaves {netlist {caller leaves}} {
    set found {}
    set queue [list {} {} {}]
    while {[llength $queue] > 0} {
        set queue [lassign $queue prefix subckt map]
        foreach fields [dict get $netlist $subckt lines] {
            lassign [element_nodes $fields] nodes model
            set path [string trimleft "$prefix.[lindex $fields 0]" .]
            set nets {}
            foreach node $nodes {
                if {[dict exists $map $node]} {
                    lappend nets [dict get $map $node]
                } elseif {$node in {0 gnd} || $prefix eq ""} {
                    lappend nets $node
                } else {
                    lappend nets "$prefix.$node"
                }
            }
            if {[string index [lindex $fields 0] 0] eq "x" && [dict exists $netlist $model]} {
                set ports [dict get $netlist $model ports]
                if {[llength $ports] != [llength $nets]} {
                    error "$caller: $path has [llength $nets] nodes, $model has [llength $ports] ports"
                }
                set inner {}
                foreach port $ports outer $nets {
                    dict set inner $port $outer
                }
                lappend queue $path $model $inner
                continue
            }
            lappend found [list $path $model $nets [instance_parameters $fields]]
        }
    }
    return $found
}

# Leaf elements with a terminal on net. Each is returned as its dotted
# instance path, its model (subcircuit or element letter) and the positions
# of its terminals that lie on net.
proc ::measure::devices_on {netlist net} {
    set found {}
    foreach leaf [leaves $netlist devices_on] {
        lassign $leaf path model nets
        set terminals [lsearch -all -exact $nets $net]
        if {[llength $terminals] > 0} {
            lappend found [list $path $model $terminals]
        }
    }
    return $found
}

# Plate parameters of the kit's capacitors at a run's corner and
# temperature: the section of cornerCAP.lib that the deck loads gives
# cap_carea and cap_cpara, and the capacitor models that the section
# includes give the edge term and the temperature terms of cmim_core.
proc ::measure::cap_corner {deck temperature} {
    number $temperature cap_corner
    if {![file readable $deck]} {
        error "cap_corner: no readable file $deck"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line {^\s*\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)} $text -> library section]} {
        error "cap_corner: $deck loads no section of cornerCAP.lib"
    }
    if {![file readable $library]} {
        error "cap_corner: no readable file $library"
    }
    set channel [open $library r]
    set text [read $channel]
    close $channel
    set pattern "(?i)(?:^|\n)\[ \t\]*\\.lib\[ \t\]+[string map {. \\.} $section]\[ \t\]*\n(.*?)\n\[ \t\]*\\.endl"
    if {![regexp $pattern $text -> body]} {
        error "cap_corner: $library has no section $section"
    }
    set corner [dict create section $section]
    foreach name {cap_carea cap_cpara} {
        if {![regexp -nocase -line "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $body -> value]} {
            error "cap_corner: section $section of $library sets no $name"
        }
        if {![regexp {^[-+*/().0-9eE]+$} $value] || [catch {expr $value} number]} {
            error "cap_corner: $name in section $section is not a plain number: '$value'"
        }
        dict set corner $name [number $number cap_corner]
    }
    set model_line ""
    foreach {-> include} [regexp -all -inline -nocase -line {^\s*\.include\s+(\S+)} $body] {
        set include [file join [file dirname $library] [string trim $include {"'}]]
        if {![file readable $include]} {
            error "cap_corner: no readable file $include"
        }
        set channel [open $include r]
        set models [read $channel]
        close $channel
        if {[regexp -nocase -line {^\s*\.model\s+cmim_core\s+c\s*\((.*)\)} $models -> model_line]} {
            break
        }
    }
    if {$model_line eq ""} {
        error "cap_corner: section $section of $library includes no model cmim_core"
    }
    set terms [dict create]
    foreach {-> key value} [regexp -all -inline {(\w+)\s*=\s*([^\s)]+)} [string tolower $model_line]] {
        dict set terms $key $value
    }
    foreach key {cj cjsw tc1 tc2 tnom} {
        if {![dict exists $terms $key]} {
            error "cap_corner: model cmim_core has no $key"
        }
    }
    if {[dict get $terms cj] eq "cap_carea"} {
        dict set corner area [dict get $corner cap_carea]
    } else {
        dict set corner area [spice_number [dict get $terms cj]]
    }
    dict set corner edge [spice_number [dict get $terms cjsw]]
    set rise [expr {$temperature - [spice_number [dict get $terms tnom]]}]
    dict set corner temperature_factor [expr {1 + [spice_number [dict get $terms tc1]] * $rise + [spice_number [dict get $terms tc2]] * $rise ** 2}]
    return $corner
}

# Value of one kit cap_cmim of the given sizes in metres at a corner.
proc ::measure::cmim_value {corner width length} {
    set width_um [expr {1e6 * [spice_number $width]}]
    set length_um [expr {1e6 * [spice_number $length]}]
    if {$width_um <= 0 || $length_um <= 0} {
        error "cmim_value: sizes must be positive, got $width and $length"
    }
    return [expr {[dict get $corner temperature_factor] * ([dict get $corner area] * $width_um * $length_um + [dict get $corner edge] * 2 * ($width_um + $length_um))}]
}

proc ::measure::instance_parameters {fields} {
    set parameters [dict create m 1]
    foreach field $fields {
        if {[regexp {^([a-z_]\w*)=(.+)$} $field -> key value]} {
            dict set parameters $key $value
        }
    }
    return $parameters
}

# Capacitance between two nets of one subcircuit, from its own elements:
# kit cap_cmim and cparasitic instances at the corner, and plain
# capacitors (an extraction's wiring). Any other element between the nets
# fails. Returns the total and the numbers of each kind.
proc ::measure::capacitance_between {netlist subckt first second corner} {
    if {![dict exists $netlist $subckt]} {
        error "capacitance_between: no subcircuit $subckt in the netlist"
    }
    foreach net [list $first $second] {
        if {$net ni [dict get $netlist $subckt ports]} {
            error "capacitance_between: $subckt has no port $net"
        }
    }
    set total 0.0
    set counts [dict create cmim 0 parasitic 0 plain 0]
    foreach fields [dict get $netlist $subckt lines] {
        lassign [element_nodes $fields] nodes model
        if {[lsort $nodes] ne [lsort [list $first $second]]} {
            continue
        }
        set parameters [instance_parameters $fields]
        set multiplier [spice_number [dict get $parameters m]]
        switch -glob -- $model {
            cap_cmim {
                foreach key {w l} {
                    if {![dict exists $parameters $key]} {
                        error "capacitance_between: [lindex $fields 0] has no $key"
                    }
                }
                set value [expr {$multiplier * [cmim_value $corner [dict get $parameters w] [dict get $parameters l]]}]
                dict incr counts cmim
            }
            cparasitic {
                if {![dict exists $parameters c]} {
                    error "capacitance_between: [lindex $fields 0] has no c"
                }
                set value [expr {$multiplier * [dict get $corner cap_cpara] * [spice_number [dict get $parameters c]]}]
                dict incr counts parasitic
            }
            c {
                set text [lindex $fields 3]
                if {[dict exists $parameters c]} {
                    set text [dict get $parameters c]
                }
                set value [expr {$multiplier * [spice_number $text]}]
                dict incr counts plain
            }
            default {
                error "capacitance_between: [lindex $fields 0] ($model) lies between $first and $second"
            }
        }
        set total [expr {$total + $value}]
    }
    return [dict merge [dict create total $total] $counts]
}

# Size and value of the unit capacitor of a subcircuit whose cap_cmim
# instances are all of one size. Returns the value and the number of units.
proc ::measure::unit_capacitor {netlist subckt corner} {
    if {![dict exists $netlist $subckt]} {
        error "unit_capacitor: no subcircuit $subckt in the netlist"
    }
    set sizes {}
    foreach fields [dict get $netlist $subckt lines] {
        if {[lindex [element_nodes $fields] 1] ne "cap_cmim"} {
            continue
        }
        set parameters [instance_parameters $fields]
        if {[spice_number [dict get $parameters m]] != 1} {
            error "unit_capacitor: [lindex $fields 0] has m other than 1"
        }
        lappend sizes [list [spice_number [dict get $parameters w]] [spice_number [dict get $parameters l]]]
    }
    if {[llength $sizes] == 0} {
        error "unit_capacitor: $subckt has no cap_cmim"
    }
    if {[llength [lsort -unique $sizes]] > 1} {
        error "unit_capacitor: the cap_cmim of $subckt differ in size: [lsort -unique $sizes]"
    }
    lassign [lindex $sizes 0] width length
    return [list [cmim_value $corner $width $length] [llength $sizes]]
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

# flow reports

proc ::measure::read_text {path what} {
    if {![file readable $path]} {
        error "$what: no readable file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Entries of a detailed router's DRC report. Each entry is a violation type,
# its sources and its box, and an empty report holds none.
proc ::measure::drc_violations {path} {
    set text [read_text $path drc_violations]
    set count 0
    set open 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^violation type:\s*\S} $line]} {
            if {$open} {
                error "drc_violations: $path line $number starts a violation before the last one's box"
            }
            incr count
            set open 1
        } elseif {$open && [regexp {^(srcs|congestion information):} $line]} {
            continue
        } elseif {$open && [regexp {^bbox = \(.*\) - \(.*\) on Layer \S+$} $line]} {
            set open 0
        } else {
            error "drc_violations: $path line $number is no part of a violation: '$line'"
        }
    }
    if {$open} {
        error "drc_violations: $path ends inside a violation"
    }
    return $count
}

# Count under a key of a flow's metrics file, a JSON object.
proc ::measure::flow_count {path key} {
    package require json
    set text [read_text $path flow_count]
    if {[catch {::json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "flow_count: $path holds no JSON object"
    }
    if {![dict exists $metrics $key]} {
        error "flow_count: $path has no metric $key"
    }
    set value [dict get $metrics $key]
    if {![string is integer -strict $value] || $value < 0} {
        error "flow_count: $path has '$value' as $key"
    }
    return $value
}

# Setup and hold slack that report_worst_slack -max and -min printed into an
# OpenSTA log, each exactly once.
proc ::measure::sta_slacks {path} {
    set text [read_text $path sta_slacks]
    set slacks {}
    foreach kind {max min} {
        set found [regexp -all -inline -line "^worst slack $kind (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "sta_slacks: $path has [expr {[llength $found] / 2}] lines of worst slack $kind, expected one"
        }
        lappend slacks [number [lindex $found 1] sta_slacks]
    }
    return $slacks
}

# Lines that OpenSTA's check_setup printed between the marks "check_setup
# begin" and "check_setup end" (missing delays, unconstrained endpoints,
# unclocked registers and the like); an empty list where it found nothing.
proc ::measure::sta_setup_findings {path} {
    set text [read_text $path sta_setup_findings]
    if {![regexp {(?w)^check_setup begin\s*$(.*?)^check_setup end\s*$} $text -> body]} {
        error "sta_setup_findings: $path has no check_setup section between its marks"
    }
    set findings {}
    foreach line [split $body \n] {
        if {[string trim $line] ne ""} {
            lappend findings [string trim $line]
        }
    }
    return $findings
}

proc ::measure::least {values} {
    numbers $values least 1
    return [tcl::mathfunc::min {*}$values]
}

# charge of events

# Charge that a current record carries over each window {start end}, by the
# trapezoid rule with both ends interpolated.
proc ::measure::window_charges {times currents windows} {
    numbers $times window_charges 2
    numbers $currents window_charges 2
    if {[llength $times] != [llength $currents]} {
        error "window_charges: [llength $times] times against [llength $currents] currents"
    }
    set cumulative [list 0.0]
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        if {$t1 < $t0} {
            error "window_charges: time runs backwards at $t1"
        }
        set total [expr {$total + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
        lappend cumulative $total
    }
    set charges {}
    foreach window $windows {
        if {[llength $window] != 2} {
            error "window_charges: a window needs a start and an end, got '$window'"
        }
        lassign [numbers $window window_charges 2] start end
        if {$end <= $start} {
            error "window_charges: window $start to $end ends before it starts"
        }
        if {$start < [lindex $times 0] || $end > [lindex $times end]} {
            error "window_charges: window $start to $end leaves the record"
        }
        set ends {}
        foreach time [list $start $end] {
            set low 0
            set high [expr {[llength $times] - 1}]
            while {$high - $low > 1} {
                set middle [expr {($low + $high) / 2}]
                if {[lindex $times $middle] <= $time} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set t0 [lindex $times $low]
            set t1 [lindex $times $high]
            set i0 [lindex $currents $low]
            set i1 [lindex $currents $high]
            set current [expr {$t1 > $t0 ? $i0 + ($i1 - $i0) * ($time - $t0) / ($t1 - $t0) : $i0}]
            lappend ends [expr {[lindex $cumulative $low] + 0.5 * ($i0 + $current) * ($time - $t0)}]
        }
        lappend charges [expr {[lindex $ends 1] - [lindex $ends 0]}]
    }
    return $charges
}

# Distance of an event's charge from no packet or from the full packet, in
# percent of the packet: from the nearer of the two, or from the one named
# by outcome (none or full).
proc ::measure::partial_pct {charge none full {outcome nearer}} {
    foreach value [list $charge $none $full] {
        number $value partial_pct
    }
    set packet [expr {double($full) - $none}]
    if {$packet == 0} {
        error "partial_pct: the full packet equals no packet"
    }
    set from_none [expr {100.0 * abs(($charge - $none) / $packet)}]
    set from_full [expr {100.0 * abs(($charge - $full) / $packet)}]
    switch -- $outcome {
        nearer {return [expr {min($from_none, $from_full)}]}
        none {return $from_none}
        full {return $from_full}
        default {error "partial_pct: outcome must be nearer, none or full, got '$outcome'"}
    }
}

# Largest of a list and its index, the first where several are equal.
proc ::measure::largest_at {values} {
    numbers $values largest_at 1
    set index 0
    set at 0
    set largest [lindex $values 0]
    foreach value $values {
        if {$value > $largest} {
            set largest $value
            set at $index
        }
        incr index
    }
    return [list $largest $at]
}

# Charge that a capacitor with a resistor across it took in over each
# window, from its voltage: the change of its own charge and what the
# resistor carried away.
proc ::measure::meter_charges {times levels windows capacitance resistance} {
    foreach value [list $capacitance $resistance] {
        number $value meter_charges
        if {$value <= 0} {
            error "meter_charges: capacitance and resistance must be positive, got $value"
        }
    }
    set drained [window_charges $times $levels $windows]
    set charges {}
    foreach window $windows carried $drained {
        lassign $window start end
        set change [expr {[value_at $times $levels $end] - [value_at $times $levels $start]}]
        lappend charges [expr {$capacitance * $change + $carried / $resistance}]
    }
    return $charges
}
