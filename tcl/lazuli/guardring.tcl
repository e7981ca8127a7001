# ----------------------------------------------------------------------
# guardring.tcl  closed ptap or ntap ring around a box
# ----------------------------------------------------------------------

namespace eval lazuli::guardring {}

lazuli::param::define guardring {
    {kind   enum {}   values {ptap ntap}}
    {box    box  {}}
    {width  real 0.50 min 0.30 max 5.0 grid 0.01}
    {pitch  real 0.50 min 0.34 max 5.0 grid 0.005}
    {nwell  bool 0}
    {net    name auto}
}

# ---- parameters -------------------------------------------------------

proc lazuli::guardring::check {arguments} {
    set p [lazuli::param::parse guardring $arguments]
    lassign [dict get $p box] x1 y1 x2 y2
    set minimum 0.5
    set tolerance [expr {$lazuli::kit::grid / 10.0}]
    if {$x2 - $x1 < $minimum - $tolerance || $y2 - $y1 < $minimum - $tolerance} {
        lazuli::param::fail guardring "parameter box = '[dict get $p box]' is\
            smaller than the minimum opening $minimum um"
    }
    if {[dict get $p nwell] && [dict get $p kind] ne "ntap"} {
        lazuli::param::fail guardring "parameter nwell = 1 needs kind ntap"
    }
    if {[dict get $p net] eq "auto"} {
        dict set p net [expr {[dict get $p kind] eq "ptap" ? "VSS" : "VDD"}]
    }
    return $p
}

proc lazuli::guardring::name {p} {
    lassign [dict get $p box] x1 y1 x2 y2
    set name guardring_[dict get $p kind]
    append name _[lazuli::param::tag [expr {$x2 - $x1}]]x
    append name [lazuli::param::tag [expr {$y2 - $y1}]]
    append name _w[lazuli::param::tag [dict get $p width]]
    append name _p[lazuli::param::tag [dict get $p pitch]]
    if {[dict get $p nwell]} {append name _nw}
    if {$x1 != 0 || $y1 != 0} {
        append name _at[lazuli::param::tag $x1]_[lazuli::param::tag $y1]
    }
    set default [expr {[dict get $p kind] eq "ptap" ? "VSS" : "VDD"}]
    if {[dict get $p net] ne $default} {append name _[dict get $p net]}
    return $name
}

# ---- geometry ----------------------------------------------------------

# Outer edge of the ring's diffusion.
proc lazuli::guardring::outer {p} {
    lassign [dict get $p box] x1 y1 x2 y2
    set w [dict get $p width]
    return [list [expr {$x1 - $w}] [expr {$y1 - $w}] \
                 [expr {$x2 + $w}] [expr {$y2 + $w}]]
}

# Outer edge of the whole cell, n-well or pSD included.
proc lazuli::guardring::extent {p} {
    lassign [outer $p] x1 y1 x2 y2
    if {[dict get $p kind] eq "ntap"} {
        set e $lazuli::kit::nwell_enclose
    } else {
        set e $lazuli::kit::psd_enclose
    }
    return [list [expr {$x1 - $e}] [expr {$y1 - $e}] \
                 [expr {$x2 + $e}] [expr {$y2 + $e}]]
}

# Contact centres along one centre line from a to b, both ends included,
# never closer than pitch.
proc lazuli::guardring::stations {a b pitch} {
    set grid $lazuli::kit::grid
    set result [list $a]
    set position [expr {$a + $pitch}]
    while {$position <= $b - $pitch + $grid / 2.0} {
        lappend result [lazuli::kit::snap $position]
        set position [expr {$position + $pitch}]
    }
    lappend result $b
    return $result
}

# Centres of every contact of the ring, corners once.
proc lazuli::guardring::contacts {p} {
    lassign [dict get $p box] x1 y1 x2 y2
    set half [expr {[dict get $p width] / 2.0}]
    set pitch [dict get $p pitch]
    set left   [lazuli::kit::snap [expr {$x1 - $half}]]
    set right  [lazuli::kit::snap [expr {$x2 + $half}]]
    set bottom [lazuli::kit::snap [expr {$y1 - $half}]]
    set top    [lazuli::kit::snap [expr {$y2 + $half}]]

    set points {}
    foreach x [stations $left $right $pitch] {
        lappend points [list $x $bottom] [list $x $top]
    }
    foreach y [lrange [stations $bottom $top $pitch] 1 end-1] {
        lappend points [list $left $y] [list $right $y]
    }
    return $points
}

# ---- views -------------------------------------------------------------

proc lazuli::guardring::spice {p} {
    set name [name $p]
    set net [dict get $p net]
    return [lazuli::spice::subckt $name [list $net] {} \
        "lazuli guardring [lazuli::spice::params_line $p]"]
}

proc lazuli::guardring::groups {p} {
    return [lazuli::views::json [dict create \
        cell   [name $p] \
        groups {} \
        rings  [list [ring_record $p]]]]
}

# Ring records of a generator's cell: its ring when guard is set.
proc lazuli::guardring::records {generator p} {
    if {![dict get $p guard]} {return {}}
    return [list [ring_record [lazuli::${generator}::ring $p]]]
}

proc lazuli::guardring::ring_record {p} {
    return [dict create \
        kind  [dict get $p kind] \
        net   [dict get $p net] \
        box   [dict get $p box] \
        width [dict get $p width] \
        pitch [dict get $p pitch]]
}

# ---- drawing -----------------------------------------------------------

# Draws the ring into the cell being edited. The ring's Metal1 covers the
# diffusion, so it is strapped all round.
proc lazuli::guardring::draw {p {label 1}} {
    lassign [dict get $p box] x1 y1 x2 y2
    lassign [outer $p] ox1 oy1 ox2 oy2
    if {[dict get $p kind] eq "ptap"} {
        set diffusion psd
        set cut psc
    } else {
        set diffusion nsd
        set cut nsc
    }

    # diffusion and metal, four sides
    foreach side [list \
            [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
            [list $ox1 $y1 $x1 $y2]   [list $x2 $y1 $ox2 $y2]] {
        lazuli::dev::rect $diffusion {*}$side
        lazuli::dev::rect m1 {*}$side
    }

    # contacts
    set half [expr {$lazuli::kit::contact / 2.0}]
    foreach point [contacts $p] {
        lassign $point x y
        lazuli::dev::rect $cut [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }

    # n-well, around the ring or over the whole opening
    if {[dict get $p kind] eq "ntap"} {
        set e $lazuli::kit::nwell_enclose
        set outside [list [expr {$ox1 - $e}] [expr {$oy1 - $e}] \
                          [expr {$ox2 + $e}] [expr {$oy2 + $e}]]
        if {[dict get $p nwell]} {
            lazuli::dev::rect nwell {*}$outside
        } else {
            lassign $outside nx1 ny1 nx2 ny2
            set ix1 [expr {$x1 + $e}]
            set iy1 [expr {$y1 + $e}]
            set ix2 [expr {$x2 - $e}]
            set iy2 [expr {$y2 - $e}]
            if {$ix2 - $ix1 <= 0 || $iy2 - $iy1 <= 0} {
                lazuli::dev::rect nwell {*}$outside
            } else {
                lazuli::dev::rect nwell $nx1 $ny1 $nx2 $iy1
                lazuli::dev::rect nwell $nx1 $iy2 $nx2 $ny2
                lazuli::dev::rect nwell $nx1 $iy1 $ix1 $iy2
                lazuli::dev::rect nwell $ix2 $iy1 $nx2 $iy2
            }
        }
    }

    if {$label} {
        set xm [lazuli::kit::snap [expr {($x1 + $x2) / 2.0}]]
        lazuli::dev::port [dict get $p net] m1 \
            [expr {$xm - 0.1}] $oy1 [expr {$xm + 0.1}] $y1
    }
}

# ---- generator ---------------------------------------------------------

proc lazuli::guardring {args} {
    return [lazuli::cell::generate guardring $args]
}
