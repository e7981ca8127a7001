# ----------------------------------------------------------------------
# ringstage.test  parameters, names and SPICE view of the ring stage
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top tcl]
package require lazuli

# ---- helpers --------------------------------------------------------------

proc numbers_in {text} {
    return [regexp -all -inline {[-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?} $text]
}

# Runs a check that must stop. The message must name the parameter and
# hold every item of expected, a number matched by value.
proc refused {arguments name expected} {
    set code [catch {lazuli::ringstage::check $arguments} message options]
    if {$code != 1} {return "accepted, giving $message"}
    if {[dict get $options -errorcode] ne {LAZULI PARAM ringstage}} {
        return "errorcode [dict get $options -errorcode]: $message"
    }
    if {![string match "ringstage: *" $message]} {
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
    if {[catch {lazuli::ringstage::check $arguments} message]} {
        return "refused: $message"
    }
    return ok
}

proc with {base args} {
    return [dict merge $base $args]
}

set stage {wn 0.15 wp 0.3 l 1 wc 0.15 lc 4 fingers 8 coupling 2}

# ---- required and unknown --------------------------------------------------

foreach key {wn wp l wc lc} {
    test ringstage-$key-missing "$key is required" -body {
        refused [dict remove $stage $key] $key {missing}
    } -result ok
}

test ringstage-defaults {fingers and coupling default to 2} -body {
    set p [lazuli::ringstage::check {wn 0.15 wp 0.3 l 1 wc 0.15 lc 4}]
    list [dict get $p fingers] [dict get $p coupling]
} -result {2 2}

test ringstage-parameter-unknown {a parameter the table lacks} -body {
    refused [concat $stage {enable 1}] enable {}
} -result ok

test ringstage-parameter-twice {a parameter given twice} -body {
    refused [concat $stage {l 2}] l {twice}
} -result ok

test ringstage-odd-list {a name without a value} -body {
    refused [concat $stage {coupling}] {} {"name value pairs"}
} -result ok

# ---- widths and length -------------------------------------------------------

foreach {key least} {wn 0.15 wp 0.15 l 0.13 wc 0.15 lc 0.13} {
    set below [format %.2f [expr {$least - 0.01}]]

    test ringstage-$key-below "$key just under $least" -body {
        refused [with $stage $key $below] $key [list $least minimum]
    } -result ok

    test ringstage-$key-least "$key at $least" -body {
        accepted [with $stage $key $least]
    } -result ok

    test ringstage-$key-most "$key at 10" -body {
        accepted [with $stage $key 10]
    } -result ok

    test ringstage-$key-above "$key just over 10" -body {
        refused [with $stage $key 10.01] $key {10.0 maximum}
    } -result ok

    test ringstage-$key-off-grid "$key off the 0.01 um grid" -body {
        refused [with $stage $key 1.005] $key {0.01 grid}
    } -result ok

    foreach {label value} {
        word     one
        unit     1u
        empty    {}
        nan      NaN
        infinity Inf
        list     {1 2}
        hex      0x1
    } {
        test ringstage-$key-garbled-$label "$key given as '$value'" -body {
            refused [with $stage $key $value] $key {"not a number"}
        } -result ok
    }
}

# ---- widths that the kit draws against M1.b ----------------------------------

test ringstage-kit-narrow-long {wn 0.16 with l 1} -body {
    refused [with $stage wn 0.16] wn {0.16 M1.b}
} -result ok

test ringstage-kit-narrow-coupling {wc 0.16 with lc 0.3, the coupling gates' own size} -body {
    refused [with $stage wc 0.16 l 0.29 lc 0.3] wc {0.16 lc M1.b}
} -result ok

test ringstage-kit-narrow-short {w 0.16 with l and lc of 0.29} -body {
    accepted [with $stage wn 0.16 wp 0.16 wc 0.16 l 0.29 lc 0.29]
} -result ok

test ringstage-kit-wide-coupling {wn 0.16 at l 0.29 beside lc 4 is drawn} -body {
    accepted [with $stage wn 0.16 l 0.29]
} -result ok

# ---- fingers and coupling ------------------------------------------------------

foreach key {fingers coupling} {
    test ringstage-$key-below "$key of 0" -body {
        refused [with $stage $key 0] $key {2 minimum}
    } -result ok

    test ringstage-$key-least "$key of 2" -body {
        accepted [with $stage $key 2]
    } -result ok

    test ringstage-$key-most "$key of 16" -body {
        accepted [with $stage $key 16]
    } -result ok

    test ringstage-$key-above "$key of 18" -body {
        refused [with $stage $key 18] $key {16 maximum}
    } -result ok

    foreach value {3 15} {
        test ringstage-$key-odd-$value "$key of $value" -body {
            refused [with $stage $key $value] $key [list $value odd]
        } -result ok
    }

    foreach {label value} {
        word  two
        float 2.0
        empty {}
        hex   0x2
        list  {2 4}
    } {
        test ringstage-$key-garbled-$label "$key given as '$value'" -body {
            refused [with $stage $key $value] $key {"not an integer"}
        } -result ok
    }

    test ringstage-$key-decimal {a leading zero is decimal, not octal} -body {
        dict get [lazuli::ringstage::check [with $stage $key 010]] $key
    } -result 10
}

# ---- names ---------------------------------------------------------------------

test ringstage-name-cco {the CCO size} -body {
    lazuli::ringstage::name [lazuli::ringstage::check $stage]
} -result ringstage_wn0p15_wp0p3_l1_wc0p15_lc4_f8_c2

test ringstage-name-fractions {two-digit fractions and the default counts} -body {
    lazuli::ringstage::name [lazuli::ringstage::check {wn 0.5 wp 1.25 l 0.13 wc 0.25 lc 2}]
} -result ringstage_wn0p5_wp1p25_l0p13_wc0p25_lc2_f2_c2

test ringstage-names {each parameter gives its own name} -body {
    set names {}
    foreach change {{} {wn 0.17} {wp 0.31} {l 1.01} {wc 0.17} {lc 4.01} {fingers 10} {coupling 4}} {
        lappend names [lazuli::ringstage::name [lazuli::ringstage::check \
            [with $stage {*}$change]]]
    }
    llength [lsort -unique $names]
} -result 8

# ---- SPICE view -------------------------------------------------------------------

# Device lines of the subcircuit as {name drain gate source bulk model w l m}.
proc devices_of {p} {
    set devices {}
    foreach line [split [lazuli::ringstage::spice $p] \n] {
        if {![string match X* $line]} continue
        lassign $line name drain gate source bulk model w l ng m
        lappend devices [list $name $drain $gate $source $bulk $model \
            [string map {w= {} u {}} $w] [string map {l= {} u {}} $l] \
            [string map {m= {}} $m]]
    }
    return $devices
}

foreach size {
    {wn 0.15 wp 0.3 l 1 wc 0.2 lc 4 fingers 8 coupling 2}
    {wn 0.3 wp 0.6 l 1 wc 0.25 lc 2 fingers 8 coupling 4}
    {wn 0.5 wp 1 l 0.13 wc 0.35 lc 3 fingers 2 coupling 16}
} {
    set p [lazuli::ringstage::check $size]
    set label [join $size _]
    set wn [dict get $p wn]
    set wp [dict get $p wp]
    set l [dict get $p l]
    set m [dict get $p fingers]
    set c [dict get $p coupling]

    test ringstage-spice-ports-$label "subcircuit line of $size" -body {
        regexp -line {^\.subckt (\S+) (.*)$} [lazuli::ringstage::spice $p] -> name ports
        list $name $ports
    } -result [list [lazuli::ringstage::name $p] {INP INN OUTP OUTN VS VDD VSS}]

    test ringstage-spice-ends-$label "one .ends of $size" -body {
        regexp -all -line {^\.ends (\S+)$} [lazuli::ringstage::spice $p]
    } -result 1

    # Inverters on VS and VSS, and transmission gates on the full rails,
    # each joining one inverter's input to the other's output.
    test ringstage-spice-devices-$label "devices of $size" -body {
        set found {}
        foreach device [devices_of $p] {
            lassign $device name drain gate source bulk model w l count
            set w [expr {$w == $wn ? "wn" : $w == $wp ? "wp" : $w == [dict get $p wc] ? "wc" : $w}]
            set l [expr {$l == [dict get $p l] ? "l" : $l == [dict get $p lc] ? "lc" : $l}]
            set count [expr {$count == $m ? "m" : $count == $c ? "c" : $count}]
            lappend found [list $name $drain $gate $source $bulk $model $w $l $count]
        }
        join $found \n
    } -result [join [list \
        {XMNP OUTP INP VSS VSS sg13_lv_nmos wn l m} \
        {XMNN OUTN INN VSS VSS sg13_lv_nmos wn l m} \
        {XMPP OUTP INP VS VDD sg13_lv_pmos wp l m} \
        {XMPN OUTN INN VS VDD sg13_lv_pmos wp l m} \
        [list XTNP OUTN VDD INP VSS sg13_lv_nmos wc lc [expr {$c == $m ? "m" : "c"}]] \
        [list XTNN OUTP VDD INN VSS sg13_lv_nmos wc lc [expr {$c == $m ? "m" : "c"}]] \
        [list XTPP OUTN VSS INP VDD sg13_lv_pmos wc lc [expr {$c == $m ? "m" : "c"}]] \
        [list XTPN OUTP VSS INN VDD sg13_lv_pmos wc lc [expr {$c == $m ? "m" : "c"}]]] \n]
}

test ringstage-ports-fixed {ports do not follow the parameters} -body {
    lsort -unique [lmap size {{wn 0.15 wp 0.3 l 1 wc 0.15 lc 4} {wn 1 wp 2 l 0.5 wc 0.3 lc 2 fingers 4 coupling 6}} {
        lazuli::ringstage::ports [lazuli::ringstage::check $size]
    }]
} -result {{INP INN OUTP OUTN VS VDD VSS}}

cleanupTests
