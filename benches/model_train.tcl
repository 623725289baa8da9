# Writes benches/model_train.txt, the event list of the model bench.
# Run from the project root: tclsh benches/model_train.tcl
#
# One line per strobe: rise time in ns, excitatory weight, inhibitory weight
# (0 where that port has no strobe). Strobes come every 5 us, 0.5 us after
# each clock edge, from 150.5 us, just after the first falling edge after
# the calibration reset (en rises at 60 us and rst falls at 145 us).

set train_seed 2025
set first 150500
set spacing 5000
set strobes 300

# one strobe in twelve is inhibitory
expr {srand($train_seed)}
set lines {}
for {set index 0} {$index < $strobes} {incr index} {
    set time [expr {$first + $index * $spacing}]
    if {rand() < 1.0 / 12} {
        lappend lines "$time 0 [expr {4 + int(9 * rand())}]"
    } else {
        lappend lines "$time [expr {12 + int(4 * rand())}] 0"
    }
}

set channel [open benches/model_train.txt w]
puts $channel [join $lines \n]
close $channel
