package provide iguron::cosim 1.0

namespace eval ::cosim {
    namespace export *
}

# Writes the column level into a run folder and returns the copy's path.
# ngspice lowers the case of sim_args, so the controller is linked into the
# folder under a lower-case name and named from there, as signoff does for
# the deck benches. The folder must be ngspice's working folder. The
# standard cells are left to the deck, which includes them from the PDK.
proc ::cosim::column {root folder} {
    set image [file normalize [file join $root build rtl controller.vvp]]
    if {![file isfile $image] || [file size $image] == 0} {
        error "cosim: no controller image $image (make rtl)"
    }
    set link [file join $folder controller.vvp]
    file delete $link
    file link -symbolic $link $image
    set channel [open [file join $root spice iguron.spice] r]
    set text [read $channel]
    close $channel
    if {[regsub -line {^\.include sg13g2_stdcell\.spice$} $text {} text] != 1} {
        error "cosim: spice/iguron.spice no longer includes the standard cells on a line of its own"
    }
    set model {sim_args=["$ROOT/build/rtl/controller.vvp"]}
    if {[string first $model $text] < 0} {
        error "cosim: spice/iguron.spice no longer names the controller as $model"
    }
    set text [string map [list $model {sim_args=["./controller.vvp"]}] $text]
    set path [file join $folder iguron.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs the controller of a column copy alone through d_cosim for 80 us, with
# trim 22 loaded and en rising at 20 us, and returns the time at which done
# rose. ngspice goes on without a controller that Icarus cannot open, so its
# log is read for that first.
proc ::cosim::check {folder} {
    set channel [open [file join $folder iguron.spice] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.model controller d_cosim .*$} $text model]} {
        error "cosim: no d_cosim model of the controller in [file join $folder iguron.spice]"
    }

    # clk, en, fire, leak_rate, refractory, trim_load and trim_in, from the top
    set sources {clk en low low low low low high high low high high low}
    set inputs {}
    for {set index 12} {$index >= 0} {incr index -1} {
        lappend inputs input${index}_bit
    }
    set outputs {}
    for {set index 15} {$index >= 0} {incr index -1} {
        lappend outputs output${index}_bit
    }
    set deck [join [list \
        "controller check through d_cosim" \
        "vclk clk 0 pulse(0 1 5u 1n 1n 4.999u 10u)" \
        "ven en 0 pwl(0 0 20u 0 20.001u 1)" \
        "vlow low 0 0" \
        "vhigh high 0 1" \
        "ainputs \[$sources\] \[$inputs\] check_input" \
        "acontroller \[$inputs\] \[$outputs\] controller" \
        $model \
        "aoutputs \[output6_bit output5_bit output4_bit output3_bit output2_bit output1_bit\] \[done code4 code3 code2 code1 code0\] check_output" \
        ".model check_input adc_bridge in_low=0.5 in_high=0.5" \
        ".model check_output dac_bridge out_low=0 out_high=1" \
        ".control" \
        "tran 1u 80u" \
        "meas tran done_rise when v(done)=0.5 rise=1" \
        "meas tran code4 find v(code4) at=79u" \
        "meas tran code3 find v(code3) at=79u" \
        "meas tran code2 find v(code2) at=79u" \
        "meas tran code1 find v(code1) at=79u" \
        "meas tran code0 find v(code0) at=79u" \
        ".endc" \
        ".end" ""] \n]
    set path [file join $folder controller_check.cir]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel

    # ngspice can stall after Icarus fails to start, hence the time limit
    set status [catch {exec sh -c "cd '$folder' && exec timeout 20 ngspice -b controller_check.cir" </dev/null 2>@1} log]
    set channel [open [file join $folder controller_check.log] w]
    puts -nonewline $channel $log
    close $channel
    opened $log
    if {$status} {
        error "cosim: ngspice failed on the controller check, see [file join $folder controller_check.log]"
    }
    if {![regexp -line {^done_rise\s*=\s*(\S+)} $log -> rise] || ![string is double -strict $rise]} {
        error "cosim: the controller did not raise done within 60 us of en"
    }
    set code 0
    foreach position {4 3 2 1 0} {
        if {![regexp -line "^code$position\\s*=\\s*(\\S+)" $log -> level]
                || ![string is double -strict $level]} {
            error "cosim: no level of trim_code$position in [file join $folder controller_check.log]"
        }
        set code [expr {2 * $code + ($level > 0.5)}]
    }
    if {$code != 22} {
        error "cosim: the controller applied trim code $code where 22 was loaded"
    }
    return $rise
}

# Fails with Icarus's complaint where an ngspice log shows that d_cosim ran
# without the controller.
proc ::cosim::opened {log} {
    foreach pattern {{Unable to open input file} {syntax error} {mismatched XSPICE/co-simulator}} {
        if {[regexp -line "^.*$pattern.*\$" $log line]} {
            error "cosim: ngspice could not open the controller: [string trim $line]"
        }
    }
}

# the same for the log of a deck bench's run
proc ::cosim::opened_in {path} {
    if {![file readable $path]} {
        error "cosim: no readable log $path"
    }
    set channel [open $path r]
    set log [read $channel]
    close $channel
    opened $log
}
