source [file join [file dirname [info script]] .. tcl measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) step.dat]]
set overshoot [measure::overshoot [measure::column $table time] [measure::column $table out] 20e-6]
puts [format "overshoot_pct = %.3f" [expr {100 * $overshoot}]]

# a response without overshoot is damped at least critically, which the
# second-order relation only bounds (at least 76.3 degrees)
if {$overshoot > 0} {
    puts [format "phase_margin_deg = %.2f" [measure::phase_margin $overshoot]]
} else {
    puts "no overshoot, so the phase margin is at least 76.3 degrees"
}
