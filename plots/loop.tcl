source [file join [file dirname [info script]] gnuplot.tcl]

lassign [plot::arguments "plots/loop.tcl RUN_FOLDER PICTURE SCRIPT" 3] run png script
set table [measure::read_table [file join $run loop.dat]]
set frequency [measure::column $table frequency]
set gain [measure::column $table loop_db]
set phase [measure::column $table loop_deg]

plot::draw $script $png [join [list \
    [plot::terminal $png] \
    [plot::block loop $frequency $gain $phase] \
    "set title 'Reset-loop gain and phase, tt, extracted core'" \
    "set logscale x" \
    "set format x '10^{%T}'" \
    "set xlabel 'Frequency (Hz)'" \
    "set ylabel 'Loop gain (dB)'" \
    "set y2label 'Loop phase (deg)'" \
    "set ytics nomirror" \
    "set y2tics" \
    "plot \$loop using 1:2 with lines lw 2 title 'gain', \$loop using 1:3 axes x1y2 with lines lw 2 title 'phase'"] \n]
