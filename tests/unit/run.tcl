# ----------------------------------------------------------------------
# run.tcl  unit-test runner with a list of known misses
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]

# ---- known misses -----------------------------------------------------

# A line holds a test name and the reason. Blank lines and lines that
# start with # are skipped.
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {return $misses}
    set channel [open $path r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $channel
            error "[file tail $path] line $number gives no reason: $line"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# ---- results ----------------------------------------------------------

array set count {total 0 pass 0 fail 0 miss 0 fixed 0 skip 0 load 0}
set seen [dict create]

proc indent {text} {
    set lines {}
    foreach line [split [string trim $text \n] \n] {lappend lines "    $line"}
    return [join $lines \n]
}

proc record {file name status detail} {
    global count misses seen
    incr count(total)
    if {[dict exists $seen $name]} {
        set status FAIL
        set detail "test name $name is used in [dict get $seen $name] too"
    }
    dict set seen $name $file
    set listed [dict exists $misses $name]

    if {$status eq "SKIP"} {
        incr count(skip)
        puts "SKIP  $name"
    } elseif {$status eq "PASS" && $listed} {
        incr count(fixed)
        puts "PASS  $name  (listed miss now passes)"
    } elseif {$status eq "PASS"} {
        incr count(pass)
        puts "PASS  $name"
    } elseif {$listed} {
        incr count(miss)
        puts "MISS  $name  ([dict get $misses $name])"
    } else {
        incr count(fail)
        puts "FAIL  $name"
        if {[string trim $detail] ne ""} {puts [indent $detail]}
    }
}

# ---- one file in its own interpreter ------------------------------------

# The child's tcltest writes into a buffer, and its test command is wrapped
# so that every test reports once through the alias record.
set prelude {
    set ::argv {}
    set ::argc 0
    package require tcltest

    namespace eval ::runner {
        variable buffer ""
    }
    proc ::runner::sink {command channel args} {
        switch -- $command {
            initialize {return {initialize finalize watch write}}
            write {
                append ::runner::buffer [lindex $args 0]
                return [string length [lindex $args 0]]
            }
        }
        return
    }
    set ::runner::channel [chan create write ::runner::sink]
    chan configure $::runner::channel -buffering none -encoding utf-8 \
        -translation lf
    tcltest::configure -verbose {body error}

    # Set the channels directly, because tcltest::outputChannel would open
    # a file named after the channel.
    set ::tcltest::outputChannel $::runner::channel
    set ::tcltest::errorChannel  $::runner::channel

    rename ::tcltest::test ::tcltest::wrapped_test
    proc ::tcltest::test {name description args} {
        set ::runner::buffer ""
        set failed  $::tcltest::numTests(Failed)
        set skipped $::tcltest::numTests(Skipped)
        uplevel 1 [list ::tcltest::wrapped_test $name $description {*}$args]
        if {$::tcltest::numTests(Failed) > $failed} {
            set status FAIL
        } elseif {$::tcltest::numTests(Skipped) > $skipped} {
            set status SKIP
        } else {
            set status PASS
        }
        ::runner_record $name $status \
            [encoding convertfrom utf-8 $::runner::buffer]
    }
}

proc run_file {path} {
    global count prelude
    set file [file tail $path]
    set child [interp create]
    interp alias $child ::runner_record {} record $file
    if {[catch {
        $child eval $prelude
        $child eval [list set ::argv0 $path]
        $child eval [list source $path]
    } message]} {
        incr count(load)
        puts "FAIL  $file did not load: [lindex [split $message \n] 0]"
    }
    interp delete $child
}

# ---- main ----------------------------------------------------------------

if {[catch {read_misses [file join $here misses.txt]} misses]} {
    puts "FAIL  $misses"
    exit 1
}

if {[llength $argv]} {
    set files {}
    foreach name $argv {
        if {![file exists $name] && [file exists [file join $here $name]]} {
            set name [file join $here $name]
        }
        lappend files [file normalize $name]
    }
} else {
    set files [lsort [glob -nocomplain -directory $here *.test]]
}
if {![llength $files]} {
    puts "FAIL  no .test files in $here"
    exit 1
}

foreach path $files {
    run_file $path
}

# Listed misses that no file ran are only reported, so that the list can be
# trimmed.
if {![llength $argv]} {
    foreach name [dict keys $misses] {
        if {![dict exists $seen $name] && ![string match magic-* $name]} {
            puts "NOTE  listed miss $name was not run"
        }
    }
}

puts [format "%d tests: %d passed, %d failed, %d known misses,\
    %d listed misses now pass, %d skipped, %d files failed to load" \
    $count(total) $count(pass) $count(fail) $count(miss) \
    $count(fixed) $count(skip) $count(load)]
exit [expr {$count(fail) > 0 || $count(load) > 0}]
