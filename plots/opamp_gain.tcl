source [file join [file dirname [info script]] gnuplot.tcl]

lassign [plot::arguments "plots/opamp_gain.tcl RUN_FOLDER PICTURE SCRIPT" 3] run png script
set table [measure::read_table [file join $run opamp_openloop.dat]]
set frequency [measure::column $table frequency]
set gain [measure::column $table gain_db]
set phase [measure::column $table phase_deg]

plot::draw $script $png [join [list \
    [plot::terminal $png] \
    [plot::block gain $frequency $gain $phase] \
    "set title 'Op-amp open-loop gain and phase, tt, extracted core'" \
    "set logscale x" \
    "set format x '10^{%T}'" \
    "set xlabel 'Frequency (Hz)'" \
    "set ylabel 'Gain (dB)'" \
    "set y2label 'Phase (deg)'" \
    "set ytics nomirror" \
    "set y2tics" \
    "plot \$gain using 1:2 with lines lw 2 title 'gain', \$gain using 1:3 axes x1y2 with lines lw 2 title 'phase'"] \n]
