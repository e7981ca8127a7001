# ----------------------------------------------------------------------
# cmos.tcl  NMOS and PMOS finger rows with channel routing
# ----------------------------------------------------------------------

# A cell is one row of NMOS fingers over a ptap strip and one row of PMOS
# fingers under an ntap strip in one n-well. Every terminal that is not
# on its row's rail reaches a Metal3 track of its net through a Metal2
# stub. Four channels hold the tracks, from the bottom: NMOS sources and
# drains, NMOS gates, PMOS gates, PMOS sources and drains. A stub never
# leaves its channel, so no two stubs of different rows can meet. A net
# with tracks in two channels, or a rail with any track, is joined by one
# Metal4 connector, and connectors keep apart from each other only.

namespace eval lazuli::cmos {
    variable strip        0.50
    variable track_width  0.20
    variable track_pitch  0.50
    variable track_gap    0.30
    variable strip_gap    0.40
    variable row_gap      0.30
    variable gate_gap     0.60
    variable nmos_space   0.30
    variable connector    0.42
    variable edge         0.51
    variable channels     {A Bn Bp C}
}

# ---- units and pins ----------------------------------------------------

# A unit is {w l left gate right}: one finger and the nets of its left
# column, its gate and its right column.
proc lazuli::cmos::check_unit {unit} {
    if {[llength $unit] != 5} {
        error "lazuli: MOS unit '$unit' is not {w l left gate right}"
    }
}

# Places the units of both rows left to right and returns one record a
# unit: type x w l left gate right frame.
proc lazuli::cmos::place {rows x0} {
    variable nmos_space
    set placed {}
    set ends {}
    foreach type {nmos pmos} {
        set x $x0
        foreach unit [dict get $rows $type] {
            check_unit $unit
            lassign $unit w l left gate right
            set frame [lazuli::kit::mos_unit $type $w $l]
            lappend placed [dict create type $type x [lazuli::kit::snap $x] \
                w $w l $l left $left gate $gate right $right frame $frame]
            set x [expr {$x + [dict get $frame width]}]
            if {$type eq "nmos"} {set x [expr {$x + $nmos_space}]}
        }
        lappend ends $x
    }
    return [list $placed [tcl::mathfunc::max {*}$ends]]
}

# Pins of every terminal that needs a track: net channel x.
proc lazuli::cmos::pins {units} {
    set pins {}
    foreach unit $units {
        set frame [dict get $unit frame]
        set x [dict get $unit x]
        set rail [expr {[dict get $unit type] eq "nmos" ? "VSS" : "VDD"}]
        set side [expr {[dict get $unit type] eq "nmos" ? "A" : "C"}]
        set gates [expr {[dict get $unit type] eq "nmos" ? "Bn" : "Bp"}]
        set left [expr {$x + [dict get $frame first]}]
        set right [expr {$left + [dict get $frame pitch]}]
        foreach net [list [dict get $unit left] [dict get $unit right]] \
                column [list $left $right] {
            if {$net ne $rail} {lappend pins [list $net $side $column]}
        }
        lappend pins [list [dict get $unit gate] $gates \
            [expr {$x + [dict get $frame gate_x]}]]
    }
    return $pins
}

# ---- plan ---------------------------------------------------------------

# The whole arrangement as numbers, without drawing: units, pins, tracks,
# connectors, strips and the cell's box.
proc lazuli::cmos::plan {rows} {
    variable strip
    variable track_pitch
    variable track_gap
    variable strip_gap
    variable row_gap
    variable gate_gap
    variable connector
    variable edge
    variable channels

    foreach type {nmos pmos} {
        if {![dict exists $rows $type] || ![llength [dict get $rows $type]]} {
            error "lazuli: a CMOS cell needs at least one $type unit"
        }
    }
    if {[dict exists $rows order] && ![dict exists $rows quiet]} {
        dict set rows quiet {VDD VSS}
    }
    lassign [place $rows $edge] units right
    set pins [pins $units]

    # channels and spans of each net
    set nets [dict create]
    foreach pin $pins {
        lassign $pin net channel x
        dict lappend nets $net [list $channel $x]
    }

    # connectors, each near the middle of its net's pins
    set connectors [dict create]
    set taken {}
    foreach net [lsort [dict keys $nets]] {
        set used [lsort -unique [lmap pin [dict get $nets $net] {lindex $pin 0}]]
        if {[llength $used] < 2 && $net ni {VDD VSS}} continue
        set xs [lmap pin [dict get $nets $net] {lindex $pin 1}]
        set want [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        set x [free_place $want $taken $connector $edge]
        lappend taken $x
        dict set connectors $net $x
    }

    # tracks: one a net and channel, packed left edge first
    set tracks {}
    foreach channel $channels {
        set spans {}
        dict for {net found} $nets {
            set xs {}
            foreach pin $found {
                if {[lindex $pin 0] eq $channel} {lappend xs [lindex $pin 1]}
            }
            if {![llength $xs]} continue
            if {[dict exists $connectors $net]} {lappend xs [dict get $connectors $net]}
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
            if {$x2 - $x1 < 0.8} {set x2 [expr {$x1 + 0.8}]}
            lappend spans [list $net [lazuli::kit::snap $x1] [lazuli::kit::snap $x2]]
        }
        if {[dict exists $rows order]} {
            set placed [ordered $spans [dict get $rows order] [dict get $rows quiet]]
        } else {
            set placed [pack $spans $track_gap]
        }
        set levels -1
        foreach item $placed {
            lassign $item net x1 x2 level
            set levels [expr {max($levels, $level)}]
            lappend tracks [dict create net $net channel $channel level $level \
                x1 $x1 x2 $x2]
        }
        dict set count $channel [expr {$levels + 1}]
    }

    # heights, from the ptap strip up
    set nmos [lmap unit $units {
        if {[dict get $unit type] ne "nmos"} continue
        dict get $unit frame
    }]
    set pmos [lmap unit $units {
        if {[dict get $unit type] ne "pmos"} continue
        dict get $unit frame
    }]
    set low [tcl::mathfunc::min {*}[lmap frame $nmos {dict get $frame column_low}]]
    set a_first [expr {$strip + $strip_gap}]
    set a_last [expr {$a_first + ([dict get $count A] - 1) * $track_pitch}]
    set y_nmos [expr {max($strip + $row_gap, $a_last + $row_gap) - ($low - 0.21)}]
    set gate_top [tcl::mathfunc::max {*}[lmap frame $nmos {
        expr {[dict get $frame gate_y] + 0.27}}]]
    set bn_first [expr {$y_nmos + $gate_top + $row_gap}]
    set bn_last [expr {$bn_first + ([dict get $count Bn] - 1) * $track_pitch}]
    set bp_first [expr {max($bn_first, $bn_last + $gate_gap)}]
    set bp_last [expr {$bp_first + ([dict get $count Bp] - 1) * $track_pitch}]
    set y_pmos [expr {max($bp_first, $bp_last + $row_gap) + 0.12}]
    set high [tcl::mathfunc::max {*}[lmap frame $pmos {dict get $frame column_high}]]
    set well_top [tcl::mathfunc::max {*}[lmap frame $pmos {dict get $frame height}]]
    set c_first [expr {$y_pmos + $high + 0.21 + $row_gap}]
    set c_last [expr {$c_first + ([dict get $count C] - 1) * $track_pitch}]
    set top_strip [expr {max($c_last + $strip_gap, $y_pmos + $high + 0.5,
        $y_pmos + $well_top)}]
    set first [dict create A $a_first Bn $bn_first Bp $bp_first C $c_first]

    set placed {}
    foreach track $tracks {
        set y [expr {[dict get $first [dict get $track channel]]
            + [dict get $track level] * $track_pitch}]
        dict set track y [lazuli::kit::snap $y]
        lappend placed $track
    }
    set units [lmap unit $units {
        set y [expr {[dict get $unit type] eq "nmos" ? $y_nmos : $y_pmos}]
        dict set unit y [lazuli::kit::snap $y]
        set unit
    }]

    set width [expr {max($right, [tcl::mathfunc::max 0 {*}[dict values $connectors]]
        + $connector) + $edge}]
    set width [lazuli::kit::snap [expr {ceil($width * 100.0 - 1e-6) / 100.0}] 0.01]
    set height [lazuli::kit::snap [expr {$top_strip + $strip}]]
    return [dict create \
        units      $units \
        pins       $pins \
        tracks     $placed \
        connectors $connectors \
        width      $width \
        height     $height \
        top_strip  [lazuli::kit::snap $top_strip] \
        well       [list 0 [lazuli::kit::snap $y_pmos] $width \
                         [lazuli::kit::snap [expr {$height + 0.31}]]]]
}

# Tracks packed left edge first, several to a level where they keep gap
# apart. Returns {net x1 x2 level} a track.
proc lazuli::cmos::pack {spans gap} {
    set levels {}
    set placed {}
    foreach span [lsort -real -index 1 [lsort -index 0 $spans]] {
        lassign $span net x1 x2
        set level 0
        while {$level < [llength $levels] && [lindex $levels $level] > $x1 - $gap} {
            incr level
        }
        if {$level == [llength $levels]} {
            lappend levels $x2
        } else {
            lset levels $level $x2
        }
        lappend placed [list $net $x1 $x2 $level]
    }
    return $placed
}

# Tracks one to a level in the order given, for nets whose neighbours
# matter. A - in the order leaves one level empty where it would fall
# between two nets that are not quiet, so that nets of opposite phase do
# not run side by side. Nets missing from the order follow.
proc lazuli::cmos::ordered {spans order quiet} {
    set table [dict create]
    foreach span $spans {dict set table [lindex $span 0] $span}
    set placed {}
    set level -1
    set gap 0
    set last_quiet 1
    foreach net [concat $order [lsort [dict keys $table]]] {
        if {$net eq "-"} {
            set gap 1
            continue
        }
        if {![dict exists $table $net]} continue
        set is_quiet [expr {$net in $quiet}]
        if {$gap && !$last_quiet && !$is_quiet} {incr level}
        set gap 0
        incr level
        lassign [dict get $table $net] net x1 x2
        lappend placed [list $net $x1 $x2 $level]
        dict unset table $net
        set last_quiet $is_quiet
    }
    return $placed
}

# The x nearest want that keeps space from every taken x.
proc lazuli::cmos::free_place {want taken space least} {
    set want [lazuli::kit::snap [expr {max($want, $least)}]]
    for {set step 0} {$step < 1000} {incr step} {
        foreach x [list [expr {$want + $step * $space}] [expr {$want - $step * $space}]] {
            if {$x < $least} continue
            set clear 1
            foreach other $taken {
                if {abs($other - $x) < $space - 1e-6} {set clear 0}
            }
            if {$clear} {return [lazuli::kit::snap $x]}
        }
    }
    error "lazuli: no free place for a connector near $want"
}

# Tracks of one net, lowest first.
proc lazuli::cmos::tracks_of {plan net} {
    set found [lmap track [dict get $plan tracks] {
        if {[dict get $track net] ne $net} continue
        set track
    }]
    return [lsort -real -command {apply {{a b} {
        expr {[dict get $a y] < [dict get $b y] ? -1 : [dict get $a y] > [dict get $b y]}
    }}} $found]
}

# ---- drawing ------------------------------------------------------------

proc lazuli::cmos::draw {rows ports} {
    variable strip
    variable track_width
    set plan [plan $rows]
    set width [dict get $plan width]
    set top_strip [dict get $plan top_strip]
    set height [dict get $plan height]
    set half [expr {$track_width / 2.0}]

    # strips and well
    set inset $lazuli::kit::nwell_enclose
    set x2 [expr {$width - $inset}]
    draw_strip psd psc $inset $x2 0 $strip
    draw_strip nsd nsc $inset $x2 $top_strip $height
    lazuli::dev::rect nwell {*}[dict get $plan well]

    # units, their rail drops and their stubs
    set tracks [dict create]
    foreach track [dict get $plan tracks] {
        dict set tracks [dict get $track net],[dict get $track channel] [dict get $track y]
    }
    foreach unit [dict get $plan units] {
        draw_unit $unit $tracks $strip $top_strip
    }

    # tracks
    foreach track [dict get $plan tracks] {
        set y [dict get $track y]
        lazuli::dev::rect m3 [dict get $track x1] [expr {$y - $half}] \
            [dict get $track x2] [expr {$y + $half}]
    }

    # connectors, rails down to their strips
    dict for {net x} [dict get $plan connectors] {
        set ys [lmap track [tracks_of $plan $net] {dict get $track y}]
        foreach y $ys {lazuli::dev::cut via3 $x $y}
        if {$net eq "VSS"} {
            set y [expr {$strip / 2.0}]
            lazuli::dev::stack_to_metal4 $x $y
            lappend ys $y
        } elseif {$net eq "VDD"} {
            set y [expr {$top_strip + $strip / 2.0}]
            lazuli::dev::stack_to_metal4 $x $y
            lappend ys $y
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        lazuli::dev::rect m4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }

    # other nets are named on their lowest track, for the geometry check
    foreach net [lsort -unique [lmap track [dict get $plan tracks] {dict get $track net}]] {
        if {$net in $ports || $net in {VDD VSS}} continue
        set track [lindex [tracks_of $plan $net] 0]
        lazuli::dev::label $net m3 [expr {[dict get $track x1] + 0.15}] [dict get $track y]
    }

    # ports: rails on their strips, signals on their lowest track
    foreach net $ports {
        if {$net eq "VSS"} {
            lazuli::dev::port VSS m1 $inset 0 [expr {$inset + 0.4}] $strip
        } elseif {$net eq "VDD"} {
            lazuli::dev::port VDD m1 $inset $top_strip [expr {$inset + 0.4}] $height
        } else {
            set found [tracks_of $plan $net]
            if {![llength $found]} {
                error "lazuli: port $net reaches no track"
            }
            set track [lindex $found 0]
            set x1 [dict get $track x1]
            set y [dict get $track y]
            lazuli::dev::port $net m3 $x1 [expr {$y - $half}] \
                [expr {$x1 + 0.3}] [expr {$y + $half}]
        }
    }
    return $plan
}

# A tap strip: diffusion and Metal1 over the whole length, contacts at a
# 0.5 um pitch along its middle.
proc lazuli::cmos::draw_strip {diffusion cut x1 x2 y1 y2} {
    lazuli::dev::rect $diffusion $x1 $y1 $x2 $y2
    lazuli::dev::rect m1 $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    set count [expr {int(floor(($x2 - $x1 - 0.5) / 0.5 + 1e-6)) + 1}]
    set start [expr {($x1 + $x2 - ($count - 1) * 0.5) / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$start + $k * 0.5}]
        lazuli::dev::rect $cut [expr {$x - 0.08}] [expr {$y - 0.08}] \
            [expr {$x + 0.08}] [expr {$y + 0.08}]
    }
}

proc lazuli::cmos::draw_unit {unit tracks strip top_strip} {
    set type [dict get $unit type]
    set frame [dict get $unit frame]
    set x [dict get $unit x]
    set y [dict get $unit y]
    lazuli::dev::mos_unit $type [dict get $unit w] [dict get $unit l] $x $y

    set left [expr {$x + [dict get $frame first]}]
    set right [expr {$left + [dict get $frame pitch]}]
    set low [expr {$y + [dict get $frame column_low]}]
    set high [expr {$y + [dict get $frame column_high]}]
    set gate_x [expr {$x + [dict get $frame gate_x]}]
    set gate_y [expr {$y + [dict get $frame gate_y]}]
    set pad [dict get $frame pad_half]

    # sources and drains: the rail by Metal1, any other net by a stub
    foreach net [list [dict get $unit left] [dict get $unit right]] column [list $left $right] {
        if {$type eq "nmos"} {
            if {$net eq "VSS"} {
                lazuli::dev::rect m1 [expr {$column - 0.13}] [expr {$strip / 2.0}] \
                    [expr {$column + 0.13}] [expr {$low + 0.05}]
                continue
            }
            set track [dict get $tracks $net,A]
            lazuli::dev::rect m1 [expr {$column - 0.13}] [expr {$low - 0.21}] \
                [expr {$column + 0.13}] [expr {$low + 0.16}]
            lazuli::dev::cut via1 $column [expr {$low + 0.01}]
            lazuli::dev::rect m2 [expr {$column - 0.1}] [expr {$track - 0.15}] \
                [expr {$column + 0.1}] [expr {$low + 0.16}]
        } else {
            if {$net eq "VDD"} {
                lazuli::dev::rect m1 [expr {$column - 0.13}] [expr {$high - 0.05}] \
                    [expr {$column + 0.13}] [expr {$top_strip + $strip / 2.0}]
                continue
            }
            set track [dict get $tracks $net,C]
            lazuli::dev::rect m1 [expr {$column - 0.13}] [expr {$high - 0.16}] \
                [expr {$column + 0.13}] [expr {$high + 0.21}]
            lazuli::dev::cut via1 $column [expr {$high - 0.01}]
            lazuli::dev::rect m2 [expr {$column - 0.1}] [expr {$high - 0.16}] \
                [expr {$column + 0.1}] [expr {$track + 0.15}]
        }
        lazuli::dev::cut via2 $column $track
    }

    # gate: a landing over the kit's pad, then a stub into the gate channel
    set net [dict get $unit gate]
    set halfwidth $pad
    if {$type eq "nmos"} {
        set track [dict get $tracks $net,Bn]
        lazuli::dev::rect m1 [expr {$gate_x - $halfwidth}] [expr {$gate_y - 0.08}] \
            [expr {$gate_x + $halfwidth}] [expr {$gate_y + 0.27}]
        lazuli::dev::cut via1 $gate_x [expr {$gate_y + 0.12}]
        lazuli::dev::rect m2 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.03}] \
            [expr {$gate_x + 0.1}] [expr {$track + 0.15}]
    } else {
        set track [dict get $tracks $net,Bp]
        lazuli::dev::rect m1 [expr {$gate_x - $halfwidth}] [expr {$gate_y - 0.27}] \
            [expr {$gate_x + $halfwidth}] [expr {$gate_y + 0.08}]
        lazuli::dev::cut via1 $gate_x [expr {$gate_y - 0.12}]
        lazuli::dev::rect m2 [expr {$gate_x - 0.1}] [expr {$track - 0.15}] \
            [expr {$gate_x + 0.1}] [expr {$gate_y + 0.03}]
    }
    lazuli::dev::cut via2 $gate_x $track
}

# ---- orders ---------------------------------------------------------------

# A centroid order of even counts, for rows whose members all split in
# two.
proc lazuli::cmos::centroid_order {counts} {
    foreach count $counts {
        if {$count % 2} {error "lazuli: centroid order needs even counts, not $counts"}
    }
    return [lazuli::order::centroid $counts]
}

# ---- descriptions -------------------------------------------------------

# A centroid group of one row for the geometry check, without dummies.
# Each member is {name units nets}.
proc lazuli::cmos::group {name type w l members} {
    return [dict create \
        name    $name \
        device  sg13_lv_$type \
        pattern centroid \
        w       $w \
        l       $l \
        members [lmap member $members {
            lassign $member member_name units nets
            dict create name $member_name units $units nets $nets
        }] \
        dummies [dict create units 0 nets {}]]
}

# ---- devices ----------------------------------------------------------

# A device is {name type drain gate source w l m}, type nmos or pmos. The
# SPICE lines of a list of devices, each body on its row's rail.
proc lazuli::cmos::spice_lines {devices} {
    set lines {}
    foreach device $devices {
        lassign $device name type drain gate source w l m
        set bulk [expr {$type eq "nmos" ? "VSS" : "VDD"}]
        lappend lines [lazuli::spice::mos X$name $drain $gate $source $bulk \
            sg13_lv_$type $w $l $m]
    }
    return $lines
}

# Units of one row: every finger of each named device in the order given,
# a device's fingers side by side where a name repeats in order.
proc lazuli::cmos::row {devices type order} {
    set table [dict create]
    foreach device $devices {
        lassign $device name kind drain gate source w l m
        if {$kind eq $type} {dict set table $name $device}
    }
    set units {}
    set used [dict create]
    foreach name $order {
        if {![dict exists $table $name]} {
            error "lazuli: no $type device $name to place"
        }
        lassign [dict get $table $name] name kind drain gate source w l m
        dict incr used $name
        lappend units [list $w $l $source $gate $drain]
    }
    dict for {name device} $table {
        set m [lindex $device 7]
        set placed [expr {[dict exists $used $name] ? [dict get $used $name] : 0}]
        if {$placed != $m} {
            error "lazuli: $type device $name has $m fingers, and $placed are placed"
        }
    }
    return $units
}

# Each name repeated by its device's finger count, in table order.
proc lazuli::cmos::in_order {devices type} {
    set order {}
    foreach device $devices {
        lassign $device name kind drain gate source w l m
        if {$kind ne $type} continue
        for {set k 0} {$k < $m} {incr k} {lappend order $name}
    }
    return $order
}
