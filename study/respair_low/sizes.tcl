# ----------------------------------------------------------------------
# sizes.tcl  resistor pairs near the smallest resistance respair accepts
# ----------------------------------------------------------------------
# Prints lib/ lines, one a size, then a line "# table" and a table of
# tag, cell and requested ohms. For each resistor type and shape, the
# smallest whole resistance that the parameter check accepts, and 1.5,
# 2, 4 and 10 times it where the check accepts that too.

set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top tcl]
package require lazuli

set shapes {
    {w 0.5 nseg 1 pattern interdigitated}
    {w 0.5 nseg 2 pattern centroid}
    {w 0.5 nseg 2 pattern interdigitated}
    {w 0.5 nseg 4 pattern centroid}
    {w 2.0 nseg 2 pattern centroid}
    {w 10.0 nseg 1 pattern interdigitated}
    {w 10.0 nseg 2 pattern centroid}
}
set factors {1 1.5 2 4 10}

proc smallest {type shape} {
    for {set r 1} {$r <= 100000} {incr r} {
        if {![catch {lazuli::respair::check [concat [list type $type r $r] $shape]}]} {
            return $r
        }
    }
    error "no accepted resistance up to 100 kOhm for $type $shape"
}

set rows {}
foreach type {rsil rppd rhigh} {
    foreach shape $shapes {
        set low [smallest $type $shape]
        foreach factor $factors {
            set r [expr {round($low * $factor)}]
            set parameters [concat [list type $type r $r] $shape]
            # a multiple past the longest segment is left out
            if {[catch {lazuli::respair::check $parameters} p]} continue
            set tag s[llength $rows]
            puts "lazuli::lib::size respair $tag {$parameters}"
            lappend rows [list $tag [lazuli::respair::name $p] $r]
        }
    }
}
puts "# table"
foreach row $rows {puts $row}
