# ----------------------------------------------------------------------
# block.tcl  a block's netlist with the generator cells it uses
# ----------------------------------------------------------------------

# Usage: tclsh tcl/block.tcl SIZES NETLIST OUT
# NETLIST is xschem's subcircuit of the block. Every cell that its X lines
# name must be a size of lib/ or of SIZES, or a subcircuit of NETLIST, and
# an instance with a multiplier m must name a cell of lib/ or of SIZES.

set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]

proc fail {message} {
    puts stderr "block: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: tclsh tcl/block.tcl SIZES NETLIST OUT"
}
lassign $argv sizes_path netlist_path out_path

if {[catch {
    package require lazuli
    lazuli::lib::load [file join $top lib]
    source $sizes_path
} message]} {
    fail "cannot load the generators and sizes: $message"
}

# ---- cells the generators can write ------------------------------------

set known [dict create]
foreach record [concat [lazuli::lib::cells] [lazuli::sizes::cells]] {
    lassign $record name generator role parameters
    set p [lazuli::${generator}::check $parameters]
    dict set known $name [list $generator $p]
}

# ---- cells the netlist names -------------------------------------------

if {[catch {
    set handle [open $netlist_path]
    set text [read $handle]
    close $handle
} message]} {
    fail "$netlist_path: $message"
}
if {[string trim $text] eq ""} {
    fail "$netlist_path: empty"
}

# Continuation lines are joined first, so that a cell name on a + line is
# still the last word before the parameters.
set lines {}
foreach line [split $text \n] {
    if {[string match {+*} $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

# ngspice sets every device inside a subcircuit to an instance's m, losing
# the device's own m. An instance with m=N therefore names a copy of its
# cell, CELL__mN, whose devices carry N times their own m.
set defined {}
set used {}
set expanded {}
set copies [dict create]
set multiplied {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        lappend defined [lindex $words 1]
    }
    if {![string match {x*} $first]} {
        lappend expanded $line
        continue
    }

    set kept {}
    set multiplier ""
    set others 0
    foreach word $words {
        if {[regexp -nocase {^m=(.*)$} $word -> multiplier]} {
            if {![regexp {^[1-9][0-9]*$} $multiplier]} {
                fail "$netlist_path: multiplier '$multiplier' is not a whole number above 0 in\
                    '$line'"
            }
        } elseif {[string first = $word] >= 0} {
            set others 1
        } elseif {!$others} {
            lappend kept $word
        }
    }
    if {$multiplier ne "" && $multiplier > 1 && $others} {
        fail "$netlist_path: '$line' carries parameters beside m, which a copy cannot keep"
    }
    if {$others} {
        set multiplier ""
    }
    set cell [lindex $kept end]
    if {[llength $kept] < 2} {
        fail "$netlist_path: no cell in '$line'"
    }

    if {$multiplier ne "" && $multiplier > 1} {
        lappend multiplied $cell $line
        set cell ${cell}__m$multiplier
        dict set copies $cell [list [lindex $kept end] $multiplier]
        set line [join [lreplace $kept end end $cell] " "]
    } elseif {$multiplier ne ""} {
        set line [join $kept " "]
    }
    lappend expanded $line
    if {$cell ni $used} {lappend used $cell}
}
foreach {cell line} $multiplied {
    if {$cell in $defined} {
        fail "$netlist_path: '$line' multiplies the block's own subcircuit $cell, which is\
            not a generator cell"
    }
}

# ---- output -----------------------------------------------------------

set out "[join $expanded \n]\n"
foreach cell [lsort $used] {
    if {$cell in $defined} continue
    if {[dict exists $copies $cell]} {
        lassign [dict get $copies $cell] base multiplier
        if {![dict exists $known $base]} {
            fail "$netlist_path: cell $base is neither a size of lib/ or of the sizing code"
        }
        lassign [dict get $known $base] generator p
        set text [lazuli::${generator}::spice $p]
        set copied {}
        foreach row [split [string trimright $text \n] \n] {
            if {[regexp {^(\.subckt|\.ends) (\S+)(.*)$} $row -> keyword name rest]} {
                set row "$keyword $cell$rest"
            } elseif {[regexp {^(X\S+ .* )m=([0-9]+)$} $row -> head count]} {
                set row "${head}m=[expr {$count * $multiplier}]"
            } elseif {[regexp {^X} $row]} {
                fail "$base: device line '$row' ends in no m, so it cannot be multiplied"
            }
            lappend copied $row
        }
        append out "\n* $cell: $base with every device's m multiplied by $multiplier\n"
        append out "[join $copied \n]\n"
        continue
    }
    if {![dict exists $known $cell]} {
        fail "$netlist_path: cell $cell is neither a size of lib/ or of the sizing code nor\
            a subcircuit of the block"
    }
    lassign [dict get $known $cell] generator p
    append out "\n[lazuli::${generator}::spice $p]"
}

file mkdir [file dirname $out_path]
set handle [open $out_path.partial w]
puts -nonewline $handle $out
close $handle
file rename -force $out_path.partial $out_path
