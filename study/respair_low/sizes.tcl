# ----------------------------------------------------------------------
# sizes.tcl  resistor pairs near the smallest resistance respair accepts
# ----------------------------------------------------------------------
# For each resistor type and shape, the smallest whole resistance that
# the parameter check accepts, and 1.5, 2, 4 and 10 times it where the
# check accepts that too.

set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top tcl]
package require lazuli
source [file join $top study sizes_table.tcl]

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

set sizes {}
foreach type {rsil rppd rhigh} {
    foreach shape $shapes {
        set low [smallest $type $shape]
        foreach factor $factors {
            set r [expr {round($low * $factor)}]
            set parameters [concat [list type $type r $r] $shape]
            # a multiple past the longest segment is left out
            if {[catch {lazuli::respair::check $parameters}]} continue
            lappend sizes [list $parameters $r]
        }
    }
}
print_sizes $sizes
