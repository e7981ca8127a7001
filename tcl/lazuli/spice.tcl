# ----------------------------------------------------------------------
# spice.tcl  subcircuit and description writers
# ----------------------------------------------------------------------

namespace eval lazuli::spice {}
namespace eval lazuli::views {
    variable outdir build

    # Values under these keys are always arrays, so that a list of one
    # net or of one group stays a list.
    variable array_keys {groups rings members nets box}
}

# ---- SPICE -------------------------------------------------------------

# A length in um as a SPICE value.
proc lazuli::spice::um {value} {
    set text [string trimright [string trimright [format %.4f $value] 0] .]
    return ${text}u
}

proc lazuli::spice::params_line {p} {
    set words {}
    dict for {key value} $p {lappend words $key [list $value]}
    return [join $words " "]
}

proc lazuli::spice::resistor {name plus minus bulk type w l} {
    return "$name $plus $minus $bulk $type w=[um $w] l=[um $l] m=1 b=0"
}

proc lazuli::spice::mos {name drain gate source bulk type w l m} {
    return "$name $drain $gate $source $bulk $type w=[um $w] l=[um $l] ng=1 m=$m"
}

proc lazuli::spice::subckt {name ports lines source} {
    set text "* $name\n"
    append text "* written by $source\n"
    append text ".subckt $name [join $ports { }]\n"
    foreach line $lines {append text $line\n}
    append text ".ends $name\n"
    return $text
}

# ---- JSON --------------------------------------------------------------

# Dicts become objects; a list of dicts, or of numbers, becomes an array.
proc lazuli::views::json {value {indent ""}} {
    variable array_keys
    set inner "$indent  "
    if {[is_dict $value]} {
        set items {}
        dict for {key item} $value {
            if {$key in $array_keys} {
                set text [json_array $item $inner]
            } else {
                set text [json $item $inner]
            }
            lappend items "$inner\"$key\": $text"
        }
        if {![llength $items]} {return "{}"}
        return "\{\n[join $items ",\n"]\n$indent\}"
    }
    if {[regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $value -> whole fraction]} {
        # ten digits drop the float noise of snapped sums (15.540000000000001)
        if {$fraction ne ""} {return [format %.10g $value]}
        return $value
    }
    if {[llength $value] != 1 || [string index $value 0] eq "\{"} {
        return [json_array $value $indent]
    }
    return "\"[string map {\" \\\" \\ \\\\} $value]\""
}

proc lazuli::views::json_array {items indent} {
    set texts {}
    foreach item $items {lappend texts [json $item "$indent  "]}
    return "\[[join $texts ", "]\]"
}

# A dict is written as an object only when every key is a plain word.
proc lazuli::views::is_dict {value} {
    if {[catch {dict size $value} size] || $size == 0} {return 0}
    if {[llength $value] != 2 * $size} {return 0}
    dict for {key item} $value {
        if {![regexp {^[a-z][a-z_0-9]*$} $key]} {return 0}
    }
    return 1
}

# ---- symbols -----------------------------------------------------------

# The nets of a symbol's pins as xschem gives them inside tcleval, each
# after a mark ?WIDTH, with the marks dropped. Every pin takes one net.
proc lazuli::views::symbol_nets {generator words} {
    set nets {}
    set width 1
    foreach word $words {
        if {[regexp {^\?([0-9]+)$} $word -> width]} continue
        if {$width != 1} {
            error "$generator: pin net $word is a bus of $width, and every pin\
                takes one net"
        }
        lappend nets $word
    }
    return $nets
}

# ---- files -------------------------------------------------------------

# Writes every view of a cell, or none: each lands under a partial name
# first, and all are renamed only when all are written.
proc lazuli::views::write {name args} {
    variable outdir
    set landed {}
    set failed [catch {
        foreach {kind text} $args {
            if {$text eq ""} continue
            switch -- $kind {
                spice {set path [file join $outdir spice $name.spice]}
                json  {set path [file join $outdir groups $name.json]}
                default {error "lazuli: unknown view $kind"}
            }
            file mkdir [file dirname $path]
            set channel [open $path.partial w]
            lappend landed $path
            puts -nonewline $channel $text
            if {[string index $text end] ne "\n"} {puts $channel ""}
            close $channel
        }
    } message options]
    if {$failed} {
        foreach path $landed {file delete -force $path.partial}
        return -options $options $message
    }
    foreach path $landed {file rename -force $path.partial $path}
}
