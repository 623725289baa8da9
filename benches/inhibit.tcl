source [file join [file dirname [info script]] .. tcl measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) inhibit.dat]]
set times [measure::column $table time]
set half [expr {[lindex [measure::column $table supply] end] / 2}]

set trips [measure::edges $times [measure::column $table fire_level] $half rise]
set rises [measure::edges $times [measure::column $table strobe] $half rise]
if {[llength $trips] == 0} {
    error "inhibit: no trip in the record after [llength $rises] excitatory events"
}
set before 0
foreach rise $rises {
    if {$rise < [lindex $trips 0]} {
        incr before
    }
}
set out [measure::column $table out]
set summing [measure::column $table summing]
puts "units_to_fire = [expr {15 * $before}]"
puts [format "out_floor_v = %.4f" [tcl::mathfunc::min {*}$out]]
puts [format "sum_peak_v = %.4f" [tcl::mathfunc::max {*}$summing]]
