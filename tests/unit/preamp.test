# ----------------------------------------------------------------------
# preamp.test  parameters, names, ports and symbol pins of the preamp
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
    set code [catch {lazuli::preamp::check $arguments} message options]
    if {$code != 1} {return "accepted, giving $message"}
    if {[dict get $options -errorcode] ne {LAZULI PARAM preamp}} {
        return "errorcode [dict get $options -errorcode]: $message"
    }
    if {![string match "preamp: *" $message]} {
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
    if {[catch {lazuli::preamp::check $arguments} message]} {
        return "refused: $message"
    }
    return ok
}

proc with {base args} {
    return [dict merge $base $args]
}

# Nets as xschem hands them to tcleval: each with its ?1 mark.
proc marked {nets} {
    return [concat {*}[lmap net $nets {list ?1 $net}]]
}

set pair {wn 1 wp 2 l 0.5}

# ---- required and unknown ----------------------------------------------------

foreach parameter {wn wp l} {
    test preamp-$parameter-missing "$parameter is required" -body {
        refused [dict remove $pair $parameter] $parameter {missing}
    } -result ok
}

test preamp-parameter-unknown {a parameter the table lacks} -body {
    refused [concat $pair {coupling 2}] coupling {}
} -result ok

test preamp-parameter-twice {a parameter given twice} -body {
    refused [concat $pair {wn 2}] wn {twice}
} -result ok

test preamp-odd-list {a name without a value} -body {
    refused [concat $pair {enable}] {} {"name value pairs"}
} -result ok

test preamp-defaults {fingers, enable and cross default to 2, 0 and 0} -body {
    set p [lazuli::preamp::check $pair]
    list [dict get $p fingers] [dict get $p enable] [dict get $p cross]
} -result {2 0 0}

# ---- widths and length ------------------------------------------------------------

foreach {parameter least most} {wn 0.15 10.0 wp 0.15 10.0 l 0.13 10.0} {
    test preamp-$parameter-below-minimum "$parameter just under $least" -body {
        refused [with $pair $parameter [expr {$least - 0.01}]] $parameter [list $least minimum]
    } -result ok

    test preamp-$parameter-at-minimum "$parameter of exactly $least" -body {
        accepted [with $pair $parameter $least]
    } -result ok

    test preamp-$parameter-at-maximum "$parameter of exactly $most" -body {
        accepted [with $pair $parameter $most]
    } -result ok

    test preamp-$parameter-above-maximum "$parameter just over $most" -body {
        refused [with $pair $parameter [expr {$most + 0.01}]] $parameter [list $most maximum]
    } -result ok

    test preamp-$parameter-off-grid "$parameter half a grid step off" -body {
        refused [with $pair $parameter [expr {$least + 0.005}]] $parameter {0.01 grid}
    } -result ok

    foreach {label value} {
        word  one
        unit  1u
        empty {}
        nan   NaN
        list  {1 2}
        hex   0x1
    } {
        test preamp-$parameter-garbled-$label "$parameter given as '$value'" -body {
            refused [with $pair $parameter $value] $parameter {"not a number"}
        } -result ok
    }
}

# ---- fingers ------------------------------------------------------------------------

test preamp-fingers-below-minimum {fingers of 1} -body {
    refused [with $pair fingers 1] fingers {2 minimum}
} -result ok

test preamp-fingers-at-minimum {fingers of 2} -body {
    accepted [with $pair fingers 2]
} -result ok

test preamp-fingers-at-maximum {fingers of 16} -body {
    accepted [with $pair fingers 16]
} -result ok

test preamp-fingers-above-maximum {fingers of 18} -body {
    refused [with $pair fingers 18] fingers {16 maximum}
} -result ok

foreach fingers {3 9 15} {
    test preamp-fingers-odd-$fingers "fingers of $fingers" -body {
        refused [with $pair fingers $fingers] fingers [list $fingers odd]
    } -result ok
}

foreach {label value} {real 2.0 word two empty {} hex 0x2 list {2 4}} {
    test preamp-fingers-garbled-$label "fingers given as '$value'" -body {
        refused [with $pair fingers $value] fingers {"not an integer"}
    } -result ok
}

test preamp-fingers-leading-zero {fingers of 010 is ten, not octal eight} -body {
    dict get [lazuli::preamp::check [with $pair fingers 010]] fingers
} -result 10

# ---- enable and cross ----------------------------------------------------------------

foreach key {enable cross} {
    foreach value {2 -1 {} yes 1.0} {
        test preamp-$key-[expr {$value eq {} ? "empty" : $value}] "$key of '$value'" -body {
            refused [with $pair $key $value] $key {"not 0 or 1"}
        } -result ok
    }
}

# ---- names ----------------------------------------------------------------------------

test preamp-names-lib {names of the three sizes in lib} -body {
    lmap size {
        {wn 1 wp 2 l 0.5 fingers 2}
        {wn 2 wp 4 l 10 fingers 2 enable 1}
        {wn 1 wp 2 l 0.13 fingers 2 enable 1 cross 1}
    } {lazuli::preamp::name [lazuli::preamp::check $size]}
} -result {preamp_wn1_wp2_l0p5_f2 preamp_wn2_wp4_l10_f2_en preamp_wn1_wp2_l0p13_f2_en_latch}

test preamp-names-distinct {each parameter and option gives its own name} -body {
    set names {}
    foreach size {{} {wn 1.5} {wp 2.5} {l 0.51} {fingers 4} {enable 1} {cross 1}
            {enable 1 cross 1}} {
        lappend names [lazuli::preamp::name [lazuli::preamp::check [dict merge $pair $size]]]
    }
    list [llength [lsort -unique $names]] [lindex $names 6]
} -result {8 preamp_wn1_wp2_l0p5_f2_latch}

# ---- SPICE view ----------------------------------------------------------------------

# Devices of the subcircuit as {name drain gate source bulk type w l m}.
proc devices_of {text} {
    set devices {}
    foreach line [split $text \n] {
        if {![string match X* $line]} continue
        lassign $line name drain gate source bulk type w l ng m
        lappend devices [list $name $drain $gate $source $bulk $type \
            [string range $w 2 end] [string range $l 2 end] [string range $m 2 end]]
    }
    return $devices
}

foreach {enable cross ports gates sources} {
    0 0 {INP INN OUTP OUTN VDD VSS}        {INP INN} {VSS VDD}
    1 0 {INP INN OUTP OUTN EN ENB VDD VSS} {INP INN} {SN SP}
    0 1 {OUTP OUTN VDD VSS}                {OUTP OUTN} {VSS VDD}
    1 1 {OUTP OUTN EN ENB VDD VSS}         {OUTP OUTN} {SN SP}
} {
    set p [lazuli::preamp::check [with $pair fingers 4 enable $enable cross $cross]]
    set label en${enable}_cross$cross
    set text [lazuli::preamp::spice $p]

    test preamp-spice-ports-$label "ports with enable $enable and cross $cross" -body {
        regexp -line {^\.subckt (\S+) (.*)$} $text -> name found
        list $name $found
    } -result [list [lazuli::preamp::name $p] $ports]

    test preamp-spice-pair-$label "the inverter pair with enable $enable and cross $cross" -body {
        lrange [devices_of $text] 0 3
    } -result [list \
        [list XMNA OUTN [lindex $gates 0] [lindex $sources 0] VSS sg13_lv_nmos 1u 0.5u 4] \
        [list XMNB OUTP [lindex $gates 1] [lindex $sources 0] VSS sg13_lv_nmos 1u 0.5u 4] \
        [list XMPA OUTN [lindex $gates 0] [lindex $sources 1] VDD sg13_lv_pmos 2u 0.5u 4] \
        [list XMPB OUTP [lindex $gates 1] [lindex $sources 1] VDD sg13_lv_pmos 2u 0.5u 4]]

    test preamp-spice-enable-$label "enable devices with enable $enable and cross $cross" -body {
        lrange [devices_of $text] 4 end
    } -result [expr {$enable ? [list \
        {XMNE SN EN VSS VSS sg13_lv_nmos 1u 0.5u 4} \
        {XMPE SP ENB VDD VDD sg13_lv_pmos 2u 0.5u 4}] : {}}]
}

# ---- symbol pins ---------------------------------------------------------------------

test preamp-pins-plain {a preamp without enable drops EN and ENB} -body {
    lazuli::preamp::pins [marked {A B P N net1 net2 VDD VSS}] 0 0
} -result {A B P N VDD VSS}

test preamp-pins-enable {a preamp with enable keeps every pin} -body {
    lazuli::preamp::pins [marked {A B P N E EB VDD VSS}] 1 0
} -result {A B P N E EB VDD VSS}

test preamp-pins-latch {a latch without enable drops INP, INN, EN and ENB} -body {
    lazuli::preamp::pins [marked {net1 net2 P N net3 net4 VDD VSS}] 0 1
} -result {P N VDD VSS}

test preamp-pins-latch-enable {a latch with enable drops INP and INN} -body {
    lazuli::preamp::pins [marked {net7 net8 P N E EB VDD VSS}] 1 1
} -result {P N E EB VDD VSS}

test preamp-pins-unmarked {nets without marks} -body {
    lazuli::preamp::pins {A B P N net1 net2 VDD VSS} 0 0
} -result {A B P N VDD VSS}

test preamp-pins-wired-enable {EN wired on a preamp without enable} -body {
    list [catch {lazuli::preamp::pins [marked {A B P N E net2 VDD VSS}] 0 0} message] $message
} -result {1 {preamp: pin EN is wired to E, but a preamp with enable = 0 and cross = 0 has no port EN}}

test preamp-pins-wired-input {INN wired on a latch} -body {
    list [catch {lazuli::preamp::pins [marked {net1 B P N E EB VDD VSS}] 1 1} message] $message
} -result {1 {preamp: pin INN is wired to B, but a preamp with enable = 1 and cross = 1 has no port INN}}

test preamp-pins-bus {a pin on a bus} -body {
    list [catch {lazuli::preamp::pins {?1 A ?2 B[1:0] ?1 P ?1 N ?1 net1 ?1 net2 ?1 VDD ?1 VSS} 0 0} message] \
        [string match "*bus of 2*" $message]
} -result {1 1}

test preamp-pins-short {seven nets for eight pins} -body {
    list [catch {lazuli::preamp::pins [marked {A B P N net1 VDD VSS}] 0 0} message] \
        [string match "*do not fit*" $message]
} -result {1 1}

test preamp-pins-garbled-enable {enable that is no 0 or 1} -body {
    list [catch {lazuli::preamp::pins [marked {A B P N E EB VDD VSS}] yes 0} message] $message
} -result {1 {preamp: parameter enable = 'yes' is not 0 or 1}}

test preamp-pins-garbled-cross {cross that is no 0 or 1} -body {
    catch {lazuli::preamp::pins [marked {A B P N net1 net2 VDD VSS}] 0 {}}
} -result 1

cleanupTests
