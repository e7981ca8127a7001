# ----------------------------------------------------------------------
# magic_cleanup.tcl  generators in Magic leave nothing behind on error
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set top  [file dirname [file dirname $here]]
lappend auto_path [file join $top tcl]

# ---- known misses --------------------------------------------------------

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {return $misses}
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            dict set misses $name $reason
        } else {
            dict set misses $line ""
        }
    }
    close $channel
    return $misses
}

# ---- results ----------------------------------------------------------------

array set count {total 0 pass 0 fail 0 miss 0 fixed 0}

proc report {line} {
    global results
    puts $results $line
    flush $results
}

proc record {name outcome} {
    global count misses
    incr count(total)
    set listed [dict exists $misses $name]
    if {$outcome eq "ok" && $listed} {
        incr count(fixed)
        report "PASS  $name  (listed miss now passes)"
    } elseif {$outcome eq "ok"} {
        incr count(pass)
        report "PASS  $name"
    } elseif {$listed} {
        incr count(miss)
        report "MISS  $name  ([dict get $misses $name]): $outcome"
    } else {
        incr count(fail)
        report "FAIL  $name: $outcome"
    }
}

# Runs one case body, which returns ok or a list of problems.
proc run_case {name body} {
    if {[catch {uplevel #0 $body} outcome]} {
        set outcome "case stopped: $outcome"
    } elseif {$outcome ne "ok"} {
        set outcome [join $outcome "; "]
    }
    record $name $outcome
}

# ---- probes ---------------------------------------------------------------------

proc cells {} {
    return [lsort [cellname list allcells]]
}

proc added_cells {before} {
    set added {}
    foreach cell [cells] {
        if {$cell ni $before} {lappend added $cell}
    }
    return $added
}

# Every file below a folder, as paths relative to it.
proc files_under {folder {prefix ""}} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        set relative [file join {*}$prefix [file tail $path]]
        if {[file isdirectory $path]} {
            lappend found {*}[files_under $path [concat $prefix [file tail $path]]]
        } else {
            lappend found $relative
        }
    }
    return $found
}

# A fresh output folder for one case.
proc output_folder {name} {
    global root
    set folder [file join $root out $name]
    file mkdir $folder
    set lazuli::views::outdir $folder
    return $folder
}

# Calls a generator that must stop. Returns the problems found: a call
# that passed, a wrong message, and any cell or file left behind.
proc expect_clean_stop {call before folder pattern {errorcode {}}} {
    set problems {}
    set code [catch {uplevel #0 $call} message options]
    if {$code != 1} {
        lappend problems "generator returned $message"
    } else {
        if {$errorcode ne "" && [dict get $options -errorcode] ne $errorcode} {
            lappend problems "errorcode [dict get $options -errorcode]"
        }
        if {![string match $pattern $message]} {
            lappend problems "message '$message'"
        }
    }
    set left [added_cells $before]
    if {[llength $left]} {lappend problems "cells left: $left"}
    set files [files_under $folder]
    if {[llength $files]} {lappend problems "files left: $files"}
    if {![llength $problems]} {return ok}
    return $problems
}

# Checks a good call: exactly its own cell and its own views.
# A good call makes exactly its cell and views, and then its GDS.
proc good_call {generator label parameters} {
    set folder [output_folder $label]
    set before [cells]
    set name [lazuli::$generator {*}$parameters]
    set expected [lazuli::${generator}::name [lazuli::${generator}::check $parameters]]
    if {$name ne $expected} {
        return [list "generator returned $name, not $expected"]
    }
    set outcome [expect_views $name $before $folder {spice json}]
    if {$outcome eq "ok"} {
        lazuli::cell::write_gds $name
        set outcome [expect_views $name $before $folder {spice json gds}]
    }
    return $outcome
}

proc expect_views {name before folder views} {
    set problems {}
    set added [added_cells $before]
    if {$added ne [list $name]} {lappend problems "cells added: $added"}
    set expected {}
    foreach view $views {
        switch -- $view {
            spice {lappend expected [file join spice $name.spice]}
            json  {lappend expected [file join groups $name.json]}
            gds   {lappend expected [file join gds $name.gds]}
        }
    }
    set files [files_under $folder]
    if {$files ne [lsort $expected]} {lappend problems "files: $files"}
    foreach path $expected {
        set full [file join $folder $path]
        if {[file exists $full] && [file size $full] == 0} {
            lappend problems "$path is empty"
        }
    }
    if {![llength $problems]} {return ok}
    return $problems
}

# Makes one step of a generator fail after the kit's devices have been
# placed, and returns the problems found: anything left behind, and no
# kit cell matching pattern at the failure.
proc fails_after_kit {generator step call pattern} {
    set folder [output_folder draw_$generator]
    set ::cells_at_failure {}
    set target lazuli::${generator}::$step
    set message "simulated failure in $generator $step"
    rename $target ${target}_kept
    proc $target {args} [list apply {{message} {
        set ::cells_at_failure [cellname list allcells]
        error $message
    }} $message]
    set before [cells]
    try {
        set problems [expect_clean_stop $call $before $folder $message]
    } finally {
        rename $target {}
        rename ${target}_kept $target
    }
    if {$problems eq "ok"} {set problems {}}
    if {[lsearch -glob $::cells_at_failure $pattern] < 0} {
        lappend problems "no kit cell $pattern existed at the failure: $::cells_at_failure"
    }
    expr {[llength $problems] ? $problems : "ok"}
}

# ---- cases -------------------------------------------------------------------------

proc run_cases {} {
    run_case magic-bad-parameter-guardring {
        set folder [output_folder bad_guardring]
        expect_clean_stop {lazuli::guardring kind ptap box {0 0 2 2} width 0.29} \
            [cells] $folder "guardring: parameter width *" {LAZULI PARAM guardring}
    }

    run_case magic-bad-parameter-respair {
        set folder [output_folder bad_respair]
        expect_clean_stop {lazuli::respair type rppd r 10000 nseg 3} \
            [cells] $folder "respair: parameter nseg *" {LAZULI PARAM respair}
    }

    run_case magic-bad-parameter-cappair {
        set folder [output_folder bad_cappair]
        expect_clean_stop {lazuli::cappair c 300 array 4} \
            [cells] $folder "cappair: parameter c *" {LAZULI PARAM cappair}
    }

    # The ring draws one shape into the scratch cell and then fails.
    run_case magic-draw-fails-guardring {
        set folder [output_folder draw_guardring]
        rename lazuli::guardring::draw lazuli::guardring::draw_kept
        proc lazuli::guardring::draw {p {label 1}} {
            lazuli::dev::rect m1 0 0 1 1
            error "simulated failure in guardring draw"
        }
        try {
            expect_clean_stop {lazuli::guardring kind ptap box {0 0 3 3}} \
                [cells] $folder "simulated failure in guardring draw"
        } finally {
            rename lazuli::guardring::draw {}
            rename lazuli::guardring::draw_kept lazuli::guardring::draw
        }
    }

    # The pair fails at its first stub, after the kit's resistor row has
    # been placed, so a kit subcell exists when it stops.
    run_case magic-draw-fails-respair {
        fails_after_kit respair stub \
            {lazuli::respair type rppd r 10000 w 0.5 nseg 4} rppd*
    }

    # The capacitor pair fails at its first stripe.
    run_case magic-draw-fails-cappair {
        fails_after_kit cappair stripes {lazuli::cappair c 200 array 2} cap_cmim*
    }

    run_case magic-bad-parameter-mirror {
        set folder [output_folder bad_mirror]
        expect_clean_stop {lazuli::mirror w 1 l 1 fingers 3 ratio {1 1}} \
            [cells] $folder "mirror: parameter fingers *" {LAZULI PARAM mirror}
    }

    # The mirror fails at its first rail, after the kit's transistor row
    # has been placed, so a kit subcell exists when it stops.
    run_case magic-draw-fails-mirror {
        fails_after_kit mirror rail_y \
            {lazuli::mirror w 1 l 1 fingers 4 ratio {1 1}} sg13_lv_pmos*
    }

    # A kit generator that draws its row 0.01 um wider than the frame
    # must stop the mirror before any wiring is drawn.
    run_case magic-row-misplaced-mirror {
        set folder [output_folder row_mirror]
        rename lazuli::kit::mos_frame lazuli::kit::mos_frame_kept
        proc lazuli::kit::mos_frame {w l nf} {
            set frame [lazuli::kit::mos_frame_kept $w $l $nf]
            dict set frame width [expr {[dict get $frame width] - 0.01}]
            return $frame
        }
        try {
            expect_clean_stop {lazuli::mirror w 1 l 1 fingers 4 ratio {1 1}} \
                [cells] $folder "lazuli: sg13_lv_pmos w * spans *"
        } finally {
            rename lazuli::kit::mos_frame {}
            rename lazuli::kit::mos_frame_kept lazuli::kit::mos_frame
        }
    }

    # The same for one finger of the row engine, which must stop the
    # preamplifier before any wiring is drawn.
    run_case magic-finger-misplaced-preamp {
        set folder [output_folder finger_preamp]
        rename lazuli::kit::mos_unit lazuli::kit::mos_unit_kept
        proc lazuli::kit::mos_unit {type w l} {
            set frame [lazuli::kit::mos_unit_kept $type $w $l]
            dict set frame height [expr {[dict get $frame height] + 0.01}]
            return $frame
        }
        try {
            expect_clean_stop {lazuli::preamp wn 1 wp 2 l 0.5} \
                [cells] $folder "lazuli: sg13_lv_* w * spans *"
        } finally {
            rename lazuli::kit::mos_unit {}
            rename lazuli::kit::mos_unit_kept lazuli::kit::mos_unit
        }
    }

    # A file named groups takes the place of the folder, so the JSON view
    # cannot be written after the SPICE view has landed.
    set folder [output_folder views_fail]
    close [open [file join $folder groups] w]
    set before [cells]
    set code [catch {lazuli::guardring kind ptap box {0 0 4 4}} message]
    run_case magic-views-fail-stops [list apply {{code message} {
        if {$code == 1} {return ok}
        return [list "generator returned $message"]
    }} $code $message]
    run_case magic-views-fail-cells [list apply {{before} {
        set left [added_cells $before]
        if {[llength $left]} {return [list "cells left: $left"]}
        return ok
    }} $before]
    run_case magic-views-fail-files [list apply {{folder} {
        set left [lsearch -all -inline -not -exact [files_under $folder] groups]
        if {[llength $left]} {return [list "files left: $left"]}
        return ok
    }} $folder]

    run_case magic-good-guardring {
        good_call guardring good_guardring {kind ntap box {0 0 2 2}}
    }

    run_case magic-good-respair {
        good_call respair good_respair {type rppd r 10000 w 0.5 nseg 4 pattern centroid}
    }

    run_case magic-good-cappair {
        good_call cappair good_cappair {c 200 array 2 dummies 1}
    }

    run_case magic-good-mirror {
        good_call mirror good_mirror {w 1 l 1 fingers 4 ratio {1 2} pattern interdigitated}
    }

    # A second call for a cell that exists must stop and keep the first.
    run_case magic-second-call {
        set folder [file join $::root out good_guardring]
        set lazuli::views::outdir $folder
        set spice [file join $folder spice guardring_ntap_2x2_w0p5_p0p5.spice]
        set channel [open $spice r]
        set text [read $channel]
        close $channel
        set files [files_under $folder]
        set before [cells]
        set problems {}
        if {![catch {lazuli::guardring kind ntap box {0 0 2 2}} message]} {
            lappend problems "second call returned $message"
        } elseif {![string match "*exists already*" $message]} {
            lappend problems "message '$message'"
        }
        if {[cells] ne $before} {lappend problems "cells now [cells]"}
        if {[files_under $folder] ne $files} {lappend problems "files now [files_under $folder]"}
        set channel [open $spice r]
        if {[read $channel] ne $text} {lappend problems "SPICE view rewritten"}
        close $channel
        expr {[llength $problems] ? $problems : "ok"}
    }
}

# ---- main ----------------------------------------------------------------------------

if {[catch {
    set root    $env(LAZULI_TEST_ROOT)
    set results [open $env(LAZULI_TEST_RESULTS) w]
    set misses  [read_misses [file join $here misses.txt]]
    package require lazuli
    if {[info commands lazuli::cell::make] eq ""} {
        error "lazuli loaded without its Magic parts"
    }
    run_cases
    report [format "%d cases: %d passed, %d failed, %d known misses,\
        %d listed misses now pass" \
        $count(total) $count(pass) $count(fail) $count(miss) $count(fixed)]
    close $results
} message]} {
    puts stderr "magic_cleanup: $message"
    puts stderr $::errorInfo
    exit 1
}
exit [expr {$count(fail) > 0}]
