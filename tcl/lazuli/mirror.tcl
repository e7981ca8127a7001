# ----------------------------------------------------------------------
# mirror.tcl  sg13_lv_pmos current-mirror row with end dummies
# ----------------------------------------------------------------------

namespace eval lazuli::mirror {
    # Metal3 rails below the row, and the clearance inside the ring (um)
    variable rail_width    0.30
    variable rail_space    0.30
    variable rail_gap      0.30
    variable strap_height  0.30
    variable tie_height    0.50
    variable margin        0.50
    variable fingers_max   128
    variable symbol_drains 6
}

# The kit's generator grows each gate by half of w and l from its centre,
# and Magic's 0.005 um grid then rounds a half step (w 0.155 draws 0.16),
# so w and l take the 0.01 um grid.
lazuli::param::define mirror {
    {w        real    {}       min 0.15 max 10.0 grid 0.01}
    {l        real    {}       min 0.13 max 10.0 grid 0.01}
    {fingers  int     2        min 2 max 16}
    {ratio    intlist {}       entries {2 6} min 1 max 16}
    {pattern  enum    centroid values {centroid interdigitated}}
    {guard    bool    1}
}

# ---- parameters -------------------------------------------------------

proc lazuli::mirror::check {arguments} {
    variable fingers_max
    set p [lazuli::param::parse mirror $arguments]
    set fingers [dict get $p fingers]
    set ratio [dict get $p ratio]

    # A narrow finger without the dogbone leaves its contact columns less
    # than 0.18 um below the gate strap (M1.b).
    if {[dict get $p w] < 0.24 - 1e-9 && [dict get $p l] >= 0.30 - 1e-9} {
        lazuli::param::fail mirror "parameter w = [dict get $p w] with\
            l = [dict get $p l] is below 0.24 um, the least width whose\
            contact columns clear the gate strap at a length of 0.3 um or more"
    }
    if {$fingers % 2 != 0} {
        lazuli::param::fail mirror "parameter fingers = $fingers is odd, and\
            a unit needs an even count to start and end on a source column"
    }
    set total [expr {$fingers * [tcl::mathop::+ {*}$ratio]}]
    if {$total > $fingers_max} {
        lazuli::param::fail mirror "parameter ratio = '$ratio' gives $total\
            fingers with fingers = $fingers, above the generator maximum\
            $fingers_max"
    }

    if {[dict get $p pattern] eq "interdigitated"} {
        set counts [group_counts $p]
        set order [lazuli::order::interleave $counts]
        set centre [expr {([llength $order] - 1) / 2.0}]
        set index 0
        foreach count $counts {
            set places [lsearch -all -exact $order $index]
            set offset [expr {abs([tcl::mathop::+ {*}$places] / double($count) - $centre)}]
            if {$offset > 0.5 + 1e-9} {
                lazuli::param::fail mirror "parameter ratio = '$ratio' with\
                    fingers = $fingers leaves D$index [format %.2f [expr {2.0 * $offset}]]\
                    finger pitches from the row's centre in an interdigitated\
                    row, more than one"
            }
            incr index
        }
    }
    if {[dict get $p pattern] eq "centroid"} {
        set odd {}
        set index 0
        foreach count [group_counts $p] {
            if {$count % 2} {lappend odd D$index}
            incr index
        }
        if {[llength $odd] > 1} {
            lazuli::param::fail mirror "parameter ratio = '$ratio' with\
                fingers = $fingers gives [join $odd {, }] an odd count of\
                two-finger groups, and the centroid pattern allows at most\
                one such member"
        }
    }
    return $p
}

proc lazuli::mirror::name {p} {
    set name mirror_w[lazuli::param::tag [dict get $p w]]
    append name _l[lazuli::param::tag [dict get $p l]]
    append name _f[dict get $p fingers]
    append name _r[join [dict get $p ratio] x]
    append name _[expr {[dict get $p pattern] eq "centroid" ? "cc" : "id"}]
    if {![dict get $p guard]} {append name _bare}
    return $name
}

# ---- arrangement -------------------------------------------------------

# Two-finger groups (drain columns) of each device.
proc lazuli::mirror::group_counts {p} {
    set half [expr {[dict get $p fingers] / 2}]
    return [lmap count [dict get $p ratio] {expr {$half * $count}}]
}

# Device of each group, left to right.
proc lazuli::mirror::order {p} {
    set counts [group_counts $p]
    if {[dict get $p pattern] eq "interdigitated"} {
        return [lazuli::order::interleave $counts]
    }
    return [lazuli::order::centroid $counts]
}

# Net of each source and drain column, end dummies included.
proc lazuli::mirror::columns {p} {
    set nets {VDD VDD}
    foreach device [order $p] {lappend nets D$device VDD}
    lappend nets VDD
    return $nets
}

proc lazuli::mirror::ports {p} {
    set ports {}
    for {set k 0} {$k < [llength [dict get $p ratio]]} {incr k} {
        lappend ports D$k
    }
    return [concat $ports G VDD]
}

# Nets of the symbol's pins D0 to D5, G and VDD, cut to the ports of a
# mirror of ratio's length. Inside tcleval xschem gives each net as ?1 NET,
# and the marks are dropped here. A pin past the last device must be left
# unconnected, where xschem names its net netN, because it is dropped.
proc lazuli::mirror::pins {words ratio} {
    variable symbol_drains
    set nets [lazuli::views::symbol_nets mirror $words]
    if {[catch {llength $ratio} count] || [llength $nets] != $symbol_drains + 2} {
        error "mirror: symbol nets '$nets' do not fit ratio = '$ratio'"
    }
    set ratio [lrange $ratio 0 end]
    for {set k $count} {$k < $symbol_drains} {incr k} {
        set net [lindex $nets $k]
        if {![regexp {^net[0-9]+$} $net]} {
            error "mirror: pin D$k is wired to $net, but ratio = '$ratio'\
                has only $count devices"
        }
    }
    return [concat [lrange $nets 0 [expr {$count - 1}]] [lrange $nets end-1 end]]
}

# ---- views -------------------------------------------------------------

proc lazuli::mirror::spice {p} {
    set w [dict get $p w]
    set l [dict get $p l]
    set lines {}
    set k 0
    foreach count [dict get $p ratio] {
        lappend lines [lazuli::spice::mos XM$k D$k G VDD VDD sg13_lv_pmos \
            $w $l [expr {[dict get $p fingers] * $count}]]
        incr k
    }
    foreach side {L R} {
        lappend lines [lazuli::spice::mos XD$side VDD VDD VDD VDD sg13_lv_pmos \
            $w $l 1]
    }
    return [lazuli::spice::subckt [name $p] [ports $p] $lines \
        "lazuli mirror [lazuli::spice::params_line $p]"]
}

# The JSON writer reads a one-element list as a plain string, so each
# one-net list is passed in braces to come out as an array.
proc lazuli::mirror::groups {p} {
    set members {}
    set k 0
    foreach count [dict get $p ratio] {
        lappend members [dict create \
            name  D$k \
            units [expr {[dict get $p fingers] * $count}] \
            nets  [list D$k]]
        incr k
    }
    set record [dict create cell [name $p]]
    dict set record groups [list [dict create \
        name    mirror \
        device  sg13_lv_pmos \
        pattern [dict get $p pattern] \
        w       [dict get $p w] \
        l       [dict get $p l] \
        members $members \
        dummies [dict create units 2 nets {VDD}]]]
    dict set record rings [lazuli::guardring::records mirror $p]
    return [lazuli::views::json $record]
}

# ---- geometry ----------------------------------------------------------

# Row origin, rails and ring opening. The ring opening's lower left corner
# is the origin, the rails lie above its bottom edge and the row above the
# rails.
proc lazuli::mirror::frame {p} {
    variable rail_width
    variable rail_space
    variable rail_gap
    variable strap_height
    variable margin
    set nf [expr {[llength [columns $p]] - 1}]
    set row [lazuli::kit::mos_frame [dict get $p w] [dict get $p l] $nf]
    set rails [llength [ports $p]]
    incr rails -1

    # pdiff starts 0.31 um inside the row's n-well edge
    set x0 [expr {$margin - 0.31}]
    set rails_top [expr {$margin + $rails * $rail_width + ($rails - 1) * $rail_space}]
    set y0 [expr {$rails_top + $rail_gap}]
    set gate_y [expr {$y0 + [dict get $row gate_y]}]
    set strap_top [expr {$gate_y - 0.08 + $strap_height}]
    set top [expr {max($strap_top, $y0 + [dict get $row poly_high]) + $margin}]
    set right [expr {$x0 + [dict get $row width] - 0.31 + $margin}]
    return [dict merge $row [dict create \
        nf        $nf \
        x0        $x0 \
        y0        $y0 \
        rails_top $rails_top \
        gate_abs  $gate_y \
        strap_top $strap_top \
        opening   [list 0 0 [hundredths $right] [hundredths $top]]]]
}

# A coordinate on the 0.01 um grid, written without rounding noise.
proc lazuli::mirror::hundredths {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

proc lazuli::mirror::column_x {f index} {
    return [expr {[dict get $f x0] + [dict get $f first] + $index * [dict get $f pitch]}]
}

proc lazuli::mirror::gate_x {f index} {
    return [expr {[column_x $f $index] + [dict get $f gate_offset]}]
}

# Rails from the row down: VDD, then D0 to DN. Returns {y1 y2}.
proc lazuli::mirror::rail_y {f net} {
    variable rail_width
    variable rail_space
    if {$net eq "VDD"} {
        set index 0
    } else {
        set index [expr {[string range $net 1 end] + 1}]
    }
    set y2 [expr {[dict get $f rails_top] - $index * ($rail_width + $rail_space)}]
    return [list [expr {$y2 - $rail_width}] $y2]
}

# The n-well tie of a bare row, an ntap strip above the gate strap over
# the length of the diffusion. Returns {x1 y1 x2 y2}. The strip keeps
# 0.22 um from the strap, because both are wide Metal1 on a long parallel
# run (M1.e).
proc lazuli::mirror::tie {p} {
    variable tie_height
    set f [frame $p]
    set x0 [dict get $f x0]
    set low [expr {max([dict get $f y0] + [dict get $f height],
        [dict get $f strap_top] + $lazuli::kit::metal1_wide)}]
    set y1 [expr {ceil($low * 100.0 - 1e-6) / 100.0}]
    return [list [hundredths [expr {$x0 + 0.31}]] $y1 \
        [hundredths [expr {$x0 + [dict get $f width] - 0.31}]] \
        [hundredths [expr {$y1 + $tie_height}]]]
}

proc lazuli::mirror::ring {p} {
    set f [frame $p]
    return [dict create kind ntap box [dict get $f opening] width 0.5 \
        pitch 0.5 nwell 1 net VDD]
}

# ---- drawing -----------------------------------------------------------

proc lazuli::mirror::draw {p} {
    set f [frame $p]
    set nets [columns $p]
    set nf [dict get $f nf]
    set y0 [dict get $f y0]
    set gate_y [dict get $f gate_abs]
    set half [dict get $f pad_half]

    lazuli::dev::pmos_row [dict get $p w] [dict get $p l] $nf [dict get $f x0] $y0

    # columns down to their rails on Metal2. The Metal1 landing reaches
    # 0.21 um below the contact, because a narrow finger's contact alone
    # is under the 0.09 um2 Metal1 area.
    set low [expr {$y0 + [dict get $f column_low]}]
    set index 0
    foreach net $nets {
        set x [column_x $f $index]
        lassign [rail_y $f $net] r1 r2
        lazuli::dev::rect m1 [expr {$x - 0.13}] [expr {$low - 0.21}] \
            [expr {$x + 0.13}] [expr {$low + 0.16}]
        lazuli::dev::rect m2 [expr {$x - 0.1}] $r1 [expr {$x + 0.1}] [expr {$low + 0.16}]
        lazuli::dev::rect via1 [expr {$x - 0.1}] [expr {$low - 0.09}] \
            [expr {$x + 0.1}] [expr {$low + 0.11}]
        set yv [expr {($r1 + $r2) / 2.0}]
        lazuli::dev::rect via2 [expr {$x - 0.1}] [expr {$yv - 0.1}] \
            [expr {$x + 0.1}] [expr {$yv + 0.1}]
        incr index
    }

    # rails, VDD out to the ring
    set first [expr {[column_x $f 0] - 0.15}]
    set last [expr {[column_x $f $nf] + 0.15}]
    lassign [dict get $f opening] ox1 oy1 ox2 oy2
    foreach net [concat VDD [lrange [ports $p] 0 end-2]] {
        lassign [rail_y $f $net] r1 r2
        set x1 $first
        set x2 $last
        if {$net eq "VDD" && [dict get $p guard]} {
            set x1 [expr {$ox1 - 0.45}]
            set x2 [expr {$ox2 + 0.45}]
        }
        lazuli::dev::rect m3 $x1 $r1 $x2 $r2
        lazuli::dev::port $net m3 $first $r1 [expr {$first + 0.3}] $r2
    }

    # gate strap over the active fingers
    set x1 [expr {[gate_x $f 1] - $half}]
    set x2 [expr {[gate_x $f [expr {$nf - 2}]] + $half}]
    lazuli::dev::rect m1 $x1 [expr {$gate_y - 0.08}] $x2 [dict get $f strap_top]
    set xm [lazuli::kit::snap [expr {($x1 + $x2) / 2.0}]]
    lazuli::dev::port G m1 [expr {$xm - 0.1}] [expr {$gate_y - 0.08}] \
        [expr {$xm + 0.1}] [dict get $f strap_top]

    # end dummies, gate tied to the outer source column, which in a bare
    # row reaches on up to the middle of the tie
    set high [expr {$y0 + [dict get $f column_high]}]
    set reach [expr {$gate_y + 0.08}]
    if {![dict get $p guard]} {
        lassign [tie $p] tx1 ty1 tx2 ty2
        set reach [expr {($ty1 + $ty2) / 2.0}]
    }
    foreach column [list 0 $nf] finger [list 0 [expr {$nf - 1}]] {
        set x [column_x $f $column]
        set xg [gate_x $f $finger]
        lazuli::dev::rect m1 [expr {$x - 0.13}] $high [expr {$x + 0.13}] $reach
        lazuli::dev::rect m1 [expr {min($x - 0.13, $xg - $half)}] \
            [expr {$gate_y - 0.08}] [expr {max($x + 0.13, $xg + $half)}] \
            [expr {$gate_y + 0.08}]
    }

    # ring, tied to the VDD rail at both sides, or the tie of a bare row
    # in its own n-well extension
    if {[dict get $p guard]} {
        set ring [ring $p]
        lazuli::guardring::draw $ring 0
        lassign [rail_y $f VDD] r1 r2
        set yv [expr {($r1 + $r2) / 2.0}]
        set side [expr {[dict get $ring width] / 2.0}]
        foreach x [list [expr {$ox1 - $side}] [expr {$ox2 + $side}]] {
            lazuli::dev::rect m2 [expr {$x - 0.2}] [expr {$yv - 0.2}] \
                [expr {$x + 0.2}] [expr {$yv + 0.2}]
            lazuli::dev::rect via1 [expr {$x - 0.1}] [expr {$yv - 0.1}] \
                [expr {$x + 0.1}] [expr {$yv + 0.1}]
            lazuli::dev::rect via2 [expr {$x - 0.1}] [expr {$yv - 0.1}] \
                [expr {$x + 0.1}] [expr {$yv + 0.1}]
        }
    } else {
        lazuli::cmos::draw_strip nsd nsc $tx1 $tx2 $ty1 $ty2
        lazuli::dev::rect nwell [dict get $f x0] $y0 \
            [expr {[dict get $f x0] + [dict get $f width]}] \
            [expr {$ty2 + $lazuli::kit::nwell_enclose}]
    }
}

# ---- generator ---------------------------------------------------------

proc lazuli::mirror {args} {
    return [lazuli::cell::generate mirror $args]
}
