# ----------------------------------------------------------------------
# bare_lvs.tcl  port match of cells that hold no device
# ----------------------------------------------------------------------

# Runs inside Magic. Each argument pair in env(BARE_LVS) is a GDS and the
# schematic it must match; the cell is the GDS file's name.

proc bare_read_subckt {path cell} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set ports {}
    set devices 0
    set inside 0
    set found 0
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [split [regsub -all {\s+} $line " "] " "]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            if {[string index $keyword 0] eq "."} {
                error "$path: unexpected line in $cell: $line"
            }
            incr devices
        }
    }
    if {!$found} {
        error "$path holds no .subckt $cell"
    }
    return [list $ports $devices]
}

proc bare_check {gds schematic} {
    set cell [file rootname [file tail $gds]]
    if {![file readable $gds]} {
        error "cannot read $gds"
    }
    lassign [bare_read_subckt $schematic $cell] wanted wanted_devices
    if {$wanted_devices} {
        error "the schematic of $cell holds $wanted_devices devices, so it is no bare cell"
    }

    set folder [file join [pwd] $cell]
    file mkdir $folder
    cd $folder
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds has no cell $cell"
    }
    load $cell
    select top cell
    extract all
    ext2spice lvs
    ext2spice -o $cell.extracted.spice
    lassign [bare_read_subckt $cell.extracted.spice $cell] found found_devices

    if {$found_devices} {
        error "the layout of $cell holds $found_devices devices"
    }
    if {![llength $found]} {
        error "the layout of $cell has no port"
    }
    if {[lsort $found] ne [lsort $wanted]} {
        error "the layout of $cell has ports [join $found { }], the schematic [join $wanted { }]"
    }
    return "ports [join $wanted { }] match, no device in either"
}

set failed 0
set start [pwd]
if {![info exists env(BARE_LVS)] || [llength $env(BARE_LVS)] == 0
        || [llength $env(BARE_LVS)] % 2} {
    puts "bare_lvs: FAIL no GDS and schematic pairs given"
    exit 1
}
foreach {gds schematic} $env(BARE_LVS) {
    cd $start
    set cell [file rootname [file tail $gds]]
    if {[catch {bare_check [file normalize $gds] [file normalize $schematic]} message]} {
        puts "bare_lvs: FAIL $cell: $message"
        set failed 1
    } else {
        puts "bare_lvs: PASS $cell: $message"
    }
}
exit $failed
