# ----------------------------------------------------------------------
# cappair.test  parameters, arithmetic and views of the capacitor pair
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top tcl]
package require lazuli
package require json

# ---- helpers --------------------------------------------------------------

proc numbers_in {text} {
    return [regexp -all -inline {[-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?} $text]
}

# Runs a check that must stop. The message must name the parameter and
# hold every item of expected, a number matched by value.
proc refused {arguments name expected} {
    set code [catch {lazuli::cappair::check $arguments} message options]
    if {$code != 1} {return "accepted, giving $message"}
    if {[dict get $options -errorcode] ne {LAZULI PARAM cappair}} {
        return "errorcode [dict get $options -errorcode]: $message"
    }
    if {![string match "cappair: *" $message]} {
        return "message does not start with the generator: $message"
    }
    if {$name ne "" && ![regexp "parameter $name\\M" $message]} {
        return "message does not name parameter $name: $message"
    }
    foreach item $expected {
        if {[string is double -strict $item]} {
            set found 0
            foreach number [numbers_in $message] {
                if {$number == $item} {set found 1}
            }
            if {!$found} {return "message does not give the bound $item: $message"}
        } elseif {[string first $item $message] < 0} {
            return "message does not hold '$item': $message"
        }
    }
    return ok
}

proc accepted {arguments} {
    if {[catch {lazuli::cappair::check $arguments} message]} {
        return "refused: $message"
    }
    return ok
}

proc with {base args} {
    return [dict merge $base $args]
}

proc close_to {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {return ok}
    return "$value, expected $expected"
}

# Kit figures typed from the cmim model card and the extraction, not read
# from lazuli::kit: area, edge, patch fringe (fF/um2, fF/um) and inset.
proc hand_unit {s} {
    return [expr {1.5 * $s * $s + 2.0 * 0.04 * 2.0 * $s + 0.021 * 4.0 * ($s - 0.4)}]
}

# The whole capacitance at which the snapped side first reaches s.
proc least_c {s units} {
    return [expr {int(ceil($units * [hand_unit [expr {$s - 0.005}]]))}]
}

set pair {c 500 array 2}

# ---- required and unknown ----------------------------------------------------

test cappair-c-missing {c is required} -body {
    refused {array 2} c {}
} -result ok

test cappair-parameter-unknown {a parameter the table lacks} -body {
    refused [concat $pair {pattern centroid}] pattern {}
} -result ok

test cappair-parameter-twice {a parameter given twice} -body {
    refused [concat $pair {c 400}] c {}
} -result ok

test cappair-odd-list {a name without a value} -body {
    refused [concat $pair {guard}] {} {"name value pairs"}
} -result ok

# ---- c -------------------------------------------------------------------------

test cappair-c-below-table {c just under 1.0} -body {
    refused [with $pair c 0.99] c {1.0 minimum}
} -result ok

test cappair-c-above-table {c just over 1e5} -body {
    refused [with $pair c 100001 array 4] c {1e5 maximum}
} -result ok

test cappair-c-fraction {c of 500.5 fF} -body {
    refused [with $pair c 500.5] c {"whole number"}
} -result ok

test cappair-c-whole-float {c of 500.0 fF is whole} -body {
    accepted [with $pair c 500.0]
} -result ok

foreach {label value} {
    word     five
    unit     500f
    empty    {}
    nan      NaN
    infinity Inf
    list     {500 600}
    hex      0x1f4
} {
    test cappair-c-garbled-$label "c given as '$value'" -body {
        refused [with $pair c $value] c {"not a number"}
    } -result ok
}

# The side is snapped to 0.01 um before it is compared with the bounds,
# so the least c is the first whole value whose side rounds to 6.40 um.
foreach {array units} {2 2 4 8} {
    set least [least_c 6.4 $units]
    test cappair-side-below-minimum-a$array "c of [expr {$least - 1}] fF, array $array" -body {
        refused [list c [expr {$least - 1}] array $array] c {6.4 "generator minimum"}
    } -result ok

    test cappair-side-at-minimum-a$array "c of $least fF, array $array" -body {
        accepted [list c $least array $array]
    } -result ok

    set most [expr {[least_c 30.01 $units] - 1}]
    test cappair-side-at-maximum-a$array "c of $most fF, array $array" -body {
        accepted [list c $most array $array]
    } -result ok

    test cappair-side-above-maximum-a$array "c of [expr {$most + 1}] fF, array $array" -body {
        refused [list c [expr {$most + 1}] array $array] c {30.0 "kit maximum"}
    } -result ok
}

# ---- array, dummies, guard ------------------------------------------------------

foreach value {1 3 8 {} two 2.0} {
    test cappair-array-[expr {$value eq {} ? "empty" : $value}] "array of '$value'" -body {
        refused [with $pair array $value] array {"not one of 2, 4"}
    } -result ok
}

foreach key {dummies guard} {
    foreach value {2 -1 {} yes} {
        test cappair-$key-[expr {$value eq {} ? "empty" : $value}] "$key of '$value'" -body {
            refused [with $pair $key $value] $key {"not 0 or 1"}
        } -result ok
    }
}

# ---- arithmetic -----------------------------------------------------------------

foreach s {6.4 8.09 12.83 30.0} {
    test cappair-unit-$s "one unit of side $s um against the hand figure" -body {
        close_to [lazuli::kit::cmim_unit_ff $s] [hand_unit $s]
    } -result ok

    test cappair-side-inverse-$s "the side that holds one unit of $s um" -body {
        close_to [lazuli::kit::cmim_side [hand_unit $s]] $s
    } -result ok
}

test cappair-model-rectangle {a 4 by 9 um MIM from the model card} -body {
    close_to [lazuli::kit::cmim_ff 4.0 9.0] [expr {1.5 * 36.0 + 0.08 * 13.0}]
} -result ok

# Rounding the side to 0.01 um moves each unit by at most 2 x 0.005 / s.
foreach size {{c 200 array 2} {c 600 array 4} {c 500 array 2} {c 126 array 2}
        {c 10858 array 4}} {
    test cappair-drawn-[join $size _] "drawn capacitance of $size" -body {
        set p [lazuli::cappair::check $size]
        set s [lazuli::cappair::side $p]
        set error [expr {abs([lazuli::cappair::drawn_ff $p] / [dict get $p c] - 1.0)}]
        set bound [expr {2.0 * 0.005 / $s + 1e-9}]
        if {$error > $bound} {return "error $error above $bound"}
        if {![lazuli::kit::on_grid $s 0.01]} {return "side $s off the 0.01 um grid"}
        return ok
    } -result ok
}

# ---- names ----------------------------------------------------------------------

test cappair-names {each option gives its own name} -body {
    set names {}
    foreach size {{c 500 array 2} {c 520 array 4} {c 501 array 2}
            {c 500 array 2 dummies 1} {c 500 array 2 guard 0}
            {c 500 array 2 dummies 1 guard 0}} {
        lappend names [lazuli::cappair::name [lazuli::cappair::check $size]]
    }
    list [llength [lsort -unique $names]] [lindex $names 0] [lindex $names 5]
} -result {6 cappair_500f_a2 cappair_500f_a2_dm_bare}

# ---- arrangement ----------------------------------------------------------------

# Centroid of one role over the sites, as column and row.
proc centroid {p role} {
    set count 0
    set sum_column 0
    set sum_row 0
    foreach site [lazuli::cappair::sites $p] {
        lassign $site column row which
        if {$which ne $role} continue
        incr count
        incr sum_column $column
        incr sum_row $row
    }
    return [list $count [expr {$sum_column / double($count)}] [expr {$sum_row / double($count)}]]
}

foreach size {{c 500 array 2} {c 600 array 4} {c 600 array 4 dummies 1}} {
    set p [lazuli::cappair::check $size]
    set n [dict get $p array]
    test cappair-centroid-[join $size _] "A and B share one centroid in $size" -body {
        lassign [centroid $p A] count_a column_a row_a
        lassign [centroid $p B] count_b column_b row_b
        list [expr {$count_a == $n * $n / 2}] [expr {$count_a == $count_b}] \
            [expr {$column_a == $column_b}] [expr {$row_a == $row_b}]
    } -result {1 1 1 1}

    test cappair-checkerboard-[join $size _] "neighbours alternate in $size" -body {
        set roles [dict create]
        foreach site [lazuli::cappair::sites $p] {
            lassign $site column row role
            dict set roles $column,$row $role
        }
        set bad {}
        dict for {key role} $roles {
            lassign [split $key ,] column row
            set right [expr {$column + 1}],$row
            if {$role ne "D" && [dict exists $roles $right]
                    && [dict get $roles $right] eq $role} {lappend bad $key}
        }
        set bad
    } -result {}
}

test cappair-ring-sites-closed {the dummy ring visits every border site once} -body {
    set p [lazuli::cappair::check {c 600 array 4 dummies 1}]
    set ring [lazuli::cappair::ring_sites $p]
    set border {}
    foreach site [lazuli::cappair::sites $p] {
        if {[lindex $site 2] eq "D"} {lappend border [lrange $site 0 1]}
    }
    set steps 0
    foreach a $ring b [concat [lrange $ring 1 end] [lrange $ring 0 0]] {
        lassign $a i1 j1
        lassign $b i2 j2
        if {abs($i1 - $i2) + abs($j1 - $j2) == 1} {incr steps}
    }
    list [llength $ring] [expr {[lsort $ring] eq [lsort $border]}] $steps
} -result {20 1 20}

# ---- SPICE view -------------------------------------------------------------------

proc subckt_lines {p} {
    set lines {}
    foreach line [split [lazuli::cappair::spice $p] \n] {
        if {[string match X* $line]} {lappend lines $line}
    }
    return $lines
}

foreach {size ports devices} {
    {c 500 array 2}                   {A1 A2 B1 B2 SUB} {2 2 0}
    {c 500 array 2 guard 0}           {A1 A2 B1 B2}     {2 2 0}
    {c 600 array 4 dummies 1}         {A1 A2 B1 B2 SUB} {8 8 20}
    {c 600 array 4 dummies 1 guard 0} {A1 A2 B1 B2 SUB} {8 8 20}
} {
    set p [lazuli::cappair::check $size]
    set label [join $size _]
    test cappair-spice-ports-$label "ports of $size" -body {
        regexp -line {^\.subckt (\S+) (.*)$} [lazuli::cappair::spice $p] -> name found
        list $name $found
    } -result [list [lazuli::cappair::name $p] $ports]

    test cappair-spice-units-$label "one kit device a unit in $size" -body {
        set counts [dict create A1 0 B1 0 SUB 0]
        set s [lazuli::spice::um [lazuli::cappair::side $p]]
        set bad {}
        foreach line [subckt_lines $p] {
            lassign $line instance plus minus model w l m
            set expected [dict get {A1 A2 B1 B2 SUB SUB} $plus]
            if {$minus ne $expected || $model ne "cap_cmim" || $w ne "w=$s"
                    || $l ne "l=$s" || $m ne "m=1"} {lappend bad $line}
            dict incr counts $plus
        }
        if {[llength $bad]} {return $bad}
        dict values $counts
    } -result $devices
}

test cappair-sub-for-xschem {the SUB connection follows the ports} -body {
    list [lazuli::cappair::sub {c 500 array 2} {?1 VSS}] \
        [lazuli::cappair::sub {c 500 array 2 guard 0} {?1 VSS}] \
        [lazuli::cappair::sub {c 500 array 2 guard 0 dummies 1} {?1 VSS}]
} -result {{?1 VSS} {} {?1 VSS}}

# ---- description ---------------------------------------------------------------

foreach size {{c 500 array 2} {c 600 array 4 dummies 1} {c 500 array 2 guard 0}
        {c 600 array 4 dummies 1 guard 0}} {
    set p [lazuli::cappair::check $size]
    set label [join $size _]
    test cappair-json-$label "description of $size" -body {
        set record [json::json2dict [lazuli::cappair::groups $p]]
        set group [lindex [dict get $record groups] 0]
        set members {}
        foreach member [dict get $group members] {
            lappend members [dict get $member name] [dict get $member units] \
                [dict get $member nets]
        }
        list [dict get $record cell] [dict get $group device] \
            [dict get $group pattern] [dict get $group w] $members \
            [dict get $group dummies] [llength [dict get $record rings]]
    } -result [list [lazuli::cappair::name $p] cap_cmim centroid \
        [lazuli::cappair::side $p] \
        [list A [lazuli::cappair::units $p] {A1 A2} B [lazuli::cappair::units $p] {B1 B2}] \
        [dict create units [expr {[dict get $p dummies] ? 20 : 0}] \
            nets [expr {[dict get $p dummies] ? "SUB" : ""}]] \
        [dict get $p guard]]
}

cleanupTests
