# ----------------------------------------------------------------------
# arithmetic.test  resistance arithmetic and cell-name tags
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top tcl]
package require lazuli

# ---- hand figures -----------------------------------------------------------

# Kit figures typed from the model cards, not read from lazuli::kit.
set figures {
    rsil  {rsh    7.0  dw  0.010  rz  4.5}
    rppd  {rsh  260.0  dw  0.006  rz 35.0}
    rhigh {rsh 1360.0  dw -0.040  rz 80.0}
}

proc figure {type key} {
    return [dict get $::figures $type $key]
}

# One head as extracted, with its contact cuts written out, and the
# extraction's 0.0448 ohm for each um of the contacts' Metal1 strip
# beyond 0.38 um.
proc hand_head {type w cuts} {
    return [expr {([figure $type rz] - 4.5) / $w + 15.0 / $cuts + 9.0
        + 0.0448 * ($w - 0.38)}]
}

proc hand_segment {type w cuts l} {
    set body [expr {[figure $type rsh] * $l / ($w + 2.0 * [figure $type dw])}]
    return [expr {$body + 2.0 * [hand_head $type $w $cuts]}]
}

proc hand_length {type w cuts ohms} {
    set width [expr {$w + 2.0 * [figure $type dw]}]
    return [expr {($ohms - 2.0 * [hand_head $type $w $cuts]) * $width / [figure $type rsh]}]
}

# Returns ok when two values agree to a relative tolerance.
proc close_to {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {return ok}
    return "$value, expected $expected"
}

# ---- contact cuts -----------------------------------------------------------

# Cuts step at w = 0.30, 0.64 and 0.98 um, where (w - 0.14 + 0.18) is a
# whole number of 0.34 um steps.
foreach {w cuts} {
    0.20   1
    0.29   1
    0.30   1
    0.5    1
    0.63   1
    0.64   2
    0.97   2
    0.98   3
    1.0    3
    10.0  29
} {
    test arith-cuts-w$w "contact cuts across a head of $w um" -body {
        lazuli::kit::head_cuts $w
    } -result $cuts
}

# ---- one segment --------------------------------------------------------------

# Expected ohms in closed form: body rsh l/(w + 2 dw) plus two heads.
foreach {type w cuts l ohms} {
    rsil   0.5   1  10   182.626137
    rsil   1.0   3  10    96.683003
    rppd   0.5   1   4  2201.260752
    rppd   1.0   3   4  1116.723536
    rppd  10.0  29  20   545.373183
    rhigh  0.5   1   2  6826.201228
    rhigh  1.0   3   2  3135.577291
} {
    test arith-segment-$type-w$w "one $type segment, w $w l $l" -body {
        list [close_to [hand_segment $type $w $cuts $l] $ohms 1e-8] \
             [close_to [lazuli::kit::segment_ohms $type $w $l] $ohms 1e-8]
    } -result {ok ok}
}

test arith-head-rppd-w1 {one rppd head across 1 um} -body {
    close_to [lazuli::kit::head_ohms rppd 1.0] [expr {30.5 + 5.0 + 9.0 + 0.0448 * 0.62}]
} -result ok

test arith-head-rsil-w0p5 {an rsil head keeps no model remainder} -body {
    close_to [lazuli::kit::head_ohms rsil 0.5] [expr {24.0 + 0.0448 * 0.12}]
} -result ok

# ---- segment length ------------------------------------------------------------

foreach {type w cuts} {
    rsil   0.5  1
    rsil   1.0  3
    rppd   0.5  1
    rppd   1.0  3
    rhigh  0.5  1
    rhigh  1.0  3
} {
    foreach ohms {500.0 5000.0} {
        test arith-length-$type-w$w-[expr {int($ohms)}] \
                "segment length of $type, w $w, for $ohms ohm" -body {
            set l [lazuli::kit::segment_length $type $w $ohms]
            list [close_to $l [hand_length $type $w $cuts $ohms]] \
                 [close_to [lazuli::kit::segment_ohms $type $w $l] $ohms]
        } -result {ok ok}
    }
}

# ---- wiring ---------------------------------------------------------------------

# Wiring of chain A in closed form (ohm): Metal1 stubs 0.3 um wide from
# each head's contacts to a row 0.45 um (near) or 1.05 um (far) beyond
# them, or to the pins 1.65 um beyond them, at 0.110 ohm/sq, and Metal2
# links 0.3 um wide at 0.088 ohm/sq. A's links alternate near and far,
# starting near, and span 2 nseg - 1 column pitches in the centroid
# pattern at any run and 2 (nseg - 1) interdigitated.
set spaces {rsil 0.18 rppd 0.48 rhigh 0.48}

proc hand_wiring {type w nseg pattern} {
    set pitch [expr {$w + [dict get $::spaces $type]}]
    set links [expr {$nseg - 1}]
    set near [expr {($links + 1) / 2}]
    set far [expr {$links / 2}]
    set stub [expr {2.0 * ($near * 0.45 + $far * 1.05) + 2.0 * 1.65}]
    if {$links == 0} {
        set span 0
    } elseif {$pattern eq "centroid"} {
        set span [expr {2 * $nseg - 1}]
    } else {
        set span [expr {2 * ($nseg - 1)}]
    }
    return [expr {$stub / 0.3 * 0.110 + $span * $pitch / 0.3 * 0.088}]
}

foreach {label parameters} {
    small  {type rppd  r 10000  w 0.5 nseg 4  pattern centroid}
    medium {type rhigh r 200000 w 1.0 nseg 6  pattern interdigitated}
    ppf    {type rsil  r 60000  w 0.5 nseg 48 pattern centroid run 8}
    abba   {type rsil  r 60000  w 0.5 nseg 50 pattern centroid}
    one    {type rsil  r 500    w 0.5 nseg 1  pattern interdigitated}
    two    {type rsil  r 500    w 0.5 nseg 2  pattern centroid}
    run2   {type rppd  r 10000  w 0.5 nseg 4  pattern centroid run 2}
} {
    test arith-wiring-$label "wiring of the $label pair in closed form" -body {
        set p [lazuli::respair::check $parameters]
        close_to [lazuli::respair::wiring_ohms $p A] \
            [hand_wiring {*}[dict values [dict filter $p key type w nseg pattern]]]
    } -result ok
}

# The two chains of a pair must be wired alike: the same Metal1 and
# Metal2 lengths and the same vias. 300 sizes drawn with a fixed seed
# within the parameter bounds, and the two-segment centroid pair, whose
# B makes up its shorter link in straps.
proc random_pair {} {
    while 1 {
        set type [lindex {rsil rppd rhigh} [expr {int(rand() * 3)}]]
        set w [expr {(50 + int(rand() * 951)) / 100.0}]
        set pattern [lindex {centroid interdigitated} [expr {int(rand() * 2)}]]
        set nseg [expr {1 + int(rand() * 60)}]
        if {$pattern eq "centroid" && $nseg % 2} {incr nseg}
        # a resistance that gives segments of 2 to 200 um, with 10 ohm a
        # segment for the wiring; a size that the check refuses (above
        # 10 MOhm) is drawn again
        set l [expr {2.0 + rand() * 198.0}]
        set ohms [lazuli::kit::segment_ohms $type $w $l]
        set r [expr {round($nseg * ($ohms + 10.0))}]
        set parameters [list type $type r $r w $w nseg $nseg pattern $pattern]
        if {![catch {lazuli::respair::check $parameters}]} {return $parameters}
    }
}

# A centroid size with a run of 2 to 12 and one to six groups of
# 2 run segments of each resistor, drawn as random_pair draws the rest.
proc random_run_pair {} {
    while 1 {
        set type [lindex {rsil rppd rhigh} [expr {int(rand() * 3)}]]
        set w [expr {(50 + int(rand() * 951)) / 100.0}]
        set run [expr {2 + int(rand() * 11)}]
        set nseg [expr {2 * $run * (1 + int(rand() * 6))}]
        set l [expr {2.0 + rand() * 198.0}]
        set ohms [lazuli::kit::segment_ohms $type $w $l]
        set r [expr {round($nseg * ($ohms + 10.0))}]
        set parameters [list type $type r $r w $w nseg $nseg pattern centroid \
            run $run]
        if {![catch {lazuli::respair::check $parameters}]} {return $parameters}
    }
}

expr {srand(8)}
set pairs {{type rsil r 500 w 0.5 nseg 2 pattern centroid}}
for {set i 0} {$i < 300} {incr i} {lappend pairs [random_pair]}

expr {srand(48)}
set run_pairs {}
for {set i 0} {$i < 300} {incr i} {lappend run_pairs [random_run_pair]}

# ---- checks over many sizes ------------------------------------------------------

proc unequal_wiring {sizes} {
    set bad {}
    foreach parameters $sizes {
        set p [lazuli::respair::check $parameters]
        set a [lazuli::respair::wiring $p A]
        set b [lazuli::respair::wiring $p B]
        set la [expr {[dict get $a link_um] + [dict get $a strap_um]}]
        set lb [expr {[dict get $b link_um] + [dict get $b strap_um]}]
        if {abs([dict get $a stub_um] - [dict get $b stub_um]) > 1e-9
                || abs($la - $lb) > 1e-9 || [dict get $a vias] != [dict get $b vias]
                || abs([lazuli::respair::wiring_ohms $p A]
                       - [lazuli::respair::wiring_ohms $p B]) > 1e-9} {
            lappend bad "$parameters: A $a, B $b"
        }
    }
    return [join $bad \n]
}

# Each chain visits its own columns once, and its links alternate ends,
# the first at the end opposite its entry.
proc bad_chains {sizes} {
    set bad {}
    foreach parameters $sizes {
        set p [lazuli::respair::check $parameters]
        foreach which {A B} {
            set chain [lazuli::respair::chain $p $which]
            set columns [lazuli::respair::columns $p]
            set own [lsearch -all $columns $which]
            if {[lsort -integer $chain] ne $own} {
                lappend bad "$parameters: $which visits $chain of $own"
            }
            set end [lazuli::respair::entry $which]
            foreach link [lazuli::respair::links $p $which] {
                if {[lindex $link 2] eq $end} {
                    lappend bad "$parameters: $which link $link at its entry end"
                }
                set end [lindex $link 2]
            }
        }
    }
    return [join $bad \n]
}

# Two links of one chain at one end lie on one routing row, so their
# column spans must not meet.
proc overlapping_links {sizes} {
    set bad {}
    foreach parameters $sizes {
        set p [lazuli::respair::check $parameters]
        foreach which {A B} {
            foreach end {top bottom} {
                set spans {}
                foreach link [lazuli::respair::links $p $which] {
                    lassign $link from to at
                    if {$at eq $end} {
                        lappend spans [list [expr {min($from, $to)}] [expr {max($from, $to)}]]
                    }
                }
                set last -1
                foreach span [lsort -integer -index 0 $spans] {
                    if {[lindex $span 0] <= $last} {
                        lappend bad "$parameters: $which links at the $end meet at $span"
                    }
                    set last [lindex $span 1]
                }
            }
        }
    }
    return [join $bad \n]
}

# Links of A and B on the near and on the far rows, counted.
proc unequal_rows {sizes} {
    set bad {}
    foreach parameters $sizes {
        set p [lazuli::respair::check $parameters]
        set counts {}
        foreach which {A B} {
            set count [dict create a 0 b 0]
            foreach link [lazuli::respair::links $p $which] {
                dict incr count [lazuli::respair::row $which [lindex $link 2]]
            }
            lappend counts $count
        }
        if {[lindex $counts 0] ne [lindex $counts 1]} {
            lappend bad "$parameters: A [lindex $counts 0], B [lindex $counts 1]"
        }
    }
    return [join $bad \n]
}

# Pins of one end lie at least 3 column pitches apart or on different
# ends, so that their 0.4 um pads keep the Metal2 space.
proc shared_pins {sizes} {
    set bad {}
    foreach parameters $sizes {
        set p [lazuli::respair::check $parameters]
        set places {}
        foreach which {A B} {
            foreach terminal [lazuli::respair::terminals $p $which] \
                    pin [lazuli::respair::pins $p $which] {
                lappend places [list [lindex $terminal 1] $pin]
            }
        }
        if {[llength [lsort -unique $places]] != 4} {
            lappend bad "$parameters: $places"
        }
    }
    return [join $bad \n]
}

test arith-wiring-equal {A and B have equal wiring at 301 sizes} -body {
    unequal_wiring $pairs
} -result {}

test arith-wiring-links {each chain visits its columns once, alternating ends} -body {
    bad_chains $pairs
} -result {}

test arith-wiring-overlap {links of one chain on one row never meet} -body {
    overlapping_links $pairs
} -result {}

test arith-wiring-rows {A and B have as many links on the near and far rows} -body {
    unequal_rows $pairs
} -result {}

test arith-wiring-straps {only the two-segment centroid pair has straps} -body {
    set strapped {}
    foreach parameters $pairs {
        set p [lazuli::respair::check $parameters]
        foreach which {A B} {
            if {[dict get [lazuli::respair::wiring $p $which] strap_um] > 0} {
                lappend strapped "[dict get $p nseg] [dict get $p pattern] $which"
            }
        }
    }
    lsort -unique $strapped
} -result {{2 centroid B}}

test arith-wiring-pins {no two pins share a place} -body {
    shared_pins $pairs
} -result {}

# ---- runs ---------------------------------------------------------------------------

foreach {label parameters columns} {
    abba   {nseg 4 pattern centroid}        {D A B B A A B B A D}
    run2   {nseg 4 pattern centroid run 2}  {D A A B B B B A A D}
    run2x2 {nseg 8 pattern centroid run 2}  {D A A B B B B A A A A B B B B A A D}
    run3   {nseg 6 pattern centroid run 3}  {D A A A B B B B B B A A A D}
} {
    test arith-columns-$label "columns of a pair with $parameters" -body {
        lazuli::respair::columns [lazuli::respair::check \
            [concat {type rsil r 5000 w 0.5} $parameters]]
    } -result $columns
}

# B enters one column in from its first pair and leaves one column in
# from its last, at every run.
foreach {label parameters a b} {
    abba   {nseg 4 pattern centroid}        {1 4 5 8}         {3 2 7 6}
    run2   {nseg 4 pattern centroid run 2}  {1 2 7 8}         {4 3 6 5}
    run2x2 {nseg 8 pattern centroid run 2}  {1 2 7 8 9 10 15 16} {4 3 5 6 11 12 14 13}
    run3   {nseg 6 pattern centroid run 3}  {1 2 3 10 11 12} {5 4 6 7 9 8}
} {
    test arith-chains-$label "chains of a pair with $parameters" -body {
        set p [lazuli::respair::check [concat {type rsil r 5000 w 0.5} $parameters]]
        list [lazuli::respair::chain $p A] [lazuli::respair::chain $p B]
    } -result [list $a $b]
}

# Column boundaries between A and B: two in each ABBA group, and six in
# the PPF pair's 48 segments at run 8.
test arith-run-boundaries {A-to-B boundaries of the PPF pair at run 1 and 8} -body {
    lmap parameters {
        {type rsil r 60000 w 0.5 nseg 50 pattern centroid}
        {type rsil r 60000 w 0.5 nseg 48 pattern centroid run 8}
    } {
        set columns [lazuli::respair::columns [lazuli::respair::check $parameters]]
        set count 0
        foreach left [lrange $columns 0 end-1] right [lrange $columns 1 end] {
            if {"$left$right" in {AB BA}} {incr count}
        }
        set count
    }
} -result {50 6}

test arith-run-centroid {A and B share the centroid of their columns at every run} -body {
    set bad {}
    foreach parameters $run_pairs {
        set columns [lazuli::respair::columns [lazuli::respair::check $parameters]]
        set sums {}
        foreach which {A B} {
            set sum 0
            foreach index [lsearch -all $columns $which] {incr sum $index}
            lappend sums $sum
        }
        if {[lindex $sums 0] != [lindex $sums 1]} {lappend bad "$parameters: $sums"}
    }
    join $bad \n
} -result {}

test arith-run-wiring-equal {A and B have equal wiring at 300 sizes with a run} -body {
    unequal_wiring $run_pairs
} -result {}

test arith-run-wiring-links {each chain visits its columns once at 300 sizes with a run} -body {
    bad_chains $run_pairs
} -result {}

test arith-run-wiring-overlap {links of one chain on one row never meet with a run} -body {
    overlapping_links $run_pairs
} -result {}

test arith-run-wiring-rows {near and far links of A and B agree with a run} -body {
    unequal_rows $run_pairs
} -result {}

# A keeps its pins over its end columns, and B's straps make up
# 2 (run - 1) pitches, half at each terminal.
test arith-run-wiring-straps {straps of B take run - 1 pitches at each terminal} -body {
    set bad {}
    foreach parameters $run_pairs {
        set p [lazuli::respair::check $parameters]
        set run [dict get $p run]
        set a_pins [lazuli::respair::pins $p A]
        set a_ends [lmap terminal [lazuli::respair::terminals $p A] {lindex $terminal 0}]
        set b_straps [lmap terminal [lazuli::respair::terminals $p B] \
            pin [lazuli::respair::pins $p B] {expr {abs($pin - [lindex $terminal 0])}}]
        if {$a_pins ne $a_ends || $b_straps ne [list [expr {$run - 1}] [expr {$run - 1}]]} {
            lappend bad "$parameters: A pins $a_pins at $a_ends, B straps $b_straps"
        }
    }
    join $bad \n
} -result {}

test arith-run-wiring-pins {no two pins share a place with a run} -body {
    shared_pins $run_pairs
} -result {}

# ---- snapping -------------------------------------------------------------------

test arith-snap-decimal {a snapped length is the double of its decimal} -body {
    list [expr {[lazuli::kit::snap 144.9213 0.01] == 144.92}] \
         [expr {[lazuli::kit::snap 91.9561 0.01] == 91.96}] \
         [lazuli::kit::snap 0.0074]
} -result {1 1 0.005}

test arith-snap-half {a value at half a step rounds as its quotient does} -body {
    list [lazuli::kit::snap 0.015 0.01] [lazuli::kit::snap -0.0125]
} -result {0.02 -0.015}

test arith-snap-step {a step that does not divide one um is refused} -body {
    list [catch {lazuli::kit::snap 1.0 0.3} message] $message
} -result {1 {lazuli: snap step 0.3 does not divide one um}}

# ---- rounding of l --------------------------------------------------------------

# The wiring of this pair is 2.4024 ohm.
test arith-round-down {raw length 0.49496 um rounds to 0.49} -body {
    lazuli::respair::segment_length [lazuli::param::parse respair \
        {type rppd r 845.1 w 0.5 nseg 2}]
} -result 0.49

test arith-round-up {raw length 0.49506 um rounds to 0.50} -body {
    lazuli::respair::segment_length [lazuli::param::parse respair \
        {type rppd r 845.2 w 0.5 nseg 2}]
} -result 0.5

# Raw lengths in closed form, with the wiring taken off: small 4.5860,
# medium 22.4270, ppf 89.2198, abba 85.5063 um.
foreach {label parameters cuts l} {
    small  {type rppd  r 10000  w 0.5 nseg 4  pattern centroid}        1  4.59
    medium {type rhigh r 200000 w 1.0 nseg 6  pattern interdigitated}  3 22.43
    ppf    {type rsil  r 60000  w 0.5 nseg 48 pattern centroid run 8}  1 89.22
    abba   {type rsil  r 60000  w 0.5 nseg 50 pattern centroid}        1 85.51
} {
    test arith-round-$label "segment length of the $label pair" -body {
        set p [lazuli::respair::check $parameters]
        set drawn [lazuli::respair::segment_length $p]
        set wiring [hand_wiring {*}[dict values [dict filter $p key type w nseg pattern]]]
        set raw [hand_length [dict get $p type] [dict get $p w] $cuts \
            [expr {([dict get $p r] - $wiring) / [dict get $p nseg]}]]
        list [close_to $drawn $l] [expr {abs($drawn - $raw) <= 0.005 ? "ok" : $raw}]
    } -result {ok ok}

    test arith-drawn-$label "drawn ohms of the $label pair in closed form" -body {
        set p [lazuli::respair::check $parameters]
        set wiring [hand_wiring {*}[dict values [dict filter $p key type w nseg pattern]]]
        set expected [expr {[dict get $p nseg] * \
            [hand_segment [dict get $p type] [dict get $p w] $cuts $l] + $wiring}]
        close_to [lazuli::respair::drawn_ohms $p] $expected
    } -result ok
}

# ---- sizes of lib ----------------------------------------------------------------

lazuli::lib::load [file join $top lib]

test arith-lib-has-pairs {lib describes at least three resistor pairs} -body {
    set count 0
    foreach size $lazuli::lib::sizes {
        if {[lindex $size 0] eq "respair"} {incr count}
    }
    expr {$count >= 3}
} -result 1

foreach size $lazuli::lib::sizes {
    lassign $size generator label parameters
    if {$generator ne "respair"} continue
    test arith-lib-$label "drawn ohms of lib size $label within 0.05 %" -body {
        set p [lazuli::respair::check $parameters]
        set r [dict get $p r]
        set error [expr {abs([lazuli::respair::drawn_ohms $p] - $r) / $r}]
        expr {$error <= 5e-4 ? "ok" : "off by [format %.4f [expr {100.0 * $error}]] %"}
    } -result ok
}

test arith-lib-names-unique {no two sizes of lib share a cell name} -body {
    set names [lmap record [lazuli::lib::cells] {lindex $record 0}]
    expr {[llength $names] == [llength [lsort -unique $names]]}
} -result 1

# ---- name tags --------------------------------------------------------------------

foreach {ohms text} {
    60000    60k
    4700     4k7
    820      820r
    1500000  1M5
    1000     1k
    999      999r
    1000000  1M
    10000    10k
    200000   200k
    47       47r
    1000400  1M0004
    1000001  1M000001
    4750     4k75
} {
    test arith-ohms-tag-$ohms "ohms tag of $ohms" -body {
        lazuli::param::ohms_tag $ohms
    } -result $text
}

foreach {value text} {
    0.5    0p5
    12     12
    0.68   0p68
    1.0    1
    20.0   20
    -1.5   m1p5
} {
    test arith-tag-$value "number tag of $value" -body {
        lazuli::param::tag $value
    } -result $text
}

# ---- names of different cells ------------------------------------------------------

# Resistances one ohm apart are drawn 0.04 um apart and named apart.
test arith-name-respair-lengths {pairs of different lengths have different names} -body {
    set first  [lazuli::respair::check {type rsil r 1000 nseg 1 pattern interdigitated}]
    set second [lazuli::respair::check {type rsil r 1001 nseg 1 pattern interdigitated}]
    set lengths [list [lazuli::respair::segment_length $first] \
                      [lazuli::respair::segment_length $second]]
    if {[lindex $lengths 0] == [lindex $lengths 1]} {
        return "same length $lengths"
    }
    expr {[lazuli::respair::name $first] ne [lazuli::respair::name $second]
        ? "ok" : "both named [lazuli::respair::name $first] at $lengths um"}
} -result ok

test arith-name-guardring-nets {rings on different nets have different names} -body {
    set first  [lazuli::guardring::check {kind ptap box {0 0 2 2} net VSS}]
    set second [lazuli::guardring::check {kind ptap box {0 0 2 2} net GND}]
    expr {[lazuli::guardring::name $first] ne [lazuli::guardring::name $second]
        ? "ok" : "both named [lazuli::guardring::name $first]"}
} -result ok

# ---- cell outlines -----------------------------------------------------------

# The areas are those of the sign-off run of primitives on 2026-12-21
# (area_um2 of each cell's GDS).
foreach {parameters area} {
    {kind ptap box {0 0 2 2}}                                    9.3636
    {kind ptap box {0 0 20 10}}                                  232.9236
    {kind ptap box {0 0 60 40} width 1.0 pitch 0.68}             2610.2436
    {kind ntap box {0 0 2 2}}                                    13.1044
    {kind ntap box {0 0 60 40} width 1.0 pitch 0.68 nwell 1}     2668.8644
} {
    test arith-guardring-extent-[llength $parameters]-$area "ring extent of $parameters" -body {
        lassign [lazuli::guardring::extent [lazuli::guardring::check $parameters]] x1 y1 x2 y2
        format %.4f [expr {($x2 - $x1) * ($y2 - $y1)}]
    } -result [format %.4f $area]
}

test arith-respair-extent-ppf {the PPF pair's outline is its ring's extent} -body {
    set p [lazuli::respair::check {type rsil r 60000 w 0.5 nseg 48 pattern centroid run 8}]
    lassign [lazuli::guardring::extent [lazuli::respair::ring $p]] x1 y1 x2 y2
    format %.4f [expr {($x2 - $x1) * ($y2 - $y1)}]
} -result 6575.1296

test arith-respair-segments {segments enter at alternating ends} -body {
    set p [lazuli::respair::check {type rsil r 2000 w 0.5 nseg 4 pattern centroid}]
    lazuli::respair::segments $p A
} -result {{1 A1 A_1 bottom} {4 A_1 A_2 top} {5 A_2 A_3 bottom} {8 A_3 A2 top}}

cleanupTests
