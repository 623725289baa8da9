set root [file dirname [file normalize [file dirname [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl cosim.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set run $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2}]
set vth 0.85
set vreset 0.6

# mode: the train (default), the inhibitory burst or the sparse train with
# the leak, and the spike count
set mode train
set spikes 20
foreach argument $argv {
    if {$argument in {inhibit leak}} {
        set mode $argument
        if {$argument eq "leak"} {
            set spikes 5
        }
    } elseif {[string is integer -strict $argument] && $argument > 0} {
        set spikes $argument
    } else {
        puts stderr "model: unknown argument '$argument'"
        exit 1
    }
}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# xtrtol is the truncation tolerance of the decks that hold XSPICE devices,
# 7 as in the column benches of the configuration
proc write_spiceinit {tolerance} {
    global run env
    write_file [file join $run .spiceinit] [join [list \
        "set num_threads=1" \
        "set numdgt=10" \
        "set xtrtol=$tolerance" \
        "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" \
        "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi" \
        "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi" \
        ""] \n]
}
write_spiceinit 7

# The column level goes into the run folder with the controller linked
# beside it, and the controller must answer before any block runs.
if {[catch {
    cosim::column $root $run
    cosim::check $run
} failure]} {
    fail $failure
}

proc deck {title includes body control} {
    global env root run
    set lines [list $title \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
        ".include $root/spice/neuron.spice"]
    foreach include $includes {
        lappend lines ".include $include"
    }
    return [join [list {*}$lines {*}$body \
        ".options reltol=1e-4 method=gear itl1=500" \
        ".control" {*}$control ".endc" ".end" ""] \n]
}

# runs ngspice in the run folder; a dc deck also fails where ngspice fell
# back on its transient operating point, which has left points off the curve
proc simulate {name text {kind tran}} {
    global run
    set path [file join $run $name.cir]
    write_file $path $text
    set status [catch {exec sh -c "cd '$run' && ngspice -b '$path'" 2>@1} log]
    write_file [file join $run $name.log] $log
    if {$status} {
        error "ngspice failed on $name, see $name.log"
    }
    set patterns {{*rror*} {*simulation(s) aborted*} {*imestep too small*} {*Unable to open input file*}}
    if {$kind eq "dc"} {
        lappend patterns {*Transient op*}
    }
    foreach pattern $patterns {
        if {[string match $pattern $log]} {
            error "$name.log reports a failed simulation ([string trim $pattern *])"
        }
    }
    return $log
}

proc us {seconds} {
    return [format %.6gu [expr {$seconds * 1e6}]]
}

# PWL source through 1 kOhm; levels are 0 or 1 (vdd)
proc source_lines {node points} {
    set lines [list "v$node ${node}_source 0 pwl("]
    foreach {time level} $points {
        lappend lines "+ [us $time] [expr {$level ? {{vdd}} : 0}]"
    }
    lappend lines "+ )" "r$node ${node}_source $node 1k"
    return $lines
}

# Strobes and weight bits of both ports for a list of events
# {rise excitatory_weight inhibitory_weight}, times in s. A port's weight
# changes 1 us before its strobe and holds until its next strobe.
proc event_sources {events} {
    set edge 5e-9
    set high 1.5e-6
    set lead 1e-6
    set lines {}
    foreach port {exc inh} index {1 2} {
        set strobe [list 0 0]
        foreach event $events {
            set rise [lindex $event 0]
            if {[lindex $event $index] == 0} {
                continue
            }
            lappend strobe $rise 0 [expr {$rise + $edge}] 1
            lappend strobe [expr {$rise + $high}] 1 [expr {$rise + $high + $edge}] 0
        }
        lappend lines {*}[source_lines ${port}_ev $strobe]
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            set level 0
            set points [list 0 0]
            foreach event $events {
                set weight [lindex $event $index]
                if {$weight == 0} {
                    continue
                }
                set next [expr {($weight >> $bit) & 1}]
                if {$next != $level} {
                    set time [expr {[lindex $event 0] - $lead}]
                    lappend points $time $level [expr {$time + $edge}] $next
                    set level $next
                }
            }
            lappend lines {*}[source_lines ${port}_w$bit $points]
        }
    }
    return $lines
}

proc write_control {file vectors} {
    return [list "set wr_singlescale" "set wr_vecnames" {*}[lmap {name vector} $vectors {string cat "let $name = $vector"}] \
        "wrdata $file [join [lmap {name vector} $vectors {set name}]]"]
}

proc table {name} {
    global run
    return [measure::read_table [file join $run $name.dat]]
}

# first crossing of level after start, either direction given
proc crossing_after {times values level direction start} {
    set time [measure::first_after [measure::edges $times $values $level $direction] $start]
    if {$time eq ""} {
        error "no $direction through $level after $start s"
    }
    return $time
}

if {[catch {

# Packets. The column is released from reset at 5 us with code 16 and cal
# low and then integrates. Windows of 10 us from 20 us, each strobe 1 us
# into its window: empty, excitatory 1, 2, 4, 8, 15, empty, inhibitory 1, 2,
# 4, 8, 15, empty.
set weights {1 2 4 8 15}
set events {}
foreach weight $weights window {1 2 3 4 5} {
    lappend events [list [expr {21e-6 + 10e-6 * $window}] $weight 0]
}
foreach weight $weights window {7 8 9 10 11} {
    lappend events [list [expr {21e-6 + 10e-6 * $window}] 0 $weight]
}
simulate packet [deck "iguron model parameters: packets of single events" \
    [list $root/benches/integrate.inc] \
    [list "vsup vdd 0 {vdd}" {*}[event_sources $events]] \
    [list "save xdut.out exc_ev inh_ev" "tran 5n 151u 0 100n" \
        {*}[write_control packet.dat {out v(xdut.out) excitatory v(exc_ev) inhibitory v(inh_ev)}]]]
set record [table packet]
set times [measure::column $record time]
set out [measure::column $record out]

set levels {}
for {set window 0} {$window <= 13} {incr window} {
    lappend levels [measure::value_at $times $out [expr {20.5e-6 + 10e-6 * $window}]]
}
set steps [lmap before [lrange $levels 0 end-1] after [lrange $levels 1 end] {expr {$after - $before}}]
set drift [expr {([lindex $steps 0] + [lindex $steps 6] + [lindex $steps 12]) / 3.0}]
foreach port {exc inh} first {1 7} sign {1 -1} {
    foreach weight $weights window {0 1 2 3 4} {
        dict set parameters ${port}_$weight [expr {$sign * ([lindex $steps [expr {$first + $window}]] - $drift)}]
    }
}

# half-step times of every packet
set delays {}
foreach event $events window {1 2 3 4 5 7 8 9 10 11} {
    set port [expr {[lindex $event 1] ? "excitatory" : "inhibitory"}]
    set rise [crossing_after $times [measure::column $record $port] $half rise [expr {[lindex $event 0] - 0.5e-6}]]
    set before [lindex $levels $window]
    set after [lindex $levels [expr {$window + 1}]]
    set direction [expr {$after > $before ? "rise" : "fall"}]
    lappend delays [expr {[crossing_after $times $out [expr {($before + $after) / 2}] $direction $rise] - $rise}]
}
dict set parameters packet_delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]

# release step: out just before rst falls against out at 20.5 us, less the
# drift of those 15.6 us
set held [measure::value_at $times $out 4.9e-6]
dict set parameters release_step [expr {[lindex $levels 0] - $held - 1.56 * $drift}]

# Leak. The leak bench's deck and script in a folder of this run, with the
# column level written into the deck, where the script looks for it: dc
# currents of the devices on sum with out held at 0.6, 0.725 and 0.85 V,
# averaged and taken over Cint of the netlist. A transient window of the
# column drifts 1 to 3 pA away from this, because ngspice rounds the currents
# in the plate resistors of cap_cmim, so that drift is not the model's leak.
set folder [file join $run leak]
file mkdir $folder
set lines [split [read_file [file join $root benches leak.cir]] \n]
if {[lindex $lines 1] ne ".include spice/neuron.spice"} {
    fail "leak: benches/leak.cir no longer starts with its title and the include of neuron.spice"
}
write_file [file join $folder run.sp] [join [list [lindex $lines 0] \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
    [read_file [file join $root spice neuron.spice]] \
    ".options reltol=1e-4 method=gear" \
    {*}[lrange $lines 2 end]] \n]
file copy -force [file join $run .spiceinit] [file join $folder .spiceinit]
if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp" 2>@1} log]} {
    write_file [file join $folder run.log] $log
    fail "leak: ngspice failed, see leak/run.log"
}
write_file [file join $folder run.log] $log
foreach pattern {{*rror*} {*simulation(s) aborted*} {*Transient op*}} {
    if {[string match $pattern $log]} {
        fail "leak: leak/run.log reports a failed simulation ([string trim $pattern *])"
    }
}
set saved [array get env SIGNOFF_DIR]
set env(SIGNOFF_DIR) $folder
set status [catch {exec tclsh [file join $root benches leak.tcl] 2>@1} report]
array set env $saved
write_file [file join $folder post.log] $report
if {$status} {
    fail "leak: benches/leak.tcl failed, see leak/post.log"
}
set currents {}
foreach level {600 725 850} {
    if {![regexp -line "^net_pa_$level = (\\S+)\$" $report -> current]} {
        fail "leak: no net_pa_$level in leak/post.log"
    }
    lappend currents [measure::number $current leak]
}
set netlist [measure::read_netlist [list $env(SIGNOFF_NETLIST)]]
set corner [measure::cap_corner $env(SIGNOFF_HEADER) $env(SIGNOFF_TEMP)]
set cint [dict get [measure::capacitance_between $netlist integrator sum out $corner] total]
set current [expr {[tcl::mathop::+ {*}$currents] / [llength $currents]}]
dict set parameters leak [expr {1e-12 * $current / $cint}]
puts [format "leak_pa = %.3f" $current]
puts [format "cint_ff = %.2f" [expr {1e15 * $cint}]]

# The drift of out in a transient window without events, from 25 to 325 us
# after the release at the train's 100 ns step. The column's transient
# drifts 1 to 3 pA away from its dc leakage, and at slow_cold the dc leak
# alone put the model 0.1 mV above the transistors over a spike interval,
# which moved four spikes of the train by one event. The train's model
# therefore takes this drift as its leak, and parameters.txt keeps the dc
# figure.
if {$mode in {train leak}} {
    simulate idle [deck "iguron model parameters: idle window" \
        [list $root/benches/integrate.inc] \
        [list "vsup vdd 0 {vdd}" {*}[event_sources {}]] \
        [list "save xdut.out" "tran 5n 325u 0 100n" {*}[write_control idle.dat {out v(xdut.out)}]]]
    set record [table idle]
    set times [measure::column $record time]
    set out [measure::column $record out]
    set drift [expr {([measure::value_at $times $out 25e-6] - [measure::value_at $times $out 325e-6]) / 300e-6}]
    puts [format "transient_leak = %.6g" $drift]
}

# Floor. 24 inhibitory events of weight 15, 4 us apart from 10 us, and the
# levels 0.1 us before each.
set events {}
for {set index 0} {$index < 24} {incr index} {
    lappend events [list [expr {10e-6 + 4e-6 * $index}] 0 15]
}
simulate floor [deck "iguron model parameters: lower end of out" \
    [list $root/benches/integrate.inc] \
    [list "vsup vdd 0 {vdd}" {*}[event_sources $events]] \
    [list "save xdut.out sum" "tran 5n 106u 0 100n" {*}[write_control floor.dat {out v(xdut.out) summing v(sum)}]]]
set record [table floor]
set times [measure::column $record time]
set out [measure::column $record out]
set levels {}
set sums {}
for {set index 0} {$index <= 24} {incr index} {
    lappend levels [measure::value_at $times $out [expr {10e-6 + 4e-6 * $index - 0.1e-6}]]
    lappend sums [measure::value_at $times [measure::column $record summing] [expr {10e-6 + 4e-6 * $index - 0.1e-6}]]
}
# The model holds out at the level where it rests under the burst, and
# carries the charge beyond it on sum. The end of the linear steps (about
# 0.03 V at tt) lies some 12 weight units above that level.
set floor [lindex $levels end]
if {$floor > [lindex $levels end-1] + 1e-3 || $floor > 0.3} {
    fail "floor: out has not come to rest after 24 inhibitory events (levels [lrange $levels end-2 end])"
}
dict set parameters floor $floor

# Below the floor each packet shares its charge between the selected units
# and everything on sum, which holds more than Cint (wiring, switches, the
# input pair's gates), and sum settles short of vth. Over the events that
# leave out at rest, each step of sum is s (E - after), with after and E
# taken from vreset, so a straight line through the steps against the
# level after them gives the share s of the weight-15 units and the level E.
set steps {}
set afters {}
for {set index 0} {$index < 24} {incr index} {
    if {[lindex $levels $index] > $floor + 1e-3} {
        continue
    }
    set after [expr {[lindex $sums [expr {$index + 1}]] - $vreset}]
    lappend steps [expr {$after - [lindex $sums $index] + $vreset}]
    lappend afters $after
}
if {[llength $steps] < 3} {
    fail "floor: only [llength $steps] events leave out at rest, three are needed for the share below the floor"
}
lassign [measure::line_fit $afters $steps] slope intercept
if {$slope >= 0} {
    fail "floor: the steps of sum do not shrink as sum rises (slope $slope)"
}
dict set parameters floor_unit [expr {-$slope / 15.0}]
dict set parameters floor_swing [expr {-$intercept / $slope}]

# The reset loop with the loads of operation, for the codes and the comparator
proc loop_deck {title vreset_line control} {
    global root
    return [deck $title [list $root/benches/reset_loop.inc] \
        [list "vsup vdd 0 {vdd}" $vreset_line "rvr vreset_source vreset 1k" "vjoin inn sum dc 0" "vhold hold_level 0 0"] \
        $control]
}

# Codes. The staircase of the threshold bench, 5 us a code, first with cal
# high and then with cal low, each code read 10 ns before the next starts.
set dwell 5e-6
set edge 10e-9
set staircase [list 0 0]
for {set step 1} {$step < 64} {incr step} {
    set start [expr {$step * $dwell}]
    lappend staircase [format %.9g $start] [expr {($step - 1) % 32}] [format %.9g [expr {$start + $edge}]] [expr {$step % 32}]
}
simulate codes [loop_deck "iguron model parameters: reset level at every code" "vvr vreset_source 0 0.6" [list \
    "alter @vcode\[pwl\] = \[ $staircase \]" \
    "alter @vcal\[pwl\] = \[ 0 $vdd [us [expr {32 * $dwell}]] $vdd [us [expr {32 * $dwell + $edge}]] 0 \]" \
    "save xdut.out fire code cal" \
    "tran 10n [us [expr {64 * $dwell}]] 0 1u" \
    {*}[write_control codes.dat {out v(xdut.out) decision v(fire) code v(code) state v(cal)}]]]
set record [table codes]
set times [measure::column $record time]
set decisions {}
for {set step 0} {$step < 64} {incr step} {
    set code [expr {$step % 32}]
    set state [expr {$step < 32 ? "cal" : "run"}]
    set time [expr {($step + 1) * $dwell - $edge}]
    if {abs([measure::value_at $times [measure::column $record code] $time] - $code) > 1e-6
            || ([measure::value_at $times [measure::column $record state] $time] > $half) != ($state eq "cal")} {
        error "code $code with cal $state was not applied at $time s"
    }
    dict set parameters reset_${state}_$code [measure::value_at $times [measure::column $record out] $time]
    if {$state eq "cal"} {
        lappend decisions [expr {[measure::value_at $times [measure::column $record decision] $time] > $half}]
    }
}

# Trip with cal high. The model needs it only for the decisions at whole
# codes, so it is placed midway between the levels of the two codes where
# fire changes. A ramp of the code between them passes through levels far
# outside that bracket wherever several bits change (15 to 16 swings out by
# about 20 mV), so it cannot read the trip itself.
set searched [measure::search $decisions]
if {$searched >= 31 || [lsearch -exact [lrange $decisions 0 $searched] 1] >= 0
        || [lsearch -exact [lrange $decisions [expr {$searched + 1}] end] 0] >= 0} {
    error "fire does not change once, between codes $searched and [expr {$searched + 1}], with cal high (decisions $decisions)"
}
dict set parameters trip_cal [expr {([dict get $parameters reset_cal_$searched] + [dict get $parameters reset_cal_[expr {$searched + 1}]]) / 2}]

# Trip with cal low. As in the threshold bench, vreset is swept so that the
# reset level crosses vth, in 2.5 mV steps and then in 40 uV steps around
# the crossing, and the trip is read against out. The coarse sweep also
# gives the vreset of each level of out for the steps below. A failed sweep
# is repeated from two other first points.
proc trip_control {start} {
    global half
    return [list \
        "alter vcal dc = 0" \
        "option itl2=500" \
        "save xdut.out fire" \
        "dc vvr $start 0.9 2.5m" \
        {*}[write_control coarse.dat {out v(xdut.out) decision v(fire)}] \
        "meas dc coarse when v(fire)=$half cross=1" \
        "let low = coarse - 1.6m" \
        "let high = coarse + 1.6m" \
        "dc vvr \$&low \$&high 40u" \
        {*}[write_control fine.dat {out v(xdut.out) decision v(fire)}]]
}
set attempts {0.83 0.834 0.826}
foreach start $attempts {
    if {![catch {simulate trip_run [loop_deck "iguron model parameters: comparator trip with cal low" "vvr vreset_source 0 0.6" [trip_control $start]] dc} failure]} {
        break
    }
    puts "trip sweep from $start V failed: $failure"
    if {$start eq [lindex $attempts end]} {
        error "the trip sweep with cal low failed from every first point"
    }
}
set fine [table fine]
lassign [measure::largest_step [measure::column $fine out]] jump jump_point
if {$jump > 1e-3} {
    error "the trip sweep jumps by $jump V after point $jump_point"
}
set trip [measure::crossing [measure::column $fine out] [measure::column $fine decision] $half]
dict set parameters trip_run $trip

# Comparator delays. With cal low the reset loop follows steps of vreset
# from the level that puts out 10 mV below the trip to the levels that put
# it 0.5, 2.5, 10 and 30 mV above, 25 us apart, each held for 10 us. The
# last falls to 0.6 V, the size of a reset.
set coarse [table coarse]
set sweep [lindex [dict keys $coarse] 0]
proc vreset_for {level} {
    global coarse sweep
    return [measure::crossing [measure::column $coarse $sweep] [measure::column $coarse out] $level]
}
set below [vreset_for [expr {$trip - 0.01}]]
set overdrives {0.5e-3 2.5e-3 10e-3 30e-3}
set points [list 0 $below]
foreach overdrive $overdrives index {0 1 2 3} {
    set rise [expr {20e-6 + 25e-6 * $index}]
    set fall [expr {$rise + 10e-6}]
    set level [vreset_for [expr {$trip + $overdrive}]]
    set after [expr {$index < 3 ? $below : $vreset}]
    lappend points [us $rise] $below [us [expr {$rise + 10e-9}]] $level
    lappend points [us $fall] $level [us [expr {$fall + 10e-9}]] $after
}
simulate steps [loop_deck "iguron model parameters: comparator delays" "vvr vreset_source 0 pwl([join $points])" [list \
    "alter vcal dc = 0" \
    "save xdut.out fire" \
    "tran 10n 120u 0 50n" \
    {*}[write_control steps.dat {out v(xdut.out) decision v(fire)}]]]
set record [table steps]
set times [measure::column $record time]
set out [measure::column $record out]
set decision [measure::column $record decision]
foreach overdrive $overdrives index {1 2 3 4} {
    set rise [expr {20e-6 + 25e-6 * ($index - 1)}]
    if {[measure::value_at $times $decision [expr {$rise - 0.1e-6}]] > $half} {
        error "fire is high before the step to [expr {1000 * $overdrive}] mV"
    }
    set before [measure::value_at $times $out [expr {$rise - 0.1e-6}]]
    set after [measure::value_at $times $out [expr {$rise + 9.9e-6}]]
    set middle [crossing_after $times $out [expr {($before + $after) / 2}] rise [expr {$rise - 0.1e-6}]]
    set fired [crossing_after $times $decision $half rise [expr {$rise - 0.1e-6}]]
    if {$fired > $rise + 10e-6} {
        error "fire did not rise within 10 us at [expr {1000 * $overdrive}] mV"
    }
    dict set parameters overdrive_$index [expr {$after - $trip}]
    dict set parameters delay_$index [expr {$fired - $middle}]
}
set fall [expr {20e-6 + 25e-6 * 3 + 10e-6}]
set crossed [crossing_after $times $out $trip fall $fall]
dict set parameters fall_delay [expr {[crossing_after $times $decision $half fall $fall] - $crossed}]

} failure]} {
    fail "block runs: $failure"
}

# parameters of the model, in the order of its table
set names {}
foreach port {exc inh} {
    foreach weight $weights {
        lappend names ${port}_$weight
    }
}
lappend names leak floor floor_unit floor_swing
foreach state {cal run} {
    for {set code 0} {$code < 32} {incr code} {
        lappend names reset_${state}_$code
    }
}
lappend names trip_cal trip_run overdrive_1 overdrive_2 overdrive_3 overdrive_4 delay_1 delay_2 delay_3 delay_4 fall_delay packet_delay release_step
set text {}
foreach name $names {
    if {![dict exists $parameters $name]} {
        fail "no value for parameter $name"
    }
    append text [format "%s %.9g\n" $name [measure::number [dict get $parameters $name] $name]]
}
write_file [file join $run parameters.txt] $text
if {$mode in {train leak}} {
    if {[regsub -line {^leak \S+$} $text [format "leak %.9g" $drift] train_text] != 1} {
        fail "no leak line in parameters.txt"
    }
    write_file [file join $run parameters_train.txt] $train_text
}

# The model in Icarus. A list of events {rise_ns excitatory inhibitory}
# goes to the testbench, which prints the release, every trip with the
# events accepted since the last reset, and every spike.
if {[catch {exec iverilog -g2012 -Wall -s model_train -o [file join $run model_train.vvp] \
        [file join $root benches model_train.sv] [file join $root rtl neuron_model.sv] [file join $root rtl controller.sv] 2>@1} log]} {
    fail "iverilog failed: $log"
}
proc run_model {name events_file parameters_file {options {}}} {
    global run
    if {[catch {exec sh -c "cd '$run' && vvp -n model_train.vvp +parameters=$parameters_file +events='$events_file' $options" 2>@1} log]} {
        write_file [file join $run $name.log] $log
        fail "the model failed, see $name.log"
    }
    write_file [file join $run $name.log] $log
    set result [dict create release "" fires {} spikes {}]
    set ended 0
    foreach line [split $log \n] {
        if {[regexp {^release (\S+) code (\d+) threshold_error (\S+)$} $line -> time code error]} {
            dict set result release [expr {1e-9 * [measure::number $time release]}]
            dict set result code $code
            dict set result threshold_error [measure::number $error threshold_error]
        } elseif {[regexp {^fire (\d+) (\S+) (\d+)$} $line -> window time accepted]} {
            dict lappend result fires [list $window [expr {1e-9 * [measure::number $time fire]}] $accepted]
        } elseif {[regexp {^leak (\d+) (\S+) (\S+)$} $line -> window removed rise]} {
            dict lappend result leaks [list $window [measure::number $removed leak] [measure::number $rise leak]]
        } elseif {[regexp {^spike (\d+) (\S+)$} $line -> window time]} {
            dict lappend result spikes [list $window [expr {1e-9 * [measure::number $time spike]}]]
        } elseif {[regexp {^sample (\d+) (\S+)$} $line -> time level]} {
            dict lappend result samples [list [expr {1e-9 * $time}] [measure::number $level sample]]
        } elseif {[regexp {^end } $line]} {
            set ended 1
        }
    }
    if {!$ended || [dict get $result release] eq ""} {
        fail "the model's log $name.log has no release or no end"
    }
    return $result
}

if {$mode eq "inhibit"} {
    # the burst of the inhibit deck, 5.5 us after the calibration reset
    set start 150500
    set lines {}
    for {set index 0} {$index < 67} {incr index} {
        lappend lines "[expr {$start + 4000 * $index}] 0 15"
    }
    set first [expr {$start + 270000}]
    for {set index 0} {$index < 200} {incr index} {
        lappend lines "[expr {$first + 4000 * $index}] 15 0"
    }
    write_file [file join $run inhibit_events.txt] "[join $lines \n]\n"
    set model [run_model model_inhibit [file join $run inhibit_events.txt] parameters.txt]
    if {[llength [dict get $model fires]] == 0} {
        fail "the model did not trip within 200 excitatory events after the burst"
    }
    set trip [lindex [dict get $model fires] 0 1]
    set units 0
    for {set index 0} {$index < 200} {incr index} {
        if {1e-9 * ($first + 4000 * $index) < $trip} {
            incr units 15
        }
    }
    foreach name $names {
        puts [format "%s = %.6g" $name [dict get $parameters $name]]
    }
    puts "model_code = [dict get $model code]"
    puts "model_units_to_fire = $units"
    puts [format "model_trip_us = %.3f" [expr {1e6 * $trip}]]
    exit 0
}

# The sparse train at leak code 1. Each cycle raises out by six weight-15
# strobes to about 0.22 V above the reset level, where one operation takes
# about 2 mV, holds it there with four weight-10 strobes 85 us apart and
# pushes it over the trip by a weight-15 strobe 5 us after the last of
# them. Before the push out stays about 15 mV below the trip and after it
# about 20 mV above, so that neither side of the comparison hangs on a mV.
# Strobes rise 0.5 us after a clock edge, as in the train.
if {$mode eq "leak"} {
    source [file join $root tcl leak_op.tcl]

    # Cl and Cint from the netlist, and the charge that an operation leaves
    # on sum with out at the reset level, from a run of the leaf alone
    if {[catch {
        simulate leaf [leak_op::leaf_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [list $vreset]]
        set q [leak_op::injection [leak_op::read_leaf [file join $run leak_op.dat]]]
        set netlist [measure::read_netlist [list $env(SIGNOFF_NETLIST)]]
        set corner [measure::cap_corner $env(SIGNOFF_HEADER) $env(SIGNOFF_TEMP)]
        lassign [measure::unit_capacitor $netlist leak $corner] unit units
        set cl [expr {$units * $unit}]
        set cint [dict get [measure::capacitance_between $netlist integrator sum out $corner] total]
    } failure]} {
        fail "leak leaf: $failure"
    }
    set leak_a [expr {$cint / ($cint + $cl)}]
    set leak_rest [leak_op::rest_offset $q 0 10e-6 $cl]
    write_file [file join $run parameters_leak.txt] \
        "[read_file [file join $run parameters_train.txt]][format "leak_a %.9g\nleak_rest %.9g\n" $leak_a $leak_rest]"

    # out is compared just before each push, against its level 1.5 us
    # before the first strobe, after the calibration reset has ended
    set rise 150500
    set lines {}
    set samples [list [expr {$rise - 1500}]]
    for {set cycle 0} {$cycle < $spikes} {incr cycle} {
        for {set index 0} {$index < 6} {incr index} {
            lappend lines "$rise 15 0"
            incr rise 5000
        }
        incr rise 80000
        for {set index 0} {$index < 4} {incr index} {
            lappend lines "$rise 10 0"
            incr rise 85000
        }
        incr rise -80000
        lappend lines "$rise 15 0"
        lappend samples [expr {$rise - 2000}]
        incr rise 25000
    }
    write_file [file join $run leak_events.txt] "[join $lines \n]\n"
    write_file [file join $run leak_samples.txt] "[join $samples \n]\n"
}

# The train
set list_file [expr {$mode eq "leak" ? [file join $run leak_events.txt] : [file join $root benches model_train.txt]}]
set events {}
foreach line [split [string trim [read_file $list_file]] \n] {
    if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]]} {
        fail "unreadable line '$line' in $list_file"
    }
    lassign $line rise excitatory inhibitory
    lappend events [list [expr {1e-9 * $rise}] $excitatory $inhibitory]
}
if {$mode eq "leak"} {
    set model [run_model model_leak $list_file parameters_leak.txt "+leak_rate=1 +samples='[file join $run leak_samples.txt]'"]
    if {![dict exists $model samples] || [llength [dict get $model samples]] != $spikes + 1} {
        fail "the model printed no level at every time of leak_samples.txt"
    }
} else {
    set model [run_model model_train $list_file parameters_train.txt]
}
if {[llength [dict get $model spikes]] < $spikes} {
    fail "the model fired [llength [dict get $model spikes]] spikes, fewer than $spikes"
}

# share of each spike's charge that the leak took on the model, which the
# train must keep at 20 % or more to test the leak at all
if {$mode eq "leak"} {
    set shares {}
    foreach leak [lrange [dict get $model leaks] 0 [expr {$spikes - 1}]] {
        lassign $leak window removed rise
        lappend shares [expr {100 * $removed / ($removed + $rise)}]
    }
    if {[llength $shares] < $spikes} {
        fail "the model printed the leak's share of [llength $shares] spikes, fewer than $spikes"
    }
    set least [tcl::mathfunc::min {*}$shares]
    puts [format "leak_a = %.6f" $leak_a]
    puts [format "leak_rest_mv = %.4f" [expr {1000 * $leak_rest}]]
    puts [format "leak_q_fc = %.5f" [expr {1e15 * $q}]]
    puts [format "leak_share_pct = %.2f" $least]
    if {$least < 20} {
        fail [format "the leak took only %.1f %% of a spike's charge on the model, less than the 20 %% the train must reach" $least]
    }
}

# The transistors stop 40 us after the model's last counted spike, or at
# the end of the list. A later spike on the transistors would put the mean
# interval more than 2 % off, so the bench then fails on its count.
set stop [expr {min([lindex [dict get $model spikes] [expr {$spikes - 1}] 1] + 40e-6, [lindex $events end 0] + 10e-6)}]
if {$mode eq "leak"} {
    set stop [expr {[lindex [dict get $model spikes] [expr {$spikes - 1}] 1] + 20e-6}]
}
set body [list "vsup vdd 0 {vdd}" "vvr vreset_source 0 0.6" "rvr vreset_source vreset 1k" {*}[event_sources $events]]
if {$mode eq "leak"} {
    lappend body ".param leak_code=1"
}
set vectors {excitatory v(exc_ev) inhibitory v(inh_ev) accept v(xdut.accept) fire v(xdut.fire) reset v(xdut.rst)
    spike_level v(spike) out v(xdut.xcol.xcol.out) bit4 v(xdut.trim4) bit3 v(xdut.trim3) bit2 v(xdut.trim2)
    bit1 v(xdut.trim1) bit0 v(xdut.trim0)}
# A train of the column at a truncation tolerance of 7 can stop with
# "Timestep too small" where a trip falls inside a strobe, and which trip it
# stops at hangs on where the time steps fall (design notes). Such a train
# runs once more at a tolerance of 6, and the bench prints the tolerance of
# the train that it measured. Any other failure, or a second stop, fails.
set train_deck [deck "iguron model bench: event train on the column" \
    [list [file join $run iguron.spice] $root/benches/column.inc] $body \
    [list "save [join [lmap {name vector} $vectors {set vector}]]" "tran 100n [us $stop]" {*}[write_control train.dat $vectors]]]
set train_tolerance 7
if {[catch {simulate train $train_deck} failure]} {
    if {![string match {*imestep too small*} [read_file [file join $run train.log]]]} {
        fail "train: $failure"
    }
    file rename -force [file join $run train.log] [file join $run train_tolerance_7.log]
    write_spiceinit 6
    set train_tolerance 6
    if {[catch {simulate train $train_deck} failure]} {
        fail "train: $failure, also at a truncation tolerance of 6"
    }
}
puts "train_tolerance = $train_tolerance"
set record [table train]
set times [measure::column $record time]
set opens [measure::edges $times [measure::column $record reset] $half fall]
if {[llength $opens] == 0} {
    fail "train: rst never falls"
}
set release [lindex $opens 0]
if {$release > [lindex $events 0 0]} {
    fail "train: the calibration reset ends at $release s, after the first strobe"
}
set code 0
foreach bit {4 3 2 1 0} {
    set code [expr {2 * $code + ([measure::value_at $times [measure::column $record bit$bit] [expr {$release + 1e-6}]] > $half)}]
}
set rises {}
set accepted {}
foreach port {excitatory inhibitory} {
    foreach rise [measure::edges $times [measure::column $record $port] $half rise] {
        lappend rises [list $rise [expr {[measure::value_at $times [measure::column $record accept] $rise] > $half}]]
    }
}
set rises [lsort -real -index 0 $rises]
set trips [measure::edges $times [measure::column $record fire] $half rise]
set spike_rises [measure::edges $times [measure::column $record spike_level] $half rise]
set transistor_fires {}
set transistor_spikes {}
foreach open $opens next [lrange $opens 1 end] {
    set trip [measure::first_after $trips $open]
    if {$trip eq "" || ($next ne "" && $trip > $next)} {
        continue
    }
    set count 0
    foreach pair $rises {
        lassign $pair rise taken
        if {$rise > $open && $rise <= $trip && $taken} {
            incr count
        }
    }
    lappend transistor_fires [list $trip $count]
    set spike [measure::first_after $spike_rises $trip]
    if {$spike ne ""} {
        lappend transistor_spikes $spike
    }
}
if {[llength $transistor_spikes] < $spikes} {
    fail "train: the transistors fired [llength $transistor_spikes] spikes by [format %.1f [expr {1e6 * $stop}]] us, 40 us after the model's spike $spikes"
}

# Mean interval: from the end of the calibration reset to spike N, over N,
# with the spike times of the controller's spike output on both.
set transistor_interval [expr {([lindex $transistor_spikes [expr {$spikes - 1}]] - $release) / $spikes}]
set model_spikes [lmap pair [dict get $model spikes] {lindex $pair 1}]
set model_interval [expr {([lindex $model_spikes [expr {$spikes - 1}]] - [dict get $model release]) / $spikes}]
set error [expr {100 * ($model_interval - $transistor_interval) / $transistor_interval}]

puts [format "interval_error_pct = %.4f" [expr {abs($error)}]]
puts [format "signed_interval_error_pct = %.4f" $error]
puts [format "transistor_interval_us = %.4f" [expr {1e6 * $transistor_interval}]]
puts [format "model_interval_us = %.4f" [expr {1e6 * $model_interval}]]
puts "spikes_counted = $spikes"
puts "transistor_code = $code"
puts "model_code = [dict get $model code]"
puts [format "model_threshold_error_mv = %.4f" [expr {1000 * [dict get $model threshold_error]}]]
puts [format "transistor_release_us = %.3f" [expr {1e6 * $release}]]
puts [format "model_release_us = %.3f" [expr {1e6 * [dict get $model release]}]]
foreach name $names {
    puts [format "%s = %.6g" $name [dict get $parameters $name]]
}
set model_fires [dict get $model fires]

# largest difference of the fire times, model less transistors
set differences {}
for {set index 0} {$index < $spikes} {incr index} {
    lappend differences [expr {[lindex $model_fires $index 1] - [lindex $transistor_fires $index 0]}]
}
puts [format "fire_difference_us = %.3f" [expr {1e6 * [measure::worst $differences]}]]
puts [format "fire_time_difference_us = %.3f" [expr {1e6 * abs([measure::worst $differences])}]]

# spikes whose accepted events differ between the two
set packet_differences 0
for {set index 0} {$index < $spikes} {incr index} {
    if {[lindex $transistor_fires $index 1] != [lindex $model_fires $index 2]} {
        incr packet_differences
    }
}
puts "packet_differences = $packet_differences"

# Level of out before each push of the leak train, each side against its
# own level before the first strobe. The packets and fire times alone pass a
# model whose leak is a fifth wrong, because every trip falls on a push.
if {$mode eq "leak"} {
    set out_record [measure::column $record out]
    lassign [lindex [dict get $model samples] 0] base_time model_base
    set transistor_base [measure::value_at $times $out_record $base_time]
    set level_differences {}
    set index 0
    foreach sample [lrange [dict get $model samples] 1 end] {
        lassign $sample time level
        set model_rise [expr {$level - $model_base}]
        set transistor_rise [expr {[measure::value_at $times $out_record $time] - $transistor_base}]
        incr index
        puts [format "push_%d_level_mv_transistor = %.3f" $index [expr {1000 * $transistor_rise}]]
        puts [format "push_%d_level_mv_model = %.3f" $index [expr {1000 * $model_rise}]]
        lappend level_differences [expr {$model_rise - $transistor_rise}]
    }
    puts [format "level_difference_mv = %.3f" [expr {1000 * abs([measure::worst $level_differences])}]]
    puts [format "signed_level_difference_mv = %.3f" [expr {1000 * [measure::worst $level_differences]}]]
}

for {set index 0} {$index < $spikes} {incr index} {
    set number [expr {$index + 1}]
    puts "spike_${number}_packets_transistor = [lindex $transistor_fires $index 1]"
    puts "spike_${number}_packets_model = [lindex $model_fires $index 2]"
    puts [format "spike_%d_fire_us_transistor = %.3f" $number [expr {1e6 * [lindex $transistor_fires $index 0]}]]
    puts [format "spike_%d_fire_us_model = %.3f" $number [expr {1e6 * [lindex $model_fires $index 1]}]]
    puts [format "spike_%d_us_transistor = %.3f" $number [expr {1e6 * [lindex $transistor_spikes $index]}]]
    puts [format "spike_%d_us_model = %.3f" $number [expr {1e6 * [lindex $model_spikes $index]}]]
}
