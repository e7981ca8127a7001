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

# One head as extracted, with its contact cuts written out.
proc hand_head {type w cuts} {
    return [expr {([figure $type rz] - 4.5) / $w + 15.0 / $cuts + 9.0}]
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
    rsil   0.5   1  10   182.615385
    rsil   1.0   3  10    96.627451
    rppd   0.5   1   4  2201.250000
    rppd   1.0   3   4  1116.667984
    rppd  10.0  29  20   544.511231
    rhigh  0.5   1   2  6826.190476
    rhigh  1.0   3   2  3135.521739
} {
    test arith-segment-$type-w$w "one $type segment, w $w l $l" -body {
        list [close_to [hand_segment $type $w $cuts $l] $ohms 1e-8] \
             [close_to [lazuli::kit::segment_ohms $type $w $l] $ohms 1e-8]
    } -result {ok ok}
}

test arith-head-rppd-w1 {one rppd head across 1 um} -body {
    close_to [lazuli::kit::head_ohms rppd 1.0] [expr {30.5 + 5.0 + 9.0}]
} -result ok

test arith-head-rsil-w0p5 {an rsil head keeps no model remainder} -body {
    close_to [lazuli::kit::head_ohms rsil 0.5] 24.0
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

# ---- rounding of l --------------------------------------------------------------

test arith-round-down {raw length 0.49497 um rounds to 0.49} -body {
    lazuli::respair::segment_length {type rppd r 842.7 w 0.5 nseg 2}
} -result 0.49

test arith-round-up {raw length 0.49506 um rounds to 0.50} -body {
    lazuli::respair::segment_length {type rppd r 842.8 w 0.5 nseg 2}
} -result 0.5

# Raw lengths in closed form: small 4.5864, medium 22.4279, ppf 85.5771 um.
foreach {label parameters cuts l} {
    small  {type rppd  r 10000  w 0.5 nseg 4  pattern centroid}        1  4.59
    medium {type rhigh r 200000 w 1.0 nseg 6  pattern interdigitated}  3 22.43
    ppf    {type rsil  r 60000  w 0.5 nseg 50 pattern centroid}        1 85.58
} {
    test arith-round-$label "segment length of the $label pair" -body {
        set p [lazuli::respair::check $parameters]
        set drawn [lazuli::respair::segment_length $p]
        set raw [hand_length [dict get $p type] [dict get $p w] $cuts \
            [expr {[dict get $p r] / [dict get $p nseg]}]]
        list [close_to $drawn $l] [expr {abs($drawn - $raw) <= 0.005 ? "ok" : $raw}]
    } -result {ok ok}

    test arith-drawn-$label "drawn ohms of the $label pair in closed form" -body {
        set p [lazuli::respair::check $parameters]
        set expected [expr {[dict get $p nseg] * \
            [hand_segment [dict get $p type] [dict get $p w] $cuts $l]}]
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

cleanupTests
