source [file join [file dirname [info script]] .. tcl measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        error "leak: $name is not set"
    }
}
set run $env(SIGNOFF_DIR)
set table [measure::read_table [file join $run leak.dat]]
set netlist [measure::read_netlist [list [file join $run run.sp] $env(SIGNOFF_NETLIST)]]

# devices on the node
# The input pair's gates are on inn and are read as one current at vjoin.
# Every other device with a terminal on sum must have its operating point
# in the table, and capacitors carry no dc current.
set measured {}
set capacitors {cap_cmim cparasitic c}
foreach device [measure::devices_on $netlist sum] {
    lassign $device path model terminals
    if {$model in $capacitors || $path in {vjoin bservo}} {
        continue
    }
    set outputs "@n.$path.n$model"
    if {![dict exists $table "$outputs\[ide\]"]} {
        error "leak: $path ($model) has a terminal on sum but is not read by the deck"
    }
    if {[llength $terminals] != 1 || [lindex $terminals 0] ni {0 1 2}} {
        error "leak: $path ($model) has terminals $terminals on sum, one drain, gate or source is expected"
    }
    lappend measured $path $outputs [lindex {d g s} [lindex $terminals 0]]
}
foreach device [measure::devices_on $netlist inn] {
    lassign $device path model terminals
    if {$model in $capacitors || $path eq "vjoin"} {
        continue
    }
    if {$model ni {sg13_lv_nmos sg13_lv_pmos} || $terminals ne "1"} {
        error "leak: $path ($model) is on inn other than by its gate"
    }
}
if {[llength $measured] == 0} {
    error "leak: no device found on sum"
}

# the points at the end of each sweep, with the switch open and the servo on
set levels {0.6 0.725 0.85}
set rows {}
foreach wanted $levels {
    set row -1
    set index 0
    foreach open [measure::column $table open] level [measure::column $table level] {
        if {abs($open - 1) < 1e-6 && abs($level - $wanted) < 1e-6} {
            set row $index
        }
        incr index
    }
    if {$row < 0} {
        error "leak: no point with the switch open at out = $wanted V"
    }
    set out [lindex [measure::column $table xdut.out] $row]
    if {abs($out - $wanted) > 1e-3} {
        error "leak: out is [format %.4f $out] V at the $wanted V point, the servo has not held it"
    }
    lappend rows $row
}

# shares of the net current into sum, in pA
set nets {}
set groups [dict create]
set shares [dict create]
foreach wanted $levels row $rows {
    set label [format %.0f [expr {1000 * $wanted}]]
    set net [expr {-1e12 * [lindex [measure::column $table vjoin#branch] $row]}]
    dict set groups pair $label $net
    foreach {path outputs terminal} $measured {
        foreach output {ctype sdint ide ise ige vgs} {
            set $output [lindex [measure::column $table "$outputs\[$output\]"] $row]
        }
        # vgs is in the NMOS sense, so every switch that is off has it negative
        if {$vgs >= 0} {
            error "leak: $path is on at out = $wanted V (vgs $vgs in the NMOS sense)"
        }
        set share [expr {-1e12 * [measure::terminal_current $terminal $ctype $sdint $ide $ise $ige]}]
        dict lappend shares $path $share
        set group [string range [lindex [split $path .] 1] 1 end]
        set sum 0.0
        if {[dict exists $groups $group $label]} {
            set sum [dict get $groups $group $label]
        }
        dict set groups $group $label [expr {$sum + $share}]
        set net [expr {$net + $share}]
    }
    lappend nets $net
    puts [format "net_pa_%s = %.3f" $label $net]
}
set worst [measure::worst $nets]
puts [format "net_pa = %.3f" [expr {abs($worst)}]]
puts [format "signed_net_pa = %.3f" $worst]
dict for {group values} $groups {
    dict for {label value} $values {
        puts [format "%s_pa_%s = %.3f" $group $label $value]
    }
}

puts "current into sum in pA at out of [join $levels {, }] V"
puts [format "  %-28s %s" "input pair (at vjoin)" [join [lmap value [dict values [dict get $groups pair]] {format %8.3f $value}]]]
dict for {path values} $shares {
    puts [format "  %-28s %s" $path [join [lmap value $values {format %8.3f $value}]]]
}
