set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "threshold: $name is not set"
        exit 1
    }
}
set run $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vth 0.85
set vreset 0.6

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

write_file [file join $run .spiceinit] [join [list \
    "set num_threads=1" \
    "set numdgt=10" \
    "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" \
    "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi" \
    "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi" \
    ""] \n]

proc deck {title control} {
    global env root
    return [join [list \
        $title \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
        ".include $root/spice/neuron.spice" \
        ".include $root/benches/reset_loop.inc" \
        "vsup vdd 0 {vdd}" \
        "vvr vreset_source 0 0.6" \
        "rvr vreset_source vreset 1k" \
        "vjoin inn sum dc 0" \
        "vhold hold_level 0 0" \
        ".options reltol=1e-4 method=gear itl1=500" \
        ".control" \
        $control \
        ".endc" \
        ".end" \
        ""] \n]
}

# runs ngspice in the run folder
proc simulate {name text} {
    global run
    set path [file join $run $name.cir]
    write_file $path $text
    set status [catch {exec sh -c "cd '$run' && ngspice -b '$path'" 2>@1} log]
    write_file [file join $run $name.log] $log
    if {$status} {
        error "threshold: ngspice failed on $name, see $name.log"
    }
    # a point that ngspice reached only through its transient operating point
    # has been seen off the sweep's curve by 12 mV, so it voids the run
    foreach pattern {{*rror*} {*Transient op*} {*simulation(s) aborted*}} {
        if {[string match $pattern $log]} {
            error "threshold: $name.log reports a failed simulation ([string trim $pattern *])"
        }
    }
    return $log
}

# Reads the table that the control loops print: one row per index, in the
# order of the columns named.
proc read_printed {path names} {
    set rows {}
    foreach line [split [measure::read_text $path threshold] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == [llength $names] + 1 && [string is integer -strict [lindex $fields 0]]} {
            foreach field [lrange $fields 1 end] {
                if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                    error "threshold: $path has '$field' in row [lindex $fields 0]"
                }
            }
            lappend rows [lrange $fields 1 end]
        }
    }
    return $rows
}

# Reads the name = value lines that print leaves after an operating point.
proc read_values {path} {
    set values {}
    foreach {all name value} [regexp -all -inline -line {^(\S+) = (\S+)$} [measure::read_text $path threshold]] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "threshold: $path gives '$value' for $name"
        }
        dict set values $name $value
    }
    return $values
}

# Operating points at codes 8 and 24 for the nodesets below. Direct Newton
# iterations from the initial junction voltages do not converge in this
# loop, so these points are reached by gmin stepping alone.
set half [expr {$vdd / 2}]
set bases {8 24}
set control [list "option noopiter"]
foreach base $bases {
    lappend control "alter vcode dc = $base" "op" "print all > base$base.txt"
}
simulate base [deck "iguron reset loop at two codes" [join $control \n]]

# Nodesets. From a cold start every code needs gmin stepping (about 450
# iterations), while Newton converges directly in about 40 from a point up
# to 8 codes away. The bits and the steering and inverter nodes of the trim
# DAC are left out, because a wrong guess there sends Newton back into gmin
# stepping. The comparator's nodes must stay in, for the same reason.
proc write_nodesets {from to} {
    set nodesets {}
    dict for {name value} [read_values $from] {
        if {[string match *#* $name] || [string match *(* $name] || [string match n.* $name]} {
            continue
        }
        if {[regexp {^(vdd|code|hold_level|held|trim[0-4]|.*_source|xdut\.xint\.xdac_(t|tb|steer)[0-4h])$} $name]} {
            continue
        }

        # The inner nodes of the kit's capacitors and resistors follow their
        # terminals and need no nodeset. ngspice scans the node list for
        # every nodeset at every iteration, so each one costs load time.
        if {[regexp {\.(1|dt)$} $name]} {
            continue
        }
        lappend nodesets ".nodeset v($name)=$value"
    }
    if {[llength $nodesets] < 100} {
        error "threshold: only [llength $nodesets] nodesets from $from"
    }
    write_file $to "[join $nodesets \n]\n"
}

# Decisions and levels. Each code is a DC operating point of the reset loop
# with cal high, as in the search: codes 0 to 15 from the nodesets of code 8
# and codes 16 to 31 from those of code 24. A code whose Newton iterations
# fail falls back to gmin and source stepping, which are DC methods too, but
# a transient operating point voids the run. The repeat starts every code
# from gmin stepping alone, and the seed fails if that fails as well.
proc codes_control {first last options} {
    return [join [list \
        {*}$options \
        "let levels = vector(32)" \
        "let decisions = vector(32)" \
        "let applied = vector(32)" \
        "let index = $first" \
        "while index <= $last" \
        "alter vcode dc = \$&index" \
        "op" \
        "let levels\[index\] = v(xdut.out)" \
        "let decisions\[index\] = v(fire)" \
        "let applied\[index\] = v(code)" \
        "let index = index + 1" \
        "end" \
        "print levels decisions applied > codes$first.txt"] \n]
}

set rows {}
foreach base $bases first {0 16} last {15 31} {
    write_nodesets [file join $run base$base.txt] [file join $run nodesets$base.inc]
    set starts [list \
        [list "from the point at code $base" ".include nodesets$base.inc" {"option itl1=100"}] \
        [list "by gmin stepping" "" {"option noopiter"}]]
    foreach start $starts {
        lassign $start how include options
        set text [string map [list ".control" "$include\n.control"] \
            [deck "iguron trim codes $first to $last in calibration" [codes_control $first $last $options]]]
        if {![catch {simulate codes$first $text} failure]} {
            break
        }
        puts "codes $first to $last $how failed: $failure"
        if {$start eq [lindex $starts end]} {
            error "threshold: no DC operating point for every code from $first to $last"
        }
    }
    puts "codes $first to $last $how"
    set printed [read_printed [file join $run codes$first.txt] {levels decisions applied}]
    if {[llength $printed] != 32} {
        error "threshold: codes$first.txt holds [llength $printed] rows"
    }
    lappend rows {*}[lrange $printed $first $last]
}

set levels {}
set decisions {}
for {set code 0} {$code < 32} {incr code} {
    lassign [lindex $rows $code] level decision applied
    if {abs($applied - $code) > 1e-6} {
        error "threshold: code $code was not applied (read $applied)"
    }
    lappend levels $level
    lappend decisions [expr {$decision > $half}]
}
set code [measure::search $decisions]

# Final level and trip. The searched code with cal low, as the controller
# leaves it one clock before rst falls, gives the reset level as an
# operating point. Then the comparator is switched to vth and vreset swept
# so that the reset level crosses vth, in 2.5 mV steps and then in 40 uV
# steps around the crossing. The trip is read against out, so these sweeps
# run at mid code for every seed. Near the trip the default iteration limit
# sent one seed to ngspice's transient operating point, which left a point
# 12 mV off the curve, so the trip sweeps get a higher limit.
proc final_control {start margin} {
    global code half
    return [join [list \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option noopiter" \
        "alter vcode dc = $code" \
        "alter vcal dc = 0" \
        "op" \
        "let out = v(xdut.out)" \
        "let applied = v(code)" \
        "let state = v(cal)" \
        "print out applied state > final.txt" \
        "alter vcode dc = 16" \
        "option itl2=500" \
        "dc vvr $start 0.88 2.5m" \
        "meas dc coarse when v(fire)=$half cross=1" \
        "let low = coarse - $margin" \
        "let high = coarse + $margin" \
        "dc vvr \$&low \$&high 40u" \
        "let out = v(xdut.out)" \
        "let decision = v(fire)" \
        "wrdata trip.dat out decision"] \n]
}

# The operating point at the first point of the trip sweep failed to
# converge at one slow_cold seed, and points a few mV higher converged, so a
# failed run is repeated from two other first points, of both sweeps, before
# the seed fails.
set attempts {{0.83 1.6m} {0.834 1.7m} {0.826 1.5m}}
foreach attempt $attempts {
    if {![catch {simulate final [deck "iguron reset level in operation and comparator trip" [final_control {*}$attempt]]} failure]} {
        break
    }
    puts "trip sweep from [lindex $attempt 0] V failed: $failure"
    if {$attempt eq [lindex $attempts end]} {
        error "threshold: the trip sweep failed from every first point"
    }
}
puts "trip sweep from [lindex $attempt 0] V"

set final [read_values [file join $run final.txt]]
foreach name {out applied state} {
    if {![dict exists $final $name]} {
        error "threshold: final.txt gives no $name"
    }
}
set reset [dict get $final out]
if {abs([dict get $final applied] - $code) > 1e-6 || [dict get $final state] > 0.1 * $vdd} {
    error "threshold: code $code with cal low was not applied in the final run"
}

set sweep [measure::read_table [file join $run trip.dat]]
lassign [measure::largest_step [measure::column $sweep out]] jump jump_point
if {$jump > 1e-3} {
    error "threshold: the trip sweep jumps by $jump V after point $jump_point"
}
set trip [measure::crossing [measure::column $sweep out] [measure::column $sweep decision] $half]

# figures
set error [measure::swing_error $trip $reset $vth $vreset]
lassign [measure::largest_step $levels] step step_code
set bracket [expr {$code < 31 ? ([lindex $levels $code] + [lindex $levels [expr {$code + 1}]]) / 2 : [lindex $levels $code]}]

puts "code $code"
puts [format "error_mv = %.4f" [expr {1000 * abs($error)}]]
puts [format "signed_error_mv = %.4f" [expr {1000 * $error}]]
puts [format "step_mv = %.4f" [expr {1000 * $step}]]
puts "step_code = $step_code"
puts "code_margin = [measure::code_margin $code]"
puts [format "offset_mv = %.3f" [expr {1000 * ([lindex $levels 16] - $bracket)}]]
puts [format "vo_mv = %.3f" [expr {1000 * ($reset - $vreset)}]]
puts [format "centring_mv = %.3f" [expr {1000 * ($reset - [lindex $levels $code])}]]
puts [format "range_mv = %.3f" [expr {1000 * ([lindex $levels 30] - [lindex $levels 1])}]]
