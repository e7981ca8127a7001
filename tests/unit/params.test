# ----------------------------------------------------------------------
# params.test  parameter checks of guardring, respair and mirror
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top tcl]
package require lazuli

# ---- helpers --------------------------------------------------------------

# Every number in a message, as written.
proc numbers_in {text} {
    return [regexp -all -inline {[-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?} $text]
}

# Runs a check that must stop, and returns ok or what was wrong. The
# message must name the parameter (unless name is empty) and hold every
# item of expected: a number is matched by value, a word or phrase as text.
proc refused {generator arguments name expected} {
    set code [catch {lazuli::${generator}::check $arguments} message options]
    if {$code != 1} {
        return "accepted, giving $message"
    }
    set errorcode [dict get $options -errorcode]
    if {$errorcode ne [list LAZULI PARAM $generator]} {
        return "errorcode '$errorcode' with message $message"
    }
    if {[string first \n $message] >= 0} {
        return "message of more than one line: $message"
    }
    if {![string match "$generator: *" $message]} {
        return "message does not start with the generator: $message"
    }
    if {$name ne "" && ![regexp "parameter [string map {. \\.} $name]\\M" $message]} {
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

# Runs a check that must pass, and returns ok or the message.
proc accepted {generator arguments} {
    if {[catch {lazuli::${generator}::check $arguments} message]} {
        return "refused: $message"
    }
    return ok
}

# A parameter list with some values replaced or added.
proc with {base args} {
    return [dict merge $base $args]
}

set pair {type rppd r 10000 w 0.5 nseg 4}
set ring {kind ptap box {0 0 2 2}}
set mirror {w 1 l 1 fingers 4 ratio {1 1}}

# ---- the helpers themselves -------------------------------------------------

test params-helper-accepted-call {refused reports a call that passes} -body {
    string match "accepted*" [refused respair $pair {} {}]
} -result 1

test params-helper-wrong-bound {refused reports a bound the message lacks} -body {
    expr {[refused respair [with $pair w 0.49] w {0.4}] ne "ok"}
} -result 1

test params-helper-wrong-name {refused reports a parameter the message lacks} -body {
    expr {[refused respair [with $pair w 0.49] r {}] ne "ok"}
} -result 1

test params-helper-numbers {numbers are read with sign and exponent} -body {
    numbers_in "w = -0.49 is below 1e7 and 2.5E-3"
} -result {-0.49 1e7 2.5E-3}

# ---- respair, required and unknown ---------------------------------------

test params-respair-type-missing {type is required} -body {
    refused respair {r 10000} type {}
} -result ok

test params-respair-r-missing {r is required} -body {
    refused respair {type rppd} r {}
} -result ok

test params-respair-type-unknown {a type outside the kit} -body {
    refused respair [with $pair type rnokit] type {rsil rppd rhigh}
} -result ok

test params-respair-type-empty {an empty type} -body {
    refused respair [with $pair type {}] type {rsil rppd rhigh}
} -result ok

test params-respair-parameter-unknown {a parameter the table lacks} -body {
    refused respair [concat $pair {length 5}] length {}
} -result ok

test params-respair-parameter-twice {a parameter given twice} -body {
    refused respair [concat $pair {w 0.5}] w {}
} -result ok

test params-respair-odd-list {a name without a value} -body {
    refused respair [concat $pair {guard}] {} {"name value pairs"}
} -result ok

test params-respair-empty-list {no parameters at all} -body {
    refused respair {} type {}
} -result ok

# ---- respair, r --------------------------------------------------------------

test params-respair-r-below-minimum {r just under 1.0} -body {
    refused respair [with $pair r 0.99] r {1.0 minimum}
} -result ok

test params-respair-r-above-maximum {r just over 1e7} -body {
    refused respair {type rhigh r 10000001 w 0.5 nseg 200} r {1e7 maximum}
} -result ok

test params-respair-r-at-maximum {r of exactly 1e7} -body {
    accepted respair {type rhigh r 1e7 w 0.5 nseg 200}
} -result ok

# The table minimum can never be drawn, because 1 ohm gives segments far
# below 0.5 um. The table itself must still take it.
test params-respair-r-at-table-minimum {r of exactly 1.0 passes the table} -body {
    set p [lazuli::param::parse respair [with $pair r 1.0]]
    dict get $p r
} -result 1.0

test params-respair-r-at-minimum-length {r of 1.0 stops at the length check} -body {
    refused respair [with $pair r 1.0] r {0.5 "kit minimum"}
} -result ok

foreach {label value} {
    word     ten
    unit     10000u
    suffix   10k
    empty    {}
    nan      NaN
    nanlower nan
    infinity Inf
    negative -Inf
    list     {10000 20000}
    hex      0x2710
} {
    test params-respair-r-garbled-$label "r given as '$value'" -body {
        refused respair [with $pair r $value] r {"not a number"}
    } -result ok
}

# ---- respair, w --------------------------------------------------------------

test params-respair-w-below-minimum {w of 0.49} -body {
    refused respair [with $pair w 0.49] w {0.5 minimum}
} -result ok

test params-respair-w-above-maximum {w of 10.01} -body {
    refused respair [with $pair w 10.01] w {10.0 maximum}
} -result ok

test params-respair-w-at-minimum {w of exactly 0.5} -body {
    accepted respair [with $pair w 0.5]
} -result ok

test params-respair-w-at-maximum {w of exactly 10.0} -body {
    accepted respair [with $pair w 10.0]
} -result ok

test params-respair-w-off-grid {w of 0.505 on a 0.01 grid} -body {
    refused respair [with $pair w 0.505] w {0.01 grid}
} -result ok

foreach {label value} {
    word  half
    unit  0.5u
    empty {}
    nan   NaN
} {
    test params-respair-w-garbled-$label "w given as '$value'" -body {
        refused respair [with $pair w $value] w {"not a number"}
    } -result ok
}

# ---- respair, nseg and pattern -----------------------------------------------

test params-respair-nseg-below-minimum {nseg of 0} -body {
    refused respair [with $pair nseg 0 pattern interdigitated] nseg {1 minimum}
} -result ok

test params-respair-nseg-above-maximum {nseg of 201} -body {
    refused respair {type rhigh r 1e7 w 0.5 nseg 201 pattern interdigitated} \
        nseg {200 maximum}
} -result ok

test params-respair-nseg-at-minimum {nseg of exactly 1, interdigitated} -body {
    accepted respair [with $pair r 2500 nseg 1 pattern interdigitated]
} -result ok

test params-respair-nseg-at-maximum {nseg of exactly 200} -body {
    accepted respair {type rhigh r 1e7 w 0.5 nseg 200}
} -result ok

test params-respair-nseg-odd-centroid {an odd count under the centroid pattern} -body {
    refused respair [with $pair nseg 3] nseg {centroid even}
} -result ok

test params-respair-nseg-odd-interdigitated {an odd count interdigitated} -body {
    accepted respair [with $pair nseg 3 pattern interdigitated]
} -result ok

foreach {label value} {
    fraction 2.5
    word     two
    empty    {}
    unit     4u
    hex      0x4
} {
    test params-respair-nseg-garbled-$label "nseg given as '$value'" -body {
        refused respair [with $pair nseg $value] nseg {"not an integer"}
    } -result ok
}

# A leading zero must not turn the count into an octal number.
test params-respair-nseg-leading-zero {nseg of 010 is ten or refused} -body {
    set code [catch {lazuli::respair::check [with $pair nseg 010]} result options]
    if {$code == 1} {
        expr {[dict get $options -errorcode] eq {LAZULI PARAM respair} ? "ok" : $result}
    } else {
        expr {[dict get $result nseg] == 10 ? "ok" : "read as [dict get $result nseg]"}
    }
} -result ok

test params-respair-pattern-unknown {a pattern that does not exist} -body {
    refused respair [with $pair pattern checkerboard] pattern {centroid interdigitated}
} -result ok

# ---- respair, run ---------------------------------------------------------------

test params-respair-run-default {run is 1 when left out} -body {
    dict get [lazuli::respair::check $pair] run
} -result 1

test params-respair-run-below-minimum {run of 0} -body {
    refused respair [with $pair run 0] run {1 minimum}
} -result ok

test params-respair-run-garbled {run given as 'two'} -body {
    refused respair [with $pair run two] run {"not an integer"}
} -result ok

test params-respair-run-multiple {nseg of 8, a multiple of 2 run = 4} -body {
    accepted respair [with $pair nseg 8 run 2]
} -result ok

test params-respair-run-not-multiple {nseg of 6, not a multiple of 2 run = 4} -body {
    refused respair [with $pair nseg 6 run 2] nseg {6 4 centroid "run = 2"}
} -result ok

test params-respair-run-below-group {nseg of 2, below one group of run 2} -body {
    refused respair [with $pair nseg 2 run 2] nseg {2 4 centroid}
} -result ok

test params-respair-run-ppf-not-multiple {nseg of 50 at run 8} -body {
    refused respair {type rsil r 60000 w 0.5 nseg 50 run 8} nseg {50 16 "run = 8"}
} -result ok

test params-respair-run-odd-centroid {an odd count at run 1 keeps its message} -body {
    refused respair [with $pair nseg 3 run 1] nseg {3 centroid even}
} -result ok

test params-respair-run-interdigitated {run of 2, interdigitated} -body {
    refused respair [with $pair nseg 8 run 2 pattern interdigitated] run {2 1 interdigitated}
} -result ok

test params-respair-run-one-interdigitated {run of 1, interdigitated} -body {
    accepted respair [with $pair nseg 3 run 1 pattern interdigitated]
} -result ok

# ---- respair, guard ------------------------------------------------------------

foreach {label value} {
    two   2
    word  yes
    empty {}
} {
    test params-respair-guard-garbled-$label "guard given as '$value'" -body {
        refused respair [with $pair guard $value] guard {0 1}
    } -result ok
}

test params-respair-guard-off {guard of 0} -body {
    accepted respair [with $pair guard 0]
} -result ok

# ---- respair, segment length ----------------------------------------------------

# The resistance of a centroid pair of two segments of length l, written
# out from the kit figures. Heads of 0.5 um carry one contact cut, under
# a Metal1 strip that the extraction gives 0.0448 ohm/um beyond 0.38 um.
# The wiring is 4.2 um of Metal1 stubs 0.3 um wide at 0.110 ohm/sq and a
# Metal2 link 0.3 um wide across three column pitches (0.98 um for rppd,
# 0.68 um for rsil) at 0.088 ohm/sq.
proc pair_ohms {type l} {
    set stubs [expr {4.2 / 0.3 * 0.110}]
    set strip [expr {0.0448 * (0.5 - 0.38)}]
    switch -- $type {
        rppd {
            set segment [expr {260.0 * $l / 0.512 + 2.0 * (30.5 / 0.5 + 15.0 + 9.0 + $strip)}]
            set link [expr {3 * 0.98 / 0.3 * 0.088}]
        }
        rsil {
            set segment [expr {7.0 * $l / 0.52 + 2.0 * (15.0 + 9.0 + $strip)}]
            set link [expr {3 * 0.68 / 0.3 * 0.088}]
        }
    }
    return [expr {2 * $segment + $stubs + $link}]
}

# Snapped lengths change at 0.495 um and at 250.005 um. Resistances are
# whole ohms, so each case takes the nearest whole value on its side.
set short_edge [pair_ohms rppd 0.495]
set long_edge  [pair_ohms rsil 250.005]

test params-respair-length-below-minimum {segments that round to 0.49 um} -body {
    refused respair [list type rppd r [expr {int(floor($short_edge))}] w 0.5 nseg 2] \
        r {0.5 "kit minimum"}
} -result ok

test params-respair-length-at-minimum {segments that round to 0.50 um} -body {
    accepted respair [list type rppd r [expr {int(ceil($short_edge))}] w 0.5 nseg 2]
} -result ok

test params-respair-length-exactly-minimum {segments of 0.5 um to the nearest ohm} -body {
    accepted respair [list type rppd r [expr {round([pair_ohms rppd 0.5])}] w 0.5 nseg 2]
} -result ok

test params-respair-length-above-maximum {segments that round to 250.01 um} -body {
    refused respair [list type rsil r [expr {int(ceil($long_edge))}] w 0.5 nseg 2] \
        r {250 "generator maximum"}
} -result ok

test params-respair-length-at-maximum {segments that round to 250.00 um or less} -body {
    accepted respair [list type rsil r [expr {int(floor($long_edge))}] w 0.5 nseg 2]
} -result ok

test params-respair-length-exactly-maximum {segments just under 250 um for whole ohms} -body {
    accepted respair [list type rsil r [expr {int(floor([pair_ohms rsil 250.0]))}] w 0.5 nseg 2]
} -result ok

# Names hold the resistance to the ohm, so a fraction is refused.
test params-respair-r-fraction {r of 1000.4 ohm} -body {
    refused respair {type rsil r 1000.4 nseg 1 pattern interdigitated} r {1000.4 "whole number of ohms"}
} -result ok

test params-respair-r-whole-float {r of 1000.0 ohm is whole} -body {
    accepted respair {type rsil r 1000.0 nseg 1 pattern interdigitated}
} -result ok

# ---- guardring, required and unknown ------------------------------------------

test params-guardring-kind-missing {kind is required} -body {
    refused guardring {box {0 0 2 2}} kind {}
} -result ok

test params-guardring-box-missing {box is required} -body {
    refused guardring {kind ptap} box {}
} -result ok

test params-guardring-kind-unknown {a tap kind that does not exist} -body {
    refused guardring [with $ring kind nokit] kind {ptap ntap}
} -result ok

test params-guardring-parameter-unknown {a parameter the table lacks} -body {
    refused guardring [concat $ring {layer m1}] layer {}
} -result ok

test params-guardring-parameter-twice {a parameter given twice} -body {
    refused guardring [concat $ring {kind ntap}] kind {}
} -result ok

test params-guardring-odd-list {a name without a value} -body {
    refused guardring [concat $ring {width}] {} {"name value pairs"}
} -result ok

test params-guardring-generator-unknown {a generator without a table} -body {
    list [catch {lazuli::param::parse nokit {}} message options] \
        [dict get $options -errorcode] $message
} -result {1 {LAZULI PARAM lazuli} {lazuli: unknown generator nokit}}

# ---- guardring, box ----------------------------------------------------------------

test params-guardring-box-three {a box of three numbers} -body {
    refused guardring [with $ring box {0 0 2}] box {"four coordinates"}
} -result ok

test params-guardring-box-five {a box of five numbers} -body {
    refused guardring [with $ring box {0 0 2 2 2}] box {"four coordinates"}
} -result ok

test params-guardring-box-empty {an empty box} -body {
    refused guardring [with $ring box {}] box {"four coordinates"}
} -result ok

test params-guardring-box-broken-list {a box with an open brace} -body {
    refused guardring [with $ring box "\{0 0 2 2"] box {"four coordinates"}
} -result ok

test params-guardring-box-word {a box with a word for a coordinate} -body {
    refused guardring [with $ring box {0 0 2 two}] box {"not a number"}
} -result ok

test params-guardring-box-unit {a box with a unit on a coordinate} -body {
    refused guardring [with $ring box {0 0 2u 2}] box {"not a number"}
} -result ok

test params-guardring-box-nan {a box with NaN for a coordinate} -body {
    refused guardring [with $ring box {0 0 NaN 2}] box {"not a number"}
} -result ok

test params-guardring-box-overflow {a coordinate beyond the double range} -body {
    refused guardring [with $ring box {0 0 1e400 2}] box {}
} -result ok

test params-guardring-box-off-grid {a corner off the 0.005 um grid} -body {
    refused guardring [with $ring box {0 0 2.003 2}] box {0.005 grid}
} -result ok

test params-guardring-box-x-equal {x2 equal to x1} -body {
    refused guardring [with $ring box {2 0 2 2}] box {"x2 > x1"}
} -result ok

test params-guardring-box-x-reversed {x2 below x1} -body {
    refused guardring [with $ring box {2 0 0 2}] box {"x2 > x1"}
} -result ok

test params-guardring-box-y-equal {y2 equal to y1} -body {
    refused guardring [with $ring box {0 2 2 2}] box {"y2 > y1"}
} -result ok

test params-guardring-box-y-reversed {y2 below y1} -body {
    refused guardring [with $ring box {0 2 2 0}] box {"y2 > y1"}
} -result ok

test params-guardring-box-narrow {an opening of 0.495 um across} -body {
    refused guardring [with $ring box {0 0 0.495 2}] box {0.5 "minimum opening"}
} -result ok

test params-guardring-box-low {an opening of 0.495 um high} -body {
    refused guardring [with $ring box {0 0 2 0.495}] box {0.5 "minimum opening"}
} -result ok

test params-guardring-box-at-minimum {an opening of exactly 0.5 um at the origin} -body {
    accepted guardring [with $ring box {0 0 0.5 0.5}]
} -result ok

test params-guardring-box-at-minimum-offset {an opening of exactly 0.5 um off the origin} -body {
    accepted guardring [with $ring box {0.2 0.2 0.7 0.7}]
} -result ok

test params-guardring-box-negative {a box left of and below the origin} -body {
    accepted guardring [with $ring box {-4 -3 -1 -1}]
} -result ok

# ---- guardring, width and pitch ------------------------------------------------

test params-guardring-width-below-minimum {width of 0.29} -body {
    refused guardring [with $ring width 0.29] width {0.3 minimum}
} -result ok

test params-guardring-width-above-maximum {width of 5.01} -body {
    refused guardring [with $ring width 5.01] width {5.0 maximum}
} -result ok

test params-guardring-width-at-minimum {width of exactly 0.3} -body {
    accepted guardring [with $ring width 0.3]
} -result ok

test params-guardring-width-at-maximum {width of exactly 5.0} -body {
    accepted guardring [with $ring width 5.0]
} -result ok

test params-guardring-width-off-grid {width of 0.305 on a 0.01 grid} -body {
    refused guardring [with $ring width 0.305] width {0.01 grid}
} -result ok

test params-guardring-pitch-below-minimum {pitch of 0.335} -body {
    refused guardring [with $ring pitch 0.335] pitch {0.34 minimum}
} -result ok

test params-guardring-pitch-above-maximum {pitch of 5.005} -body {
    refused guardring [with $ring pitch 5.005] pitch {5.0 maximum}
} -result ok

test params-guardring-pitch-at-minimum {pitch of exactly 0.34} -body {
    accepted guardring [with $ring pitch 0.34]
} -result ok

test params-guardring-pitch-at-maximum {pitch of exactly 5.0} -body {
    accepted guardring [with $ring pitch 5.0]
} -result ok

test params-guardring-pitch-off-grid {pitch of 0.342 on a 0.005 grid} -body {
    refused guardring [with $ring pitch 0.342] pitch {0.005 grid}
} -result ok

foreach {label parameter value} {
    unit     width 0.5u
    empty    width {}
    nan      width NaN
    word     pitch half
    infinity pitch Inf
} {
    test params-guardring-$parameter-garbled-$label "$parameter given as '$value'" -body {
        refused guardring [with $ring $parameter $value] $parameter {"not a number"}
    } -result ok
}

# ---- guardring, nwell and net ------------------------------------------------------

test params-guardring-nwell-garbled {nwell of 2} -body {
    refused guardring [with $ring kind ntap nwell 2] nwell {0 1}
} -result ok

test params-guardring-nwell-ptap {nwell 1 around a ptap ring} -body {
    refused guardring [with $ring nwell 1] nwell {ntap}
} -result ok

test params-guardring-nwell-ntap {nwell 1 around an ntap ring} -body {
    accepted guardring [with $ring kind ntap nwell 1]
} -result ok

foreach {label value} {
    digit  1VSS
    dash   VSS-1
    empty  {}
    spaced {V SS}
} {
    test params-guardring-net-garbled-$label "net given as '$value'" -body {
        refused guardring [with $ring net $value] net {"not a net name"}
    } -result ok
}

test params-guardring-net-default {the net follows the kind} -body {
    list [dict get [lazuli::guardring::check {kind ptap box {0 0 2 2}}] net] \
         [dict get [lazuli::guardring::check {kind ntap box {0 0 2 2}}] net]
} -result {VSS VDD}

test params-guardring-net-given {a net given by the caller} -body {
    dict get [lazuli::guardring::check [with $ring net GND]] net
} -result GND

# ---- mirror, required and unknown ------------------------------------------

foreach parameter {w l ratio} {
    test params-mirror-$parameter-missing "$parameter is required" -body {
        refused mirror [dict remove $mirror $parameter] $parameter {}
    } -result ok
}

test params-mirror-parameter-unknown {a parameter the table lacks} -body {
    refused mirror [concat $mirror {nf 4}] nf {}
} -result ok

test params-mirror-parameter-twice {a parameter given twice} -body {
    refused mirror [concat $mirror {l 2}] l {}
} -result ok

test params-mirror-defaults {fingers, pattern and guard take their defaults} -body {
    set p [lazuli::mirror::check {w 1 l 1 ratio {1 2}}]
    list [dict get $p fingers] [dict get $p pattern] [dict get $p guard]
} -result {2 centroid 1}

# ---- mirror, w and l ----------------------------------------------------------

test params-mirror-w-below-minimum {w of 0.14} -body {
    refused mirror [with $mirror w 0.14] w {0.15 minimum}
} -result ok

test params-mirror-w-above-maximum {w of 10.01} -body {
    refused mirror [with $mirror w 10.01] w {10.0 maximum}
} -result ok

test params-mirror-w-at-minimum {w of exactly 0.15 at a short length} -body {
    accepted mirror [with $mirror w 0.15 l 0.29]
} -result ok

test params-mirror-narrow-long {w 0.23 at l 0.3, just inside the strap rule} -body {
    refused mirror [with $mirror w 0.23 l 0.3] w {0.24 0.3}
} -result ok

test params-mirror-narrow-long-edge {w 0.24 at l 0.3 and w 0.23 at l 0.29 are drawn} -body {
    list [accepted mirror [with $mirror w 0.24 l 0.3]] \
        [accepted mirror [with $mirror w 0.23 l 0.29]]
} -result {ok ok}

test params-mirror-w-at-maximum {w of exactly 10.0} -body {
    accepted mirror [with $mirror w 10.0]
} -result ok

# The kit's generator would draw 0.155 as 0.16, so the grid is 0.01 um.
test params-mirror-w-off-grid {w of 0.155 on a 0.01 grid} -body {
    refused mirror [with $mirror w 0.155] w {0.01 grid}
} -result ok

test params-mirror-l-below-minimum {l of 0.12} -body {
    refused mirror [with $mirror l 0.12] l {0.13 minimum}
} -result ok

test params-mirror-l-above-maximum {l of 10.01} -body {
    refused mirror [with $mirror l 10.01] l {10.0 maximum}
} -result ok

test params-mirror-l-at-minimum {l of exactly 0.13} -body {
    accepted mirror [with $mirror l 0.13]
} -result ok

test params-mirror-l-at-maximum {l of exactly 10.0} -body {
    accepted mirror [with $mirror l 10.0]
} -result ok

test params-mirror-l-off-grid {l of 0.135 on a 0.01 grid} -body {
    refused mirror [with $mirror l 0.135] l {0.01 grid}
} -result ok

foreach {label parameter value} {
    word     w one
    unit     w 1u
    empty    w {}
    nan      w NaN
    list     l {1 2}
    hex      l 0x1
    infinity l Inf
} {
    test params-mirror-$parameter-garbled-$label "$parameter given as '$value'" -body {
        refused mirror [with $mirror $parameter $value] $parameter {"not a number"}
    } -result ok
}

# ---- mirror, fingers --------------------------------------------------------------

test params-mirror-fingers-below-minimum {fingers of 1} -body {
    refused mirror [with $mirror fingers 1] fingers {2 minimum}
} -result ok

test params-mirror-fingers-zero {fingers of 0} -body {
    refused mirror [with $mirror fingers 0] fingers {2 minimum}
} -result ok

test params-mirror-fingers-above-maximum {fingers of 18} -body {
    refused mirror [with $mirror fingers 18] fingers {16 maximum}
} -result ok

test params-mirror-fingers-odd-above-maximum {fingers of 17 is refused by its bound} -body {
    refused mirror [with $mirror fingers 17] fingers {16 maximum}
} -result ok

test params-mirror-fingers-at-minimum {fingers of exactly 2} -body {
    accepted mirror [with $mirror fingers 2 pattern interdigitated]
} -result ok

test params-mirror-fingers-at-maximum {fingers of exactly 16} -body {
    accepted mirror [with $mirror fingers 16]
} -result ok

foreach value {3 15} {
    test params-mirror-fingers-odd-$value "an odd count of $value" -body {
        refused mirror [with $mirror fingers $value pattern interdigitated] \
            fingers [list $value odd even]
    } -result ok
}

foreach {label value} {
    fraction 2.0
    word     four
    empty    {}
    unit     4u
    hex      0x4
} {
    test params-mirror-fingers-garbled-$label "fingers given as '$value'" -body {
        refused mirror [with $mirror fingers $value] fingers {"not an integer"}
    } -result ok
}

test params-mirror-fingers-leading-zero {fingers of 010 is ten} -body {
    dict get [lazuli::mirror::check [with $mirror fingers 010 ratio {2 2}]] fingers
} -result 10

# ---- mirror, ratio -------------------------------------------------------------------

test params-mirror-ratio-one-entry {a ratio of one device} -body {
    refused mirror [with $mirror ratio {1}] ratio {2 minimum entries}
} -result ok

test params-mirror-ratio-empty {an empty ratio} -body {
    refused mirror [with $mirror ratio {}] ratio {2 minimum entries}
} -result ok

test params-mirror-ratio-seven-entries {a ratio of seven devices} -body {
    refused mirror [with $mirror ratio {1 1 1 1 1 1 1} pattern interdigitated] \
        ratio {6 maximum entries}
} -result ok

test params-mirror-ratio-six-entries {a ratio of exactly six devices} -body {
    accepted mirror [with $mirror ratio {1 1 1 1 1 1}]
} -result ok

test params-mirror-ratio-entry-zero {an entry of 0} -body {
    refused mirror [with $mirror ratio {1 0}] ratio {0 1 minimum}
} -result ok

test params-mirror-ratio-entry-negative {an entry of -1} -body {
    refused mirror [with $mirror ratio {-1 1}] ratio {-1 1 minimum}
} -result ok

test params-mirror-ratio-entry-above-maximum {an entry of 17} -body {
    refused mirror {w 1 l 1 fingers 2 ratio {1 17}} ratio {17 16 maximum}
} -result ok

test params-mirror-ratio-entry-at-maximum {an entry of exactly 16} -body {
    accepted mirror {w 1 l 1 fingers 2 ratio {1 16}}
} -result ok

test params-mirror-ratio-entry-at-minimum {entries of exactly 1} -body {
    accepted mirror {w 1 l 1 fingers 2 ratio {1 1} pattern interdigitated}
} -result ok

foreach {label value item} {
    word     {1 x}       "entry 1"
    fraction {1 2.5}     "entry 1"
    first    {one 2}     "entry 0"
    unit     {1 2u}      "entry 1"
    hex      {1 0x2}     "entry 1"
    nested   {1 {2 2}}   "entry 1"
    brace    "\{1 2"     "not a list"
} {
    test params-mirror-ratio-garbled-$label "ratio given as '$value'" -body {
        refused mirror [with $mirror ratio $value] ratio [list "not a list" $item]
    } -result ok
}

test params-mirror-ratio-leading-zero {an entry of 010 is ten} -body {
    dict get [lazuli::mirror::check {w 1 l 1 fingers 2 ratio {2 010}}] ratio
} -result {2 10}

# ---- mirror, row length ---------------------------------------------------------

test params-mirror-row-at-maximum {128 fingers in all} -body {
    accepted mirror {w 1 l 1 fingers 2 ratio {16 16 16 16}}
} -result ok

test params-mirror-row-above-maximum {130 fingers in all} -body {
    refused mirror {w 1 l 1 fingers 2 ratio {16 16 16 16 1}} ratio \
        {130 128 "generator maximum"}
} -result ok

test params-mirror-row-above-maximum-fingers {wide units past the row} -body {
    refused mirror {w 1 l 1 fingers 16 ratio {4 5}} ratio {144 128 "fingers = 16"}
} -result ok

# ---- mirror, centroid rows --------------------------------------------------------

test params-mirror-centroid-two-odd {1:1 of two-finger units cannot be centred} -body {
    refused mirror {w 1 l 1 fingers 2 ratio {1 1}} ratio {centroid "D0, D1" "at most one"}
} -result ok

test params-mirror-centroid-two-odd-later {the odd members are named wherever they are} -body {
    refused mirror {w 1 l 1 fingers 2 ratio {2 1 4 3}} ratio {centroid "D1, D3"}
} -result ok

test params-mirror-centroid-three-odd {1:1:1 of two-finger units} -body {
    refused mirror {w 1 l 1 fingers 2 ratio {1 1 1}} ratio {centroid "D0, D1, D2"}
} -result ok

test params-mirror-centroid-one-odd {1:2:2 of two-finger units has one odd member} -body {
    accepted mirror {w 1 l 1 fingers 2 ratio {1 2 2}}
} -result ok

test params-mirror-centroid-odd-last {2:2:1 has its odd member last} -body {
    accepted mirror {w 1 l 1 fingers 2 ratio {2 2 1}}
} -result ok

test params-mirror-centroid-four-fingers {1:1 of four-finger units} -body {
    accepted mirror {w 1 l 1 fingers 4 ratio {1 1}}
} -result ok

test params-mirror-interdigitated-two-odd {1:1 of two-finger units interdigitated} -body {
    accepted mirror {w 1 l 1 fingers 2 ratio {1 1} pattern interdigitated}
} -result ok

# ---- mirror, pattern and guard ------------------------------------------------------

test params-mirror-pattern-unknown {a pattern that does not exist} -body {
    refused mirror [with $mirror pattern checkerboard] pattern {centroid interdigitated}
} -result ok

foreach {label value} {
    two   2
    word  yes
    empty {}
} {
    test params-mirror-guard-garbled-$label "guard given as '$value'" -body {
        refused mirror [with $mirror guard $value] guard {0 1}
    } -result ok
}

test params-mirror-guard-off {guard of 0} -body {
    accepted mirror [with $mirror guard 0]
} -result ok

cleanupTests
