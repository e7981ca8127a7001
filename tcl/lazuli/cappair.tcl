# ----------------------------------------------------------------------
# cappair.tcl  common-centroid MIM capacitor pair
# ----------------------------------------------------------------------

namespace eval lazuli::cappair {
    # Unit side limits (um). Two TopMetal2 stripes of 2 um at a space of
    # 2 um must fit on each unit's TopMetal1 patch, which sets the least.
    variable smin        6.4

    # MIM-to-MIM space: the kit's 0.6 um of Metal5 round each MIM, and
    # 0.6 um between Metal5 plates, the space that wide Metal5 needs.
    variable space       1.8

    # TopMetal2 stripes and spines, Metal4 stripes and spines (um)
    variable tm2_width   2.0
    variable tm2_space   2.0
    variable m4_width    1.0
    variable ring_margin 1.0
}

lazuli::param::define cappair {
    {c        real {}  min 1.0 max 1e5}
    {array    enum 2   values {2 4}}
    {dummies  bool 0}
    {guard    bool 1}
}

# ---- parameters -------------------------------------------------------

proc lazuli::cappair::check {arguments} {
    variable smin
    set p [lazuli::param::parse cappair $arguments]
    set c [dict get $p c]
    if {$c != round($c)} {
        lazuli::param::fail cappair "parameter c = $c is not a whole number\
            of femtofarads"
    }
    set s [side $p]
    if {$s < $smin} {
        lazuli::param::fail cappair "parameter c = $c gives units of\
            [format %.2f $s] um with array = [dict get $p array], below the\
            generator minimum $smin um"
    }
    set smax $lazuli::kit::cmim_max
    if {$s > $smax} {
        lazuli::param::fail cappair "parameter c = $c gives units of\
            [format %.2f $s] um with array = [dict get $p array], above the\
            kit maximum $smax um"
    }
    return $p
}

# Units of each capacitor: half the array.
proc lazuli::cappair::units {p} {
    set n [dict get $p array]
    return [expr {$n * $n / 2}]
}

# Side of each square unit, on a 0.01 um grid so that the centres stay
# on the drawing grid.
proc lazuli::cappair::side {p} {
    set ff [expr {[dict get $p c] / double([units $p])}]
    return [lazuli::kit::snap [lazuli::kit::cmim_side $ff] 0.01]
}

# Capacitance of each capacitor as drawn and extracted, at the typical
# corner (fF).
proc lazuli::cappair::drawn_ff {p} {
    return [expr {[units $p] * [lazuli::kit::cmim_unit_ff [side $p]]}]
}

proc lazuli::cappair::name {p} {
    set name cappair_[format %.0f [dict get $p c]]f
    append name _a[dict get $p array]
    if {[dict get $p dummies]} {append name _dm}
    if {![dict get $p guard]} {append name _bare}
    return $name
}

proc lazuli::cappair::ports {p} {
    set ports {A1 A2 B1 B2}
    if {[dict get $p guard] || [dict get $p dummies]} {lappend ports SUB}
    return $ports
}

# The SUB connection of a schematic instance, for xschem: empty when the
# cell has no SUB port.
proc lazuli::cappair::sub {arguments connection} {
    if {"SUB" in [ports [check $arguments]]} {return $connection}
    return ""
}

# ---- arrangement -------------------------------------------------------

# Sites of the whole array, dummies included: {column row role}. The pair
# is a checkerboard, so each capacitor's units sit symmetric about the
# centre and every row and column alternates A and B.
proc lazuli::cappair::sites {p} {
    set n [dict get $p array]
    set d [dict get $p dummies]
    set total [expr {$n + 2 * $d}]
    set result {}
    for {set row 0} {$row < $total} {incr row} {
        for {set column 0} {$column < $total} {incr column} {
            set a [expr {$column - $d}]
            set b [expr {$row - $d}]
            if {$a < 0 || $b < 0 || $a >= $n || $b >= $n} {
                set role D
            } else {
                set role [expr {($a + $b) % 2 == 0 ? "A" : "B"}]
            }
            lappend result [list $column $row $role]
        }
    }
    return $result
}

# Dummy sites in order round the ring, so that neighbours in the list
# are neighbours in the array.
proc lazuli::cappair::ring_sites {p} {
    set last [expr {[dict get $p array] + 1}]
    set result {}
    for {set i 0} {$i < $last} {incr i} {lappend result [list $i 0]}
    for {set j 0} {$j < $last} {incr j} {lappend result [list $last $j]}
    for {set i $last} {$i > 0} {incr i -1} {lappend result [list $i $last]}
    for {set j $last} {$j > 0} {incr j -1} {lappend result [list 0 $j]}
    return $result
}

# ---- views -------------------------------------------------------------

proc lazuli::cappair::spice {p} {
    set s [lazuli::spice::um [side $p]]
    set count [dict create A 0 B 0 D 0]
    set lines {}
    foreach site [sites $p] {
        set role [lindex $site 2]
        dict incr count $role
        switch -- $role {
            A {set plus A1; set minus A2}
            B {set plus B1; set minus B2}
            D {set plus SUB; set minus SUB}
        }
        lappend lines "X$role[dict get $count $role] $plus $minus cap_cmim\
            w=$s l=$s m=1"
    }
    return [lazuli::spice::subckt [name $p] [ports $p] $lines \
        "lazuli cappair [lazuli::spice::params_line $p]"]
}

proc lazuli::cappair::groups {p} {
    set s [side $p]
    set n [dict get $p array]
    if {[dict get $p dummies]} {
        set dummies [dict create units [expr {4 * $n + 4}] nets {SUB}]
    } else {
        set dummies [dict create units 0 nets {}]
    }
    set group [dict create \
        name    pair \
        device  cap_cmim \
        pattern centroid \
        w       $s \
        l       $s \
        members [list \
            [dict create name A units [units $p] nets {A1 A2}] \
            [dict create name B units [units $p] nets {B1 B2}]] \
        dummies $dummies]
    set record [dict create cell [name $p] groups [list $group]]
    dict set record rings [lazuli::guardring::records cappair $p]
    return [lazuli::views::json $record]
}

# ---- geometry ----------------------------------------------------------

# Unit pitch, and the Metal5 outline of the whole array, with the centre
# of site 0 0 at the origin.
proc lazuli::cappair::frame {p} {
    variable space
    set s [side $p]
    set pitch [expr {$s + $space}]
    set total [expr {[dict get $p array] + 2 * [dict get $p dummies]}]
    set reach [expr {$s / 2.0 + $lazuli::kit::cmim_bottom}]
    set far [expr {($total - 1) * $pitch + $reach}]
    return [dict create side $s pitch $pitch total $total \
        x1 [expr {-$reach}] y1 [expr {-$reach}] x2 $far y2 $far]
}

proc lazuli::cappair::centre {p index} {
    return [expr {$index * [dict get [frame $p] pitch]}]
}

# Columns that hold active units.
proc lazuli::cappair::active_columns {p} {
    set d [dict get $p dummies]
    set result {}
    for {set i 0} {$i < [dict get $p array]} {incr i} {lappend result [expr {$i + $d}]}
    return $result
}

# Stripes of one column: {layer net x1 x2}. In every column the A1
# TopMetal2 stripe lies on the left and B1 on the right, with the Metal4
# stripes of the other capacitor under them, so the array mirrored about
# its vertical axis exchanges A and B and each plate's wiring faces only
# the other capacitor's.
proc lazuli::cappair::stripes {p column} {
    variable tm2_width
    variable m4_width
    set x [centre $p $column]
    set edge [expr {[side $p] / 2.0 - $lazuli::kit::cmim_inset}]
    set left [expr {$x - $edge}]
    set right [expr {$x + $edge}]
    return [list \
        [list m7 A1 $left [expr {$left + $tm2_width}]] \
        [list m7 B1 [expr {$right - $tm2_width}] $right] \
        [list m4 B2 $left [expr {$left + $m4_width}]] \
        [list m4 A2 [expr {$right - $m4_width}] $right]]
}

# Heights of the spines below and above the array: A1 and B2 run below,
# B1 and A2 above, a TopMetal2 space clear of the stripes that end at the
# array's edge.
proc lazuli::cappair::spine {p net} {
    variable tm2_width
    variable tm2_space
    variable m4_width
    set f [frame $p]
    set below [expr {[dict get $f y1] - $tm2_space}]
    set above [expr {[dict get $f y2] + $tm2_space}]
    switch -- $net {
        A1 {return [list [expr {$below - $tm2_width}] $below]}
        B2 {return [list [expr {$below - $m4_width}] $below]}
        B1 {return [list $above [expr {$above + $tm2_width}]]}
        A2 {return [list $above [expr {$above + $m4_width}]]}
    }
    error "lazuli: cappair has no spine $net"
}

# Where the dummies' plates reach SUB: a via stack left of the first
# dummy, clear of every MIM by more than TopMetal1's 0.6 um.
proc lazuli::cappair::stack {p} {
    set f [frame $p]
    return [list [expr {[dict get $f x1] - 2.0}] 0.0]
}

# The guard ring's parameters, its opening clear of every shape.
proc lazuli::cappair::ring {p} {
    variable ring_margin
    lassign [outline $p] x1 y1 x2 y2
    set box {}
    foreach value [list [expr {$x1 - $ring_margin}] [expr {$y1 - $ring_margin}] \
            [expr {$x2 + $ring_margin}] [expr {$y2 + $ring_margin}]] {
        lappend box [lazuli::kit::snap $value 0.01]
    }
    return [dict create kind ptap box $box width 0.5 pitch 0.5 nwell 0 net SUB]
}

# Outline of every shape but the ring.
proc lazuli::cappair::outline {p} {
    set f [frame $p]
    set x1 [dict get $f x1]
    set x2 [dict get $f x2]
    if {[dict get $p dummies]} {
        set x1 [expr {[lindex [stack $p] 0] - 0.82}]
    }
    return [list $x1 [lindex [spine $p A1] 0] $x2 [lindex [spine $p B1] 1]]
}

# ---- drawing -----------------------------------------------------------

proc lazuli::cappair::draw {p} {
    variable tm2_width
    set f [frame $p]
    set s [side $p]
    set inner [expr {$s / 2.0 - $lazuli::kit::cmim_inset}]

    # units
    foreach site [sites $p] {
        lassign $site column row role
        lazuli::dev::mim_unit $s [centre $p $column] [centre $p $row]
    }

    # stripes, with vias on their own capacitor's units
    set bottom [dict get $f y1]
    set top [dict get $f y2]
    foreach column [active_columns $p] {
        foreach stripe [stripes $p $column] {
            lassign $stripe layer net x1 x2
            lassign [spine $p $net] s1 s2
            lazuli::dev::rect $layer $x1 [expr {min($s1, $bottom)}] \
                $x2 [expr {max($s2, $top)}]
            set xm [expr {($x1 + $x2) / 2.0}]
            foreach site [sites $p] {
                lassign $site where row role
                if {$where != $column || "${role}1" ne $net && "${role}2" ne $net} continue
                set y [centre $p $row]
                if {$layer eq "m7"} {
                    lazuli::dev::rect via6 [expr {$xm - 0.95}] [expr {$y - $inner}] \
                        [expr {$xm + 0.95}] [expr {$y + $inner}]
                } else {
                    lazuli::dev::rect via4 [expr {$xm - 0.15}] [expr {$y - $inner}] \
                        [expr {$xm + 0.15}] [expr {$y + $inner}]
                }
            }
        }
    }

    # Spines and ports. Every spine spans the whole array, so that each
    # one passes the edge of one unit of either capacitor.
    set columns [active_columns $p]
    set x1 [lindex [stripes $p [lindex $columns 0]] 0 2]
    set x2 [lindex [stripes $p [lindex $columns end]] 1 3]
    foreach {net layer} {A1 m7 B1 m7 A2 m4 B2 m4} {
        lassign [spine $p $net] y1 y2
        lazuli::dev::rect $layer $x1 $y1 $x2 $y2
        set xm [lazuli::kit::snap [expr {($x1 + $x2) / 2.0}]]
        set ym [lazuli::kit::snap [expr {($y1 + $y2) / 2.0}]]
        lazuli::dev::port $net $layer [expr {$xm - 0.1}] [expr {$ym - 0.1}] \
            [expr {$xm + 0.1}] [expr {$ym + 0.1}]
    }

    if {[dict get $p dummies]} {
        draw_dummy_ties $p
    }
    if {[dict get $p guard]} {
        lazuli::guardring::draw [ring $p] [expr {![dict get $p dummies]}]
    }
}

# Joins the dummies' plates round the ring, TopMetal1 to TopMetal1 and
# Metal5 to Metal5, and takes both to SUB through one via stack, so each
# dummy is a shorted device on SUB.
proc lazuli::cappair::draw_dummy_ties {p} {
    set f [frame $p]
    set s [side $p]
    set inner [expr {$s / 2.0 - $lazuli::kit::cmim_inset}]
    set outer [expr {$s / 2.0 + $lazuli::kit::cmim_bottom}]
    set half 1.0

    set sites [ring_sites $p]
    lappend sites [lindex $sites 0]
    for {set k 0} {$k < [llength $sites] - 1} {incr k} {
        lassign [lindex $sites $k] i1 j1
        lassign [lindex $sites $k+1] i2 j2
        set xa [centre $p [expr {min($i1, $i2)}]]
        set xb [centre $p [expr {max($i1, $i2)}]]
        set ya [centre $p [expr {min($j1, $j2)}]]
        set yb [centre $p [expr {max($j1, $j2)}]]
        if {$j1 == $j2} {
            lazuli::dev::rect m6 [expr {$xa + $inner}] [expr {$ya - $half}] \
                [expr {$xb - $inner}] [expr {$ya + $half}]
            lazuli::dev::rect m5 [expr {$xa + $outer}] [expr {$ya - $half}] \
                [expr {$xb - $outer}] [expr {$ya + $half}]
        } else {
            lazuli::dev::rect m6 [expr {$xa - $half}] [expr {$ya + $inner}] \
                [expr {$xa + $half}] [expr {$yb - $inner}]
            lazuli::dev::rect m5 [expr {$xa - $half}] [expr {$ya + $outer}] \
                [expr {$xa + $half}] [expr {$yb - $outer}]
        }
    }

    # stack left of the first dummy, with both plates run out to it
    lassign [stack $p] x y
    lazuli::dev::rect m6 [expr {$x - 0.82}] [expr {$y - $half}] \
        [expr {-$inner}] [expr {$y + $half}]
    lazuli::dev::rect m5 [expr {$x - 0.41}] [expr {$y - $half}] \
        [expr {-$outer}] [expr {$y + $half}]
    lazuli::dev::stack_to_topmetal1 $x $y

    if {[dict get $p guard]} {
        set ring [ring $p]
        set edge [lindex [dict get $ring box] 0]
        lazuli::dev::rect m1 $edge [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    }
    lazuli::dev::port SUB m1 [expr {$x - 0.1}] [expr {$y - 0.1}] \
        [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ---- generator ---------------------------------------------------------

proc lazuli::cappair {args} {
    return [lazuli::cell::generate cappair $args]
}
