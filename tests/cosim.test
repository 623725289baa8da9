package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl cosim.tcl]
configure -tmpdir [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]

# A checkout under a folder with upper-case letters, holding the column
# level and the built controller
proc checkout {name image} {
    global root
    set place [file join [temporaryDirectory] iguron_cosim_[pid] Projects $name]
    file delete -force $place
    file mkdir [file join $place spice] [file join $place build rtl] [file join $place build Run]
    file copy [file join $root spice iguron.spice] [file join $place spice]
    if {$image ne ""} {
        file copy $image [file join $place build rtl controller.vvp]
    }
    return $place
}

proc cleanup_checkouts {} {
    file delete -force [file join [temporaryDirectory] iguron_cosim_[pid]]
}

set image [file join $root build rtl controller.vvp]

test cosim-1 {controller answers from a checkout whose path holds upper-case letters} -body {
    set place [checkout Iguron $image]
    set folder [file join $place build Run]
    cosim::column $place $folder
    set rise [cosim::check $folder]
    expr {abs($rise - 45.1e-6) < 0.05e-6 ? "done at 45.1 us" : "done at $rise s"}
} -cleanup cleanup_checkouts -result {done at 45.1 us}

test cosim-2 {a controller that Icarus cannot read fails the check with the reason} -body {
    set garbled [file join [temporaryDirectory] iguron_cosim_garbled_[pid].vvp]
    set channel [open $garbled w]
    puts $channel "not a vvp image"
    close $channel
    set place [checkout Garbled $garbled]
    file delete $garbled
    set folder [file join $place build Run]
    cosim::column $place $folder
    cosim::check $folder
} -cleanup cleanup_checkouts -returnCodes error -match glob -result {cosim: ngspice could not open the controller:*}

test cosim-3 {missing controller image fails} -body {
    set place [checkout Missing ""]
    cosim::column $place [file join $place build Run]
} -cleanup cleanup_checkouts -returnCodes error -match glob -result {cosim: no controller image*}

test cosim-4 {column copy without the controller model fails the check} -body {
    set place [checkout Modelless $image]
    set folder [file join $place build Run]
    set channel [open [file join $folder iguron.spice] w]
    puts $channel "* no controller here"
    close $channel
    cosim::check $folder
} -cleanup cleanup_checkouts -returnCodes error -match glob -result {cosim: no d_cosim model*}

test opened-1 {a log of a run with the controller passes} -body {
    cosim::opened "Circuit: iguron\nInitial Transient Solution\nNo. of Data Rows : 793"
} -result {}

test opened-2 {a controller path that does not exist fails with Icarus's line} -body {
    cosim::opened "/tmp/projects/iguron/build/rtl/controller.vvp: Unable to open input file.\n\nCircuit: iguron"
} -returnCodes error -result {cosim: ngspice could not open the controller: /tmp/projects/iguron/build/rtl/controller.vvp: Unable to open input file.}

test opened-3 {a garbled image and the missing ports fail} -body {
    list [catch {cosim::opened "./cosim12:2: syntax error"} first] $first \
        [catch {cosim::opened "Instance: xdut.acontroller   Message: Warning: mismatched XSPICE/co-simulator input counts: 13/0."} second]
} -result {1 {cosim: ngspice could not open the controller: ./cosim12:2: syntax error} 1}

test opened-4 {missing log fails} -body {
    cosim::opened_in [file join [temporaryDirectory] absent_[pid].log]
} -returnCodes error -match glob -result {cosim: no readable log*}

cleanupTests
