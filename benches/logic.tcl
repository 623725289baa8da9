set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "logic: SIGNOFF_DIR is not set"
    exit 1
}
set run $env(SIGNOFF_DIR)
set rtl [file join $root rtl]

# Each testbench is compiled and run in the run folder. A compile error,
# a $fatal, a time-out or a missing figure ends the bench with an error.
proc simulate {name top sources limit} {
    global run
    set image [file join $run $name.vvp]
    set log [file join $run $name.log]
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources >& [file join $run $name.compile.log]}]} {
        error "logic: $name does not compile, see $name.compile.log"
    }
    set status [catch {exec sh -c "cd '$run' && exec timeout $limit vvp -n '$image'" >& $log}]
    set text [measure::read_text $log logic]
    if {$status} {
        error "logic: $name stopped with an error or a time-out, see $name.log"
    }
    return $text
}

proc figure {text name bench {pattern {\d+}}} {
    set found [regexp -all -inline -line "^$name = ($pattern)\$" $text]
    if {[llength $found] != 2} {
        error "logic: $bench printed [expr {[llength $found] / 2}] lines of $name, expected one"
    }
    return [lindex $found 1]
}

if {[catch {
    set reset [simulate controller_reset controller_reset \
        [list [file join $root benches controller_reset.sv] [file join $rtl controller.sv]] 60]
    set unknown [figure $reset unknown_outputs controller_reset]

    set bench [simulate controller_tb controller_tb \
        [list [file join $root benches controller_tb.sv] [file join $rtl neuron_model.sv] [file join $rtl controller.sv]] 300]
    set checks [figure $bench checks controller_tb]
    set failures [figure $bench failures controller_tb]
    set repeat_time [figure $bench cal_time_repeat_us controller_tb {\d+\.\d+}]
    set printed [llength [regexp -all -inline -line {^FAIL } $bench]]
    if {$checks == 0 || $printed != $failures} {
        error "logic: controller_tb counted $failures failures of $checks checks and printed $printed"
    }
} message]} {
    puts stderr $message
    exit 1
}

foreach line [regexp -all -inline -line {^FAIL .*$|^phase \d.*$} "$reset\n$bench"] {
    puts $line
}
puts "checks = $checks"
puts "failures = $failures"
puts "unknown_outputs = $unknown"
puts "cal_time_repeat_us = $repeat_time"
