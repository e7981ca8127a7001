# ----------------------------------------------------------------------
# params.tcl  parameter tables and their checks
# ----------------------------------------------------------------------

namespace eval lazuli::param {
    variable table [dict create]
}

# Each row is {name kind default rule...}. A default of {} marks a
# required parameter. Rules: min X, max X, grid STEP, values {..},
# entries {LEAST MOST}.
proc lazuli::param::define {generator rows} {
    variable table
    dict set table $generator $rows
}

proc lazuli::param::fail {generator message} {
    return -code error -errorcode [list LAZULI PARAM $generator] \
        "$generator: $message"
}

# Returns the full parameter dict, or stops with one line that names the
# parameter and the bound it breaks.
proc lazuli::param::parse {generator arguments} {
    variable table
    if {![dict exists $table $generator]} {
        fail lazuli "unknown generator $generator"
    }
    set rows [dict get $table $generator]
    if {[llength $arguments] % 2 != 0} {
        fail $generator "parameters must come as name value pairs"
    }

    set known {}
    foreach row $rows {lappend known [lindex $row 0]}
    set given [dict create]
    foreach {name value} $arguments {
        if {$name ni $known} {
            fail $generator "unknown parameter $name (known: [join $known {, }])"
        }
        if {[dict exists $given $name]} {
            fail $generator "parameter $name is given twice"
        }
        dict set given $name $value
    }

    set result [dict create]
    foreach row $rows {
        lassign $row name kind default
        set rules [lrange $row 3 end]
        if {[dict exists $given $name]} {
            set value [dict get $given $name]
        } elseif {$default ne {}} {
            set value $default
        } else {
            fail $generator "parameter $name is missing"
        }
        dict set result $name [check_value $generator $name $kind $rules $value]
    }
    return $result
}

proc lazuli::param::check_value {generator name kind rules value} {
    switch -- $kind {
        real {
            set value [number $generator $name $value]
            bounds $generator $name $value $rules
            if {[dict exists $rules grid]
                    && ![lazuli::kit::on_grid $value [dict get $rules grid]]} {
                fail $generator "parameter $name = $value is off the\
                    [dict get $rules grid] um grid"
            }
        }
        int {
            # decimal only, so that 010 is ten and not Tcl's octal eight
            if {![regexp {^[+-]?[0-9]+$} $value]} {
                fail $generator "parameter $name = '$value' is not an integer"
            }
            scan $value %d value
            bounds $generator $name $value $rules
        }
        intlist {
            set value [integers $generator $name $value $rules]
        }
        enum {
            set values [dict get $rules values]
            if {$value ni $values} {
                fail $generator "parameter $name = '$value' is not one of\
                    [join $values {, }]"
            }
        }
        bool {
            if {$value ni {0 1}} {
                fail $generator "parameter $name = '$value' is not 0 or 1"
            }
        }
        name {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                fail $generator "parameter $name = '$value' is not a net name"
            }
        }
        box {
            if {[catch {llength $value} count] || $count != 4} {
                fail $generator "parameter $name = '$value' is not four\
                    coordinates x1 y1 x2 y2"
            }
            set box {}
            foreach coordinate $value {
                set coordinate [number $generator $name $coordinate]
                if {abs($coordinate) > $lazuli::kit::reach} {
                    fail $generator "parameter $name coordinate $coordinate\
                        is beyond the generator's reach of\
                        $lazuli::kit::reach um"
                }
                if {![lazuli::kit::on_grid $coordinate]} {
                    fail $generator "parameter $name coordinate $coordinate\
                        is off the $lazuli::kit::grid um grid"
                }
                lappend box $coordinate
            }
            lassign $box x1 y1 x2 y2
            if {$x2 <= $x1 || $y2 <= $y1} {
                fail $generator "parameter $name = '$value' is not a box\
                    with x2 > x1 and y2 > y1"
            }
            set value $box
        }
        default {
            fail $generator "parameter $name has an unknown kind $kind"
        }
    }
    return $value
}

# A list of whole numbers. Rules: entries {least most} bounds the count,
# min and max bound each entry.
proc lazuli::param::integers {generator name value rules} {
    if {[catch {llength $value} count]} {
        fail $generator "parameter $name = '$value' is not a list of integers"
    }
    lassign [dict get $rules entries] least most
    if {$count < $least} {
        fail $generator "parameter $name = '$value' holds fewer than\
            its minimum of $least entries"
    }
    if {$count > $most} {
        fail $generator "parameter $name = '$value' holds more than its\
            maximum of $most entries"
    }
    set result {}
    set index 0
    foreach entry $value {
        if {![regexp {^[+-]?[0-9]+$} $entry]} {
            fail $generator "parameter $name = '$value' is not a list of\
                integers (entry $index is '$entry')"
        }
        scan $entry %d entry
        bounds $generator $name $entry $rules
        lappend result $entry
        incr index
    }
    return $result
}

# Decimal numbers only: Tcl would read 010 as octal and accept 0x10.
proc lazuli::param::number {generator name value} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        fail $generator "parameter $name = '$value' is not a number"
    }
    scan $value %g number
    return [expr {double($number)}]
}

proc lazuli::param::bounds {generator name value rules} {
    if {[dict exists $rules min] && $value < [dict get $rules min]} {
        fail $generator "parameter $name = $value is below its minimum\
            [dict get $rules min]"
    }
    if {[dict exists $rules max] && $value > [dict get $rules max]} {
        fail $generator "parameter $name = $value is above its maximum\
            [dict get $rules max]"
    }
}

# ---- names ------------------------------------------------------------

# A number as it appears in a cell name: 0.5 gives 0p5, 12 gives 12.
proc lazuli::param::tag {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return [string map {. p - m} $text]
}

# A whole resistance as it appears in a cell name, exact to the ohm:
# 60000 gives 60k, 4700 gives 4k7, 1000400 gives 1M0004, 820 gives 820r.
proc lazuli::param::ohms_tag {ohms} {
    set ohms [expr {wide(round($ohms))}]
    foreach {scale letter} {1000000 M 1000 k} {
        if {$ohms >= $scale} {
            set whole [expr {$ohms / $scale}]
            set rest [expr {$ohms % $scale}]
            if {$rest == 0} {return $whole$letter}
            set digits [string length [expr {$scale - 1}]]
            set rest [string trimright [format %0${digits}d $rest] 0]
            return $whole$letter$rest
        }
    }
    return ${ohms}r
}
