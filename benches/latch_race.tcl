set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "latch_race: $name is not set"
        exit 1
    }
}
set run $env(SIGNOFF_DIR)

proc fail {message} {
    puts stderr "latch_race: $message"
    exit 1
}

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

# strobe timing of the port table
set period 4e-6
set high 1.5e-6
set edge 5e-9
set lead 1e-6

set meter_capacitance 1e-12
set meter_resistance 1e7

proc seconds {time} {
    return [format %.12e $time]
}

proc pwl {points} {
    set lines {}
    foreach {time level} $points {
        lappend lines "+ $time $level"
    }
    return "pwl(\n[join $lines \n]\n+ )"
}

# Sources of a list of events from time first on, each {before after
# offset}: accept and the weight before the change, after it, and the
# change's offset from the start of the strobe's rise. Every edge is 5 ns
# long, so the offset is also the one between the mid-supply crossings.
# Returns the PWL points of the strobe, accept and the weights, the window
# of each event and the end.
proc sources {events first} {
    global period high edge lead
    set strobe {0 0}
    set accept {0 0}
    set weight {0 0}
    set windows {}
    set now_accept 0
    set now_weight 0
    set index 0
    foreach event $events {
        lassign $event before after offset
        set rise [expr {$first + $index * $period}]
        lappend strobe [seconds $rise] 0 [seconds [expr {$rise + $edge}]] {{vdd}} \
            [seconds [expr {$rise + $high}]] {{vdd}} [seconds [expr {$rise + $high + $edge}]] 0
        foreach {time state} [list [expr {$rise - $lead}] $before [expr {$rise + $offset}] $after] {
            lassign $state level bits
            set bit [expr {$bits > 0}]
            if {$level != $now_accept} {
                lappend accept [seconds $time] [expr {$now_accept ? {{vdd}} : 0}] [seconds [expr {$time + $edge}]] [expr {$level ? {{vdd}} : 0}]
                set now_accept $level
            }
            if {$bit != $now_weight} {
                lappend weight [seconds $time] [expr {$now_weight ? {{vdd}} : 0}] [seconds [expr {$time + $edge}]] [expr {$bit ? {{vdd}} : 0}]
                set now_weight $bit
            }
        }
        lappend windows [list [expr {$rise - 0.5e-6}] [expr {$rise + 2.5e-6}]]
        incr index
    }
    return [list $strobe $accept $weight $windows [expr {$first + $index * $period}]]
}

# The port is the excitatory one. In the column accept also drives the
# input inverter of the inhibitory port, which stands here with its wire
# load, and the rest of that port is left out to halve the run time.
# The current of the holding source is integrated on a capacitor of the
# bench, because ngspice keeps the charge of every capacitor consistent
# with its own time steps, while a trapezoid over the written current can
# miss it by 2 % of a packet at trtol 7. The capacitor bleeds through a
# resistor so that it never holds much more than a few packets.
proc deck {title points tolerance stop step} {
    global env meter_capacitance meter_resistance
    lassign $points strobe accept weight
    return [join [list \
        $title \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        "vsup vdd 0 {vdd}" \
        "vvr vreset_source 0 0.6" \
        "rvr vreset_source vreset 1k" \
        "vvt vth_source 0 0.85" \
        "rvt vth_source vth 1k" \
        "vsum sum_source 0 0.6" \
        "rsum sum_source sum 100" \
        "fmeter 0 meter vsum 1" \
        "cmeter meter 0 $meter_capacitance" \
        "rmeter meter 0 $meter_resistance" \
        "vev ev_source 0 [pwl $strobe]" \
        "rev ev_source ev 1k" \
        "vaccept accept_source 0 [pwl $accept]" \
        "raccept accept_source accept 1k" \
        "vweight weight_source 0 [pwl $weight]" \
        "rw3 weight_source w3 1k" \
        "rw2 weight_source w2 1k" \
        "rw1 weight_source w1 1k" \
        "rw0 weight_source w0 1k" \
        "xexc ev accept w3 w2 w1 w0 sum vreset vth vreset vdd 0 synapse" \
        "xmpother other accept vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u" \
        "xmnother other accept 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u" \
        "xcother other 0 cparasitic C=4f" \
        ".options trtol=$tolerance" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save meter" \
        "tran 1n [seconds $stop] 0 $step" \
        "rusage time traniter accept" \
        "wrdata meter.dat v(meter)" \
        ".endc" \
        ".end" \
        ""] \n]
}

proc simulate {name text} {
    global run
    set path [file join $run $name.cir]
    write_file $path $text
    set status [catch {exec sh -c "cd '$run' && ngspice -b '$path'" 2>@1} log]
    write_file [file join $run $name.log] $log
    if {$status} {
        fail "ngspice failed on $name, see $name.log"
    }
    foreach pattern {{*rror*} {*simulation(s) aborted*} {*imestep too small*}} {
        if {[string match $pattern $log]} {
            fail "$name.log reports a failed simulation ([string trim $pattern *])"
        }
    }
    file rename -force [file join $run meter.dat] [file join $run $name.dat]
}

# Charge of each event into sum, and the analysis time and time points.
proc charges {name events tolerance {first 2e-6} {stop {}} {step 100n}} {
    global run meter_capacitance meter_resistance
    set points [sources $events $first]
    if {$stop eq ""} {
        set stop [lindex $points 4]
    }
    simulate $name [deck "synapse leaf, accept and weights racing the strobe, trtol $tolerance" $points $tolerance $stop $step]
    set table [measure::read_table [file join $run $name.dat]]
    set windows [lindex $points 3]
    if {[lindex $windows end 1] > $stop} {
        lset windows end 1 $stop
    }
    set result [measure::meter_charges [measure::column $table time] [measure::column $table v(meter)] $windows $meter_capacitance $meter_resistance]
    lassign [measure::usage [file join $run $name.log]] usage
    return [list $result [lindex $usage 0] [lindex $usage 2]]
}

# Capture point of accept. A single event at trtol 1, read 300 ns after the
# rise, tells whether an accept change at a given offset reached the latch
# before it closed. Bisection between 4 ns before and 1 ns after the rise
# brings the last captured offset to within 10 ps, for a rising and for a
# falling accept.
set searches 0
proc delivered {before after offset} {
    global searches
    incr searches
    lassign [charges search$searches [list [list $before $after $offset]] 1 1.1e-6 1.4e-6 10n] charge
    return [lindex $charge 0]
}

set full [delivered {1 15} {1 15} 0]
if {abs($full) < 1e-15} {
    fail "a full packet in a single event carries only [format %.3g $full] C"
}
set boundaries {}
foreach direction {rises falls} before {{0 15} {1 15}} after {{1 15} {0 15}} {
    set captured [expr {[lindex $after 0] ? "full" : "none"}]
    set early -4e-9
    set late 1e-9
    foreach offset [list $early $late] want [list $captured [expr {$captured eq "full" ? "none" : "full"}]] {
        set outcome [expr {abs([delivered $before $after $offset]) > abs($full) / 2 ? "full" : "none"}]
        if {$outcome ne $want} {
            fail "accept that $direction [format %.0f [expr {$offset * 1e12}]] ps from the rise gave $outcome, expected $want"
        }
    }
    while {$late - $early > 10e-12} {
        set middle [expr {($early + $late) / 2}]
        set outcome [expr {abs([delivered $before $after $middle]) > abs($full) / 2 ? "full" : "none"}]
        if {$outcome eq $captured} {
            set early $middle
        } else {
            set late $middle
        }
    }
    dict set boundaries $direction $early
    puts [format "accept that %s is captured up to %.1f ps from the rise" $direction [expr {$early * 1e12}]]
}

# Events of the sweep: accept in picosecond steps about each capture point,
# accept through the strobe and across its fall, and the weights across the
# fall. Each names the outcome that the port table defines, or race where
# accept races the rise and either none or full is right.
set cases {}
proc case {name before after offset outcome} {
    lappend ::cases [list $name [list $before $after $offset] $outcome]
}

case "full packet" {1 15} {1 15} 0 full
case "no packet" {0 15} {0 15} 0 none
foreach direction {rises falls} before {{0 15} {1 15}} after {{1 15} {0 15}} {
    foreach step {-100 -20 -5 -2.25 0 2.25 5 20 100} {
        set offset [expr {[dict get $boundaries $direction] + $step * 1e-12}]
        case [format "accept %s %.2f ps from the rise" $direction [expr {$offset * 1e12}]] $before $after $offset race
    }
}
foreach offset {5 500 1499.9 1500.1} {
    case "accept falls $offset ns after the rise" {1 15} {0 15} [expr {$offset * 1e-9}] full
    case "accept rises $offset ns after the rise" {0 15} {1 15} [expr {$offset * 1e-9}] none
}
foreach offset {-200 0 300 1000} {
    case "weights fall $offset ps from the fall" {1 15} {1 0} [expr {$high + $offset * 1e-12}] full
    case "weights rise $offset ps from the fall" {1 0} {1 15} [expr {$high + $offset * 1e-12}] none
}
case "full packet" {1 15} {1 15} 0 full
case "no packet" {0 15} {0 15} 0 none

# charges and figures at each tolerance
set worst {-1 {} {}}
foreach tolerance {1 7} {
    lassign [charges race$tolerance [lmap case $cases {lindex $case 1}] $tolerance] results seconds points
    puts [format "trtol %d: %.1f s of analysis, %d time points" $tolerance $seconds $points]

    set full {}
    set none {}
    foreach case $cases charge $results {
        switch -- [lindex $case 0] {
            "full packet" {lappend full $charge}
            "no packet" {lappend none $charge}
        }
    }
    set full [expr {([lindex $full 0] + [lindex $full 1]) / 2.0}]
    set none [expr {([lindex $none 0] + [lindex $none 1]) / 2.0}]
    if {abs($full - $none) < 1e-15} {
        fail "trtol $tolerance: the full packet carries only [format %.3g [expr {abs($full - $none)}]] C"
    }
    puts [format "trtol %d: packet %.3f fC, no packet %.4f fC" $tolerance [expr {1e15 * ($full - $none)}] [expr {1e15 * $none}]]

    set percents {}
    foreach case $cases charge $results {
        lassign $case name event outcome
        set pct [measure::partial_pct $charge $none $full [expr {$outcome eq "race" ? "nearer" : $outcome}]]
        if {$pct > 0.5} {
            puts [format "trtol %d: %s: %.2f %% of the packet off %s" $tolerance $name $pct [expr {$outcome eq "race" ? "none or full" : $outcome}]]
        }
        lappend percents $pct
    }
    lassign [measure::largest_at $percents] pct at
    puts [format "partial_pct_trtol%d = %.3f" $tolerance $pct]
    puts "trtol $tolerance: worst case [lindex $cases $at 0]"
    if {$pct > [lindex $worst 0]} {
        set worst [list $pct [lindex $cases $at 0] $tolerance]
    }
}
puts "events: [llength $cases] at each tolerance, after $searches single events"
puts [format "partial_pct = %.3f" [lindex $worst 0]]
puts "worst case: [lindex $worst 1] at trtol [lindex $worst 2]"
