# Runs every tests/*.test file in its own tclsh. A failed test fails the run
# unless tests/misses lists it; listed misses are printed and counted.

set here [file dirname [file normalize [info script]]]

set known {}
set misses_file [file join $here misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend known [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set failed 0
set unexpected {}
set listed {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary, so the file counts as failed"
        lappend unexpected [file tail $file]
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {$name in $known} {
            lappend listed $name
        } else {
            lappend unexpected $name
        }
    }
    if {$fail > 0 && [llength [regexp -all -line {^==== \S+ FAILED} $output]] != $fail} {
        lappend unexpected "[file tail $file] (failures not named)"
    }
}

foreach name $listed {
    puts "listed miss: $name"
}
foreach name $unexpected {
    puts "unlisted failure: $name"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
