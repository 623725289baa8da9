source [file join [file dirname [info script]] gnuplot.tcl]

lassign [plot::arguments "plots/neuron.tcl RUN_FOLDER PICTURE SCRIPT" 3] run png script
set table [measure::read_table [file join $run neuron.dat]]
set supply [lindex [measure::column $table supply] end]

# times in microseconds, logic levels as 0 to 1
set times {}
foreach time [measure::column $table time] {
    lappend times [expr {1e6 * $time}]
}
foreach name {spike_level excitatory inhibitory} {
    set $name {}
    foreach value [measure::column $table $name] {
        lappend $name [expr {$value / $supply}]
    }
}

plot::draw $script $png [join [list \
    [plot::terminal $png] \
    [plot::block train $times [measure::column $table membrane] $spike_level $excitatory $inhibitory] \
    "set multiplot layout 2,1 title 'Neuron train, tt, extracted core'" \
    "set lmargin 10" \
    "set key top left reverse Left" \
    "set xrange \[0:600\]" \
    "set size 1,0.62" \
    "set origin 0,0.36" \
    "set format x ''" \
    "set ylabel 'vmem (V)'" \
    "plot \$train using 1:2 with lines lw 1.5 title 'vmem'" \
    "set size 1,0.36" \
    "set origin 0,0" \
    "set format x '%g'" \
    "set xlabel 'Time (us)'" \
    "set ylabel 'Logic level'" \
    "set yrange \[-0.1:2.3\]" \
    "set ytics ('0' 0, '1' 1)" \
    "plot \$train using 1:(\$3 + 1.2) with lines lw 1.5 title 'spike', \$train using 1:4 with lines title 'exc\\_ev', \$train using 1:(\$5 * 0.8) with lines title 'inh\\_ev'" \
    "unset multiplot"] \n]
