set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl leak_op.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "leak_op: $name is not set"
        exit 1
    }
}
set run $env(SIGNOFF_DIR)

proc fail {message} {
    puts stderr "leak_op: $message"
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

# runs ngspice in folder and fails on any error or fallback in its log
proc simulate {folder deck} {
    if {[catch {exec sh -c "cd '$folder' && ngspice -b '$deck'" 2>@1} log]} {
        write_file [file join $folder [file rootname $deck].log] $log
        fail "ngspice failed on $deck in [file tail $folder]"
    }
    write_file [file join $folder [file rootname $deck].log] $log
    foreach pattern {{*rror*} {*simulation(s) aborted*} {*imestep too small*} {*Transient op*}} {
        if {[string match $pattern $log]} {
            fail "[file rootname $deck].log reports a failed simulation ([string trim $pattern *])"
        }
    }
}

set spiceinit [join [list \
    "set num_threads=1" \
    "set numdgt=10" \
    "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" \
    "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi" \
    "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi" \
    ""] \n]
write_file [file join $run .spiceinit] $spiceinit

# leaf operations at the reset level and 0.2 V either side
set reset $leak_op::reset_level
write_file [file join $run leaf.cir] [leak_op::leaf_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
    [list $reset [expr {$reset + 0.2}] [expr {$reset - 0.2}]]]
simulate $run leaf.cir
if {[catch {leak_op::read_leaf [file join $run leak_op.dat]} operations]} {
    fail $operations
}

# Cl and Cint at the corner, from the simulated netlist
set netlist [measure::read_netlist [list $env(SIGNOFF_NETLIST)]]
set corner [measure::cap_corner $env(SIGNOFF_HEADER) $env(SIGNOFF_TEMP)]
lassign [measure::unit_capacitor $netlist leak $corner] unit units
set cl [expr {$units * $unit}]
set cint [dict get [measure::capacitance_between $netlist integrator sum out $corner] total]

# Net current into sum from the leak bench's deck and script in a folder of
# this run, with the column level written into the deck.
set folder [file join $run column]
file mkdir $folder
set lines [split [read_file [file join $root benches leak.cir]] \n]
if {[lindex $lines 1] ne ".include spice/neuron.spice"} {
    fail "benches/leak.cir no longer starts with its title and the include of neuron.spice"
}
write_file [file join $folder run.sp] [join [list [lindex $lines 0] \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
    [read_file [file join $root spice neuron.spice]] \
    ".options reltol=1e-4 method=gear" \
    {*}[lrange $lines 2 end]] \n]
write_file [file join $folder .spiceinit] $spiceinit
simulate $folder run.sp
set saved [array get env SIGNOFF_DIR]
set env(SIGNOFF_DIR) $folder
set status [catch {exec tclsh [file join $root benches leak.tcl] 2>@1} report]
array set env $saved
write_file [file join $folder post.log] $report
if {$status} {
    fail "benches/leak.tcl failed, see column/post.log"
}
set label [format %.0f [expr {1000 * $reset}]]
if {![regexp -line "^net_pa_$label = (\\S+)\$" $report -> current]} {
    fail "no net_pa_$label in column/post.log"
}
set current [expr {1e-12 * [measure::number $current leak_op]}]

# figures
if {[catch {
    lassign [leak_op::charge_error $operations $unit] error level
    set q [leak_op::injection $operations]
    set code1 [leak_op::rest_offset $q $current 10e-6 $cl]
    set code3 [leak_op::rest_offset $q $current 40e-6 $cl]
    set rest [leak_op::rest_offset $q 0 10e-6 $cl]
} message]} {
    fail $message
}

dict for {at charge} [leak_op::level_charges $operations] {
    puts [format "charge_fc_%.0f = %.5f" [expr {1000 * ($reset + $at)}] [expr {1e15 * $charge}]]
}
puts [format "charge_error_pct = %.3f" [expr {100 * abs($error)}]]
puts [format "signed_charge_error_pct = %.3f" [expr {100 * $error}]]
puts [format "error_level_mv = %.0f" [expr {1000 * $level}]]
puts [format "q_fc = %.5f" [expr {1e15 * $q}]]
puts [format "i_pa = %.3f" [expr {1e12 * $current}]]
puts [format "rest_code1_mv = %.3f" [expr {1000 * abs($code1)}]]
puts [format "rest_code3_mv = %.3f" [expr {1000 * abs($code3)}]]
puts [format "signed_rest_code1_mv = %.3f" [expr {1000 * $code1}]]
puts [format "signed_rest_code3_mv = %.3f" [expr {1000 * $code3}]]
puts [format "unit_ff = %.4f" [expr {1e15 * $unit}]]
puts "units = $units"
puts [format "cint_ff = %.2f" [expr {1e15 * $cint}]]
puts [format "a = %.6f" [expr {$cint / ($cint + $cl)}]]
puts [format "v_rest_mv = %.4f" [expr {1000 * $rest}]]
