# ----------------------------------------------------------------------
# gate.test  parameters, names and SPICE views of the gates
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
    set code [catch {lazuli::gate::check $arguments} message options]
    if {$code != 1} {return "accepted, giving $message"}
    if {[dict get $options -errorcode] ne {LAZULI PARAM gate}} {
        return "errorcode [dict get $options -errorcode]: $message"
    }
    if {![string match "gate: *" $message]} {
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
    if {[catch {lazuli::gate::check $arguments} message]} {
        return "refused: $message"
    }
    return ok
}

# Devices of a subcircuit as {name drain gate source bulk type w l m}.
proc devices_of {text} {
    set devices {}
    foreach line [split $text \n] {
        if {![string match X* $line]} continue
        set sizes [dict create]
        foreach word [lrange $line 6 end] {
            if {[regexp {^([a-z]+)=(.*)$} $word -> key value]} {
                dict set sizes $key $value
            }
        }
        lappend devices [concat [lrange $line 0 5] \
            [list [dict get $sizes w] [dict get $sizes l] [dict get $sizes m]]]
    }
    return $devices
}

# Nets joined to a net by switches: every device whose gate is on joins
# its drain and source.
proc joined {devices levels net} {
    set nets [list $net]
    set changed 1
    while {$changed} {
        set changed 0
        foreach device $devices {
            lassign $device name drain gate source bulk type
            if {![dict exists $levels $gate]} continue
            set high [expr {[dict get $levels $gate] == 1}]
            if {$high != ($type eq "sg13_lv_nmos")} continue
            if {$drain in $nets && $source ni $nets} {
                lappend nets $source
                set changed 1
            } elseif {$source in $nets && $drain ni $nets} {
                lappend nets $drain
                set changed 1
            }
        }
    }
    return $nets
}

# Level of a net by switches: 1, 0, float or fight.
proc level {devices levels net} {
    set nets [joined $devices $levels $net]
    set high [expr {"VDD" in $nets}]
    set low [expr {"VSS" in $nets}]
    if {$high && $low} {return fight}
    if {$high} {return 1}
    if {$low} {return 0}
    return float
}

set kinds {inv nand2 nor2 tg dff}

# ---- kind -------------------------------------------------------------------

test gate-kind-missing {kind is required} -body {
    refused {drive 2} kind {missing}
} -result ok

foreach {label value} {
    unknown  nand3
    capitals INV
    empty    {}
    list     {inv nand2}
    number   1
} {
    test gate-kind-$label "kind given as '$value'" -body {
        refused [list kind $value] kind {"not one of inv, nand2, nor2, tg, dff"}
    } -result ok
}

foreach kind $kinds {
    test gate-kind-$kind "kind $kind is accepted" -body {
        accepted [list kind $kind]
    } -result ok
}

# ---- drive ------------------------------------------------------------------

test gate-drive-default {drive is 1 when left out} -body {
    dict get [lazuli::gate::check {kind inv}] drive
} -result 1

test gate-drive-below-minimum {drive of 0} -body {
    refused {kind inv drive 0} drive {0 1 minimum}
} -result ok

test gate-drive-negative {drive of -1} -body {
    refused {kind nand2 drive -1} drive {-1 1 minimum}
} -result ok

test gate-drive-at-minimum {drive of 1} -body {
    accepted {kind dff drive 1}
} -result ok

test gate-drive-at-maximum {drive of 8} -body {
    accepted {kind dff drive 8}
} -result ok

test gate-drive-above-maximum {drive of 9} -body {
    refused {kind tg drive 9} drive {9 8 maximum}
} -result ok

# A leading zero is decimal here, so 010 is ten and not Tcl's octal eight.
test gate-drive-leading-zero {drive of 010} -body {
    refused {kind inv drive 010} drive {10 8 maximum}
} -result ok

foreach {label value} {
    word     two
    fraction 1.5
    whole    2.0
    empty    {}
    hex      0x4
    suffix   4x
    list     {2 4}
} {
    test gate-drive-garbled-$label "drive given as '$value'" -body {
        refused [list kind nor2 drive $value] drive {"not an integer"}
    } -result ok
}

# ---- parameter list ------------------------------------------------------------

test gate-parameter-unknown {a parameter the table lacks} -body {
    refused {kind inv l 0.5} l {unknown}
} -result ok

test gate-parameter-twice {drive given twice} -body {
    refused {kind inv drive 1 drive 2} drive {twice}
} -result ok

test gate-odd-list {a name without a value} -body {
    refused {kind inv drive} {} {"name value pairs"}
} -result ok

# ---- names -------------------------------------------------------------------

foreach {parameters expected} {
    {kind inv}            gate_inv_x1
    {kind inv drive 4}    gate_inv_x4
    {kind nand2}          gate_nand2_x1
    {kind nor2 drive 8}   gate_nor2_x8
    {kind tg}             gate_tg_x1
    {kind dff drive 2}    gate_dff_x2
} {
    test gate-name-$expected "name of $parameters" -body {
        lazuli::gate::name [lazuli::gate::check $parameters]
    } -result $expected
}

test gate-names-distinct {every kind and drive has its own name} -body {
    set names {}
    foreach kind $kinds {
        for {set drive 1} {$drive <= 8} {incr drive} {
            lappend names [lazuli::gate::name [lazuli::gate::check [list kind $kind drive $drive]]]
        }
    }
    list [llength $names] [llength [lsort -unique $names]]
} -result {40 40}

# ---- SPICE view ---------------------------------------------------------------

foreach {kind ports count} {
    inv   {A Y VDD VSS}           2
    nand2 {A B Y VDD VSS}         4
    nor2  {A B Y VDD VSS}         4
    tg    {A B C CB VDD VSS}      2
    dff   {D CK R Q QN VDD VSS}  26
} {
    foreach drive {1 3} {
        set p [lazuli::gate::check [list kind $kind drive $drive]]
        set text [lazuli::gate::spice $p]

        test gate-spice-ports-$kind-x$drive "ports of $kind drive $drive" -body {
            regexp -line {^\.subckt (\S+) (.*)$} $text -> name found
            list $name $found [regexp -line "^\\.ends $name\$" $text]
        } -result [list [lazuli::gate::name $p] $ports 1]

        test gate-spice-devices-$kind-x$drive "devices of $kind drive $drive" -body {
            llength [devices_of $text]
        } -result $count

        # Every NMOS stays at the kit's minimum length, because an NMOS that
        # is off in power-down leaks more at a longer one in this kit.
        test gate-spice-sizes-$kind-x$drive "unit sizes and bodies of $kind drive $drive" -body {
            set wrong {}
            foreach device [devices_of $text] {
                lassign $device name drain gate source bulk type w l m
                set unit [dict get {sg13_lv_nmos {0.5u VSS} sg13_lv_pmos {1u VDD}} $type]
                if {$w ne [lindex $unit 0] || $l ne "0.13u" || $bulk ne [lindex $unit 1]} {
                    lappend wrong $device
                }
            }
            set wrong
        } -result {}

        test gate-spice-fingers-$kind-x$drive "drive sets the output fingers of $kind" -body {
            set wrong {}
            foreach device [devices_of $text] {
                lassign $device name drain gate source bulk type w l m
                if {$kind eq "dff"} {
                    set want [expr {$name in {XNQ XPQ XNQN XPQN} ? $drive : 1}]
                } else {
                    set want $drive
                }
                if {$m ne $want} {lappend wrong $device}
            }
            set wrong
        } -result {}
    }
}

# ---- function by switches --------------------------------------------------------

foreach {kind table} {
    inv   {{A 0} 1 {A 1} 0}
    nand2 {{A 0 B 0} 1 {A 0 B 1} 1 {A 1 B 0} 1 {A 1 B 1} 0}
    nor2  {{A 0 B 0} 1 {A 0 B 1} 0 {A 1 B 0} 0 {A 1 B 1} 0}
} {
    test gate-switches-$kind "truth table of $kind from its devices" -body {
        set devices [devices_of [lazuli::gate::spice [lazuli::gate::check [list kind $kind]]]]
        set wrong {}
        foreach {inputs expected} $table {
            set found [level $devices $inputs Y]
            if {$found ne $expected} {lappend wrong "$inputs gives $found"}
        }
        set wrong
    } -result {}
}

# Both devices must conduct while the gate is on, because each passes
# only one of the two levels in full.
test gate-switches-tg {the transmission gate joins A and B only while C is high} -body {
    set devices [devices_of [lazuli::gate::spice [lazuli::gate::check {kind tg}]]]
    set result {}
    foreach levels {{C 1 CB 0} {C 0 CB 1}} {
        set conducting 0
        foreach device $devices {
            set one [list $device]
            if {"B" in [joined $one $levels A]} {incr conducting}
        }
        lappend result [expr {"B" in [joined $devices $levels A]}] $conducting
    }
    set result
} -result {1 2 0 0}

cleanupTests
