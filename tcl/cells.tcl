# ----------------------------------------------------------------------
# cells.tcl  names of every cell that lib/ describes
# ----------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require lazuli
lazuli::lib::load [file join $top lib]
foreach record [lazuli::lib::cells] {
    puts [lindex $record 0]
}
