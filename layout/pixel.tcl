# Event pixel layout

# Name the cell, pixel unless CELL names one of its other sizings, and the build
# folder, which BUILD moves for arkmatch size's trial sizings
set cell [expr {[info exists env(CELL)] ? $env(CELL) : "pixel"}]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]

# Remove the old GDS
# A run that stops part way then leaves no GDS, because Magic exits with status 0
# after a script error.
set gds $build/gds/$cell.gds
file delete $gds

# Read the sizes
set sizes $build/views/${cell}_sizes.tcl
if {![file readable $sizes]} {
    puts stderr "pixel.tcl: can't read $sizes (make views writes it from sizings/$cell.toml)"
    exit 1
}
set wanted $cell
if {[catch {source $sizes} message]} {
    puts stderr "pixel.tcl: $sizes: $message"
    exit 1
}
if {$cell ne $wanted} {
    puts stderr "pixel.tcl: $sizes sizes cell $cell, not $wanted"
    exit 1
}

# Look up a size, or stop
proc size {device field} {
    global size sizes
    if {![info exists size($device,$field)]} {
        puts stderr "pixel.tcl: $sizes has no size($device,$field)"
        exit 1
    }
    return $size($device,$field)
}

# Check the device kinds
foreach {kind devices} {
    nfet_g5v0d10v5 {mn1 mn2 mn3 mna mnb mny mnx mnxb}
    pfet_g5v0d10v5 {ml mp1 mp2 mp3 mfb1 mfb2 mrb mrst mlr mpa mpb mk1 mk2}
    cap_mim_m3_1 {cm cfb}
    diode_pw2nd_05v5 {d1 d2}
} {
    foreach device $devices {
        if {[size $device kind] ne $kind} {
            puts stderr "pixel.tcl: $device is a [size $device kind], and the layout draws a $kind"
            exit 1
        }
        size $device w
        size $device l
    }
}

# Load the drawing procedures
source [file join [file dirname [info script]] draw.tcl]

# Start the cell
cellname rename (UNNAMED) $cell
units microns
puts "pixel.tcl: drawing [size cm w] um Cm, [size mn1 l] um MN1 and [size ml l] um ML"

# Leave bare the gate contacts of the first stage and the second inverter
# With no metal along them, VM and N1 meet metal only at the pins drawn on them.
set bare_gates {mn1 mp1 mn2 mp2}

# Place a kit device with its origin at a point
proc centre_on {name cx cy} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [grid [expr {$cx - ($x1 + $x2) / 2.0}]]um
    move n [grid [expr {$cy - ($y1 + $y2) / 2.0}]]um
    select clear
}

proc place {name cx cy args} {
    global bare_gates
    if {$name in $bare_gates} {
        lappend args viagate 0
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__[size $name kind] $name \
        w [size $name w] l [size $name l] {*}$args
    centre_on $name $cx $cy
}

# Locate transistor features
# The offsets are those of the kit generator with both gate contacts drawn.
proc fet {name what} {
    global at
    set w [size $name w]
    set l [size $name l]
    set x $at($name,x)
    set y $at($name,y)
    if {[string match *nfet* [size $name kind]]} {
        set gate 0.16
        set ring [expr {$w / 2.0 + 0.965}]
    } else {
        set gate 0.205
        set ring [expr {$w / 2.0 + 1.01}]
    }
    switch $what {
        x { return $x }
        y { return $y }
        left { return [expr {$x - $l / 2.0 - 0.145}] }
        right { return [expr {$x + $l / 2.0 + 0.145}] }
        gate_left { return [expr {$x - $l / 2.0}] }
        gate_right { return [expr {$x + $l / 2.0}] }
        pad_high { return [expr {$y + $w / 2.0}] }
        gate_high { return [expr {$y + $w / 2.0 + $gate}] }
        gate_low { return [expr {$y - $w / 2.0 - $gate}] }
        gate_top { return [expr {$y + $w / 2.0 + $gate + 0.23}] }
        gate_bottom { return [expr {$y - $w / 2.0 - $gate - 0.23}] }
        ring_left { return [expr {$x - $l / 2.0 - 0.815}] }
        ring_right { return [expr {$x + $l / 2.0 + 0.815}] }
        ring_low { return [expr {$y - $ring}] }
        ring_high { return [expr {$y + $ring}] }
    }
}

# Bring a column onto a gate contact
# It keeps 0.3 um in from the contact's ends, or takes the middle of a shorter gate.
proc on_gate {name x} {
    set margin [expr {min(0.3, [size $name l] / 2.0)}]
    return [expr {min(max($x, [fet $name gate_left] + $margin), [fet $name gate_right] - $margin)}]
}

# Set the floorplan spacings
# HV wells need 2 um between them, and 0.76 um from their n taps to any p tap,
# which puts the centre lines of an n-tap ring and a p-tap ring 1.07 um apart.
set origin 0.3
set ring_gap 0.05
set tap_half 0.145
set nwell_margin 0.475
set tap_to_nwell 0.45
set nwell_space 2.0
set ntap_to_ptap 1.07
# The thick-oxide marker ends 0.33 um past an n ring's centre line, and a tap
# outside it keeps 0.18 um from it (hvdifftap.23).
set n_ring_to_hvi 0.33
set lv_tap_to_hvi 0.18
set track_pitch 0.4
set riser_pitch 0.45
set plate_gap 1.2
set capm_space 1.34

# Keep the LV diode clear of the thick-oxide marker round MLR's well, which
# would turn it into an 11 V diode.
set lv_to_hv 0.8
set diode_to_tap 0.3

# Stack the mirror in MLR's column
foreach name {mk1 mk2} {
    if {abs([size $name l] - [size mlr l]) > 0.001} {
        puts stderr "pixel.tcl: [string toupper $name] is [size $name l] um long, and it stands in the column of the [size mlr l] um MLR"
        exit 1
    }
}
set diode_gap 0.6

# Name the rows
# The first stage has a row each for its n and p halves. The feedback and
# reset rows stand beside MRB, the logic row sits over MRB, and the island
# with D1 and MLR sits over the reset row. In the feedback row MP3 stands by
# the risers and MFB1 with MFB2 at the right edge; MP2 ends the reset row
# there, past the VM trunk.
set row_n {mny mn1 mn2}
set row_p {ml mp1}
set row_feedback {mp3 mfb1 mfb2}
set row_feedback_pair {mfb1 mfb2}
set row_reset {mrst mpa mpb}
set row_logic {mn3 mnxb mnx mnb mna}

# Measure rows between their outer ring centre lines
proc span {names} {
    global ring_gap
    set total [expr {-$ring_gap}]
    foreach name $names {
        set total [expr {$total + [size $name l] + 1.63 + $ring_gap}]
    }
    return $total
}

# Line up a row from its left ring; its height comes when the rows are stacked
proc line_up {names left} {
    global at ring_gap
    set x $left
    foreach name $names {
        set at($name,x) [expr {$x + [size $name l] / 2.0 + 0.815}]
        if {![info exists at($name,y)]} {
            set at($name,y) 0
        }
        set x [expr {$x + [size $name l] + 1.63 + $ring_gap}]
    }
}

proc widest {names} {
    set width 0
    foreach name $names {
        set width [expr {max($width, [size $name w])}]
    }
    return $width
}

# Set a row on its lower ring, or hang it from its upper one
proc ring_offset {name} {
    if {[string match *nfet* [size $name kind]]} {
        return 0.965
    }
    return 1.01
}

proc sit_on {names ring} {
    global at
    foreach name $names {
        set at($name,y) [expr {$ring + [size $name w] / 2.0 + [ring_offset $name]}]
    }
}

proc hang_from {names ring} {
    global at
    foreach name $names {
        set at($name,y) [expr {$ring - [size $name w] / 2.0 - [ring_offset $name]}]
    }
}

# Place the left-hand columns
puts "pixel.tcl: placing the devices"
line_up $row_logic $origin
line_up mrb $origin

# Fix the risers from the reset row to the logic row
# They run left to right for REQ, VAP, ACK_X, ACK_Y and RST_N, clear of MRB's
# drain, and each must clear the logic pins of the lanes below its own, or a
# stub would cross it.
set riser_rst_n [expr {max([fet mrb ring_right] + $ring_gap + 0.815 + [size mrst l] / 2.0, \
    [fet mrb right] + 0.6 + 4 * $riser_pitch, [fet mna x] + 0.5, [fet mnb x] + 0.5 + $riser_pitch, \
    [fet mnxb x] + 0.5 + 2 * $riser_pitch, [fet mn3 x] + 0.5 + 3 * $riser_pitch)}]
set riser_ack_y [expr {$riser_rst_n - $riser_pitch}]
set riser_ack_x [expr {$riser_rst_n - 2 * $riser_pitch}]
set riser_vap [expr {$riser_rst_n - 3 * $riser_pitch}]
set riser_req [expr {$riser_rst_n - 4 * $riser_pitch}]

# Stand a short MRST a little right of the RST_N riser
# Its gate pin then still lands on the gate, and its drain's riser keeps the
# metal2 spacing from RST_N's.
set mrst_offset [expr {max(0.0, 0.42 - [size mrst l] / 2.0 - 0.145)}]
line_up $row_reset [expr {$riser_rst_n + $mrst_offset - [size mrst l] / 2.0 - 0.815}]

# Fix the island's columns
# MLR's well keeps 2 um from MRB's, the island's LV tap keeps hvdifftap.23's
# spacing from the thick-oxide marker round the logic row's rings, and MLR's
# source stays right of MRST's drain, which feeds it.
set mlr_l [size mlr l]
set mlr_w [size mlr w]
set island_left [expr {max([fet mna ring_right] + $n_ring_to_hvi + $lv_tap_to_hvi + $tap_half, \
    $riser_rst_n + 0.435, [fet mrst right] - 1.74, \
    [fet mrb ring_right] + $nwell_margin + $nwell_space - $tap_to_nwell - $tap_half)}]
set mlr_well_left [expr {$island_left + $tap_half + $tap_to_nwell}]
set mlr_well_right [expr {$mlr_well_left + $mlr_l + 2.58}]
set at(mlr,x) [expr {$mlr_well_left + $mlr_l / 2.0 + 1.29}]
set diode_w [size d1 w]
set diode_l [size d1 l]
set diode_left [expr {$mlr_well_right + $lv_to_hv}]
set diode_right [expr {$diode_left + $diode_w}]
set island_right [expr {$diode_right + $diode_to_tap + $tap_half}]

# Fix the VM trunk and the right edge
# The trunk comes down right of MPB and of the drains of MP3 and ML, so that
# only MFB2's gate among the digital pins lies beyond it. MP2, MFB1 with MFB2,
# and MP1 keep to the right edge, where the drains of MFB2 and MP1 share N1's
# column, and leave room for VAP's column between the trunk and MP2's drain.
# MP3 keeps right of the risers, whose columns would clash with its pins, and
# ML stays under MRB, so that VB drops straight from one gate to the other.
line_up ml $origin
line_up mp3 [expr {max([fet mrb ring_right] + $ring_gap, $riser_rst_n + 0.6)}]
set trunk_x [expr {max([fet ml right] + 0.4, [fet mpb ring_right] + 0.3, [fet mp3 right] + 1.0)}]
set right [expr {max($origin + [span $row_p], $origin + [span $row_n], \
    [fet mp3 ring_left] + [span $row_feedback], $trunk_x + [span $row_feedback_pair], \
    $trunk_x + [span mp2] + 0.15, $trunk_x + [span mp1] - 0.27)}]
line_up mp1 [expr {$right - [span mp1]}]
line_up $row_feedback_pair [expr {$right - [span $row_feedback_pair]}]
line_up mp2 [expr {$right - [span mp2]}]
line_up $row_n [expr {$right - [span $row_n]}]

# Find a thick-oxide gap too narrow for Magic
# Magic's GDS output closes HVI gaps under 0.69 um only, and hvi.2a wants 0.7 um.
# HVI ends 0.33 um past an n ring and 0.475 um past a p ring, so facing rings of
# the first stage must not stand 1.495 to 1.505 um apart.
proc hvi_gap_short {rail} {
    global row_n row_p
    foreach lower $row_n {
        foreach upper $row_p {
            set gap [expr {$rail - [size $upper w] - 2.02 - [size $lower w] - 1.93 - 0.805}]
            if {$gap > 0.685 && $gap < 0.705 && [fet $lower ring_right] + 0.33 > [fet $upper ring_left] - 0.475 && \
                    [fet $lower ring_left] - 0.33 < [fet $upper ring_right] + 0.475} {
                return 1
            }
        }
    }
    return 0
}

# Stack the rows
# The VDD rail rises past any thick-oxide gap that Magic would leave too narrow.
set row_n_top [expr {[widest $row_n] + 1.93}]
set rail_p [expr {$row_n_top + $ntap_to_ptap + [widest $row_p] + 2.02}]
while {[hvi_gap_short $rail_p]} {
    set rail_p [expr {$rail_p + 0.005}]
}
sit_on $row_n 0
hang_from $row_p $rail_p
sit_on [concat mrb $row_feedback] [expr {$rail_p + $ring_gap}]

# Stack the tracks of the reset channel
# A via on a gate contact stands 30 nm proud of it, so the first track keeps
# that much more room.
set feedback_top 0
foreach name $row_feedback {
    set feedback_top [expr {max($feedback_top, [fet $name gate_top])}]
}
for {set k 1} {$k <= 5} {incr k} {
    set track($k) [expr {$feedback_top + 0.3 + ($k - 1) * $track_pitch}]
}
set rail_reset [expr {$track(5) + 0.27 + [widest [concat $row_reset mp2]] + 1.445}]
hang_from [concat $row_reset mp2] $rail_reset
set reset_well_top [expr {$rail_reset + $nwell_margin}]
set mrb_well_top [expr {[fet mrb ring_high] + $nwell_margin}]

# Stack the tracks of the logic channel
set lane(1) [expr {max([fet mrb gate_top], $rail_reset + 0.15) + 0.27}]
for {set k 2} {$k <= 5} {incr k} {
    set lane($k) [expr {$lane(1) + ($k - 1) * $track_pitch}]
}
set logic_w [widest $row_logic]
set rail_logic [expr {max(max($mrb_well_top, $reset_well_top) + $tap_to_nwell + $tap_half + $logic_w + 1.93, \
    $lane(5) + 0.27 + $logic_w + 1.355)}]
hang_from $row_logic $rail_logic

# Fix the capacitor plates
# Cm stands under the right-hand columns with its bottom-plate tab outwards,
# and Cfb beside it, turned, so that both top plates face each other across
# the gap, which capm.11 sets to at least 1.34 um from capm to the other
# bottom plate.
set cm_w [size cm w]
set cm_l [size cm l]
set cfb_w [size cfb w]
set cfb_l [size cfb l]
set cm_right [expr {$right + $nwell_margin}]
set cm_left [expr {$cm_right - $cm_w - 1.86}]
set cm_low -0.145
set cm_high [expr {$cm_low + $cm_l + 0.4}]
set cm_plate_right [expr {$cm_left + 0.2 + $cm_w}]
set cm_plate_top [expr {$cm_high - 0.2}]
set cfb_right [expr {$cm_left - $plate_gap}]
set cfb_left [expr {$cfb_right - $cfb_w - 1.86}]
set cfb_high $cm_high
set cfb_low [expr {$cfb_high - $cfb_l - 0.4}]

# Fix the VM jog and the island's rows
# The jog carries VM from the island to the trunk and lifts it to the plates,
# so its metal3 keeps capm.11's distance from Cm. It passes over the logic
# lanes' vias where Cfb's tab lies under it.
set jog_y [expr {max($rail_reset + 0.5, $cm_plate_top + $capm_space + 0.3)}]
set island_vm_x [expr {($mlr_well_right - $nwell_margin + $tap_half + $diode_left - 0.595) / 2.0}]
if {$cfb_left + 0.3 < max($island_vm_x, $trunk_x) && $cfb_left + 1.66 > min($island_vm_x, $trunk_x)} {
    set jog_y [expr {max($jog_y, $lane(1) + 0.45)}]
}
set island_low [expr {max($reset_well_top + $tap_to_nwell + $tap_half, $jog_y + 0.3)}]
set mlr_well_low [expr {max($island_low + $tap_half + $tap_to_nwell, $reset_well_top + $nwell_space)}]
set at(mlr,y) [expr {$mlr_well_low + 1.485 + $mlr_w / 2.0}]
set diode_low [expr {$island_low + $tap_half + $diode_to_tap}]
set diode_high [expr {$diode_low + $diode_l}]
foreach {name below} {mk2 mlr mk1 mk2} {
    set at($name,x) $at(mlr,x)
    sit_on $name [expr {[fet $below ring_high] + $ring_gap}]
}
set d2_low [expr {$diode_high + $diode_gap}]
set d2_high [expr {$d2_low + [size d2 l]}]
set d2_right [expr {$diode_left + [size d2 w]}]
if {$d2_right > $diode_right} {
    puts stderr "pixel.tcl: the [size d2 w] um D2 is wider than the [size d1 w] um D1 under it"
    exit 1
}
set island_high [expr {max($d2_high + $diode_to_tap + $tap_half, \
    [fet mk1 ring_high] + $nwell_margin + $tap_to_nwell + $tap_half)}]

# Place a row of guarded devices
# Rings sit 50 nm apart, because abutted HV nfets break the 0.7 um HVNTM spacing.
# Only the first device may keep its left ring contacts, so that no contacts of
# two cells overlap.
proc place_row {names first_contacts args} {
    global at
    foreach name $names {
        place $name $at($name,x) $at($name,y) nf 1 guard 1 {*}$args \
            glc [expr {$name eq [lindex $names 0] && $first_contacts}]
    }
}

# Place the first-stage rows on the VSS rail and under the VDD rail
place_row $row_n 1 viagb 100
place_row $row_p 1 viagt 100

# Find whether a row's first ring keeps its contacts beside MRB's ring
# Closer than 0.4 um, the two columns of ring contacts would clash.
proc clear_of_mrb {row} {
    return [expr {[fet [lindex $row 0] ring_left] - [fet mrb ring_right] >= 0.4}]
}

# Place MRB and the feedback row on the VDD rail
# Their lower rings lie over the rail's ring, which keeps the contacts.
place mrb $at(mrb,x) $at(mrb,y) nf 1 guard 1 gbc 0
place_row $row_feedback [clear_of_mrb $row_feedback] gbc 0

# Place the reset row under its VDD rail and the logic row under VSS
place_row $row_reset [clear_of_mrb $row_reset] viagt 100
place mp2 $at(mp2,x) $at(mp2,y) nf 1 guard 1 viagt 100
place_row $row_logic 1 viagt 100
place mlr $at(mlr,x) $at(mlr,y) nf 1 guard 1 viagb 100
place mk2 $at(mk2,x) $at(mk2,y) nf 1 guard 1
place mk1 $at(mk1,x) $at(mk1,y) nf 1 guard 1

# Join the mirror's rings and wells to MLR's
foreach {lower upper} {mlr mk2 mk2 mk1} {
    set ring_from [expr {max([fet $lower ring_left], [fet $upper ring_left])}]
    set ring_to [expr {min([fet $lower ring_right], [fet $upper ring_right])}]
    rect mvnsd [expr {$ring_from - 0.145}] [expr {[fet $lower ring_high] - 0.145}] \
        [expr {$ring_to + 0.145}] [expr {[fet $upper ring_low] + 0.145}]
    rect nwell [expr {$ring_from - 0.475}] [expr {[fet $lower ring_high] - 0.475}] \
        [expr {$ring_to + 0.475}] [expr {[fet $upper ring_low] + 0.475}]
}

# Fill the gaps between facing guard rings
# Rings more than 1 um apart stay apart, but their wells still merge, since HV
# wells may not stand closer than 2 um.
proc fill_rings {row tap well} {
    foreach a [lrange $row 0 end-1] b [lrange $row 1 end] {
        set from [fet $a ring_right]
        set to [fet $b ring_left]
        set low [expr {max([fet $a ring_low], [fet $b ring_low])}]
        set high [expr {min([fet $a ring_high], [fet $b ring_high])}]
        if {$to - $from < 0.001 || $high < $low} continue
        if {$to - $from <= 1.0} {
            rect $tap [expr {$from - 0.145}] [expr {$low - 0.145}] [expr {$to + 0.145}] [expr {$high + 0.145}]
        }
        if {$well ne ""} {
            rect $well [expr {$from - 0.475}] [expr {$low - 0.475}] [expr {$to + 0.475}] [expr {$high + 0.475}]
        }
    }
}
fill_rings $row_n mvpsd ""
fill_rings $row_p mvnsd nwell
fill_rings [concat mrb $row_feedback] mvnsd nwell
fill_rings [concat mrb $row_reset mp2] mvnsd nwell
fill_rings $row_logic mvpsd ""

# Bridge rings that meet across the VDD rail
# A first-stage p ring and a ring of the row above can end a corner apart,
# closer than the 0.27 um that tap needs, so the tap is joined between them.
foreach lower $row_p {
    foreach upper [concat mrb $row_feedback] {
        set low [expr {max([fet $lower ring_high], [fet $upper ring_low]) - 0.145}]
        set high [expr {min([fet $lower ring_high], [fet $upper ring_low]) + 0.145}]
        if {$high <= $low} continue
        foreach {from to} [list [fet $lower ring_right] [fet $upper ring_left] [fet $upper ring_right] [fet $lower ring_left]] {
            set gap [expr {$to - $from - 0.29}]
            if {$gap > 0.0005 && $gap < 0.27} {
                rect mvnsd [expr {$from - 0.145}] $low [expr {$to + 0.145}] $high
            }
        }
    }
}

# Join the wells of MRB, the feedback row and the reset row
set well_left [expr {min(min([fet mp3 ring_left], [fet mrst ring_left]) - $nwell_margin, [fet mrb ring_right])}]
rect nwell $well_left $rail_p [expr {$right + $nwell_margin}] $reset_well_top

# Draw the supply rails
set vss_x $origin
hwire metal1 [expr {min($vss_x, [fet mny ring_left]) - 0.13}] [expr {[fet mn2 ring_right] + 0.115}] 0 0.3
hwire metal1 [expr {min([fet ml ring_left], [fet mrb ring_left]) - 0.115}] [expr {$right + 0.115}] $rail_p 0.3
hwire metal1 [expr {[fet mrst ring_left] - 0.115}] [expr {[fet mp2 ring_right] + 0.115}] $rail_reset 0.3
hwire metal1 [expr {$vss_x - 0.13}] $island_left $rail_logic 0.3
if {$rail_logic > $island_high || $rail_logic < $island_low} {
    vwire metal1 $island_left $rail_logic [expr {min(max($rail_logic, $island_low), $island_high)}] 0.23
}

# Tie pads to a rail or a track
# The metal runs outwards from the pad, clear of the gate contact, and starts
# at the pad's middle unless told otherwise.
proc tie {name side y {from ""}} {
    set x [fet $name $side]
    if {$from eq ""} {
        set from [fet $name y]
    }
    if {$side eq "left"} {
        rect metal1 [expr {$x - 0.255}] $from [expr {$x + 0.015}] $y
    } else {
        rect metal1 [expr {$x - 0.015}] $from [expr {$x + 0.255}] $y
    }
}
puts "pixel.tcl: routing"
foreach {name side} {mny left mn1 left mn2 left} {
    tie $name $side 0
}
foreach {name side} {ml left mrb left mp3 left mfb1 left} {
    tie $name $side $rail_p
}
foreach {name side} {mpa left mpb right mp2 right} {
    tie $name $side $rail_reset
}
foreach {name side} {mn3 left mnxb left mnb left} {
    tie $name $side $rail_logic
}

# Link the series stacks
foreach {a b} {ml mp1 mfb1 mfb2 mpa mpb mnxb mnx mnb mna} {
    set y [expr {min([fet $a pad_high], [fet $b pad_high]) - 0.13}]
    hwire metal1 [expr {[fet $a right] - 0.115}] [expr {[fet $b left] + 0.115}] $y
}

# Run a stub from a gate pad to a track
proc stub {name y {x ""}} {
    if {$x eq ""} {
        set x [fet $name x]
    }
    if {$y > [fet $name y]} {
        vwire metal1 $x [expr {[fet $name gate_high] + 0.1}] [expr {$y + 0.13}]
    } else {
        vwire metal1 $x [expr {$y - 0.13}] [expr {[fet $name gate_low] - 0.1}]
    }
}

# Contact a bare gate at one point
proc gate_contact {name what x} {
    global bare_gates
    if {$name in $bare_gates} {
        if {$what eq "top"} {
            mcon $x [expr {[fet $name gate_high] + 0.115}] h
        } else {
            mcon $x [expr {[fet $name gate_low] - 0.115}] h
        }
    }
}

# Drop a via on a pad or a gate contact
proc pin {name what {x ""}} {
    switch $what {
        left - right {
            set x [fet $name $what]
            set y [fet $name y]
            via1 $x $y v v
        }
        top {
            if {$x eq ""} { set x [fet $name x] }
            set y [expr {[fet $name gate_high] + 0.13}]
            gate_contact $name top $x
            via1 $x $y h v
        }
        bottom {
            if {$x eq ""} { set x [fet $name x] }
            set y [expr {[fet $name gate_low] - 0.13}]
            gate_contact $name bottom $x
            via1 $x $y h v
        }
    }
    return [list $x $y]
}

# Run metal2 between two points on one column or one row
proc riser {x y1 y2} {
    vwire metal2 $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
}

proc jog {x1 x2 y} {
    hwire metal2 [expr {min($x1, $x2) - 0.13}] [expr {max($x1, $x2) + 0.13}] $y
}

# Pick a free metal2 column
# Columns and rows already drawn come as {x low high} and {left right y}; the
# new column keeps 0.42 um from those whose spans it meets, or the script stops.
proc column_free {x low high columns rows} {
    foreach {column_x column_low column_high} $columns {
        if {abs($x - $column_x) < 0.42 && $low < $column_high + 0.3 && $high > $column_low - 0.3} {
            return 0
        }
    }
    foreach {row_left row_right row_y} $rows {
        if {$x > $row_left - 0.42 && $x < $row_right + 0.42 && $row_y > $low - 0.3 && $row_y < $high + 0.3} {
            return 0
        }
    }
    return 1
}

proc free_column {what left right prefer low high columns {rows {}}} {
    set prefer [expr {min(max($prefer, $left), $right)}]
    set steps [expr {int(round(($right - $left) / 0.005))}]
    for {set step 0} {$step <= $steps} {incr step} {
        foreach sign {1 -1} {
            set x [expr {$prefer + $sign * $step * 0.005}]
            if {$x >= $left - 0.001 && $x <= $right + 0.001 && [column_free $x $low $high $columns $rows]} {
                return [grid $x]
            }
        }
    }
    puts stderr "pixel.tcl: no free metal2 column for $what between [grid $left] and [grid $right] um"
    exit 1
}

# Fix the columns that follow the devices
set channel_low [expr {max([fet mny gate_top], [fet mn1 gate_top], [fet mn2 gate_top])}]
set channel_high [expr {min([fet ml gate_bottom], [fet mp1 gate_bottom])}]
set n1_y [expr {$channel_low + 0.4}]
set vb_x [expr {(max([fet ml gate_left], [fet mrb gate_left]) + min([fet ml gate_right], [fet mrb gate_right])) / 2.0}]
set vb_low_x [on_gate ml $vb_x]
set vb_high_x [on_gate mrb $vb_x]
set ack_x_pin [expr {[fet mfb2 x] - 0.165}]
set contact_x [expr {$diode_left - 0.45}]
set contact_y [expr {min(max([fet mlr y], $diode_low + 0.3), $diode_high - 0.3)}]
set cfb_via_y [expr {$cfb_high - 0.6}]

# Land the trunk on MN1's gate, or jog across the channel to it
set mn1_pin_x [on_gate mn1 $trunk_x]
if {abs($mn1_pin_x - $trunk_x) < 0.001} {
    set trunk_low [expr {[fet mn1 gate_high] + 0.13}]
} else {
    set trunk_low [expr {$channel_high - 0.3}]
}

# Fix N1's columns, and VAP's past the right ring
# N1 crosses the channel low, away from MP1's gate, and climbs just outside
# the drains of MN1, MP1 and MFB2. A VSS column stands between N1 and VAP.
set n1_x [expr {[fet mp1 right] + 0.3}]
set n1_low_x [expr {[fet mn1 right] + 0.7}]
set n1_top [expr {[fet mp2 gate_low] - 0.13}]
set n1_gate_x [on_gate mp2 [fet mp2 gate_right]]
set shield_x [expr {$n1_x + 0.34}]
set vap_x [expr {$n1_x + 0.68}]

# Note the fixed columns and rows, which the free columns must clear
set columns [list \
    $riser_req $track(2) $lane(2) $riser_vap $track(1) $lane(1) \
    $riser_ack_x $track(3) $lane(4) $riser_ack_y $track(5) $lane(3) \
    $riser_rst_n $track(4) $lane(5) [fet mrst right] [fet mrst y] [fet mlr y] \
    [fet mp3 right] [fet mp3 y] $track(2) $ack_x_pin [fet mfb2 gate_high] $track(3) \
    $n1_x $n1_y $n1_top $n1_low_x [fet mn1 y] $n1_y \
    [on_gate mn2 [fet mn2 gate_left]] [fet mn2 gate_high] $n1_y $trunk_x $trunk_low $jog_y \
    $vap_x [fet mn2 y] $jog_y $shield_x 0 $n1_top \
    $island_vm_x $jog_y [fet mlr y] \
    $vss_x 0 $rail_logic $vb_low_x [fet ml gate_high] $rail_p $vb_high_x $rail_p [fet mrb gate_low]]
set rows [list [expr {min($island_vm_x, $trunk_x)}] [expr {max($island_vm_x, $trunk_x)}] $jog_y \
    [fet mrst right] [fet mlr left] [fet mlr y] \
    [expr {min($vb_low_x, $vb_high_x)}] [expr {max($vb_low_x, $vb_high_x)}] $rail_p \
    $n1_gate_x $n1_x $n1_top $n1_low_x $n1_x $n1_y]

# Pick the columns that may move
# VAP comes down past MP2's drain to track 1, clear of the trunk and of MP2's
# gate. MLR's gate, whose column has the least room, goes before VDD, which
# climbs from the first-stage rail past the reset rail to MLR's well tie. VAP
# goes down to Cfb's tab and REQ down to MNY.
set vap_drop_x [free_column "VAP from the drain of the [size mp2 w]/[size mp2 l] um MP2" \
    [expr {$trunk_x + 0.42}] [expr {[fet mp2 left] - 0.4}] [expr {[fet mp2 left] - 0.45}] \
    $track(1) $jog_y $columns $rows]
lappend columns $vap_drop_x $trunk_low $jog_y
lappend rows $vap_drop_x $vap_x $jog_y

set mlr_size "[size mlr w]/[size mlr l] um MLR"
set mlr_gate_x [free_column "the gate of the $mlr_size" [on_gate mlr [fet mlr gate_left]] \
    [on_gate mlr [fet mlr gate_right]] [fet mlr gate_right] $track(1) [fet mlr gate_low] $columns $rows]
lappend columns $mlr_gate_x $track(1) [fet mlr gate_low]
set vdd_left [expr {max([fet mrst ring_left], [fet mlr ring_left]) + 0.2}]
set vdd_right [expr {min([fet mpb ring_right], [fet mlr ring_right]) - 0.2}]
if {$vdd_left > $vdd_right} {
    puts stderr "pixel.tcl: the $mlr_size no longer stands over the reset row, so VDD can't reach its well\
        (the island keeps right of the [size mna w]/[size mna l] um MNA and the [size mrb w]/[size mrb l] um MRB)"
    exit 1
}
set vdd_x [free_column "VDD beside the $mlr_size" $vdd_left $vdd_right [fet mlr ring_left] \
    $rail_p [fet mlr ring_low] $columns $rows]
lappend columns $vdd_x $rail_p [fet mlr ring_low]

# Take Cfb's tab to VAP
# The tab shares a VAP riser that passes under it, which reaches down past
# track 1 to a low tab. Otherwise it climbs a column of its own to lane 1, and
# where no column under the tab is free, Cfb moves left, away from Cm.
set tab_left [expr {$cfb_left + 0.66}]
set tab_right [expr {$cfb_left + 1.28}]
set cfb_via_x ""
foreach {x high} [list $riser_vap $lane(1) $mlr_gate_x [fet mlr gate_low]] {
    if {$cfb_via_x eq "" && $x >= $tab_left && $x <= $tab_right && $cfb_via_y < $high - 0.3 && \
            ($cfb_via_y > $track(1) || [column_free $x $cfb_via_y [expr {$track(1) - 0.4}] $columns $rows])} {
        set cfb_via_x $x
    }
}
set cfb_own_column [expr {$cfb_via_x eq ""}]
if {$cfb_own_column} {
    set cfb_via_x [free_column "the tab of the [size cfb w] x [size cfb l] um Cfb" \
        [expr {min($tab_left, $origin + 0.66)}] $tab_right [expr {$cfb_left + 1.1}] \
        $cfb_via_y $lane(1) $columns $rows]
    if {$cfb_via_x < $tab_left} {
        puts "pixel.tcl: moving Cfb [format %.3f [expr {$tab_left - $cfb_via_x}]] um left to free its tab"
        set cfb_left [expr {$cfb_via_x - 1.28}]
        set cfb_right [expr {$cfb_left + $cfb_w + 1.86}]
    }
}
lappend columns $cfb_via_x $cfb_via_y $lane(1)
set req_drop [free_column "REQ from the [size mny w]/[size mny l] um MNY" [expr {[fet mn3 x] + 0.47}] \
    [expr {$riser_req - 0.42}] [fet mny x] $n1_y $lane(2) $columns $rows]

# Route the first stage
# VM reaches MP1's gate along its upper contact, and MN1's from the foot of the
# trunk. N1 runs on metal2, clear of VM's metal1, from the drains of MN1 and
# MP1 and the gate of MN2, and climbs past MFB2's drain to the gate of MP2.
set mp1_pin_x [on_gate mp1 $trunk_x]
set mp1_pin_y [expr {[fet mp1 gate_high] + 0.13}]
via1 $trunk_x $mp1_pin_y h v
hwire metal1 [expr {$trunk_x - 0.18}] [expr {$mp1_pin_x + 0.145}] $mp1_pin_y
gate_contact mp1 top $mp1_pin_x
if {abs($mn1_pin_x - $trunk_x) < 0.001} {
    pin mn1 top $trunk_x
} else {
    gate_contact mn1 top $mn1_pin_x
    vwire metal1 $mn1_pin_x [expr {[fet mn1 gate_high] + 0.1}] [expr {$trunk_low + 0.13}] 0.23
    hwire metal1 [expr {min($mn1_pin_x, $trunk_x) - 0.115}] [expr {max($mn1_pin_x, $trunk_x) + 0.115}] $trunk_low
    via1 $trunk_x $trunk_low h v
}

# Join N1 across the channel
hwire metal1 [expr {[fet mn1 right] - 0.115}] [expr {$n1_low_x + 0.18}] [fet mn1 y]
via1 $n1_low_x [fet mn1 y] h v
riser $n1_low_x [fet mn1 y] $n1_y
lassign [pin mn2 top [on_gate mn2 [fet mn2 gate_left]]] mn2_pin_x mn2_pin_y
riser $mn2_pin_x $mn2_pin_y $n1_y
jog $n1_low_x $n1_x $n1_y

# Climb to MFB2 and MP2
foreach name {mp1 mfb2} {
    hwire metal1 [expr {[fet $name right] - 0.115}] [expr {$n1_x + 0.18}] [fet $name y]
    via1 $n1_x [fet $name y] h v
}
riser $n1_x $n1_y $n1_top
jog $n1_gate_x $n1_x $n1_top
pin mp2 bottom $n1_gate_x

# Carry VAP from MN2 past the right ring and over MP2, and down past MP2's drain
hwire metal1 [expr {[fet mn2 right] - 0.115}] [expr {$vap_x + 0.13}] [fet mn2 y]
via1 $vap_x [fet mn2 y] v v
riser $vap_x [fet mn2 y] $jog_y
jog $vap_drop_x $vap_x $jog_y
riser $vap_drop_x $track(1) $jog_y
via1 $vap_drop_x $track(1) h v
lassign [pin mp2 left] drain_x drain_y
jog $vap_drop_x $drain_x $drain_y

# Screen N1 from VAP and VM
# VSS runs between the columns of N1 and VAP, VDD covers MP2's gate under
# VAP's crossing, and below track 1 a VDD column carries on from VAP's between
# the trunk and N1.
via1 $shield_x 0 h v
vwire metal2 $shield_x 0 [expr {$n1_top + 0.3}] 0.14
rect metal1 [expr {[fet mp2 left] + 0.3}] [expr {[fet mp2 y] - 0.2}] [fet mp2 right] $rail_reset
vwire metal2 $vap_drop_x [expr {$trunk_low + 0.3}] [expr {$track(1) - 0.34}] 0.14
via1 $vap_drop_x $rail_p h v

# Bring MNY's drain out
lassign [pin mny right] req_y_n_x req_y_n_y

# Join VB from ML to MRB
pin ml top $vb_low_x
pin mrb bottom $vb_high_x
riser $vb_low_x [expr {[fet ml gate_high] + 0.13}] $rail_p
jog $vb_low_x $vb_high_x $rail_p
riser $vb_high_x $rail_p [expr {[fet mrb gate_low] - 0.13}]

# Route the feedback and reset channel
# Tracks 1 to 5 carry VAP, REQ, ACK_X, RST_N and ACK_Y. Pins that would cross
# a lower track come up on metal2. RST_N comes down from MPA's link to MPB,
# which a wide MPA holds above the middle of its pad.
stub mp3 $track(1)
stub mfb1 $track(1)
via1 $riser_vap $track(1) h v

lassign [pin mp3 right] req_x req_y
riser $req_x $req_y $track(2)
via1 $req_x $track(2) h v
hwire metal1 [expr {$riser_req - 0.18}] [expr {$req_x + 0.18}] $track(2)
via1 $riser_req $track(2) h v

pin mfb2 top $ack_x_pin
riser $ack_x_pin [expr {[fet mfb2 gate_high] + 0.13}] $track(3)
via1 $ack_x_pin $track(3) h v
stub mpb $track(3)
hwire metal1 [expr {$riser_ack_x - 0.18}] [expr {$trunk_x - 0.455}] $track(3)
hwire metal1 [expr {$trunk_x + 0.455}] [expr {$ack_x_pin + 0.18}] $track(3)
via1 $riser_ack_x $track(3) h v

# Pass ACK_X under the trunk on local interconnect, screened from VM by VDD
hwire locali [expr {$trunk_x - 0.685}] [expr {$trunk_x + 0.685}] $track(3) 0.17
mcon [expr {$trunk_x - 0.6}] $track(3) h
mcon [expr {$trunk_x + 0.6}] $track(3) h
vwire metal1 $trunk_x [expr {$track(1) + 0.3}] $rail_reset 0.6

pin mrst top $riser_rst_n
via1 $riser_rst_n $track(4) h v
tie mpa right [expr {$track(4) - 0.13}] [expr {min([fet mpa pad_high], [fet mpb pad_high]) - 0.13}]
hwire metal1 [expr {$riser_rst_n - 0.18}] [expr {[fet mpa right] + 0.255}] $track(4)

stub mpa $track(5)
hwire metal1 [expr {$riser_ack_y - 0.18}] [expr {[fet mpa x] + 0.13}] $track(5)
via1 $riser_ack_y $track(5) h v

# Bring MRB's current to the reset switch
set rb_x [fet mrb right]
set rb_y [fet mrst y]
if {$rb_y + 0.13 > [fet mrb pad_high]} {
    rect metal1 [expr {$rb_x - 0.015}] [expr {[fet mrb pad_high] - 0.2}] [expr {$rb_x + 0.255}] [expr {$rb_y + 0.13}]
}
hwire metal1 [expr {$rb_x - 0.015}] [expr {[fet mrst left] + 0.115}] $rb_y

# Route the logic channel
# Lanes 1 to 5 carry VAP, REQ, ACK_Y, ACK_X and RST_N, ordered so that no stub
# from the logic row crosses another net's lane.
stub mn3 $lane(1)
via1 $riser_vap $lane(1) h v
riser $riser_vap $track(1) $lane(1)
if {$cfb_own_column} {
    hwire metal1 [expr {min([fet mn3 x], $cfb_via_x) - 0.18}] [expr {max($riser_vap, $cfb_via_x) + 0.18}] $lane(1)
    via1 $cfb_via_x $lane(1) h v
    riser $cfb_via_x $cfb_via_y $lane(1)
} else {
    hwire metal1 [expr {[fet mn3 x] - 0.18}] [expr {$riser_vap + 0.18}] $lane(1)
    riser $cfb_via_x $cfb_via_y $track(1)
}

tie mn3 right [expr {$lane(2) - 0.13}]
stub mnxb $lane(2)
hwire metal1 [expr {min([fet mn3 right] - 0.015, $req_drop - 0.18)}] [expr {$riser_req + 0.18}] $lane(2)
via1 $riser_req $lane(2) h v
via1 $req_drop $lane(2) h v
riser $riser_req $track(2) $lane(2)
if {abs($req_drop - [fet mny x]) < 0.001} {
    set req_pin_y [lindex [pin mny top] 1]
} else {
    stub mny $n1_y
    hwire metal1 [expr {min($req_drop, [fet mny x]) - 0.18}] [expr {max($req_drop, [fet mny x]) + 0.18}] $n1_y
    via1 $req_drop $n1_y h v
    set req_pin_y $n1_y
}
riser $req_drop $req_pin_y $lane(2)

stub mnx $lane(3)
stub mnb $lane(3)
hwire metal1 [expr {[fet mnx x] - 0.13}] [expr {$riser_ack_y + 0.18}] $lane(3)
via1 $riser_ack_y $lane(3) h v
riser $riser_ack_y $track(5) $lane(3)

stub mna $lane(4)
hwire metal1 [expr {min([fet mna x], $riser_ack_x) - 0.18}] [expr {max([fet mna x], $riser_ack_x) + 0.18}] $lane(4)
via1 $riser_ack_x $lane(4) h v
riser $riser_ack_x $track(3) $lane(4)

tie mna right [expr {$lane(5) - 0.13}]
hwire metal1 [expr {min([fet mna right] - 0.015, $riser_rst_n - 0.18)}] \
    [expr {max([fet mna right] + 0.255, $riser_rst_n + 0.18)}] $lane(5)
via1 $riser_rst_n $lane(5) h v
riser $riser_rst_n $track(4) $lane(5)

lassign [pin mnx right] req_x_n_x req_x_n_y

# Ring VM's diffusion with VSS tap
proc vm_guard_ring {left low right high} {
    foreach {x1 y1 x2 y2} [list $left $low $right $low $left $high $right $high \
            $left $low $left $high $right $low $right $high] {
        set along [expr {$y1 == $y2 ? "h" : "v"}]
        foreach {layer half inset} {locali 0.085 0 psc 0.085 0.3 psd 0.145 0 mcon 0.085 0.3 metal1 0.115 0} {
            if {$along eq "h"} {
                rect $layer [expr {$x1 - $half + $inset}] [expr {$y1 - $half}] \
                    [expr {$x2 + $half - $inset}] [expr {$y2 + $half}]
            } else {
                rect $layer [expr {$x1 - $half}] [expr {$y1 - $half + $inset}] \
                    [expr {$x2 + $half}] [expr {$y2 + $half - $inset}]
            }
        }
    }
}
puts "pixel.tcl: drawing the photodiode island"
vm_guard_ring $island_left $island_low $island_right $island_high

# Draw a junction with one contact row on its left edge, brought out at a point
proc junction {left right low high contact_x contact_y} {
    rect ndiode $left $low $right $high
    rect ndic [expr {$left + 0.06}] [expr {$low + 0.1}] [expr {$left + 0.23}] [expr {$high - 0.1}]
    rect locali [expr {$left + 0.06}] [expr {$low + 0.02}] [expr {$left + 0.23}] [expr {$high - 0.02}]
    hwire locali [expr {$contact_x - 0.085}] [expr {$left + 0.1}] $contact_y 0.17
    mcon $contact_x $contact_y h
}

# Draw the photodiode with its contact row on the edge facing MLR
# The rest of the junction stays open: no local interconnect, metal or contact
# covers it.
junction $diode_left $diode_right $diode_low $diode_high $contact_x $contact_y

# Join MLR's drain to the diode and take VM down to the jog
# A step down to the contact is as wide as the contact's metal1, so that no notch is left
# between them.
set mlr_y [fet mlr y]
hwire metal1 [expr {[fet mlr right] - 0.115}] [expr {$contact_x + 0.145}] $mlr_y
if {abs($contact_y - $mlr_y) > 0.001} {
    vwire metal1 $contact_x $mlr_y $contact_y 0.29
}
via1 $island_vm_x $mlr_y h v
riser $island_vm_x $mlr_y $jog_y
jog $island_vm_x $trunk_x $jog_y
riser $trunk_x $trunk_low $jog_y

# Close the gap between the trunk's via2 landing and VM's column
# The landing stands 0.06 um proud of the jog, so a column less than 0.14 um
# from its side leaves a notch too narrow for metal2.
set toward [expr {$island_vm_x > $trunk_x ? 1 : -1}]
set landing_side [expr {[grid $trunk_x] + $toward * 0.14}]
set column_side [expr {[grid $island_vm_x] - $toward * 0.13}]
set notch [expr {$toward * ($column_side - $landing_side)}]
if {$notch > 0.001 && $notch < 0.14} {
    rect metal2 $landing_side [expr {$jog_y - 0.19}] $column_side [expr {$jog_y + 0.19}]
}

# Draw the mirror's reference junction above the photodiode
# Its contact row faces MK1, and a VSS plate of metal1 from the ring keeps
# light off the rest of it.
set rk_y [fet mk1 y]
set rk_contact_y [expr {min(max($rk_y, $d2_low + 0.3), $d2_high - 0.3)}]
junction $diode_left $d2_right $d2_low $d2_high $contact_x $rk_contact_y
rect metal1 [expr {$diode_left - 0.02}] [expr {$d2_low - 0.1}] $island_right $island_high

# Tie the mirror's sources to their rings
foreach name {mk1 mk2} {
    hwire locali [fet $name ring_left] [fet $name left] [fet $name y] 0.17
}

# Join MK1's drain to its gate and to D2
set mk1_right [fet mk1 right]
rect metal1 [expr {$mk1_right - 0.115}] $rk_y [expr {$mk1_right + 0.115}] [expr {[fet mk1 gate_high] + 0.23}]
rect metal1 [expr {[fet mk1 gate_right] - 0.3}] [fet mk1 gate_high] [expr {$mk1_right + 0.115}] \
    [expr {[fet mk1 gate_high] + 0.23}]
hwire metal1 [expr {$mk1_right - 0.115}] [expr {$contact_x + 0.145}] $rk_y
if {abs($rk_contact_y - $rk_y) > 0.001} {
    vwire metal1 $contact_x $rk_y $rk_contact_y 0.29
}

# Join the mirror's gates
set rk_x [on_gate mk2 [expr {[fet mk2 x] - 0.3}]]
lassign [pin mk2 top $rk_x] - rk_low
lassign [pin mk1 bottom $rk_x] - rk_high
riser $rk_x $rk_low $rk_high

# Take MK2's drain down to MLR's
via1 [fet mk2 right] [fet mk2 y] v v
via1 [fet mk2 right] $mlr_y h v
riser [fet mk2 right] $mlr_y [fet mk2 y]

# Feed MLR's source, gate and well
lassign [pin mrst right] switch_x switch_y
lassign [pin mlr left] source_x source_y
riser $switch_x $switch_y $source_y
jog $switch_x $source_x $source_y

pin mlr bottom $mlr_gate_x
riser $mlr_gate_x $track(1) [expr {[fet mlr gate_low] - 0.13}]
via1 $mlr_gate_x $track(1) h v
hwire metal1 [expr {min($riser_vap, $mlr_gate_x, [fet mp3 x], [fet mfb1 x]) - 0.18}] \
    [expr {max($vap_drop_x, $mlr_gate_x, [fet mfb1 x]) + 0.18}] $track(1)

via1 $vdd_x $rail_p h v
via1 $vdd_x $rail_reset h v
via1 $vdd_x [fet mlr ring_low] h v
riser $vdd_x $rail_p [fet mlr ring_low]

# Tie VSS across the cell
via1 $vss_x 0 h v
via1 $vss_x $rail_logic h v
riser $vss_x 0 $rail_logic

# Place the capacitors
puts "pixel.tcl: placing the capacitors"
place cm [expr {($cm_left + $cm_right) / 2.0}] [expr {($cm_low + $cm_high) / 2.0}]
place cfb [expr {($cfb_left + $cfb_right) / 2.0}] [expr {($cfb_low + $cfb_high) / 2.0}]
select cell cfb
rotate 180
centre_on cfb [expr {($cfb_left + $cfb_right) / 2.0}] [expr {($cfb_low + $cfb_high) / 2.0}]

# Join the top plates on metal4 where both stand, and lift VM to them
set plate_y [expr {(max($cfb_low, $cm_low) + $cfb_high) / 2.0}]
hwire metal4 [expr {$cfb_right - 0.5}] [expr {$cm_left + 0.5}] $plate_y 0.6
via2 $trunk_x $jog_y
via3 $trunk_x $jog_y
centred metal3 $trunk_x $jog_y 0.3 0.3

# Drop onto Cm's plate, first along the jog where the trunk misses the plate
set drop_x [expr {min(max($trunk_x, $cm_left + 0.5), $cm_plate_right - 0.3)}]
if {abs($drop_x - $trunk_x) > 0.001} {
    hwire metal4 [expr {min($trunk_x, $drop_x) - 0.2}] [expr {max($trunk_x, $drop_x) + 0.2}] $jog_y 0.4
}
vwire metal4 $drop_x [expr {$cm_plate_top - 0.3}] $jog_y 0.4

# Tie the bottom plates to VSS and VAP
# Via2 may not sit under or next to the capm, so both sit on the plates' tabs.
set cm_via_x [expr {$cm_plate_right + 0.56}]
set cm_via_y [expr {$cm_low + 0.6}]
via1 $cm_via_x 0 h v
riser $cm_via_x 0 $cm_via_y
via2 $cm_via_x $cm_via_y
via2 $cfb_via_x $cfb_via_y

# Label the ports and probed nets
label_at VDD metal1 [expr {($origin + $right) / 2.0}] $rail_p 1
label_at VSS metal1 [fet mn1 x] 0 2
label_at VM metal2 $trunk_x [expr {($track(2) + $track(3)) / 2.0}] 3
label_at REQ_Y_N metal2 $req_y_n_x $req_y_n_y 4
label_at ACK_Y metal1 [expr {($riser_ack_y + [fet mpa x]) / 2.0}] $track(5) 5
label_at REQ_X_N metal2 $req_x_n_x $req_x_n_y 6
label_at ACK_X metal1 [expr {($riser_ack_x + [fet mpb x]) / 2.0}] $track(3) 7
label_at VB metal2 $vb_high_x [expr {($rail_p + [fet mrb gate_low]) / 2.0}] 8
label_at N1 metal2 [expr {([fet mn1 right] + $n1_x) / 2.0}] $n1_y
label_at VAP metal1 [expr {($riser_vap + $vap_drop_x) / 2.0}] $track(1)
label_at RST_N metal1 [expr {($riser_rst_n + [fet mpa right]) / 2.0}] $track(4)

# Write the GDS
select top cell
puts "pixel.tcl: bounding box [box values] um"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
