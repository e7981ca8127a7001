# ----------------------------------------------------------------------
# cells.tcl  names of every cell that lib/ describes
# ----------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require lazuli
lazuli::lib::load [file join $top lib]

# With the argument grouped, only the cells whose generator writes a
# description of matched groups or rings are listed.
if {$argv ni {{} grouped}} {
    puts stderr "cells.tcl: unknown argument '$argv' (known: grouped)"
    exit 1
}

foreach record [lazuli::lib::cells] {
    lassign $record name generator label parameters
    if {$argv eq "grouped"} {
        set p [lazuli::${generator}::check $parameters]
        if {[lazuli::${generator}::groups $p] eq ""} continue
    }
    puts $name
}
