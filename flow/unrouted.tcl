# The flow stops on unrouted nets but reports no count, so signal nets with
# two terminals or more and no wire are counted on the final database.

if {![info exists env(IGURON_ODB)] || ![file readable $env(IGURON_ODB)]} {
    puts "unrouted: IGURON_ODB names no readable file"
    exit 1
}
read_db $env(IGURON_ODB)

set nets 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    incr nets
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "signal nets $nets unrouted $unrouted"
exit
