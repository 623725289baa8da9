set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl tail.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "tail: $name is not set"
        exit 1
    }
}
set run $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# every mirror copies the bias diode, 10u/2u
set unit 5.0

proc fail {message} {
    puts stderr "tail: $message"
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
set cells [file join $run plain.spice]
write_file $cells [tail::plain_names [measure::read_text $env(SIGNOFF_NETLIST) tail]]

# the bias current into the pin, from the sources of the reset loop deck
set loop [file join $root benches reset_loop.inc]
set text [measure::read_text $loop tail]
if {![regexp -line {^iib vdd ibias dc (\S+)$} $text -> source] || ![regexp -line {^rib vdd ibias (\S+)$} $text -> shunt]} {
    fail "benches/reset_loop.inc no longer feeds ibias from iib and rib"
}
set source [measure::spice_number $source]
set shunt [measure::spice_number $shunt]

# tails of the op-amp (input pair on inn) and of the comparator (on out)
if {[catch {
    set netlist [measure::read_netlist [list $cells [file join $root spice neuron.spice] $loop]]
    set leaves [tail::leaves $netlist]
    set tails [dict create \
        opamp [tail::tail_devices $leaves inn xdut.nb 0] \
        comparator [tail::tail_devices $leaves xdut.out xdut.nb 0]]
} message]} {
    fail $message
}

# operating point of the reset loop at mid code
set lets {}
set names {pin}
dict for {block devices} $tails {
    set terms [lmap device $devices {format "@n.%s.nsg13_lv_nmos\[ids\]" [lindex $device 0]}]
    lappend lets "let $block = [join $terms { + }]"
    lappend names $block
}
set control [list "option noopiter" "op" "let pin = v(ibias)" {*}$lets "print [join $names] > currents.txt"]
write_file [file join $run tail.cir] [join [list \
    "iguron tail currents at rest" \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $cells" \
    ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
    ".include $root/spice/neuron.spice" \
    ".include $loop" \
    "vsup vdd 0 {vdd}" \
    "vvr vreset_source 0 0.6" \
    "rvr vreset_source vreset 1k" \
    "vjoin inn sum dc 0" \
    "vhold hold_level 0 0" \
    ".options reltol=1e-4 method=gear itl1=500" \
    ".control" {*}$control ".endc" ".end" ""] \n]
set status [catch {exec sh -c "cd '$run' && ngspice -b tail.cir" 2>@1} log]
write_file [file join $run tail.log] $log
if {$status} {
    fail "ngspice failed, see tail.log"
}
foreach pattern {{*rror*} {*simulation(s) aborted*} {*Transient op*}} {
    if {[string match $pattern $log]} {
        fail "tail.log reports a failed simulation ([string trim $pattern *])"
    }
}

# figures
set values [dict create]
foreach {-> name value} [regexp -all -inline -line {^(\S+) = (\S+)$} [measure::read_text [file join $run currents.txt] tail]] {
    dict set values $name [measure::number $value tail]
}
foreach name $names {
    if {![dict exists $values $name]} {
        fail "currents.txt gives no $name"
    }
}
set reference [expr {$source + ($vdd - [dict get $values pin]) / $shunt}]
set errors {}
dict for {block devices} $tails {
    set ratio [tcl::mathop::+ {*}[lmap device $devices {lindex $device 1}]]
    set current [dict get $values $block]
    set error [tail::ratio_error $current $reference $ratio $unit]
    puts [format "%s_na = %.2f" $block [expr {1e9 * $current}]]
    puts [format "%s_error_pct = %.2f" $block [expr {100 * $error}]]
    lappend errors $error
}
set worst [measure::worst $errors]
puts [format "ratio_error_pct = %.2f" [expr {100 * abs($worst)}]]
puts [format "signed_ratio_error_pct = %.2f" [expr {100 * $worst}]]
puts [format "ibias_v = %.4f" [dict get $values pin]]
