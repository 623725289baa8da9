source [file join [file dirname [info script]] .. tcl measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) charge.dat]]
set times [measure::column $table time]
set half [expr {[lindex [measure::column $table supply] end] / 2}]

set rises [measure::edges $times [measure::column $table strobe] $half rise]
set accepted {}
foreach rise $rises {
    lappend accepted [expr {[measure::value_at $times [measure::column $table accept] $rise] > $half}]
}

# windows open where rst falls (the end of calibration, then each spike's
# reset) and close at the next trip
set opens [measure::edges $times [measure::column $table reset] $half fall]
set trips {}
foreach trip [measure::edges $times [measure::column $table fire] $half rise] {
    if {[llength $opens] > 0 && $trip > [lindex $opens 0] && [llength $trips] < 2} {
        lappend trips $trip
    }
}
if {[llength $trips] < 2} {
    error "charge: [llength $trips] trips in the record, two are needed"
}
set closes [lrange $opens 1 2]
set result [measure::packets $rises $accepted $opens $trips $closes]

set errors {}
foreach count [dict get $result counts] {
    lappend errors [measure::charge_error $count 1 100]
}
set worst [measure::worst $errors]
puts "packets per spike: [dict get $result counts]"
puts [format "error_pct = %.2f" [expr {abs($worst)}]]
puts [format "signed_error_pct = %.2f" $worst]
puts "lost_strobes = [dict get $result lost]"
