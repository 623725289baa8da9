# Writes cells/synapse.sch, the schematic of the synapse.
# Run from the project root: tclsh cells/synapse.tcl

set lines {}
set label 0
set column 0
set row 0

# 0.34 um of drain and source diffusion beside every gate
proc diffusion {w} {
    set area [format %.4g [expr {$w * 0.34}]]
    set perimeter [format %.4g [expr {2 * ($w + 0.34)}]]
    return "as=${area}p ad=${area}p ps=${perimeter}u pd=${perimeter}u"
}

proc place {} {
    global column row
    set x [expr {200 + 420 * $column}]
    set y [expr {-1200 + 160 * $row}]
    if {[incr row] == 8} {
        set row 0
        incr column
    }
    return [list $x $y]
}

proc pin {x y net} {
    global lines label
    lappend lines "C {lab_pin.sym} $x $y 0 0 {name=l[incr label] sig_type=std_logic lab=$net}"
}

proc note {text} {
    global lines column row
    if {$row != 0} {
        set row 0
        incr column
    }
    lappend lines "T {$text} [expr {260 + 420 * $column}] -1260 0 0 0.2 0.2 {}"
}

# the kit symbols put drain (nmos) or source (pmos) on top
proc mos {type name d g s b w {l 0.13}} {
    global lines
    lassign [place] x y
    lappend lines "C {sg13g2_pr/sg13_lv_$type.sym} $x $y 0 0 {name=M$name l=${l}u w=${w}u ng=1 m=1 model=sg13_lv_$type spiceprefix=X"
    lappend lines "format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd\" [diffusion $w]}"
    if {$type eq "nmos"} {
        pin [expr {$x + 20}] [expr {$y - 30}] $d
        pin [expr {$x + 20}] [expr {$y + 30}] $s
    } else {
        pin [expr {$x + 20}] [expr {$y - 30}] $s
        pin [expr {$x + 20}] [expr {$y + 30}] $d
    }
    pin [expr {$x - 20}] $y $g
    pin [expr {$x + 20}] $y $b
}

proc inverter {out in {wp 0.6} {wn 0.3}} {
    mos pmos P$out $out $in vdd vdd $wp
    mos nmos N$out $out $in vss vss $wn
}

# the input that turns off last sits next to the rail, so that the inner
# node of the stack rests at the rail and does not drift between events
proc nand {out outer inner} {
    mos pmos P1$out $out $outer vdd vdd 0.6
    mos pmos P2$out $out $inner vdd vdd 0.6
    mos nmos N1$out $out $outer ${out}_stack vss 0.3
    mos nmos N2$out ${out}_stack $inner vss vss 0.3
}

proc nor {out outer inner} {
    mos pmos P1$out $out $outer ${out}_stack vdd 0.6
    mos pmos P2$out ${out}_stack $inner vdd vdd 0.6
    mos nmos N1$out $out $outer vss vss 0.3
    mos nmos N2$out $out $inner vss vss 0.3
}

proc capacitor {symbol name top bottom parameters} {
    global lines
    lassign [place] x y
    lappend lines "C {sg13g2_pr/$symbol.sym} $x $y 0 0 {name=$name $parameters spiceprefix=X}"
    pin $x [expr {$y - 30}] $top
    pin $x [expr {$y + 30}] $bottom
}

proc wire {net c} {
    capacitor cap_cpara CW$net $net vss "model=cparasitic C=$c"
}

# ports, in the order of the symbol
set y -1200
foreach {type net} {
    ipin ev ipin accept ipin w3 ipin w2 ipin w1 ipin w0
    iopin sum iopin vref iopin va iopin vb iopin vdd iopin vss
} {
    lappend lines "C {$type.sym} -300 $y 0 0 {name=p[expr {($y + 1240) / 40}] lab=$net}"
    incr y 40
}

note "input inverters and latch clocks"
inverter evb ev
inverter hold evb 1.2 0.6
inverter holdb hold
inverter lock holdb
inverter acceptb accept

# bit k, capacitor units, top and bottom plate wire loads
foreach {k units top bottom} {0 1 1.5f 2f 1 2 2f 3f 2 4 3f 5f 3 8 5f 9f} {
    note "bit $k weight latch"
    lappend lines "T {the latch opens one and two gate delays after hold ends active, so that data that changed during the strobe cannot restart it} [expr {260 + 420 * $column}] -1300 0 0 0.2 0.2 {}"
    inverter wb$k w$k
    nor data$k wb$k acceptb
    mos nmos Nin$k data$k holdb latch$k vss 0.3
    mos pmos Pin$k data$k lock latch$k vdd 0.6
    inverter selb$k latch$k
    inverter sel$k selb$k
    mos nmos Nfb$k sel$k lock latch$k vss 0.3
    mos pmos Pfb$k sel$k holdb latch$k vdd 0.6

    note "bit $k plate sequence"
    lappend lines "T {each switch starts to turn on only once the gates of the switch it replaces have passed mid-supply, so the order holds whatever the gate delays} [expr {260 + 420 * $column}] -1300 0 0 0.2 0.2 {}"
    mos nmos Nactive$k hold sel$k active$k vss 0.3
    mos pmos Pactive$k hold selb$k active$k vdd 0.6
    mos nmos Nidle$k active$k selb$k vss vss 0.3
    nor vrefon$k active$k sumon$k
    inverter vrefoff$k vrefon$k
    nand sumoff$k active$k vrefoff$k
    inverter sumon$k sumoff$k
    nand vboff$k sumon$k vaoff$k
    inverter vbon$k vboff$k
    nor vaon$k vrefoff$k vbon$k
    inverter vaoff$k vaon$k

    note "top plate switches, minimum size and equal, so that injection mostly cancels over an event"
    if {$k < 2} {
        lappend lines "T {longer reference NMOS, so that it takes back the charge that the sum switches leave on sum} [expr {260 + 420 * $column}] -1250 0 0 0.2 0.2 {}"
    }
    mos nmos Ntop${k}ref vref vrefon$k top$k vss 0.15 [dict get {0 0.26 1 0.2 2 0.13 3 0.13} $k]
    mos pmos Ptop${k}ref vref vrefoff$k top$k vdd 0.2
    mos nmos Ntop${k}sum sum sumon$k top$k vss 0.15
    mos pmos Ptop${k}sum sum sumoff$k top$k vdd 0.2

    note "bottom plate switches, wider since their injection never reaches sum"
    mos nmos Nbot${k}a va vaon$k bot$k vss 1
    mos pmos Pbot${k}a va vaoff$k bot$k vdd 1.5
    mos nmos Nbot${k}b vb vbon$k bot$k vss 1
    mos pmos Pbot${k}b vb vboff$k bot$k vdd 1.5

    note "bit $k, $units unit[expr {$units > 1 ? "s" : ""}] of 10.0 fF"
    set name [expr {$units > 1 ? "C$k\[[expr {$units - 1}]:0\]" : "C$k"}]
    capacitor cap_cmim $name top$k bot$k "model=cap_cmim w=2.53u l=2.53u m=1"
    capacitor cap_cpara CT$k top$k vss "model=cparasitic C=$top"
    capacitor cap_cpara CB$k bot$k vss "model=cparasitic C=$bottom"

    note "bit $k switch gate lines to the array"
    foreach net {vrefon vrefoff sumon sumoff vaon vaoff vbon vboff} {
        wire $net$k 2f
    }
}

note "wire loads of the lines shared by the bits"
foreach net {hold holdb lock acceptb} {
    wire $net 4f
}
capacitor cap_cpara CS sum vss "model=cparasitic C=5f"

set channel [open cells/synapse.sch w]
puts $channel "v {xschem version=3.4.7 file_version=1.2}"
puts $channel "G {}\nK {}\nV {}\nS {}\nE {}"
puts $channel [join $lines \n]
close $channel
