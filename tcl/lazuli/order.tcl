# ----------------------------------------------------------------------
# order.tcl  orders of matched units along a row
# ----------------------------------------------------------------------

namespace eval lazuli::order {}

# A palindrome of member indices: the halves of each count are spread
# over the left half and mirrored, and the one member with an odd count,
# if there is one, takes the middle, so every member's centroid lies on
# the centre of the row.
proc lazuli::order::centroid {counts} {
    set halves {}
    set middle {}
    set index 0
    foreach count $counts {
        lappend halves [expr {$count / 2}]
        if {$count % 2} {lappend middle $index}
        incr index
    }
    if {[llength $middle] > 1} {
        error "lazuli: a centroid order allows one odd count, not $counts"
    }
    set left [spread $halves]
    return [concat $left $middle [lreverse $left]]
}

# Spreads each member's units evenly: unit i of c wants the place
# (i + 1/2) n / c of n, and places are handed out in that order, ties to
# the lower member.
proc lazuli::order::spread {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set wishes {}
    set index 0
    foreach count $counts {
        for {set i 0} {$i < $count} {incr i} {
            lappend wishes [list [expr {($i + 0.5) * $total / double($count)}] $index]
        }
        incr index
    }
    return [lmap wish [lsort -real -index 0 $wishes] {lindex $wish 1}]
}

# Interleaves each member's units about the row's centre. Members with
# fewer units go first, because one place off moves their centroid
# furthest, and each unit takes the free place nearest to (i + 1/2) n / c
# of n, the lower one on a tie. Handing out places in the order of those
# wishes instead can push a lone unit off the centre when several members
# want the middle place.
proc lazuli::order::interleave {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set order [lrepeat $total -1]
    set devices {}
    set index 0
    foreach count $counts {
        lappend devices [list $count $index]
        incr index
    }
    foreach device [lsort -integer -index 0 $devices] {
        lassign $device count index
        for {set i 0} {$i < $count} {incr i} {
            set wish [expr {($i + 0.5) * $total / double($count) - 0.5}]
            set best -1
            for {set place 0} {$place < $total} {incr place} {
                if {[lindex $order $place] >= 0} continue
                set distance [expr {abs($place - $wish)}]
                if {$best < 0 || $distance < $nearest - 1e-9} {
                    set best $place
                    set nearest $distance
                }
            }
            lset order $best $index
        }
    }
    return [settle $order $counts]
}

# Swaps pairs of places while a swap lowers the largest distance of a
# member's mean place from the row's centre, or keeps it and lowers the
# sum of their squares.
proc lazuli::order::settle {order counts} {
    set total [llength $order]
    set centre [expr {($total - 1) / 2.0}]
    set sums [lrepeat [llength $counts] 0]
    set place 0
    foreach device $order {
        lset sums $device [expr {[lindex $sums $device] + $place}]
        incr place
    }
    set score [offsets $sums $counts $centre]
    set improved 1
    while {$improved} {
        set improved 0
        for {set p 0} {$p < $total - 1} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $total} {incr q} {
                set a [lindex $order $p]
                set b [lindex $order $q]
                if {$a == $b} continue
                set trial $sums
                lset trial $a [expr {[lindex $trial $a] - $p + $q}]
                lset trial $b [expr {[lindex $trial $b] - $q + $p}]
                set new [offsets $trial $counts $centre]
                if {[lindex $new 0] < [lindex $score 0] - 1e-9
                        || ([lindex $new 0] < [lindex $score 0] + 1e-9
                            && [lindex $new 1] < [lindex $score 1] - 1e-9)} {
                    lset order $p $b
                    lset order $q $a
                    set sums $trial
                    set score $new
                    set improved 1
                }
            }
        }
    }
    return $order
}

# The largest distance of a member's mean place from the centre, and the
# sum of their squares.
proc lazuli::order::offsets {sums counts centre} {
    set worst 0.0
    set squares 0.0
    foreach sum $sums count $counts {
        set offset [expr {abs($sum / double($count) - $centre)}]
        set worst [expr {max($worst, $offset)}]
        set squares [expr {$squares + $offset * $offset}]
    }
    return [list $worst $squares]
}
