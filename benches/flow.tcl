set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

foreach name {SIGNOFF_DIR FLOW_HOME} {
    if {![info exists env($name)]} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}
set work [file join $env(SIGNOFF_DIR) flow]
set libraries [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
set corners [list \
    slow [file join $libraries sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $libraries sg13g2_stdcell_fast_1p32V_m40C.lib]]

proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        error "flow: [lindex $args 0] failed, see $log"
    }
}

if {[catch {
    run [file join $env(SIGNOFF_DIR) run.log] tclsh [file join $root flow run.tcl] $work
    set results [file join $work results ihp-sg13g2 controller base]
    set reports [file join $work reports ihp-sg13g2 controller base]
    set metrics [file join $work logs ihp-sg13g2 controller base 5_2_route.json]

    # routing
    set drc [measure::drc_violations [file join $reports 5_route_drc.rpt]]
    set drc_metric [measure::flow_count $metrics detailedroute__route__drc_errors]
    if {$drc != $drc_metric} {
        error "flow: the DRC report holds $drc violations and the route metrics $drc_metric"
    }
    set antenna [measure::flow_count $metrics detailedroute__antenna__violating__nets]
    set report [file join $work logs ihp-sg13g2 controller base 6_report.json]
    set cells [measure::flow_count $report finish__design__instance__count__stdcell]
    set registers [measure::flow_count $report finish__design__instance__count__class:sequential_cell]

    set log [file join $work unrouted.log]
    set env(IGURON_ODB) [file join $results 6_final.odb]
    run $log openroad -no_init -exit [file join $root flow unrouted.tcl]
    if {![regexp -line {^signal nets (\d+) unrouted (\d+)$} [measure::read_text $log flow] -> nets unrouted] || $nets == 0} {
        error "flow: no count of unrouted nets in $log"
    }

    # The slack comes from OpenSTA on the final netlist with the parasitics
    # that the flow extracted (one RC corner), each Liberty corner alone and
    # the project's constraints, not from the flow's own reports.
    set env(IGURON_NETLIST) [file join $results 6_final.v]
    set env(IGURON_SPEF) [file join $results 6_final.spef]
    set env(IGURON_SDC) [file join $root flow constraint.sdc]
    set setup {}
    set hold {}
    foreach {corner liberty} $corners {
        set env(IGURON_LIBERTY) $liberty
        set log [file join $work slack_$corner.log]
        run $log sta -no_init -exit [file join $root flow slack.tcl]
        set findings [measure::sta_setup_findings $log]
        if {[llength $findings] > 0} {
            error "flow: check_setup at the $corner corner found: [join $findings {, }]"
        }
        lassign [measure::sta_slacks $log] corner_setup corner_hold
        dict set figures setup_slack_${corner}_ns $corner_setup
        dict set figures hold_slack_${corner}_ns $corner_hold
        lappend setup $corner_setup
        lappend hold $corner_hold
    }
} message]} {
    puts stderr $message
    exit 1
}

puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
puts "unrouted_nets = $unrouted"
puts "violations = [expr {$drc + $antenna + $unrouted}]"
puts "cells = $cells"
puts "registers = $registers"
dict for {name value} $figures {
    puts "$name = $value"
}
puts "setup_slack_ns = [measure::least $setup]"
puts "hold_slack_ns = [measure::least $hold]"
