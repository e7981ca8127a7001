# ----------------------------------------------------------------------
# netlist.test  SPICE and JSON views of respair, guardring and mirror
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top tcl]
package require lazuli
package require json

# ---- deck reader ------------------------------------------------------------

# Splits a subcircuit into its statements. Devices are kept as
# {name plus minus bulk type w l m}, with w and l in um.
proc read_deck {text} {
    set deck [dict create subckt {} ports {} devices {} ends {} other {} \
        subckts 0 after_ends 0]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[dict get $deck ends] ne ""} {dict incr deck after_ends}
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                dict incr deck subckts
                dict set deck subckt [lindex $words 1]
                dict set deck ports [lrange $words 2 end]
            }
            .ends {
                dict set deck ends [lindex $words 1]
            }
            x* {
                lassign $words name plus minus bulk type
                set sizes [dict create]
                foreach word [lrange $words 5 end] {
                    if {[regexp {^([a-z]+)=(.*)$} $word -> key value]} {
                        dict set sizes $key $value
                    }
                }
                dict lappend deck devices [list $name $plus $minus $bulk $type \
                    [microns [size_of $sizes w]] [microns [size_of $sizes l]] \
                    [size_of $sizes m]]
            }
            default {
                dict lappend deck other $line
            }
        }
    }
    return $deck
}

proc size_of {sizes key} {
    if {[dict exists $sizes $key]} {return [dict get $sizes $key]}
    return {}
}

# A SPICE length such as 4.59u as a number of um. Any other text comes
# back marked, so that it never compares equal to a number.
proc microns {text} {
    if {[regexp {^([0-9]+\.?[0-9]*)u$} $text -> number]} {return $number}
    return "not um: '$text'"
}

# Follows a chain of two-terminal devices from one node to another. Each
# step must have exactly one unused device that leads on. Returns the
# devices in order, or a line that tells where the walk stopped.
proc walk {devices from to} {
    set current $from
    set used {}
    while {$current ne $to} {
        set next {}
        foreach device $devices {
            lassign $device name plus minus
            if {$name in $used} continue
            if {$plus eq $current || $minus eq $current} {lappend next $device}
        }
        if {[llength $next] != 1} {
            return "stopped at $current with [llength $next] devices leading on"
        }
        lassign [lindex $next 0] name plus minus
        lappend used $name
        set current [expr {$plus eq $current ? $minus : $plus}]
        if {[llength $used] > [llength $devices]} {
            return "walk from $from never reached $to"
        }
    }
    return $used
}

proc device_named {deck name} {
    foreach device [dict get $deck devices] {
        if {[lindex $device 0] eq $name} {return $device}
    }
    return {}
}

# Nodes touched by a list of devices.
proc nodes_of {deck names} {
    set nodes {}
    foreach name $names {
        lassign [device_named $deck $name] - plus minus
        lappend nodes $plus $minus
    }
    return [lsort -unique $nodes]
}

# ---- the reader and the walk themselves ---------------------------------------

test netlist-walk-series {a chain listed in reverse order} -body {
    walk {{X2 n1 A2} {X1 A1 n1}} A1 A2
} -result {X1 X2}

test netlist-walk-gap {a chain with a missing link} -body {
    walk {{X1 A1 n1} {X2 n2 A2}} A1 A2
} -result {stopped at n1 with 0 devices leading on}

test netlist-walk-branch {a chain that forks} -body {
    walk {{X1 A1 n1} {X2 n1 A2} {X3 n1 A2}} A1 A2
} -result {stopped at n1 with 2 devices leading on}

test netlist-walk-empty {no devices at all} -body {
    walk {} A1 A2
} -result {stopped at A1 with 0 devices leading on}

test netlist-read-garbled {a deck with a stray line and a length in metres} -body {
    set deck [read_deck ".subckt c A B\nXR1 A B SUB rppd w=0.5 l=2u m=1\nbogus\n.ends c\n"]
    list [lindex [dict get $deck devices] 0 5] [dict get $deck other]
} -result {{not um: '0.5'} bogus}

test netlist-read-missing-ends {a deck without .ends} -body {
    dict get [read_deck ".subckt c A B\nXR1 A B SUB rppd w=0.5u l=2u m=1\n"] ends
} -result {}

# ---- respair deck --------------------------------------------------------------

set pairs {
    rppd_cc    {type rppd  r 10000  w 0.5 nseg 4 pattern centroid guard 1}
    rhigh_id   {type rhigh r 200000 w 1.0 nseg 6 pattern interdigitated guard 0}
    rsil_one   {type rsil  r 2000   w 0.5 nseg 1 pattern interdigitated guard 1}
    rsil_bare  {type rsil  r 60000  w 0.5 nseg 50 pattern centroid guard 0}
    rsil_run   {type rsil  r 60000  w 0.5 nseg 48 pattern centroid run 8 guard 1}
}

foreach {label parameters} $pairs {
    set p [lazuli::respair::check $parameters]
    set name [lazuli::respair::name $p]
    set nseg [dict get $p nseg]
    set deck [read_deck [lazuli::respair::spice $p]]

    test netlist-$label-subckt "one .subckt line named $name" -body {
        list [dict get $deck subckts] [dict get $deck subckt]
    } -result [list 1 $name]

    test netlist-$label-ports "ports of $name in order" -body {
        dict get $deck ports
    } -result {A1 A2 B1 B2 SUB}

    test netlist-$label-ends ".ends closes $name" -body {
        list [dict get $deck ends] [dict get $deck after_ends] [dict get $deck other]
    } -result [list $name 0 {}]

    test netlist-$label-count "2 nseg + 2 devices in $name" -body {
        llength [dict get $deck devices]
    } -result [expr {2 * $nseg + 2}]

    test netlist-$label-sizes "every device of $name has the drawn w and l" -body {
        set l [lazuli::respair::segment_length $p]
        set wrong {}
        foreach device [dict get $deck devices] {
            lassign $device device_name plus minus bulk type w length m
            if {$type ne [dict get $p type] || $bulk ne "SUB" || $m ne "1"
                    || ![string is double -strict $w] || $w != [dict get $p w]
                    || ![string is double -strict $length] || $length != $l} {
                lappend wrong $device
            }
        }
        set wrong
    } -result {}

    foreach which {A B} {
        test netlist-$label-chain-[string tolower $which] \
                "$which chain of $name runs in series from ${which}1 to ${which}2" -body {
            set chain [walk [dict get $deck devices] ${which}1 ${which}2]
            expr {[llength $chain] == $nseg ? "ok" : $chain}
        } -result ok
    }

    test netlist-$label-chains-apart "the two chains of $name share no node" -body {
        set a [walk [dict get $deck devices] A1 A2]
        set b [walk [dict get $deck devices] B1 B2]
        set shared {}
        set b_nodes [nodes_of $deck $b]
        foreach node [nodes_of $deck $a] {
            if {$node in $b_nodes} {lappend shared $node}
        }
        set shared
    } -result {}

    test netlist-$label-dummies "dummies of $name and their nets" -body {
        set chains [concat [walk [dict get $deck devices] A1 A2] \
                           [walk [dict get $deck devices] B1 B2]]
        set chain_nodes [nodes_of $deck $chains]
        set dummies {}
        foreach device [dict get $deck devices] {
            if {[lindex $device 0] ni $chains} {lappend dummies $device}
        }
        if {[llength $dummies] != 2} {return "[llength $dummies] dummies"}
        set nets {}
        foreach device $dummies {
            lassign $device device_name plus minus
            if {$plus ne $minus} {return "$device_name ends on $plus and $minus"}
            lappend nets $plus
        }
        if {[dict get $p guard]} {
            expr {$nets eq {SUB SUB} ? "ok" : "dummy nets $nets"}
        } elseif {[llength [lsort -unique $nets]] != 2} {
            return "dummies share $nets"
        } else {
            foreach net $nets {
                if {$net in {A1 A2 B1 B2 SUB} || $net in $chain_nodes} {
                    return "dummy net $net is not its own"
                }
            }
            return ok
        }
    } -result ok
}

# A run of 1 stays out of the header, as in the decks written before the
# parameter existed.
test netlist-respair-header-run {the header names run only above 1} -body {
    lmap parameters {
        {type rsil r 60000 w 0.5 nseg 50 pattern centroid}
        {type rsil r 60000 w 0.5 nseg 48 pattern centroid run 8}
    } {
        lindex [split [lazuli::respair::spice [lazuli::respair::check $parameters]] \n] 1
    }
} -result {{* written by lazuli respair type rsil r 60000.0 w 0.5 nseg 50 pattern centroid guard 1} {* written by lazuli respair type rsil r 60000.0 w 0.5 nseg 48 pattern centroid run 8 guard 1}}

# ---- guardring deck ----------------------------------------------------------

set rings {
    ptap      {kind ptap box {0 0 2 2}}
    ntap      {kind ntap box {0 0 20 10} nwell 1}
    ptap_gnd  {kind ptap box {-3 -2 4 5} width 1.0 pitch 0.68 net GND}
}

foreach {label parameters} $rings {
    set p [lazuli::guardring::check $parameters]
    set name [lazuli::guardring::name $p]
    set deck [read_deck [lazuli::guardring::spice $p]]

    test netlist-ring-$label-subckt "subcircuit of $name with the ring's one net" -body {
        list [dict get $deck subckts] [dict get $deck subckt] [dict get $deck ports]
    } -result [list 1 $name [list [dict get $p net]]]

    test netlist-ring-$label-ends "$name holds no device and ends once" -body {
        list [llength [dict get $deck devices]] [dict get $deck ends] \
            [dict get $deck after_ends] [dict get $deck other]
    } -result [list 0 $name 0 {}]
}

test netlist-ring-default-nets {default nets of ptap and ntap rings} -body {
    lmap kind {ptap ntap} {
        dict get [read_deck [lazuli::guardring::spice \
            [lazuli::guardring::check [list kind $kind box {0 0 2 2}]]]] ports
    }
} -result {VSS VDD}

# ---- respair description ------------------------------------------------------

foreach {label parameters} $pairs {
    set p [lazuli::respair::check $parameters]
    set name [lazuli::respair::name $p]
    set nseg [dict get $p nseg]

    test netlist-$label-json-parses "description of $name is JSON" -body {
        catch {json::json2dict [lazuli::respair::groups $p]}
    } -result 0

    set record [json::json2dict [lazuli::respair::groups $p]]

    test netlist-$label-json-cell "description names $name" -body {
        list [lsort [dict keys $record]] [dict get $record cell]
    } -result [list {cell groups rings} $name]

    test netlist-$label-json-group "one group of $name with its device and size" -body {
        set groups [dict get $record groups]
        set group [lindex $groups 0]
        list [llength $groups] [lsort [dict keys $group]] [dict get $group name] \
            [dict get $group device] [dict get $group pattern] \
            [expr {[dict get $group w] == [dict get $p w]}] \
            [expr {[dict get $group l] == [lazuli::respair::segment_length $p]}]
    } -result [list 1 {device dummies l members name pattern w} pair \
        [dict get $p type] [dict get $p pattern] 1 1]

    test netlist-$label-json-members "members of $name with their units and nets" -body {
        set found {}
        foreach member [dict get [lindex [dict get $record groups] 0] members] {
            lappend found [list [lsort [dict keys $member]] [dict get $member name] \
                [dict get $member units] [dict get $member nets]]
        }
        set found
    } -result [list [list {name nets units} A $nseg {A1 A2}] \
                    [list {name nets units} B $nseg {B1 B2}]]

    test netlist-$label-json-nets "member nets of $name are the subcircuit's ports" -body {
        set nets SUB
        foreach member [dict get [lindex [dict get $record groups] 0] members] {
            lappend nets {*}[dict get $member nets]
        }
        set ports [dict get [read_deck [lazuli::respair::spice $p]] ports]
        expr {[lsort $nets] eq [lsort $ports]}
    } -result 1

    test netlist-$label-json-dummies "dummies of $name on the subcircuit's dummy nets" -body {
        set dummies [dict get [lindex [dict get $record groups] 0] dummies]
        set deck [read_deck [lazuli::respair::spice $p]]
        set nodes {}
        foreach device_name {XDL XDR} {
            lappend nodes [lindex [device_named $deck $device_name] 1]
        }
        list [lsort [dict keys $dummies]] [dict get $dummies units] \
            [expr {[lsort -unique $nodes] eq [lsort [dict get $dummies nets]]}]
    } -result {{nets units} 2 1}

    test netlist-$label-json-arrays "nets of $name are written as arrays" -body {
        set text [lazuli::respair::groups $p]
        set dummy_nets [expr {[dict get $p guard] ? {"SUB"} : {"DUMMYL", "DUMMYR"}}]
        list [expr {[string first {"nets": ["A1", "A2"]} $text] >= 0}] \
            [expr {[string first "\"nets\": \[$dummy_nets\]" $text] >= 0}]
    } -result {1 1}

    test netlist-$label-json-rings "rings of $name follow guard" -body {
        set found [dict get $record rings]
        if {![dict get $p guard]} {
            return [llength $found]
        }
        set ring [lindex $found 0]
        lassign [dict get $ring box] x1 y1 x2 y2
        list [llength $found] [dict get $ring kind] [dict get $ring net] \
            [llength [dict get $ring box]] [expr {$x2 > $x1 && $y2 > $y1}]
    } -result [expr {[dict get $p guard] ? {1 ptap SUB 4 1} : 0}]
}

# ---- guardring description --------------------------------------------------

foreach {label parameters} $rings {
    set p [lazuli::guardring::check $parameters]
    set name [lazuli::guardring::name $p]

    test netlist-ring-$label-json-parses "description of $name is JSON" -body {
        catch {json::json2dict [lazuli::guardring::groups $p]}
    } -result 0

    set record [json::json2dict [lazuli::guardring::groups $p]]

    test netlist-ring-$label-json "description of $name" -body {
        set rings [dict get $record rings]
        set ring [lindex $rings 0]
        set box_matches 1
        foreach given [dict get $p box] written [dict get $ring box] {
            if {$written eq "" || $given != $written} {set box_matches 0}
        }
        list [dict get $record cell] [llength [dict get $record groups]] \
            [llength $rings] [dict get $ring kind] [dict get $ring net] \
            $box_matches \
            [expr {[dict get $ring width] == [dict get $p width]}] \
            [expr {[dict get $ring pitch] == [dict get $p pitch]}]
    } -result [list $name 0 1 [dict get $p kind] [dict get $p net] 1 1 1]
}

test netlist-json-one-item-arrays {one net, one group and no ring stay arrays} -body {
    set text [lazuli::views::json [dict create cell c \
        groups [list [dict create name g dummies [dict create units 1 nets SUB]]] \
        rings {}]]
    set wanted [list "\"groups\": \[\{" {"nets": ["SUB"]} {"rings": []}]
    lmap item $wanted {expr {[string first $item $text] >= 0}}
} -result {1 1 1}

test netlist-json-float-noise {snapped sums are written to ten digits} -body {
    set text [lazuli::views::json [dict create box \
        [list [expr {-5.65}] [expr {0.1 + 0.2}] [expr {15.54 + 1e-15}] 7 1e7]]]
    string map {"\n" "" " " ""} $text
} -result {{"box":[-5.65,0.3,15.54,7,1e7]}}

# A net name may be a word that Tcl also reads as a number.
foreach net {Inf NaN} {
    test netlist-ring-net-[string tolower $net]-json "a ring on net $net gives valid JSON" -body {
        set p [lazuli::guardring::check [list kind ptap box {0 0 2 2} net $net]]
        if {[catch {json::json2dict [lazuli::guardring::groups $p]} record]} {
            return "not JSON: $record"
        }
        dict get [lindex [dict get $record rings] 0] net
    } -result $net
}

# ---- mirror deck ----------------------------------------------------------------

# Devices of a MOS subcircuit as {name drain gate source bulk type w l ng m},
# with w and l in um.
proc read_mos {text} {
    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string trim $line]]
        if {![string match -nocase x* [lindex $words 0]]} continue
        lassign $words name drain gate source bulk type
        set sizes [dict create]
        foreach word [lrange $words 6 end] {
            if {[regexp {^([a-z]+)=(.*)$} $word -> key value]} {
                dict set sizes $key $value
            }
        }
        lappend devices [list $name $drain $gate $source $bulk $type \
            [microns [size_of $sizes w]] [microns [size_of $sizes l]] \
            [size_of $sizes ng] [size_of $sizes m]]
    }
    return $devices
}

test netlist-read-mos-garbled {a MOS line with a width in metres} -body {
    lindex [read_mos "XM0 D0 G VDD VDD sg13_lv_pmos w=1e-6 l=1u ng=1 m=4\n"] 0 6
} -result {not um: '1e-6'}

set mirrors {
    pair      {w 1   l 1    fingers 4 ratio {1 1}}
    split_id  {w 1   l 0.5  fingers 4 ratio {1 2 2} pattern interdigitated}
    pump      {w 2   l 4    fingers 4 ratio {1 1 1}}
    odd_mid   {w 0.15 l 0.13 fingers 2 ratio {2 3 2}}
    six_bare  {w 0.5 l 0.3  fingers 4 ratio {1 1 1 1 1 1} pattern interdigitated guard 0}
}

foreach {label parameters} $mirrors {
    set p [lazuli::mirror::check $parameters]
    set name [lazuli::mirror::name $p]
    set ratio [dict get $p ratio]
    set fingers [dict get $p fingers]
    set text [lazuli::mirror::spice $p]
    set deck [read_deck $text]
    set devices [read_mos $text]
    set drains [lmap k [lsearch -all $ratio *] {string cat D $k}]

    test netlist-mirror-$label-subckt "one .subckt line named $name" -body {
        list [dict get $deck subckts] [dict get $deck subckt] [dict get $deck ends] \
            [dict get $deck after_ends] [dict get $deck other]
    } -result [list 1 $name $name 0 {}]

    test netlist-mirror-$label-ports "ports of $name: drains, then G and VDD" -body {
        dict get $deck ports
    } -result [concat $drains G VDD]

    test netlist-mirror-$label-outputs "each device of $name on its own drain" -body {
        set wrong {}
        set k 0
        foreach count $ratio {
            set device [lsearch -inline -index 0 $devices XM$k]
            lassign $device - drain gate source bulk type w l ng m
            set want [expr {$fingers * $count}]
            if {$drain ne "D$k" || $gate ne "G" || $source ne "VDD" || $bulk ne "VDD"
                    || $type ne "sg13_lv_pmos" || $ng ne "1" || $m ne $want
                    || ![string is double -strict $w] || $w != [dict get $p w]
                    || ![string is double -strict $l] || $l != [dict get $p l]} {
                lappend wrong "XM$k: $device"
            }
            incr k
        }
        set wrong
    } -result {}

    test netlist-mirror-$label-dummies "two dummies of $name, every terminal on VDD" -body {
        set dummies [lsearch -all -inline -not -glob -index 0 $devices XM*]
        set wrong {}
        foreach device $dummies {
            lassign $device device_name drain gate source bulk type w l ng m
            if {[lsort -unique [list $drain $gate $source $bulk]] ne "VDD" || $m ne "1"
                    || $w != [dict get $p w] || $l != [dict get $p l]} {
                lappend wrong $device
            }
        }
        list [llength $dummies] $wrong
    } -result {2 {}}

    test netlist-mirror-$label-fingers "fingers of $name's subcircuit equal its row" -body {
        set total 0
        foreach device $devices {incr total [lindex $device 9]}
        expr {$total == [llength [lazuli::mirror::columns $p]] - 1}
    } -result 1

    # The drain columns of the row follow the ratio, and a centroid row
    # mirrors about its middle, so every device's centroid is the row's.
    test netlist-mirror-$label-columns "drain columns of $name" -body {
        set columns [lazuli::mirror::columns $p]
        set counts [lmap k [lsearch -all $ratio *] {
            llength [lsearch -all -exact $columns D$k]
        }]
        set sources [lsearch -all -exact $columns VDD]
        set shape [expr {[lrange $columns 0 1] eq {VDD VDD}
            && [lrange $columns end-1 end] eq {VDD VDD}}]
        set alternate 1
        for {set i 1} {$i < [llength $columns]} {incr i 2} {
            if {[lindex $columns $i] ne "VDD"} {set alternate 0}
        }
        set centred [expr {[dict get $p pattern] ne "centroid"
            || $columns eq [lreverse $columns]}]
        list $counts $shape $alternate $centred
    } -result [list [lmap count $ratio {expr {$count * $fingers / 2}}] 1 1 1]
}

test netlist-mirror-order-centroid {a 1:2:2 centroid row of two-finger units} -body {
    lazuli::mirror::order [lazuli::mirror::check {w 1 l 1 fingers 2 ratio {1 2 2}}]
} -result {1 2 0 2 1}

test netlist-mirror-order-odd-last {the odd member sits in the middle wherever it is listed} -body {
    lazuli::mirror::order [lazuli::mirror::check {w 1 l 1 fingers 2 ratio {2 2 1}}]
} -result {0 1 2 1 0}

test netlist-mirror-order-interdigitated {a 1:2:2 row spread evenly} -body {
    lazuli::mirror::order [lazuli::mirror::check \
        {w 1 l 1 fingers 4 ratio {1 2 2} pattern interdigitated}]
} -result {2 1 0 1 2 2 1 0 1 2}

# Largest distance, in places, of a device's mean place from the row's
# centre. A group is two finger pitches, and the geometry check allows
# one finger pitch.
proc worst_offset {order} {
    set centre [expr {([llength $order] - 1) / 2.0}]
    set worst 0.0
    foreach device [lsort -unique $order] {
        set places [lsearch -all -exact $order $device]
        set mean [expr {[tcl::mathop::+ {*}$places] / double([llength $places])}]
        set worst [expr {max($worst, abs($mean - $centre))}]
    }
    return $worst
}

test netlist-mirror-interleave-middle {three odd counts that all want the middle place} -body {
    set order [lazuli::order::interleave {1 2 3 4 5 6}]
    list [lindex $order 10] [expr {[worst_offset $order] <= 0.5}]
} -result {0 1}

test netlist-mirror-interleave-middle-reversed {the same counts listed from the largest} -body {
    set order [lazuli::order::interleave {6 5 4 3 2 1}]
    list [lindex $order 10] [expr {[worst_offset $order] <= 0.5}]
} -result {5 1}

test netlist-mirror-interleave-both-orders {a lone group takes the same place listed first or last} -body {
    list [lazuli::order::interleave {1 3}] [lazuli::order::interleave {3 1}]
} -result {{1 0 1 1} {0 1 0 0}}

# Two lone groups in a row of an odd count of places cannot both lie
# within half a place of its centre, and only such rows may miss.
test netlist-mirror-interleave-offsets {every row of two or three devices of 1 to 8 groups} -body {
    set missed {}
    foreach a {1 2 3 4 5 6 7 8} {
        foreach b {1 2 3 4 5 6 7 8} {
            foreach c {0 1 3 8} {
                set counts [list $a $b]
                if {$c} {lappend counts $c}
                set offset [worst_offset [lazuli::order::interleave $counts]]
                set lone [llength [lsearch -all -exact $counts 1]]
                set odd [expr {[tcl::mathop::+ {*}$counts] % 2}]
                if {$offset > 0.5 + 1e-9 && !($lone >= 2 && $odd)} {
                    lappend missed [list $counts $offset]
                }
            }
        }
    }
    set missed
} -result {}

test netlist-mirror-interleave-refused {two lone groups in three places are refused} -body {
    catch {lazuli::mirror::check {w 1 l 1 fingers 2 ratio {1 1 1} pattern interdigitated}} message
    set message
} -match glob -result {*leaves D* finger pitches from the row's centre*more than one*}

test netlist-mirror-spread-both-orders {a large count spreads the same listed first or last} -body {
    list [lazuli::order::spread {1 3}] [lazuli::order::spread {3 1}]
} -result {{1 0 1 1} {0 0 1 0}}

# ---- mirror description ------------------------------------------------------

foreach {label parameters} $mirrors {
    set p [lazuli::mirror::check $parameters]
    set name [lazuli::mirror::name $p]
    set ratio [dict get $p ratio]
    set text [lazuli::mirror::groups $p]

    test netlist-mirror-$label-json-parses "description of $name is JSON" -body {
        catch {json::json2dict $text}
    } -result 0

    set record [json::json2dict $text]
    set group [lindex [dict get $record groups] 0]

    test netlist-mirror-$label-json-group "one mirror group of $name" -body {
        list [dict get $record cell] [llength [dict get $record groups]] \
            [dict get $group name] [dict get $group device] [dict get $group pattern] \
            [expr {[dict get $group w] == [dict get $p w]}] \
            [expr {[dict get $group l] == [dict get $p l]}]
    } -result [list $name 1 mirror sg13_lv_pmos [dict get $p pattern] 1 1]

    test netlist-mirror-$label-json-members "members of $name with their fingers" -body {
        lmap member [dict get $group members] {
            list [dict get $member name] [dict get $member units] [dict get $member nets]
        }
    } -result [lmap k [lsearch -all $ratio *] {
        list D$k [expr {[dict get $p fingers] * [lindex $ratio $k]}] D$k
    }]

    # json2dict reads ["D0"] and "D0" alike, so the arrays are read as text.
    test netlist-mirror-$label-json-arrays "nets of $name are arrays" -body {
        set found [regexp -all {"nets": \["D[0-9]+"\]} $text]
        list $found [regexp {"nets": \["VDD"\]} $text]
    } -result [list [llength $ratio] 1]

    test netlist-mirror-$label-json-dummies "dummies of $name" -body {
        list [dict get $group dummies units] [dict get $group dummies nets]
    } -result {2 VDD}

    test netlist-mirror-$label-json-rings "rings of $name follow guard" -body {
        set rings [dict get $record rings]
        if {![dict get $p guard]} {return [llength $rings]}
        set ring [lindex $rings 0]
        lassign [dict get $ring box] x1 y1 x2 y2
        list [llength $rings] [dict get $ring kind] [dict get $ring net] \
            [expr {$x2 > $x1 && $y2 > $y1}] [dict get $ring width] [dict get $ring pitch]
    } -result [expr {[dict get $p guard] ? {1 ntap VDD 1 0.5 0.5} : 0}]
}

# ---- mirror symbol pins --------------------------------------------------------

# Nets as xschem hands them to tcleval: each with its ?1 mark.
proc marked {nets} {
    return [concat {*}[lmap net $nets {list ?1 $net}]]
}

test netlist-mirror-pins-three {a 1:2:2 mirror drops D3 to D5} -body {
    lazuli::mirror::pins [marked {A B C net1 net2 net3 G VDD}] {1 2 2}
} -result {A B C G VDD}

test netlist-mirror-pins-six {a mirror of six devices keeps every pin} -body {
    lazuli::mirror::pins [marked {A B C D E F G VDD}] {1 1 1 1 1 1}
} -result {A B C D E F G VDD}

test netlist-mirror-pins-unmarked {nets without marks} -body {
    lazuli::mirror::pins {A B net1 net2 net3 net4 G VDD} {1 1}
} -result {A B G VDD}

test netlist-mirror-pins-wired-past {D2 wired on a mirror of two devices} -body {
    list [catch {lazuli::mirror::pins [marked {A B C net1 net2 net3 G VDD}] {1 1}} message] \
        $message
} -result {1 {mirror: pin D2 is wired to C, but ratio = '1 1' has only 2 devices}}

test netlist-mirror-pins-wired-last {D5 wired on a mirror of five devices} -body {
    catch {lazuli::mirror::pins [marked {A B C D E F G VDD}] {1 1 1 1 1}}
} -result 1

test netlist-mirror-pins-bus {a pin on a bus} -body {
    list [catch {lazuli::mirror::pins {?1 A ?2 B[1:0] ?1 net1 ?1 net2 ?1 net3 ?1 net4 ?1 G ?1 VDD} {1 1}} message] \
        [string match "*bus of 2*" $message]
} -result {1 1}

test netlist-mirror-pins-short {seven nets for eight pins} -body {
    catch {lazuli::mirror::pins [marked {A B net1 net2 net3 G VDD}] {1 1}}
} -result 1

test netlist-mirror-pins-garbled-ratio {a ratio that is no list} -body {
    catch {lazuli::mirror::pins [marked {A B net1 net2 net3 net4 G VDD}] "\{1 1"}
} -result 1

cleanupTests
