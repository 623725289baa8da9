source [file join [file dirname [info script]] gnuplot.tcl]

lassign [plot::arguments "plots/threshold.tcl VALUES_CSV PICTURE SCRIPT" 3] values png script
set seeds {}
set errors {}
# a sign-off run's table holds every corner, and only the tt seeds are drawn
foreach pair [measure::row_values $values threshold_error] {
    lassign $pair where error
    if {[regexp {^tt sample (\d+)$} $where -> seed]} {
        lappend seeds $seed
        lappend errors $error
    } elseif {![regexp {^(slow_cold|fast_hot) sample \d+$} $where]} {
        error "threshold: $values has a threshold_error at '$where', not at a sample of a corner"
    }
}
if {[llength $seeds] != 20} {
    error "threshold: $values holds [llength $seeds] seeds at tt, not 20"
}

plot::draw $script $png [join [list \
    [plot::terminal $png] \
    [plot::block seeds $seeds $errors] \
    "set key right center" \
    "set title 'Threshold-swing error after calibration, 20 mismatch seeds, tt, extracted core'" \
    "set xlabel 'Seed'" \
    "set ylabel 'Error, magnitude (mV)'" \
    "set xrange \[0:21\]" \
    "set yrange \[0:2.8\]" \
    "set xtics 1" \
    "set style fill solid 0.6" \
    "set boxwidth 0.6" \
    "plot \$seeds using 1:2 with boxes title 'error', 2.5 with lines lw 2 dt 1 title 'limit 2.5 mV', 1 with lines lw 2 dt 2 title 'stretch 1 mV'"] \n]
