package provide iguron::leak_op 1.0

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::leak_op {
    namespace export *
    variable period 10e-6
    variable reset_level 0.6
}

# leaf deck

# Transient of the leak leaf alone. sum sits at the reset level and out
# steps through the given levels, with a number of operations at each, one
# a clock period. The charge that the cell moves into sum is integrated on a
# 1 pF meter, so v(charge) reads in pC.
proc ::leak_op::leaf_deck {header netlist levels {operations 3}} {
    variable period
    variable reset_level
    if {[llength $levels] == 0 || ![string is integer -strict $operations] || $operations < 1} {
        error "leaf_deck: needs at least one out level and one operation a level"
    }
    foreach level $levels {
        measure::number $level leaf_deck
    }

    # out moves in the low half of the clock, 2 us after an operation ends
    set step [expr {$operations * $period}]
    set points [list 0 [lindex $levels 0]]
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set time [expr {$index * $step + 2e-6}]
        lappend points $time [lindex $levels [expr {$index - 1}]] [expr {$time + 100e-9}] [lindex $levels $index]
    }
    set pwl [join [lmap {time level} $points {format "%.7g %.4g" $time $level}] " "]
    set end [expr {[llength $levels] * $step + 2e-6}]

    # The step control holds charge to 1 aC, because at the default of 10 fC
    # the operations at one level differed by up to 0.4 %.
    return [join [list \
        "iguron leak leaf operations with sum and out held" \
        ".include $header" \
        ".include $netlist" \
        ".options reltol=1e-4 method=gear chgtol=1e-18 abstol=1e-15" \
        "vsup vdd 0 {vdd}" \
        "vsum sum 0 $reset_level" \
        "vout out 0 pwl($pwl)" \
        "vvr vreset_source 0 $reset_level" \
        "rvr vreset_source vreset 1k" \
        "vleak leak_source 0 pulse(0 {vdd} [expr {$period / 2}] 5n 5n [expr {$period / 2 - 5e-9}] $period)" \
        "rleak leak_source leak 1k" \
        "xdut leak sum out vreset vdd 0 leak" \
        "" \
        "* charge meter" \
        "fmeter 0 charge vsum 1" \
        "cmeter charge 0 1p" \
        "rmeter charge 0 1t" \
        "" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(charge) v(leak) v(out) v(sum)" \
        "tran 10n [format %.7g $end] 0 20n" \
        "let charge = v(charge) * 1e-12" \
        "wrdata leak_op.dat charge v(leak) v(out) v(sum)" \
        ".endc" \
        ".end" \
        ""] \n]
}

# Operations of the leaf run in path: each as the level of out less sum at
# the rise of leak and the charge moved into sum from 0.5 us before the
# rise to 1.5 us after the fall.
proc ::leak_op::read_leaf {path} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set leak [measure::column $table v(leak)]
    set high [expr {[tcl::mathfunc::max {*}$leak] / 2}]
    set operations {}
    foreach {rise fall charge} [operation_charges $times [measure::column $table charge] $leak $high 0.5e-6 1.5e-6] {
        set out [measure::value_at $times [measure::column $table v(out)] $rise]
        set sum [measure::value_at $times [measure::column $table v(sum)] $rise]
        lappend operations [expr {$out - $sum}] $charge
    }
    return $operations
}

# measurement

# Charge moved by each high pulse of signal: the running charge after the
# fall less that before the rise. Returns rise, fall and charge of each.
proc ::leak_op::operation_charges {times charges signal level before after} {
    set rises [measure::edges $times $signal $level rise]
    set falls [measure::edges $times $signal $level fall]
    if {[llength $rises] == 0} {
        error "operation_charges: the signal never rises through $level"
    }
    set found {}
    foreach rise $rises {
        set fall [measure::first_after $falls $rise]
        if {$fall eq ""} {
            error "operation_charges: the pulse that rises at $rise s never falls"
        }
        set start [expr {$rise - $before}]
        set stop [expr {$fall + $after}]
        if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
            error "operation_charges: the window of the pulse at $rise s leaves the record"
        }
        lappend found $rise $fall [expr {[measure::value_at $times $charges $stop] - [measure::value_at $times $charges $start]}]
    }
    return $found
}

# Mean charge of the operations at each level of out less sum, with levels
# taken to 1 mV. Returns a dict from level to mean charge.
proc ::leak_op::level_charges {operations} {
    if {[llength $operations] == 0 || [llength $operations] % 2} {
        error "level_charges: needs pairs of level and charge, got [llength $operations] values"
    }
    set groups [dict create]
    foreach {level charge} $operations {
        measure::number $level level_charges
        measure::number $charge level_charges
        dict lappend groups [format %.3f $level] $charge
    }
    set means [dict create]
    dict for {level charges} $groups {
        dict set means $level [expr {[tcl::mathop::+ {*}$charges] / [llength $charges]}]
    }
    return $means
}

# Charge left at out equal to sum, the injection of one operation.
proc ::leak_op::injection {operations} {
    dict for {level charge} [level_charges $operations] {
        if {abs($level) < 1e-3} {
            return $charge
        }
    }
    error "injection: no operation with out at the level of sum"
}

# Worst relative error of the charge against unit times out less sum over
# the levels away from sum. Returns the signed error and its level.
proc ::leak_op::charge_error {operations unit} {
    measure::number $unit charge_error
    if {$unit <= 0} {
        error "charge_error: the unit capacitance must be positive, got $unit"
    }
    set worst ""
    dict for {level charge} [level_charges $operations] {
        if {abs($level) < 10e-3} {
            continue
        }
        set error [expr {($charge - $unit * $level) / ($unit * $level)}]
        if {$worst eq "" || abs($error) > abs([lindex $worst 0])} {
            set worst [list $error $level]
        }
    }
    if {$worst eq ""} {
        error "charge_error: no operation with out away from sum"
    }
    return $worst
}

# Level of out after an operation, from the reset level, where every
# operation leaves charge q on sum and a current flows into sum for one
# period between operations.
proc ::leak_op::rest_offset {q current period capacitance} {
    foreach value [list $q $current $period $capacitance] {
        measure::number $value rest_offset
    }
    if {$capacitance <= 0 || $period <= 0} {
        error "rest_offset: capacitance and period must be positive"
    }
    return [expr {-($q + $current * $period) / $capacitance}]
}
