# Antenna test layout

# Read the case
# ANTENNA_RUNS lists one metal1 run length in um per gate, and ANTENNA_DIODE=1
# puts a diode at the end of every run.
set gds $env(ANTENNA_GDS)
set cell $env(ANTENNA_CELL)
set runs $env(ANTENNA_RUNS)
set diode [expr {[info exists env(ANTENNA_DIODE)] && $env(ANTENNA_DIODE)}]
file delete $gds

cellname rename (UNNAMED) $cell
units microns

# Find the centre of a placed instance
proc centre {name} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw one gate and its run per length, 20 um apart
set index 0
foreach length $runs {
    set x [expr {$index * 20}]
    box values ${x}um 0 ${x}um 0
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 M$index w 0.42 l 0.5
    lassign [centre M$index] cx cy

    # Run a 0.14 um wire up from the top gate pad, which spans 0.37 to 0.6 um above the gate centre
    set top [expr {$cy + 0.6 + $length}]
    rect metal1 [expr {$cx - 0.07}] [expr {$cy + 0.37}] [expr {$cx + 0.07}] $top
    box values ${cx}um ${top}um ${cx}um ${top}um
    label gate$index c metal1

    # Centre a diode's metal1 pad on the end of the run
    if {$diode} {
        magic::gencell sky130::sky130_fd_pr__diode_pw2nd_05v5 D$index
        lassign [centre D$index] dx dy
        select cell D$index
        move [expr {$cx - $dx}]um [expr {$top - $dy}]um
        select clear
    }
    incr index
}

# Write the GDS
select top cell
gds write $gds
quit -noprompt
