# ----------------------------------------------------------------------
# cmos.test  finger frames, orders and channel plans of the row engine
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top tcl]
package require lazuli

# ---- helpers --------------------------------------------------------------

proc near {a b} {expr {abs($a - $b) < 1e-6}}

# Differences between a frame and the figures given, as key got want.
proc frame_misses {type w l figures} {
    set frame [lazuli::kit::mos_unit $type $w $l]
    set misses {}
    dict for {key want} $figures {
        if {![near [dict get $frame $key] $want]} {
            lappend misses $key [dict get $frame $key] $want
        }
    }
    return $misses
}

# Every rule that the plan promises, as a list of broken ones.
proc plan_faults {plan} {
    set faults {}
    set tracks [dict get $plan tracks]
    set connectors [dict get $plan connectors]

    # each pin on a track of its net in its channel
    foreach pin [dict get $plan pins] {
        lassign $pin net channel x
        set found 0
        foreach track $tracks {
            if {[dict get $track net] eq $net && [dict get $track channel] eq $channel
                    && [dict get $track x1] <= $x - 0.15 + 1e-6
                    && [dict get $track x2] >= $x + 0.15 - 1e-6} {
                set found 1
            }
        }
        if {!$found} {lappend faults "pin $net in $channel at $x has no track"}
    }

    # tracks of one level keep apart
    foreach a $tracks {
        foreach b $tracks {
            if {$a eq $b || [dict get $a channel] ne [dict get $b channel]} continue
            if {![near [dict get $a y] [dict get $b y]]} continue
            if {[dict get $a x1] < [dict get $b x1]} {
                set gap [expr {[dict get $b x1] - [dict get $a x2]}]
                if {$gap < 0.3 - 1e-6} {
                    lappend faults "tracks [dict get $a net] and [dict get $b net] meet"
                }
            }
        }
        if {[dict get $a x2] - [dict get $a x1] < 0.72} {
            lappend faults "track [dict get $a net] is below the Metal3 area"
        }
    }

    # stubs of one channel keep a Metal2 pitch
    set pins [dict get $plan pins]
    foreach a $pins {
        foreach b $pins {
            lassign $a net_a channel_a x_a
            lassign $b net_b channel_b x_b
            if {$channel_a ne $channel_b || $x_a >= $x_b} continue
            if {$x_b - $x_a < 0.41 - 1e-6} {
                lappend faults "stubs of $net_a and $net_b in $channel_a lie [expr {$x_b - $x_a}] apart"
            }
        }
    }

    # connectors keep a Metal4 pitch and reach every track of their net
    set places [dict values $connectors]
    foreach a $places {
        foreach b $places {
            if {$a < $b && $b - $a < 0.41 - 1e-6} {
                lappend faults "connectors at $a and $b"
            }
        }
    }
    dict for {net x} $connectors {
        foreach track [lazuli::cmos::tracks_of $plan $net] {
            if {[dict get $track x1] > $x - 0.15 + 1e-6 || [dict get $track x2] < $x + 0.15 - 1e-6} {
                lappend faults "connector of $net misses its track in [dict get $track channel]"
            }
        }
    }
    set channels [dict create]
    foreach track $tracks {dict lappend channels [dict get $track net] [dict get $track channel]}
    dict for {net used} $channels {
        if {([llength [lsort -unique $used]] > 1 || $net in {VDD VSS})
                && ![dict exists $connectors $net]} {
            lappend faults "net $net has no connector"
        }
    }

    # the gate channels' stubs cannot meet, and the cell holds every unit
    set bn {}
    set bp {}
    foreach track $tracks {
        if {[dict get $track channel] eq "Bn"} {lappend bn [dict get $track y]}
        if {[dict get $track channel] eq "Bp"} {lappend bp [dict get $track y]}
    }
    if {[llength $bn] && [llength $bp]} {
        set gap [expr {([tcl::mathfunc::min {*}$bp] - 0.15) - ([tcl::mathfunc::max {*}$bn] + 0.15)}]
        if {$gap < 0.21 - 1e-6} {lappend faults "gate stubs of the two rows come $gap apart"}
    }
    foreach unit [dict get $plan units] {
        set right [expr {[dict get $unit x] + [dict get $unit frame width]}]
        if {$right > [dict get $plan width] - 0.31 + 1e-6} {
            lappend faults "a unit reaches past the strips"
        }
    }
    return $faults
}

proc plan_of {generator arguments} {
    set p [lazuli::${generator}::check $arguments]
    if {[info commands lazuli::${generator}::rows] ne ""} {
        return [lazuli::cmos::plan [lazuli::${generator}::rows $p]]
    }
    set devices [lazuli::${generator}::devices $p]
    if {$generator eq "gate"} {
        set n [lazuli::cmos::in_order $devices nmos]
        set q [lazuli::cmos::in_order $devices pmos]
    } else {
        set n [lazuli::${generator}::order $p nmos]
        set q [lazuli::${generator}::order $p pmos]
    }
    return [lazuli::cmos::plan [dict create \
        nmos [lazuli::cmos::row $devices nmos $n] \
        pmos [lazuli::cmos::row $devices pmos $q]]]
}

# ---- finger frames --------------------------------------------------------
# Figures measured on fingers drawn by the kit's Magic generator (nf 1):
# contact columns, gate contact and the instance's box.

test cmos-frame-nmos-wide {NMOS w 1 l 0.13, gate contact on top} -body {
    frame_misses nmos 1 0.13 {first 0.15 pitch 0.51 gate_x 0.405 gate_y 1.40
        column_low 0.25 column_high 1.11 width 0.81 height 1.55}
} -result {}

test cmos-frame-nmos-dogbone {NMOS w 0.2 l 0.13 widens at the contacts} -body {
    frame_misses nmos 0.2 0.13 {first 0.15 pitch 0.57 gate_x 0.435 gate_y 0.65
        column_low 0.20 column_high 0.36 width 0.87 height 0.80}
} -result {}

test cmos-frame-pmos-wide {PMOS w 1 l 0.13, gate contact below} -body {
    frame_misses pmos 1 0.13 {first 0.46 pitch 0.51 gate_x 0.715 gate_y 0.15
        column_low 0.44 column_high 1.30 width 1.43 height 1.68}
} -result {}

test cmos-frame-pmos-dogbone {PMOS w 0.2 l 0.13} -body {
    frame_misses pmos 0.2 0.13 {gate_y 0.15 column_low 0.44 column_high 0.60
        width 1.49 height 0.98}
} -result {}

test cmos-frame-pmos-long {PMOS w 2 l 0.5} -body {
    frame_misses pmos 2 0.5 {height 2.68 width 1.80}
} -result {}

test cmos-frame-pmos-lifted {PMOS w 0.16 l 0.5: the n-well lifts the finger by 0.01} -body {
    frame_misses pmos 0.16 0.5 {gate_y 0.16 column_low 0.38 column_high 0.54 height 0.92}
} -result {}

test cmos-frame-unknown-type {a type other than nmos and pmos} -body {
    lazuli::kit::mos_unit nokit 1 0.13
} -returnCodes error -match glob -result {*unknown MOS type nokit*}

# ---- orders ---------------------------------------------------------------

test cmos-centroid-pair {two members of two fingers alternate ABBA} -body {
    lazuli::cmos::centroid_order {2 2}
} -result {0 1 1 0}

test cmos-centroid-four {four members of unequal counts keep one centre} -body {
    set order [lazuli::cmos::centroid_order {4 4 2 2}]
    set sums {0 0 0 0}
    set counts {0 0 0 0}
    set position 0
    foreach index $order {
        lset sums $index [expr {[lindex $sums $index] + $position}]
        lset counts $index [expr {[lindex $counts $index] + 1}]
        incr position
    }
    list [expr {$order eq [lreverse $order]}] $counts \
        [lmap sum $sums count $counts {expr {double($sum) / $count}}]
} -result {1 {4 4 2 2} {5.5 5.5 5.5 5.5}}

test cmos-order-odd-middle {one odd count takes the middle of a centroid order} -body {
    lazuli::order::centroid {2 3 2}
} -result {0 1 2 1 2 1 0}

test cmos-order-two-odd {two odd counts have no centroid order} -body {
    lazuli::order::centroid {1 3}
} -returnCodes error -match glob -result {*one odd count*}

test cmos-centroid-odd {an odd count is refused} -body {
    lazuli::cmos::centroid_order {2 3}
} -returnCodes error -match glob -result {*even counts*}

test cmos-row-short {a device with fewer fingers placed than it has} -body {
    lazuli::cmos::row {{M1 nmos D G S 1 0.13 2}} nmos {M1}
} -returnCodes error -match glob -result {*M1 has 2 fingers, and 1 are placed*}

test cmos-row-unknown {a name with no device of the row's type} -body {
    lazuli::cmos::row {{M1 pmos D G S 1 0.13 1}} nmos {M1}
} -returnCodes error -match glob -result {*no nmos device M1*}

test cmos-row-units {units carry source, gate and drain in that order} -body {
    lazuli::cmos::row {{M1 nmos D G S 1 0.13 2}} nmos {M1 M1}
} -result {{1 0.13 S G D} {1 0.13 S G D}}

test cmos-plan-empty-row {a cell without PMOS} -body {
    lazuli::cmos::plan [dict create nmos {{1 0.13 VSS A Y}} pmos {}]
} -returnCodes error -match glob -result {*at least one pmos unit*}

test cmos-plan-garbled-unit {a unit of four items} -body {
    lazuli::cmos::plan [dict create nmos {{1 0.13 VSS A}} pmos {{1 0.13 VDD A Y}}]
} -returnCodes error -match glob -result {*is not {w l left gate right}*}

# ---- track order -------------------------------------------------------------

test cmos-ordered-gap {opposite phases are parted by an empty level} -body {
    lazuli::cmos::ordered {{INN 0 5} {INP 0 5} {OUTN 0 5} {OUTP 0 5}} \
        {INP OUTN - VDD - OUTP INN} {VDD}
} -result {{INP 0 5 0} {OUTN 0 5 1} {OUTP 0 5 3} {INN 0 5 4}}

test cmos-ordered-quiet {a quiet net parts them without a gap} -body {
    lazuli::cmos::ordered {{INN 0 5} {INP 0 5} {VDD 1 2}} {INP OUTN - VDD - OUTP INN} {VDD}
} -result {{INP 0 5 0} {VDD 1 2 1} {INN 0 5 2}}

test cmos-ordered-unlisted {nets missing from the order follow, by name} -body {
    lazuli::cmos::ordered {{B 0 1} {A 0 1} {X 0 1}} {X} {}
} -result {{X 0 1 0} {A 0 1 1} {B 0 1 2}}

test cmos-plan-ringstage-order {the ring stage's channel A holds INP, OUTN, a gap, OUTP, INN} -body {
    set plan [plan_of ringstage {wn 0.5 wp 1 l 0.13 wc 0.15 lc 1.5}]
    set found {}
    foreach track [lsort -real -command {apply {{a b} {
            expr {[dict get $a y] < [dict get $b y] ? -1 : 1}}}} [dict get $plan tracks]] {
        if {[dict get $track channel] eq "A"} {lappend found [dict get $track net] [dict get $track level]}
    }
    list $found [plan_faults $plan]
} -result {{INP 0 OUTN 1 OUTP 3 INN 4} {}}

# ---- plans -----------------------------------------------------------------

test cmos-plan-inverter {an inverter: one connector each for A and Y} -body {
    set plan [plan_of gate {kind inv}]
    list [lsort [dict keys [dict get $plan connectors]]] [plan_faults $plan]
} -result {{A Y} {}}

test cmos-plan-ringstage-rails {the ring stage's gates on VDD and VSS reach their strips} -body {
    set plan [plan_of ringstage {wn 0.5 wp 1 l 0.13 wc 0.15 lc 1.5}]
    list [expr {[dict exists $plan connectors VDD] && [dict exists $plan connectors VSS]}] \
        [plan_faults $plan]
} -result {1 {}}

test cmos-plan-faults-found {the checker of these tests finds a stub too close on either side} -body {
    set plan [plan_of gate {kind inv}]
    set pins [dict get $plan pins]
    lassign [lindex $pins 0] net channel x
    set found {}
    foreach offset {0.3 -0.3} {
        dict set plan pins [concat $pins [list [list OTHER $channel [expr {$x + $offset}]]]]
        lappend found [llength [lsearch -all -glob [plan_faults $plan] "stubs of*"]]
    }
    set found
} -result {1 1}

# Sizes drawn from the whole parameter range with a fixed seed. The plans
# hold every rule above, which the DRC run of the lib/ sizes cannot show
# for sizes it never draws.
expr {srand(20261220)}
proc pick {low high {step 0.01}} {
    set count [expr {int(round(($high - $low) / $step))}]
    return [format %.2f [expr {$low + int(rand() * ($count + 1)) * $step}]]
}
# A size that the parameter check refuses is drawn again.
proc accepted_size {generator draw} {
    while 1 {
        set arguments [uplevel 1 $draw]
        if {![catch {lazuli::${generator}::check $arguments}]} {return $arguments}
    }
}
for {set k 0} {$k < 25} {incr k} {
    set arguments [accepted_size preamp {list wn [pick 0.15 10] wp [pick 0.15 10] \
        l [pick 0.13 10] fingers [expr {2 * (1 + int(rand() * 8))}] \
        enable [expr {int(rand() * 2)}] cross [expr {int(rand() * 2)}]}]
    test cmos-plan-preamp-$k "preamp $arguments" -body {
        plan_faults [plan_of preamp $arguments]
    } -result {}
    set arguments [accepted_size ringstage {list wn [pick 0.15 10] wp [pick 0.15 10] \
        l [pick 0.13 10] wc [pick 0.15 10] lc [pick 0.13 10] \
        fingers [expr {2 * (1 + int(rand() * 8))}] \
        coupling [expr {2 * (1 + int(rand() * 8))}]}]
    test cmos-plan-ringstage-$k "ringstage $arguments" -body {
        plan_faults [plan_of ringstage $arguments]
    } -result {}
}
foreach kind {inv nand2 nor2 tg dff} {
    foreach drive {1 8} {
        test cmos-plan-gate-$kind-$drive "gate $kind drive $drive" -body {
            plan_faults [plan_of gate [list kind $kind drive $drive]]
        } -result {}
    }
}

cleanupTests
