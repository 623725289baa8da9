# The flow runs from the work folder, so that nothing it writes in its
# working directory lands in the flow's own folder.

if {$argc != 1} {
    puts stderr "usage: tclsh flow/run.tcl WORK_FOLDER"
    exit 2
}
if {![info exists env(FLOW_HOME)] || ![file readable [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "flow: FLOW_HOME does not hold the OpenROAD flow"
    exit 1
}
set here [file dirname [file normalize [info script]]]
set work [file normalize [lindex $argv 0]]
file mkdir $work
cd $work

set command [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work NUM_CORES=2 finish]
if {[catch {exec {*}$command >& [file join $work flow.log]}]} {
    puts stderr "flow: the flow failed, see [file join $work flow.log]"
    exit 1
}
