# Readout layout

# Name the build folder
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]

# Remove the old GDS
# A run that stops part way then leaves no GDS, because Magic exits with status 0
# after a script error.
set gds $build/gds/readout.gds
file delete $gds

# Stop with a message
proc fail {message} {
    puts stderr "readout.tcl: $message"
    exit 1
}

# Read the devices of the flat schematic
set devices $build/views/readout_devices.tcl
if {![file readable $devices]} {
    fail "can't read $devices (make views writes it from the readout's schematic)"
}
if {[catch {source $devices} message]} {
    fail "$devices: $message"
}
if {$cell ne "readout"} {
    fail "$devices holds cell $cell, not readout"
}

# Load the drawing procedures
source [file join [file dirname [info script]] draw.tcl]

# Start the cell
cellname rename (UNNAMED) readout
units microns

# Set the floorplan
# Rows run from the bottom up, and each column lines up a follower with its
# capacitor above it and its select logic below. The clamps stand after the
# pad buffer, nearest the pad, and the pad buffer's sixteen output current
# sources fill the end of the logic rows.
set rows {logic_n logic_p follower_n follower_p capacitors}
set columns {bias 0 1 2 3 buffer}
foreach row $rows {
    foreach column $columns {
        set floor($row,$column) {}
    }
}
set floor(logic_n,bias) {XMENN XMS0N XMS1N}
set floor(logic_p,bias) {XMENP XMS0P XMS1P XMOFF XMB}
foreach channel {0 1 2 3} {
    foreach half {N P} row {logic_n logic_p} {
        set floor($row,$channel) [list XMA$channel$half XMB$channel$half XMC$channel$half \
            XMD$channel$half XME$channel$half XMT$channel$half]
    }
}
foreach column {0 1 2 3 buffer} follower {XF0 XF1 XF2 XF3 XBUF} {
    set floor(follower_n,$column) [list ${follower}_XMS ${follower}_XM4 ${follower}_XM3 ${follower}_XM6]
    set floor(follower_p,$column) [list ${follower}_XMT ${follower}_XM1 ${follower}_XM2 ${follower}_XM7]
    set floor(capacitors,$column) [list ${follower}_XCC]
}
set floor(follower_p,buffer) {XBUF_XMT XBUF_XM1 XBUF_XM2}
set floor(logic_p,buffer) {XBUF_XM7}
lappend floor(follower_n,buffer) XDCN XDCP

# Check that the floorplan holds every device once
set placed {}
foreach key [array names floor] {
    foreach name $floor($key) {
        if {![info exists device($name)]} {
            fail "the floorplan places $name, which the schematic does not have"
        }
        if {$name in $placed} {
            fail "the floorplan places $name twice"
        }
        lappend placed $name
    }
}
foreach name [array names device] {
    if {$name ni $placed && [dict get $device($name) kind] ne "res_generic_m1"} {
        fail "the schematic's $name has no place in the floorplan"
    }
}

# Find the metal resistors, which are drawn in line on a pin's stub
# A resistor's inner net reaches one other device's pin, and the stub of that
# pin carries the resistor's body on its way to the outer net.
foreach name [array names device] {
    foreach net [dict get $device($name) nets] {
        incr reach($net)
    }
}
foreach name [lsort [array names device]] {
    if {[dict get $device($name) kind] ne "res_generic_m1"} continue
    lassign [dict get $device($name) nets] first second
    if {$reach($first) == 2 && $reach($second) != 2} {
        set inner $first
        set outer $second
    } elseif {$reach($second) == 2 && $reach($first) != 2} {
        set inner $second
        set outer $first
    } else {
        fail "$name joins $first and $second, and the layout draws a metal resistor only on the one pin of a net"
    }
    set in_line($inner) [list $name $outer [dict get $device($name) w] [dict get $device($name) l]]
}

# Set the spacings
# Parts stand 2.2 um apart, past the 2 um between thick-oxide wells, and
# channels keep 0.9 um from the rows so that a stub that ends short of the
# tracks clears their vias.
set part_gap 2.2
set column_gap 4.0
set channel_margin 0.9
set channel_least 2.5
set track_space 0.34
set finger_most 8.0
set fingers_most 8
set wide_nets {VDD VSS PAD}
set wide 1.0
set narrow_track 0.26
set narrow_trunk 0.3

proc width_of {net what} {
    global wide_nets wide narrow_track narrow_trunk
    if {$net in $wide_nets} {
        return $wide
    }
    return [expr {$what eq "track" ? $narrow_track : $narrow_trunk}]
}

# Fold a device into parts
# A transistor wider than 8 um is split into fingers of equal width, and the
# fingers of all its m copies go into parts of at most eight fingers each.
proc fold {name} {
    global device finger_most fingers_most
    set entry $device($name)
    set kind [dict get $entry kind]
    set count [dict get $entry m]
    switch -glob $kind {
        *fet_g5v0d10v5 {
            set w [dict get $entry w]
            set per [expr {max(1, int(ceil($w / $finger_most - 1e-9)))}]
            set finger [expr {$w / $per}]
            if {abs([grid $finger] - $finger) > 1e-6} {
                fail "$name: $w um does not split into $per fingers on the 5 nm grid"
            }
            set total [expr {$per * $count}]
            set parts {}
            for {set index 0} {$total > 0} {incr index} {
                set fingers [expr {min($total, $fingers_most)}]
                lappend parts [list ${name}_$index $fingers $finger]
                set total [expr {$total - $fingers}]
            }
            return $parts
        }
        cap_mim_m3_1 - diode_* {
            if {$count != 1} {
                fail "$name: m = $count, and the layout draws one $kind"
            }
            return [list [list ${name}_0 1 0]]
        }
        default {
            fail "$name: the layout does not draw a $kind"
        }
    }
}

# Find a diode's sides from its area and perimeter
proc diode_sides {name} {
    global device
    set area [dict get $device($name) area]
    set half [expr {[dict get $device($name) perim] / 2.0}]
    set root [expr {$half * $half - 4.0 * $area}]
    if {$root < -1e-9} {
        fail "$name: no rectangle has area $area um2 and perimeter [expr {2 * $half}] um"
    }
    set root [expr {sqrt(max(0.0, $root))}]
    return [list [grid [expr {($half + $root) / 2.0}]] [grid [expr {($half - $root) / 2.0}]]]
}

# Work out a part's outline and pins around its origin
# The offsets are those of the kit generators with the lower gate contacts left
# out and metal on the guard ring's left side. A pin is {net direction x y
# width layer}: gates leave upwards, and sources, drains, rings and plates
# downwards. Besides the kit's outline, the part reaches down over what it
# draws under itself: a capacitor's vias and a metal resistor on a stub.
proc outline {part name fingers finger} {
    global device in_line
    set entry $device($name)
    set kind [dict get $entry kind]
    set nets [dict get $entry nets]
    switch -glob $kind {
        nfet_g5v0d10v5 - pfet_g5v0d10v5 {
            lassign $nets drain gate source body
            set l [dict get $entry l]
            set pitch [expr {$l + 0.29}]
            set ring_right [expr {$fingers * $pitch + 1.34}]
            if {$kind eq "nfet_g5v0d10v5"} {
                set gate_gap 0.16
                set ring_top [expr {0.655 + $finger + 0.965}]
                set margin 0.33
            } else {
                set gate_gap 0.205
                set ring_top [expr {0.655 + $finger + 1.015}]
                set margin 0.475
            }
            set pins {}
            for {set strip 0} {$strip <= $fingers} {incr strip} {
                set net [expr {$strip % 2 ? $drain : $source}]
                lappend pins [list $net down [expr {0.67 + $strip * $pitch}] 0.755 0.23 metal1]
            }
            set contact_top [expr {0.655 + $finger + $gate_gap + 0.23}]
            for {set index 0} {$index < $fingers} {incr index} {
                lappend pins [list $gate up [expr {0.67 + ($index + 0.5) * $pitch}] [expr {$contact_top - 0.1}] 0.23 metal1]
            }
            lappend pins [list $body down 0 0.2 0.23 metal1]
            set box [list -$margin -$margin [expr {$ring_right + $margin}] [expr {$ring_top + $margin}]]
            set params [list w $finger l $l nf $fingers guard 1 botc 0 viagl 100]
        }
        diode_pw2nd_05v5 {
            lassign $nets anode cathode
            lassign [diode_sides $name] w l
            set pins [list [list $cathode down [expr {0.425 + $w / 2.0}] 0.655 [expr {min(1.0, $w - 0.2)}] metal1] \
                [list $anode down 0 0.2 0.23 metal1]]
            set box [list -0.265 -0.265 [expr {$w + 1.115}] [expr {$l + 1.115}]]
            set params [list w $w l $l viagl 100]
        }
        diode_pd2nw_05v5 {
            lassign $nets anode cathode
            lassign [diode_sides $name] w l
            set pins [list [list $anode down [expr {0.425 + $w / 2.0}] 0.655 [expr {min(1.0, $w - 0.2)}] metal1] \
                [list $cathode down 0 0.2 0.23 metal1] [list VSS down -0.69 -0.465 0.23 metal1]]
            set box [list -0.955 -0.955 [expr {$w + 1.805}] [expr {$l + 1.805}]]
            set params [list w $w l $l viagl 100]
        }
        cap_mim_m3_1 {
            lassign $nets top bottom
            set w [dict get $entry w]
            set l [dict get $entry l]
            set pins [list [list $top down [expr {0.2 + $w / 2.0}] -1.6 0.3 metal3] \
                [list $bottom down [expr {$w + 1.6}] -1.6 0.3 metal3]]
            set box [list 0 0 [expr {$w + 1.86}] [expr {$l + 0.4}]]
            set params [list w $w l $l]
        }
    }
    set reach $box
    if {$kind eq "cap_mim_m3_1"} {
        lset reach 1 -2.0
    }

    # Move a pin on a metal resistor's inner net below the part, onto the outer net
    set moved {}
    foreach pin $pins {
        lassign $pin net direction dx dy width layer
        if {[info exists in_line($net)]} {
            lassign $in_line($net) resistor outer resistor_w resistor_l
            if {$direction ne "down" || $layer ne "metal1" || abs($width - $resistor_w) > 1e-6} {
                fail "$resistor: the pin of $part on $net is not a falling metal1 stub $resistor_w um wide"
            }
            set top [expr {[lindex $reach 1] - 0.2}]
            set pin [list $outer $direction $dx $dy $width $layer [list $resistor $top [expr {$top - $resistor_l}]]]
            lset reach 1 [expr {$top - $resistor_l - 0.2}]
        }
        lappend moved $pin
    }
    return [list $kind $params $box $reach $moved]
}

# Draw every part on a line below the block, and check its outline against the kit's
# Magic refuses a second copy of a cell on the first, so each part gets a height of its own.
puts "readout.tcl: drawing [llength $placed] devices"
set parked 0
foreach name [lsort $placed] {
    foreach folded [fold $name] {
        lassign $folded part fingers finger
        lassign [outline $part $name $fingers $finger] kind params box extent pins
        set park_y [expr {-1000.0 - 10.0 * $parked}]
        incr parked
        box values 0 ${park_y}um 0 ${park_y}um
        magic::gencell sky130::sky130_fd_pr__$kind $part {*}$params
        select cell $part
        lassign [box values] x1 y1 x2 y2
        select clear
        set drawn [list $x1 [expr {$y1 - $park_y}] $x2 [expr {$y2 - $park_y}]]
        foreach want $box got $drawn {
            if {abs($want - $got) > 0.006} {
                fail "$part: the kit draws $kind with outline $drawn um, and the layout expects $box um"
            }
        }
        set info($part,park) $park_y
        set info($part,device) $name
        set info($part,box) $extent
        set info($part,pins) $pins
        set info($part,kind) $kind
        lappend parts_of($name) $part
    }
}

# Line up the columns
# Each column starts past the end of the previous one in every row.
foreach row $rows {
    set cursor($row) 0.0
}
set column_start 0.0
foreach column $columns {
    foreach row $rows {
        set column_start [expr {max($column_start, $cursor($row))}]
    }
    foreach row $rows {
        set x $column_start
        foreach name $floor($row,$column) {
            foreach part $parts_of($name) {
                lassign $info($part,box) x1 y1 x2 y2
                set info($part,x) [expr {$x - $x1}]
                set info($part,row) $row
                set x [expr {$x - $x1 + $x2 + $part_gap}]
            }
        }
        if {$x > $column_start} {
            set cursor($row) [expr {$x - $part_gap + $column_gap}]
        }
    }
}
set block_right 0.0
foreach row $rows {
    set block_right [expr {max($block_right, $cursor($row) - $column_gap)}]
}

# Collect the pins by channel
# Channel k lies under row k, so a row's falling pins go to its own channel and
# its rising pins to the next.
set row_index 0
foreach row $rows {
    set index_of($row) $row_index
    incr row_index
}
set channels [expr {[llength $rows] + 1}]
set pins {}
foreach part [lsort [array names info *,device]] {
    set part [lindex [split $part ,] 0]
    set row $info($part,row)
    foreach pin $info($part,pins) {
        lassign $pin net direction dx dy width layer resistor
        set channel [expr {$direction eq "down" ? $index_of($row) : $index_of($row) + 1}]
        lappend pins [list $net $direction [grid [expr {$info($part,x) + $dx}]] $dy $width $layer $channel $part $resistor]
        lappend net_channels($net) $channel
        lappend net_pins($net) [expr {[llength $pins] - 1}]
    }
}

# Check that each metal resistor found its stub
foreach net [array names in_line] {
    set carried 0
    foreach pin $pins {
        if {[lindex $pin 8] ne "" && [lindex $pin 8 0] eq [lindex $in_line($net) 0]} {
            incr carried
        }
    }
    if {$carried != 1} {
        fail "[lindex $in_line($net) 0] lies on $carried stubs, not one"
    }
}

# Check that each net is joined
foreach net [array names net_pins] {
    if {[llength $net_pins($net)] < 2 && $net ni $ports} {
        fail "net $net reaches one pin only"
    }
}
foreach port $ports {
    if {![info exists net_pins($port)]} {
        fail "port $port reaches no device"
    }
}

# Plan a trunk for each net that spans channels
# Trunks run on metal3 over the rows, each at the free column nearest the
# middle of its pins. They keep clear of each other and of the capacitors'
# metal3 stubs wherever their channels overlap. A net whose pins reach one
# channel from both sides gets a trunk too, because the rising and falling
# pins of a channel take separate tracks.
proc trunk_clear {x width low high} {
    global trunks pins
    set half [expr {max($width, 0.38) / 2.0}]
    foreach {other other_x other_width other_low other_high} $trunks {
        if {$low <= $other_high && $high >= $other_low && \
                abs($x - $other_x) < $half + max($other_width, 0.38) / 2.0 + 0.3} {
            return 0
        }
    }
    foreach pin $pins {
        lassign $pin net direction pin_x dy width layer channel
        if {$layer eq "metal3" && $channel >= $low && $channel <= $high && abs($x - $pin_x) < $half + 0.19 + 0.3} {
            return 0
        }
    }
    return 1
}

set trunks {}
set spanning {}
foreach net [lsort [array names net_channels]] {
    set used [lsort -integer -unique $net_channels($net)]
    set both 0
    foreach index $net_pins($net) {
        lassign [lindex $pins $index] pin_net direction x dy width layer channel
        set sides($net,$channel,$direction) 1
        if {[info exists sides($net,$channel,up)] && [info exists sides($net,$channel,down)]} {
            set both 1
        }
    }
    if {[llength $used] > 1 || $both} {
        lappend spanning [list $net [expr {[lindex $used end] - [lindex $used 0]}]]
    }
}
foreach entry [lsort -index 1 -integer -decreasing $spanning] {
    set net [lindex $entry 0]
    set used [lsort -integer -unique $net_channels($net)]
    set low [lindex $used 0]
    set high [lindex $used end]
    set xs {}
    foreach index $net_pins($net) {
        lappend xs [lindex $pins $index 2]
    }
    set xs [lsort -real $xs]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    set width [width_of $net trunk]
    set found ""
    for {set step 0} {$step < 20000 && $found eq ""} {incr step} {
        foreach sign {1 -1} {
            set x [grid [expr {$middle + $sign * $step * 0.05}]]
            if {$found eq "" && $x > 1.0 && $x < $block_right - 1.0 && [trunk_clear $x $width $low $high]} {
                set found $x
            }
        }
    }
    if {$found eq ""} {
        fail "no free metal3 column for the trunk of $net"
    }
    lappend trunks $net $found $width $low $high
    set trunk_of($net) [list $found $width $low $high]
}

# Route each channel
# The pins that rise into a channel take the lower tracks and those that fall
# into it the upper ones, so that no stub crosses another. Each side of a net
# takes one metal2 track across its pins and its trunk, and sides whose spans
# do not overlap share a track.
proc route_channel {channel} {
    global pins net_pins trunk_of ports track_space channel_margin channel_least route
    set sides {}
    foreach pin $pins {
        lassign $pin net direction x dy width layer pin_channel
        if {$pin_channel == $channel && [list $net $direction] ni $sides} {
            lappend sides [list $net $direction]
        }
    }

    # Find each side's span, or leave a lone port pin as a stub
    foreach side $sides {
        lassign $side net direction
        set xs {}
        foreach index $net_pins($net) {
            lassign [lindex $pins $index] pin_net pin_direction x dy width layer pin_channel
            if {$pin_channel == $channel && $pin_direction eq $direction} {
                lappend xs $x
            }
        }
        if {[info exists trunk_of($net)]} {
            lassign $trunk_of($net) trunk_x trunk_width low high
            if {$channel >= $low && $channel <= $high} {
                lappend xs $trunk_x
            }
        }
        if {[llength $xs] < 2} {
            if {$net ni $ports} {
                fail "channel $channel: net $net has one pin and no trunk"
            }
            continue
        }
        set extra [expr {[width_of $net track] / 2.0 + 0.25}]
        lappend tier($direction) [list $net [expr {[tcl::mathfunc::min {*}$xs] - $extra}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $extra}]]
    }

    # Stack the tracks from the bottom, left edge first
    set track 0
    set heights {}
    set y $channel_margin
    foreach direction {up down} {
        if {![info exists tier($direction)]} continue
        set left [lsort -real -index 1 $tier($direction)]
        while {[llength $left]} {
            set reach -1e9
            set width 0
            set rest {}
            set chosen {}
            foreach entry $left {
                lassign $entry net from to
                if {$from > $reach + 0.3} {
                    lappend chosen $entry
                    set reach $to
                    set width [expr {max($width, [width_of $net track])}]
                } else {
                    lappend rest $entry
                }
            }
            set y [expr {$y + $width / 2.0}]
            foreach entry $chosen {
                lassign $entry net from to
                set route($channel,$net,$direction) [list $y $from $to]
            }
            set y [expr {$y + $width / 2.0 + $track_space}]
            set left $rest
            incr track
        }
    }
    return [expr {max($channel_least, $y - $track_space + $channel_margin)}]
}

puts "readout.tcl: routing [llength $placed] devices in [expr {[llength $trunks] / 5}] trunks"
for {set channel 0} {$channel < $channels} {incr channel} {
    set channel_height($channel) [route_channel $channel]
}

# Stack the channels and rows
set y 0.0
for {set channel 0} {$channel < $channels} {incr channel} {
    set channel_floor($channel) $y
    set y [expr {$y + $channel_height($channel)}]
    if {$channel < [llength $rows]} {
        set row [lindex $rows $channel]
        set low 1e9
        set high -1e9
        foreach part [array names info *,row] {
            set part [lindex [split $part ,] 0]
            if {$info($part,row) eq $row} {
                lassign $info($part,box) x1 y1 x2 y2
                set low [expr {min($low, $y1)}]
                set high [expr {max($high, $y2)}]
            }
        }
        set row_y($row) [expr {$y - $low}]
        set y [expr {$y - $low + $high}]
    }
}
set block_top $y

# Move every part to its place
foreach part [array names info *,row] {
    set part [lindex [split $part ,] 0]
    select cell $part
    move e [grid $info($part,x)]um
    move n [grid [expr {$row_y($info($part,row)) - $info($part,park)}]]um
    select clear
}

# Draw the stubs
# Transistor and diode pins leave on metal1, and the capacitors' plates on
# metal3. Both plates first come down on metal4, the top plate from its
# middle and the bottom plate from the kit's metal4 strip on its tab, to
# vias 1.6 um under the bottom plate, because other metal3 must keep 1.34 um
# from the capacitor (capm.11) and 1.2 um from its bottom plate (capm.2b).
foreach pin $pins {
    lassign $pin net direction x dy width layer channel part resistor
    set y [expr {$row_y($info($part,row)) + $dy}]
    if {$info($part,kind) eq "cap_mim_m3_1"} {
        set plate [expr {$x < $info($part,x) + [lindex $info($part,box) 2] - 1.0}]
        vwire metal4 $x [expr {$y + ($plate ? 2.2 : 1.9)}] [expr {$y - 0.25}] [expr {$plate ? 0.6 : 0.48}]
        via3 $x $y
    }
    if {[info exists route($channel,$net,$direction)]} {
        set track_y [expr {$channel_floor($channel) + [lindex $route($channel,$net,$direction) 0]}]
    } elseif {$direction eq "up"} {
        set track_y [expr {$channel_floor($channel) + 0.5}]
    } else {
        set track_y [expr {$channel_floor($channel) + $channel_height($channel) - 0.5}]
    }
    vwire $layer $x [expr {min($y, $track_y)}] [expr {max($y, $track_y)}] $width
    if {$resistor ne ""} {
        lassign $resistor name top bottom
        set top [expr {$row_y($info($part,row)) + $top}]
        set bottom [expr {$row_y($info($part,row)) + $bottom}]
        if {$track_y + 0.4 > $bottom} {
            fail "$name: the track of $net leaves no room for the resistor on the stub of $part"
        }
        vwire rmetal1 $x $bottom $top $width
    }
    if {![info exists route($channel,$net,$direction)]} {
        set stub_end($net) [list $layer $x [expr {($y + $track_y) / 2.0}]]
        continue
    }
    if {$layer eq "metal1"} {
        if {$width > 0.5} {
            rect via1 [expr {$x - $width / 2.0 + 0.05}] [expr {$track_y - 0.13}] [expr {$x + $width / 2.0 - 0.05}] [expr {$track_y + 0.13}]
            rect metal1 [expr {$x - $width / 2.0}] [expr {$track_y - 0.18}] [expr {$x + $width / 2.0}] [expr {$track_y + 0.18}]
            rect metal2 [expr {$x - $width / 2.0}] [expr {$track_y - 0.13}] [expr {$x + $width / 2.0}] [expr {$track_y + 0.13}]
        } else {
            via1 $x $track_y v h
        }
    } else {
        via2 $x $track_y h
    }
}

# Draw the tracks
foreach key [array names route] {
    lassign [split $key ,] channel net direction
    lassign $route($key) y from to
    hwire metal2 $from $to [expr {$channel_floor($channel) + $y}] [width_of $net track]
}

# Draw the trunks and drop them onto their tracks
foreach {net x width low high} $trunks {
    set ys {}
    for {set channel $low} {$channel <= $high} {incr channel} {
        foreach direction {up down} {
            if {[info exists route($channel,$net,$direction)]} {
                lappend ys [expr {$channel_floor($channel) + [lindex $route($channel,$net,$direction) 0]}]
            }
        }
    }
    set bottom [tcl::mathfunc::min {*}$ys]
    set top [tcl::mathfunc::max {*}$ys]
    set trunk_y($net) [list $bottom $top]
    vwire metal3 $x [expr {$bottom - $width / 2.0 - 0.05}] [expr {$top + $width / 2.0 + 0.05}] $width
    foreach y $ys {
        if {$width > 0.5} {
            set half [expr {$width / 2.0}]
            rect via2 [expr {$x - $half + 0.05}] [expr {$y - $half + 0.05}] [expr {$x + $half - 0.05}] [expr {$y + $half - 0.05}]
            rect metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        } else {
            via2 $x $y h
        }
    }
}

# Draw the bond pad
# The pad is 64 um of metal5 with a 60 um passivation opening, over a metal4
# plate that a row of via4 joins along its inner edge. PAD reaches it on a
# 3 um metal4 strap from its trunk.
puts "readout.tcl: drawing the pad"
set pad_size 64.0
set pad_opening 60.0
set pad_left [expr {$block_right + 6.0}]
lassign $trunk_of(PAD) pad_trunk_x pad_trunk_width
lassign $trunk_y(PAD) pad_trunk_bottom pad_trunk_top
set strap_y [expr {($pad_trunk_bottom + $pad_trunk_top) / 2.0}]
set pad_bottom [expr {max(0.0, $strap_y - $pad_size / 2.0)}]
set pad_right [expr {$pad_left + $pad_size}]
set pad_top [expr {$pad_bottom + $pad_size}]
rect metal4 $pad_left $pad_bottom $pad_right $pad_top
rect metal5 $pad_left $pad_bottom $pad_right $pad_top
set inset [expr {($pad_size - $pad_opening) / 2.0}]
rect glass [expr {$pad_left + $inset}] [expr {$pad_bottom + $inset}] [expr {$pad_right - $inset}] [expr {$pad_top - $inset}]
rect via4 [expr {$pad_left + 1.0}] [expr {$pad_bottom + 1.0}] [expr {$pad_left + 4.0}] [expr {$pad_top - 1.0}]
rect via3 [expr {$pad_trunk_x - 0.35}] [expr {$strap_y - 1.2}] [expr {$pad_trunk_x + 0.35}] [expr {$strap_y + 1.2}]
rect metal3 [expr {$pad_trunk_x - 0.5}] [expr {$strap_y - 1.35}] [expr {$pad_trunk_x + 0.5}] [expr {$strap_y + 1.35}]
rect metal4 [expr {$pad_trunk_x - 0.5}] [expr {$strap_y - 1.5}] $pad_left [expr {$strap_y + 1.5}]

# Label the ports on their trunks, tracks or stubs
set index 1
foreach port $ports {
    if {$port eq "PAD"} {
        label_at PAD metal4 [expr {$pad_left - 1.0}] $strap_y $index
    } elseif {[info exists trunk_of($port)]} {
        lassign $trunk_y($port) bottom top
        label_at $port metal3 [lindex $trunk_of($port) 0] [expr {($bottom + $top) / 2.0}] $index
    } elseif {[info exists stub_end($port)]} {
        lassign $stub_end($port) layer x y
        label_at $port $layer $x $y $index
    } else {
        set labelled 0
        foreach key [array names route *,$port,*] {
            if {!$labelled} {
                lassign [split $key ,] channel net direction
                lassign $route($key) y from to
                label_at $port metal2 [expr {($from + $to) / 2.0}] [expr {$channel_floor($channel) + $y}] $index
                set labelled 1
            }
        }
        if {!$labelled} {
            fail "port $port has no metal to carry its label"
        }
    }
    incr index
}

# Write the GDS
select top cell
puts "readout.tcl: bounding box [box values] um, pad [format %.0f $pad_size] um with a [format %.0f $pad_opening] um opening"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
