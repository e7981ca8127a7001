# ----------------------------------------------------------------------
# sizes.tcl  random resistor pairs with a run above 1
# ----------------------------------------------------------------------
# Prints lib/ lines, one a size, then a line "# table" and a table of
# tag, cell and requested ohms. Each size takes the next type in turn, a
# width from the list, a run of 2 to 8, a segment count of one to three
# groups and a segment length from 2 to 120 um, and a draw that the
# parameter check refuses is skipped.

set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top tcl]
package require lazuli

expr {srand(2048)}
set widths {0.5 0.8 1.0 2.0 3.5}
set rows {}
set index 0
while {[llength $rows] < 8} {
    set type [lindex {rsil rppd rhigh} [expr {$index % 3}]]
    set w [lindex $widths [expr {int(rand() * [llength $widths])}]]
    set run [expr {2 + [llength $rows] % 7}]
    set nseg [expr {2 * $run * (1 + int(rand() * 3))}]
    set l [expr {2.0 + rand() * 118.0}]
    set r [expr {round($nseg * [lazuli::kit::segment_ohms $type $w $l])}]
    set parameters [list type $type r $r w $w nseg $nseg pattern centroid run $run]
    incr index
    if {[catch {lazuli::respair::check $parameters} p]} continue
    set tag s[llength $rows]
    puts "lazuli::lib::size respair $tag {$parameters}"
    lappend rows [list $tag [lazuli::respair::name $p] $r]
}
puts "# table"
foreach row $rows {puts $row}
