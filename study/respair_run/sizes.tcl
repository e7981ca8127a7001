# ----------------------------------------------------------------------
# sizes.tcl  random resistor pairs with a run above 1
# ----------------------------------------------------------------------
# Each size takes the next type in turn, a width from the list, a run of
# 2 to 8, a segment count of one to three groups and a segment length from
# 2 to 120 um, and a draw that the parameter check refuses is skipped.

set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top tcl]
package require lazuli
source [file join $top study sizes_table.tcl]

expr {srand(2048)}
set widths {0.5 0.8 1.0 2.0 3.5}
set sizes {}
set index 0
while {[llength $sizes] < 8} {
    set type [lindex {rsil rppd rhigh} [expr {$index % 3}]]
    set w [lindex $widths [expr {int(rand() * [llength $widths])}]]
    set run [expr {2 + [llength $sizes] % 7}]
    set nseg [expr {2 * $run * (1 + int(rand() * 3))}]
    set l [expr {2.0 + rand() * 118.0}]
    set r [expr {round($nseg * [lazuli::kit::segment_ohms $type $w $l])}]
    set parameters [list type $type r $r w $w nseg $nseg pattern centroid run $run]
    incr index
    if {[catch {lazuli::respair::check $parameters}]} continue
    lappend sizes [list $parameters $r]
}
print_sizes $sizes
