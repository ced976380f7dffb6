# Antenna check

# Stop with a message
# Magic exits with status 0 after a script error, so every failure ends here
# with status 1 and a line that names the check.
proc fail {message} {
    puts stderr "antenna: $message"
    clean
    exit 1
}

# Leave and remove the scratch folder
proc clean {} {
    if {[info exists ::scratch]} {
        cd $::home
        file delete -force $::scratch
        unset ::scratch
    }
}

# Run Magic commands and return what they print as {channel line} pairs
# Magic prints through the Tcl puts command, so puts is replaced for the run.
proc captured {script} {
    set ::printed {stdout "" stderr ""}
    rename ::puts ::antenna_puts
    proc ::puts {args} {
        set text [lindex $args end]
        set channel [expr {[llength $args] > 1 && [lindex $args end-1] eq "stderr" ? "stderr" : "stdout"}]
        if {[lindex $args 0] ne "-nonewline"} {
            append text "\n"
        }
        dict append ::printed $channel $text
    }
    set code [catch {uplevel 1 $script} message]
    rename ::puts {}
    rename ::antenna_puts ::puts
    if {$code} {
        fail $message
    }
    set lines {}
    dict for {channel text} $::printed {
        foreach line [split [string trimright $text \n] \n] {
            if {[string trim $line] ne ""} {
                lappend lines [list $channel [string trim $line]]
            }
        }
    }
    return $lines
}

# Stop on any line that reports an error
proc refuse {step lines} {
    foreach entry $lines {
        lassign $entry channel line
        if {[regexp -nocase {error|cannot|can't|couldn't|not found|unexpected} $line]} {
            fail "$step: $line"
        }
    }
}

# Convert a rectangle in internal units to um
proc microns {x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    return [lmap value [box values] {format %.3f $value}]
}

# Name the nets under a rectangle, on one layer if it gives any
proc nets {layer x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    foreach layers [list $layer ""] {
        select clear
        if {$layers eq ""} {
            select area
        } else {
            catch {select area $layers}
        }
        set names {}
        captured {catch {set names [lsort -unique [getnode]]}}
        if {[llength $names]} {
            break
        }
    }
    select clear
    if {![llength $names]} {
        return unknown
    }
    return [join $names ,]
}

# Check the cell named by ANTENNA_CELL in the GDS file ANTENNA_GDS
proc check {} {
    global env

    # Read the inputs
    foreach name {ANTENNA_GDS ANTENNA_CELL} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set gds [file normalize $env(ANTENNA_GDS)]
    set cell $env(ANTENNA_CELL)
    if {![file isfile $gds] || ![file readable $gds]} {
        fail "can't read $gds"
    }
    if {[tech name] ne "sky130A"} {
        fail "Magic has tech [tech name], not sky130A (run it with the sky130A.magicrc)"
    }

    # Work in a scratch folder, because extraction writes .ext files
    set ::home [pwd]
    close [file tempfile path]
    file delete $path
    file mkdir $path
    set ::scratch $path
    cd $path
    crashbackups stop
    drc off
    units microns

    # Read the GDS
    refuse "reading $gds" [captured {
        gds readonly true
        gds read $gds
    }]
    if {$cell ni [cellname list allcells]} {
        fail "$gds has no cell $cell"
    }

    # Flatten the cell so that getnode can name nets from any level
    set flat ${cell}_antenna
    if {$flat in [cellname list allcells]} {
        fail "$gds already has a cell $flat"
    }
    refuse "flattening $cell" [captured {
        load $cell
        flatten $flat
        load $flat
        select top cell
    }]

    # Extract
    refuse "extracting $cell" [captured {
        extract do local
        extract no all
        extract all
    }]
    set ext [open $flat.ext]
    set devices [llength [regexp -all -inline -line {^(?:device|fet) } [read $ext]]]
    close $ext

    # Check
    # Extraction warnings are also feedback, so the feedback is cleared first.
    feedback clear
    set lines [captured {
        antennacheck debug
        antennacheck
    }]
    refuse "checking $cell" $lines
    set marked [feedback count]

    # Report each violation
    set violations 0
    set lines [lsearch -all -inline -index 0 -exact $lines stderr]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index 1]
        if {[regexp {^Cell: } $line]} {
            continue
        }
        if {![regexp {^Antenna violation detected at plane (\S+)$} $line -> plane]} {
            fail "checking $cell: unexpected line: $line"
        }
        set block [lmap entry [lrange $lines $index+1 $index+3] {lindex $entry 1}]
        set rect {\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$}
        if {![regexp {^Effective antenna ratio (\S+) > limit (\S+)$} [lindex $block 0] -> ratio limit]
            || ![regexp "^Gate rect $rect" [lindex $block 1] -> gx1 gy1 gx2 gy2]
            || ![regexp "^Antenna rect $rect" [lindex $block 2] -> ax1 ay1 ax2 ay2]} {
            fail "checking $cell: unexpected violation report: [join $block { / }]"
        }
        incr index 3
        incr violations
        set net [nets $plane $ax1 $ay1 $ax2 $ay2]
        set gate [join [microns $gx1 $gy1 $gx2 $gy2] { }]
        puts "antenna: violation on net $net at plane $plane, ratio $ratio > $limit, gate at $gate um"
    }

    # Compare with the feedback, which Magic marks only for a violation
    if {($violations == 0) != ($marked == 0)} {
        fail "checking $cell: $violations violations reported and $marked areas marked"
    }

    # Summarize
    clean
    puts "antenna: $cell: $devices devices, $violations violations"
}

if {[catch {check} message]} {
    fail $message
}
exit 0
