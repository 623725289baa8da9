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

# Decisions. The reset loop steps through the 32 codes in a transient, 5 us a
# code, with cal high as in the search, and each code is read at the end of
# its step, where the loop has settled to within a few microvolts and fire has
# had the settling time of a search step. In the tt run without mismatch this
# matches a DC sweep of the codes to within 3 uV, but the DC sweep failed to
# converge at one or two slow_cold seeds of 60 in each of two sign-off runs.
set dwell 5e-6
set edge 10e-9
set staircase [list 0 0]
for {set code 1} {$code < 32} {incr code} {
    set start [expr {$code * $dwell}]
    lappend staircase [format %.9g $start] [expr {$code - 1}] [format %.9g [expr {$start + $edge}]] $code
}
set half [expr {$vdd / 2}]
set control [list \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "alter @vcode\[pwl\] = \[ $staircase \]" \
    "tran 10n [format %.9g [expr {32 * $dwell}]] 0 1u" \
    "let out = v(xdut.out)" \
    "let decision = v(fire)" \
    "let code = v(code)" \
    "wrdata codes.dat out decision code"]
simulate codes [deck "iguron trim codes in calibration" [join $control \n]]

# each code read 10 ns before the next code starts
set codes [measure::read_table [file join $run codes.dat]]
set times [measure::column $codes time]
set applied_codes [measure::column $codes code]
set outs [measure::column $codes out]
set fires [measure::column $codes decision]
set levels {}
set decisions {}
for {set code 0} {$code < 32} {incr code} {
    set time [expr {($code + 1) * $dwell - $edge}]
    set applied [measure::value_at $times $applied_codes $time]
    if {abs($applied - $code) > 1e-6} {
        error "threshold: code $code was not applied at [format %.3g $time] s (read $applied)"
    }
    lappend levels [measure::value_at $times $outs $time]
    lappend decisions [expr {[measure::value_at $times $fires $time] > $half}]
}
set code [measure::search $decisions]

# Final level and trip. The loop starts from the same operating point as the
# staircase (code 0, cal high), takes the searched code at 1 us and drops cal
# at 6 us, as the controller does one clock before rst, and the level is read
# at 20 us. Then the comparator is switched to vth and vreset swept so that the
# reset level crosses vth, in 2.5 mV steps and then in 40 uV steps around the
# crossing. The
# trip is read against out, so the code of this sweep does not matter. Near
# the trip the default iteration limit sent one seed to ngspice's transient
# operating point, which left a point 12 mV off the curve, so the trip sweeps
# get a higher limit.
set settle 20e-6
proc final_control {start margin} {
    global code vdd settle half
    return [join [list \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "alter @vcode\[pwl\] = \[ 0 0 1u 0 1.01u $code \]" \
        "alter @vcal\[pwl\] = \[ 0 $vdd 6u $vdd 6.01u 0 \]" \
        "tran 10n [format %.9g $settle] 0 1u" \
        "let out = v(xdut.out)" \
        "let code = v(code)" \
        "let state = v(cal)" \
        "wrdata final.dat out code state" \
        "alter vcal dc = 0" \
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

set final [measure::read_table [file join $run final.dat]]
set times [measure::column $final time]
set end [expr {$settle - $edge}]
if {abs([measure::value_at $times [measure::column $final code] $end] - $code) > 1e-6
        || [measure::value_at $times [measure::column $final state] $end] > 0.1 * $vdd} {
    error "threshold: code $code with cal low was not applied in the final run"
}
set reset [measure::value_at $times [measure::column $final out] $end]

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
