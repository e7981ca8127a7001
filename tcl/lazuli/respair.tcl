# ----------------------------------------------------------------------
# respair.tcl  matched poly-resistor pair with end dummies
# ----------------------------------------------------------------------

namespace eval lazuli::respair {
    # routing rows beyond each head (um)
    variable first_row  0.45
    variable row_pitch  0.60
    variable lmax       250.0
    # width of the Metal1 stubs and of the Metal2 links and straps (um)
    variable stub_width 0.30
    variable link_width 0.30
}

lazuli::param::define respair {
    {type     enum {}  values {rsil rppd rhigh}}
    {r        real {}  min 1.0 max 1e7}
    {w        real 0.5 min 0.5 max 10.0 grid 0.01}
    {nseg     int  2   min 1 max 200}
    {pattern  enum centroid values {centroid interdigitated}}
    {run      int  1   min 1}
    {guard    bool 1}
}

# ---- parameters -------------------------------------------------------

proc lazuli::respair::check {arguments} {
    variable lmax
    set p [lazuli::param::parse respair $arguments]
    set type [dict get $p type]
    set w [dict get $p w]
    set nseg [dict get $p nseg]
    set pattern [dict get $p pattern]
    set run [dict get $p run]

    set r [dict get $p r]
    if {$r != round($r)} {
        lazuli::param::fail respair "parameter r = $r is not a whole number\
            of ohms"
    }

    set wmin [lazuli::kit::res $type wmin]
    if {$w < $wmin} {
        lazuli::param::fail respair "parameter w = $w is below the kit\
            minimum $wmin um for $type"
    }
    if {$pattern eq "interdigitated" && $run > 1} {
        lazuli::param::fail respair "parameter run = $run is above 1, and the\
            interdigitated pattern allows only run = 1"
    }
    if {$pattern eq "centroid" && $run == 1 && $nseg % 2 != 0} {
        lazuli::param::fail respair "parameter nseg = $nseg is odd, and the\
            centroid pattern needs an even count"
    }
    if {$pattern eq "centroid" && $nseg % (2 * $run) != 0} {
        lazuli::param::fail respair "parameter nseg = $nseg is not a multiple\
            of [expr {2 * $run}], and the centroid pattern with run = $run\
            needs a multiple of 2 run"
    }

    set l [segment_length $p]
    set lmin [lazuli::kit::res $type lmin]
    if {$l < $lmin} {
        lazuli::param::fail respair "parameter r = $r gives segments of\
            [format %.3f $l] um with nseg = $nseg, below the kit minimum\
            $lmin um"
    }
    if {$l > $lmax} {
        lazuli::param::fail respair "parameter r = $r gives segments of\
            [format %.3f $l] um with nseg = $nseg, above the generator\
            maximum $lmax um"
    }
    return $p
}

# Body length of each segment, on a 0.01 um grid so that the heads stay
# on the drawing grid. The wiring of a chain (Metal1 stubs, Metal2 links
# and straps) is taken from the requested value before it is shared out.
proc lazuli::respair::segment_length {p} {
    set ohms [expr {([dict get $p r] - [wiring_ohms $p A]) \
        / double([dict get $p nseg])}]
    set l [lazuli::kit::segment_length [dict get $p type] [dict get $p w] $ohms]
    return [lazuli::kit::snap $l 0.01]
}

# Resistance of each resistor as drawn, at the typical corner: its
# segments with their heads, and its wiring, which is the same for A and B.
proc lazuli::respair::drawn_ohms {p} {
    set l [segment_length $p]
    set segment [lazuli::kit::segment_ohms [dict get $p type] [dict get $p w] $l]
    return [expr {[dict get $p nseg] * $segment + [wiring_ohms $p A]}]
}

proc lazuli::respair::name {p} {
    set name respair_[dict get $p type]_[lazuli::param::ohms_tag [dict get $p r]]
    append name _w[lazuli::param::tag [dict get $p w]]
    append name _n[dict get $p nseg]
    append name _[expr {[dict get $p pattern] eq "centroid" ? "cc" : "id"}]
    if {[dict get $p run] > 1} {append name _r[dict get $p run]}
    if {![dict get $p guard]} {append name _bare}
    return $name
}

# ---- arrangement -------------------------------------------------------

# Column order, end dummies included: D ABBA ABBA ... D or D ABAB ... D.
# With run k each letter of the centroid pattern stands for k columns, in
# groups A^k B^2k A^k.
proc lazuli::respair::columns {p} {
    set nseg [dict get $p nseg]
    set run [dict get $p run]
    set order D
    if {[dict get $p pattern] eq "centroid"} {
        for {set i 0} {$i < $nseg / (2 * $run)} {incr i} {
            lappend order {*}[lrepeat $run A] {*}[lrepeat [expr {2 * $run}] B] \
                {*}[lrepeat $run A]
        }
    } else {
        for {set i 0} {$i < $nseg} {incr i} {lappend order A B}
    }
    lappend order D
    return $order
}

# End at which each chain enters its first column. A takes the near row
# at the top and B the near row at the bottom, and B enters at the top, so
# that both chains have as many links on the near rows as on the far ones.
proc lazuli::respair::entry {which} {
    return [expr {$which eq "A" ? "bottom" : "top"}]
}

proc lazuli::respair::opposite {end} {
    return [expr {$end eq "top" ? "bottom" : "top"}]
}

# Column indices of one resistor in the order of its chain. A runs left
# to right. In the centroid pattern B's columns lie run pitches inside
# A's at both ends, so B takes its first and its last pair in reverse,
# which lengthens its links by two pitches, all that A's span more at
# run 1. A longer reversal would lay two links of B on one row over each
# other, so the rest at a larger run is left to the straps of pins.
proc lazuli::respair::chain {p which} {
    set result {}
    set index 0
    foreach column [columns $p] {
        if {$column eq $which} {lappend result $index}
        incr index
    }
    if {$which eq "B" && [dict get $p pattern] eq "centroid" \
            && [llength $result] >= 4} {
        set result [lreplace $result 0 1 [lindex $result 1] [lindex $result 0]]
        set result [lreplace $result end-1 end \
            [lindex $result end] [lindex $result end-1]]
    }
    return $result
}

# Segments of one chain in its order: {column plus minus end}, the plus
# node lying at the end where the chain enters the segment.
proc lazuli::respair::segments {p which} {
    set nseg [dict get $p nseg]
    set end [entry $which]
    set index 1
    set result {}
    foreach column [chain $p $which] {
        set plus  [expr {$index == 1 ? "${which}1" : "${which}_[expr {$index - 1}]"}]
        set minus [expr {$index == $nseg ? "${which}2" : "${which}_$index"}]
        lappend result [list $column $plus $minus $end]
        set end [opposite $end]
        incr index
    }
    return $result
}

# Links of one chain: {from to end}, end being top or bottom, where the
# next segment is entered.
proc lazuli::respair::links {p which} {
    set result {}
    set previous {}
    foreach segment [segments $p $which] {
        lassign $segment column plus minus end
        if {$previous ne {}} {lappend result [list $previous $column $end]}
        set previous $column
    }
    return $result
}

# Terminal ends: {column end} of the first and the second terminal.
proc lazuli::respair::terminals {p which} {
    set segments [segments $p $which]
    lassign [lindex $segments 0] first_column plus minus first_end
    lassign [lindex $segments end] last_column plus minus last_end
    return [list [list $first_column $first_end] [list $last_column [opposite $last_end]]]
}

# Pitches that the links of one chain span, summed.
proc lazuli::respair::span {p which} {
    set total 0
    foreach link [links $p $which] {
        lassign $link from to
        incr total [expr {abs($to - $from)}]
    }
    return $total
}

# Column of each terminal's pin. A chain whose links span fewer pitches
# than the other's makes up the difference in Metal2 straps along its pin
# row, half at each terminal, pointing away from its other terminal. Only
# centroid pairs have such a difference: two pitches in the pair of two
# segments (A's link spans three pitches, B's one), and 2 (run - 1)
# pitches with a run above 1.
proc lazuli::respair::pins {p which} {
    set other [expr {$which eq "A" ? "B" : "A"}]
    set extra [expr {max(0, [span $p $other] - [span $p $which])}]
    lassign [terminals $p $which] first last
    set a [lindex $first 0]
    set b [lindex $last 0]
    set step [expr {$a <= $b ? 1 : -1}]
    set half [expr {$extra / 2}]
    return [list [expr {$a - $step * $half}] \
                 [expr {$b + $step * ($extra - $half)}]]
}

# ---- wiring ------------------------------------------------------------

# Column pitch (um).
proc lazuli::respair::pitch {p} {
    return [expr {[dict get $p w] + [lazuli::kit::res [dict get $p type] pitch_space]}]
}

# Distance from a head's contact centre to a routing row (um).
proc lazuli::respair::offset {row} {
    variable first_row
    variable row_pitch
    set steps [dict get {a 0 b 1 pin 2} $row]
    return [expr {$first_row + $steps * $row_pitch}]
}

# Wiring of one chain: Metal1 stubs from each head's contacts to its via,
# Metal2 links between columns, and Metal2 straps to the pins, as lengths
# in um, with the vias that join them. Each head carries one via; its
# contact cuts and its via are counted with the head (lazuli::kit::head_ohms).
proc lazuli::respair::wiring {p which} {
    set pitch [pitch $p]
    set stub 0.0
    set link 0.0
    set vias 0
    foreach item [links $p $which] {
        lassign $item from to end
        set stub [expr {$stub + 2.0 * [offset [row $which $end]]}]
        set link [expr {$link + abs($to - $from) * $pitch}]
        incr vias 2
    }
    set strap 0.0
    foreach terminal [terminals $p $which] pin [pins $p $which] {
        set stub [expr {$stub + [offset pin]}]
        set strap [expr {$strap + abs($pin - [lindex $terminal 0]) * $pitch}]
        incr vias
    }
    return [dict create stub_um $stub link_um $link strap_um $strap vias $vias]
}

# Resistance of one chain's wiring at the typical corner (ohm), beside
# its heads: the Metal1 and Metal2 lengths in squares at Magic's sheet
# resistance.
proc lazuli::respair::wiring_ohms {p which} {
    variable stub_width
    variable link_width
    set wiring [wiring $p $which]
    set metal2 [expr {[dict get $wiring link_um] + [dict get $wiring strap_um]}]
    return [expr {[dict get $wiring stub_um] / $stub_width * $lazuli::kit::metal1_ohms \
        + $metal2 / $link_width * $lazuli::kit::metal2_ohms}]
}

# ---- views -------------------------------------------------------------

proc lazuli::respair::spice {p} {
    set type [dict get $p type]
    set w [dict get $p w]
    set l [segment_length $p]
    set lines {}
    foreach which {A B} {
        set i 0
        foreach segment [segments $p $which] {
            lassign $segment column plus minus
            incr i
            lappend lines [lazuli::spice::resistor X$which$i $plus $minus SUB \
                $type $w $l]
        }
    }
    foreach side {L R} {
        set node [expr {[dict get $p guard] ? "SUB" : "DUMMY$side"}]
        lappend lines [lazuli::spice::resistor XD$side $node $node SUB \
            $type $w $l]
    }
    # A run of 1 is left out of the header, so that the views of pairs
    # drawn before the parameter existed stay as they were.
    set shown $p
    if {[dict get $p run] == 1} {dict unset shown run}
    return [lazuli::spice::subckt [name $p] {A1 A2 B1 B2 SUB} $lines \
        "lazuli respair [lazuli::spice::params_line $shown]"]
}

proc lazuli::respair::groups {p} {
    set nseg [dict get $p nseg]
    set members {}
    foreach which {A B} {
        lappend members [dict create name $which units $nseg \
            nets [list ${which}1 ${which}2]]
    }
    set dummy_nets [expr {[dict get $p guard] ? {SUB} : {DUMMYL DUMMYR}}]
    set record [dict create cell [name $p]]
    dict set record groups [list [dict create \
        name    pair \
        device  [dict get $p type] \
        pattern [dict get $p pattern] \
        w       [dict get $p w] \
        l       [segment_length $p] \
        members $members \
        dummies [dict create units 2 nets $dummy_nets]]]
    dict set record rings [lazuli::guardring::records respair $p]
    return [lazuli::views::json $record]
}

# ---- geometry ----------------------------------------------------------

# Column pitch, head extent and contact centres, with the array's lower
# left corner at the origin.
proc lazuli::respair::frame {p} {
    set type [dict get $p type]
    set w [dict get $p w]
    set l [segment_length $p]
    set head [lazuli::kit::res $type head]
    set pitch [pitch $p]
    set ncolumns [llength [columns $p]]
    set width [expr {$ncolumns * $pitch - [lazuli::kit::res $type pitch_space]}]
    set height [expr {$l + 2.0 * $head}]
    # contact centre sits a poly surround and half a contact from the end
    set inset [expr {0.07 + $lazuli::kit::contact / 2.0}]
    set bottom $inset
    set top [expr {$height - $inset}]
    return [dict create pitch $pitch width $width height $height \
        bottom $bottom top $top \
        row_a  [offset a] \
        row_b  [offset b] \
        row_pin [offset pin]]
}

proc lazuli::respair::column_x {p index} {
    set f [frame $p]
    return [lazuli::kit::snap [expr {[dict get $p w] / 2.0 + $index * [dict get $f pitch]}]]
}

# Row of one resistor's links at one end. A takes the near row at the
# top and B at the bottom, so both chains climb the same stub lengths.
proc lazuli::respair::row {which end} {
    if {($which eq "A") == ($end eq "top")} {return a}
    return b
}

# Height of a routing row at one end.
proc lazuli::respair::row_y {p end row} {
    set f [frame $p]
    set offset [dict get $f row_$row]
    if {$end eq "top"} {
        return [expr {[dict get $f top] + $offset}]
    }
    return [expr {[dict get $f bottom] - $offset}]
}

# Space from the array to the ring's opening, 0.12 um more than the kit's
# resistor-to-diffusion space.
proc lazuli::respair::clearance {p} {
    set space [lazuli::kit::res [dict get $p type] ring_space]
    return [lazuli::kit::snap [expr {$space + 0.12}] 0.01]
}

# The guard ring's parameters, its opening clear of every shape by the
# kit's resistor-to-diffusion space.
proc lazuli::respair::ring {p} {
    set f [frame $p]
    set margin [clearance $p]
    set x1 [expr {-$margin}]
    set x2 [expr {[dict get $f width] + $margin}]
    set y1 [expr {[row_y $p bottom pin] - 0.25 - $margin}]
    set y2 [expr {[row_y $p top pin] + 0.25 + $margin}]
    set box [list [lazuli::kit::snap $x1 0.01] [lazuli::kit::snap $y1 0.01] \
                  [lazuli::kit::snap $x2 0.01] [lazuli::kit::snap $y2 0.01]]
    return [dict create kind ptap box $box width 0.5 pitch 0.5 nwell 0 net SUB]
}

# The substrate tie of a bare pair, a ptap square under the left dummy
# within the routing rows, as far below the array as the ring's opening
# lies beside it.
proc lazuli::respair::tie {p} {
    set side [dict get [ring $p] width]
    set x [column_x $p 0]
    set top [expr {-[clearance $p]}]
    return [list [expr {$x - $side / 2.0}] [expr {$top - $side}] \
                 [expr {$x + $side / 2.0}] $top]
}

# ---- drawing -----------------------------------------------------------

proc lazuli::respair::draw {p} {
    set f [frame $p]
    set type [dict get $p type]
    set w [dict get $p w]
    set l [segment_length $p]
    set ncolumns [llength [columns $p]]

    lazuli::dev::resistor_array $type $w $l $ncolumns 0 0

    # links, Metal1 stubs up to a Metal2 row
    foreach which {A B} {
        foreach link [links $p $which] {
            lassign $link from to end
            set y [row_y $p $end [row $which $end]]
            foreach index [list $from $to] {
                stub $p $index $end $y
            }
            set xa [column_x $p [expr {min($from, $to)}]]
            set xb [column_x $p [expr {max($from, $to)}]]
            set half [expr {$lazuli::respair::link_width / 2.0}]
            lazuli::dev::rect m2 [expr {$xa - $half}] [expr {$y - $half}] \
                [expr {$xb + $half}] [expr {$y + $half}]
        }
    }

    # terminals on the outer row. A pin over its terminal's column gets a
    # pad 0.4 um square, which keeps the Metal2 space to a far-row link
    # that passes over the column. A pin off its column ends a strap as
    # wide as the links, without a pad, so that the strap's squares are
    # the ones that the wiring arithmetic counts.
    foreach which {A B} {
        set number 1
        foreach terminal [terminals $p $which] pin [pins $p $which] {
            lassign $terminal index end
            set y [row_y $p $end pin]
            stub $p $index $end $y
            set x [column_x $p $index]
            set xp [column_x $p $pin]
            if {$pin != $index} {
                set half [expr {$lazuli::respair::link_width / 2.0}]
                lazuli::dev::rect m2 [expr {min($x, $xp) - $half}] [expr {$y - $half}] \
                    [expr {max($x, $xp) + $half}] [expr {$y + $half}]
            } else {
                lazuli::dev::rect m2 [expr {$xp - 0.2}] [expr {$y - 0.2}] \
                    [expr {$xp + 0.2}] [expr {$y + 0.2}]
            }
            lazuli::dev::port $which$number m2 [expr {$xp - 0.1}] [expr {$y - 0.1}] \
                [expr {$xp + 0.1}] [expr {$y + 0.1}]
            incr number
        }
    }

    # dummies, heads joined over the body and tied to the ring, or
    # labelled with their own nets in a bare pair
    set ring [ring $p]
    lassign [dict get $ring box] rx1 ry1 rx2 ry2
    foreach index [list 0 [expr {$ncolumns - 1}]] edge [list $rx1 $rx2] \
            side {L R} {
        set x [column_x $p $index]
        set yb [expr {[dict get $f bottom] - 0.08}]
        set yt [expr {[dict get $f top] + 0.08}]
        lazuli::dev::rect m1 [expr {$x - 0.15}] $yb [expr {$x + 0.15}] $yt
        if {[dict get $p guard]} {
            lazuli::dev::rect m1 [expr {min($x, $edge)}] $yb \
                [expr {max($x, $edge)}] [expr {$yb + 0.3}]
        } else {
            lazuli::dev::label DUMMY$side m1 $x [expr {($yb + $yt) / 2.0}]
        }
    }

    if {[dict get $p guard]} {
        lazuli::guardring::draw $ring
    } else {
        draw_tie $p
    }
}

proc lazuli::respair::draw_tie {p} {
    lassign [tie $p] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    set half [expr {$lazuli::kit::contact / 2.0}]
    lazuli::dev::rect psd $x1 $y1 $x2 $y2
    lazuli::dev::rect psc [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
    lazuli::dev::port SUB m1 $x1 $y1 $x2 $y2
}

# Metal1 from a head's contact to a row, with a via at the row.
proc lazuli::respair::stub {p index end y} {
    variable stub_width
    set f [frame $p]
    set x [column_x $p $index]
    set yc [dict get $f $end]
    set half [expr {$stub_width / 2.0}]
    if {$end eq "top"} {
        lazuli::dev::rect m1 [expr {$x - $half}] [expr {$yc - 0.08}] \
            [expr {$x + $half}] [expr {$y + $half}]
    } else {
        lazuli::dev::rect m1 [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$yc + 0.08}]
    }
    lazuli::dev::via1 $x $y
}

# ---- generator ---------------------------------------------------------

proc lazuli::respair {args} {
    return [lazuli::cell::generate respair $args]
}
