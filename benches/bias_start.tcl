source [file join [file dirname [info script]] .. tcl transient.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) bias_start.dat]]
set times [measure::column $table time]
set nb [measure::column $table nb]

# start-up: nb within 0.5 mV (about 1.5 % of a mirror's current) of its
# level just before the step
set arrival 20e-6
set step 150e-6
set settled [measure::value_at $times $nb [expr {$step - 1e-6}]]
set settle [transient::settle_time $times $nb $arrival $step $settled 0.5e-3]
puts [format "settle_us = %.2f" [expr {1e6 * $settle}]]
puts [format "nb_v = %.4f" $settled]
puts [format "ibias_v = %.4f" [measure::value_at $times [measure::column $table pin] [expr {$step - 1e-6}]]]

# step of ibias: overshoot of nb and the second-order phase margin
set overshoot [measure::overshoot $times $nb $step]
puts [format "overshoot_pct = %.3f" [expr {100 * $overshoot}]]

# A response without overshoot is damped at least critically, which the
# second-order relation bounds at 76.3 degrees, so that bound is printed.
if {$overshoot > 0} {
    puts [format "phase_margin_deg = %.2f" [measure::phase_margin $overshoot]]
} else {
    puts "phase_margin_deg = 76.30"
}
