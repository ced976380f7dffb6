# Event pixel layout

# Remove the old GDS
# A run that stops part way then leaves no GDS, because Magic exits with status 0
# after a script error.
set gds build/gds/pixel.gds
file delete $gds

# Read the sizes
set sizes build/views/pixel_sizes.tcl
if {![file readable $sizes]} {
    puts stderr "pixel.tcl: can't read $sizes (make views writes it from sizings/pixel.toml)"
    exit 1
}
if {[catch {source $sizes} message]} {
    puts stderr "pixel.tcl: $sizes: $message"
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
    pfet_g5v0d10v5 {mp1 mp2 mp3 mrst mlr mpa mpb}
    cap_mim_m3_1 {cm cfb}
    diode_pw2nd_05v5 {d1}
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

# Start the cell
cellname rename (UNNAMED) pixel
units microns

# Draw in um on the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc centred {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# Draw cuts with their metal ends along x (h) or y (v)
proc mcon {x y {dir h}} {
    centred mcon $x $y 0.085 0.085
    if {$dir eq "h"} {
        centred metal1 $x $y 0.145 0.115
    } else {
        centred metal1 $x $y 0.115 0.145
    }
}

proc via1 {x y {lower h} {upper v}} {
    centred via1 $x $y 0.13 0.13
    foreach layer {metal1 metal2} dir [list $lower $upper] {
        if {$dir eq "h"} {
            centred $layer $x $y 0.18 0.13
        } else {
            centred $layer $x $y 0.13 0.18
        }
    }
}

proc via2 {x y} {
    centred via2 $x $y 0.14 0.14
    centred metal2 $x $y 0.14 0.19
    centred metal3 $x $y 0.19 0.165
}

proc via3 {x y} {
    centred via3 $x $y 0.16 0.16
    centred metal3 $x $y 0.21 0.16
    centred metal4 $x $y 0.165 0.165
}

# Draw straight wires
proc hwire {layer x1 x2 y {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Place a kit device with its origin at a point
proc centre_on {name cx cy} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [grid [expr {$cx - ($x1 + $x2) / 2.0}]]um
    move n [grid [expr {$cy - ($y1 + $y2) / 2.0}]]um
    select clear
}

proc place {name cx cy args} {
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
        left { return [expr {$x - $l / 2.0 - 0.145}] }
        right { return [expr {$x + $l / 2.0 + 0.145}] }
        pad_low { return [expr {$y - $w / 2.0}] }
        pad_high { return [expr {$y + $w / 2.0}] }
        gate_high { return [expr {$y + $w / 2.0 + $gate}] }
        gate_low { return [expr {$y - $w / 2.0 - $gate}] }
        ring_left { return [expr {$x - $l / 2.0 - 0.815}] }
        ring_right { return [expr {$x + $l / 2.0 + 0.815}] }
        ring_low { return [expr {$y - $ring}] }
        ring_high { return [expr {$y + $ring}] }
    }
}

# Set the floorplan spacings
# HV wells need 2 um between them, and 0.76 um from their n taps to any p tap.
set origin 0.3
set tap_half 0.145
set nwell_margin 0.475
set tap_to_nwell 0.45
set nwell_space 2.0
set ring_to_diode 0.4
set plate_gap 1.2
set ring_gap 0.05

# Keep the LV diode clear of the thick-oxide marker round MLR's well, which
# would turn it into an 11 V diode.
set lv_to_hv 0.8

# Space the columns of both rows
set row_n {mn1 mn2 mn3 mny mnxb mnx mnb mna}
set row_p {mp1 mp2 mp3 mpa mpb mrst}
set columns {}
set x [expr {$origin - 0.815 - $ring_gap}]
set previous 0
foreach lower $row_n upper $row_p {
    set length [size $lower l]
    if {$upper ne ""} {
        set length [expr {max($length, [size $upper l])}]
    }
    set x [expr {$x + $previous / 2.0 + $length / 2.0 + 1.63 + $ring_gap}]
    lappend columns $x
    set previous $length
}

# Stack the tracks between the rows
set widest_n 0
foreach name $row_n { set widest_n [expr {max($widest_n, [size $name w])}] }
set widest_p 0
foreach name $row_p { set widest_p [expr {max($widest_p, [size $name w])}] }
set track(1) [expr {$widest_n + 1.655}]
set track(2) [expr {$track(1) + 0.5}]
set track(3) [expr {$track(2) + 0.5}]
set track(4) [expr {$track(3) + 0.5}]
set rail_p [expr {max($widest_p + 1.445 + $track(4) + 0.33, \
    $widest_n + 1.93 + $tap_half + $tap_to_nwell + $widest_p + 2.02 + $nwell_margin)}]

# Place the nfet row on the VSS rail at y = 0
# Rings sit 50 nm apart, because abutted HV nfets break the 0.7 um HVNTM spacing.
# Only the first device keeps its left ring contacts, so that no contacts of two
# cells overlap.
foreach name $row_n x $columns {
    set at($name,x) $x
    set at($name,y) [expr {[size $name w] / 2.0 + 0.965}]
    place $name $at($name,x) $at($name,y) nf 1 guard 1 viagb 100 glc [expr {$name eq "mn1"}]
}

# Place the pfet row under the VDD rail
foreach name $row_p x [lrange $columns 0 [llength $row_p]-1] {
    set at($name,x) $x
    set at($name,y) [expr {$rail_p - [size $name w] / 2.0 - 1.01}]
    place $name $at($name,x) $at($name,y) nf 1 guard 1 viagt 100 glc [expr {$name eq "mp1"}]
}

# Fill the gaps between guard rings
proc fill_rings {row tap well} {
    foreach a [lrange $row 0 end-1] b [lrange $row 1 end] {
        set from [fet $a ring_right]
        set to [fet $b ring_left]
        if {$to - $from < 0.001} continue
        set low [expr {max([fet $a ring_low], [fet $b ring_low])}]
        set high [expr {min([fet $a ring_high], [fet $b ring_high])}]
        rect $tap [expr {$from - 0.145}] [expr {$low - 0.145}] [expr {$to + 0.145}] [expr {$high + 0.145}]
        if {$well ne ""} {
            rect $well [expr {$from - 0.475}] [expr {$low - 0.475}] [expr {$to + 0.475}] [expr {$high + 0.475}]
        }
    }
}
fill_rings $row_n mvpsd ""
fill_rings $row_p mvnsd nwell

# Draw the supply rails
set row_n_left [fet mn1 ring_left]
set row_n_right [fet [lindex $row_n end] ring_right]
set row_p_left [fet mp1 ring_left]
set row_p_right [fet [lindex $row_p end] ring_right]
hwire metal1 [expr {$row_n_left - 0.115}] [expr {$row_n_right + 0.115}] 0 0.3
hwire metal1 [expr {$row_p_left - 0.115}] [expr {$row_p_right + 0.115}] $rail_p 0.3

# Tie sources to the rails
foreach name {mn1 mn2 mn3 mny mnxb mnb} {
    set x [fet $name left]
    rect metal1 [expr {$x - 0.255}] 0 [expr {$x + 0.015}] [expr {[fet $name pad_low] + 0.2}]
}
foreach name {mp1 mp2 mp3 mpa mpb mrst} {
    set x [fet $name left]
    rect metal1 [expr {$x - 0.255}] [expr {[fet $name pad_high] - 0.2}] [expr {$x + 0.015}] $rail_p
}

# Drop vias on drain pads
proc drain_via {name} {
    set x [fet $name right]
    if {[string match *nfet* [size $name kind]]} {
        set y [expr {[fet $name pad_low] + 0.18}]
    } else {
        set y [expr {[fet $name pad_high] - 0.18}]
    }
    via1 $x $y v v
    return [list $x $y]
}

# Join a column's gates with a strap
proc gate_strap {lower upper x} {
    vwire metal1 $x [expr {[fet $lower gate_high] + 0.1}] [expr {[fet $upper gate_low] - 0.1}] 0.23
}

# Run a stub from a gate pad to a track
proc gate_stub {name y} {
    set x [fet $name x]
    if {[string match *nfet* [size $name kind]]} {
        vwire metal1 $x [expr {[fet $name gate_high] + 0.1}] [expr {$y + 0.13}]
    } else {
        vwire metal1 $x [expr {$y - 0.13}] [expr {[fet $name gate_low] - 0.1}]
    }
}

# Join the inverter drains and feed the next gate
set vm_x [expr {[fet mn1 x] - min([size mn1 l], [size mp1 l]) / 2.0 + 0.15}]
gate_strap mn1 mp1 $vm_x
foreach {lower upper net next_lower next_upper} {mn1 mp1 N1 mn2 mp2 mn2 mp2 VAP mn3 mp3} {
    lassign [drain_via $lower] x_low y_low
    lassign [drain_via $upper] x_high y_high
    vwire metal2 $x_low $y_low $track(4)
    hwire metal2 $x_low $x_high $track(4)
    vwire metal2 $x_high $track(4) $y_high
    set strap_x [expr {[fet $next_lower x] - 0.115}]
    gate_strap $next_lower $next_upper $strap_x
    via1 $x_low $track(2) h v
    hwire metal1 $x_low $strap_x $track(2)
    set drain($net,low) $x_low
    set drain($net,high) $x_high
}

# Join the third inverter drains into REQ
lassign [drain_via mn3] x_low y_low
lassign [drain_via mp3] x_high y_high
vwire metal2 $x_low $y_low $track(4)
hwire metal2 $x_low $x_high $track(4)
vwire metal2 $x_high $track(4) $y_high
via1 $x_low $track(1) h v
hwire metal1 $x_low [fet mnxb x] $track(1)
gate_stub mny $track(1)
gate_stub mnxb $track(1)

# Route the acknowledges
hwire metal1 [fet mpa x] [fet mnb x] $track(2)
gate_stub mpa $track(2)
gate_stub mnx $track(2)
gate_stub mnb $track(2)
hwire metal1 [fet mpb x] [fet mna x] $track(3)
gate_stub mpb $track(3)
gate_stub mna $track(3)

# Route RST_N from the NAND to the reset switch
foreach name {mpa mpb mna} {
    lassign [drain_via $name] x y
    vwire metal2 $x $y $track(4)
}
set rst_left [fet mpa right]
set rst_right [fet mna right]
hwire metal2 $rst_left $rst_right $track(4)
gate_stub mrst [expr {$track(4) + 0.13}]
via1 [fet mrst x] $track(4) v h

# Link the series stacks
foreach {a b} {mnxb mnx mnb mna} {
    set y [fet $a pad_low]
    rect metal1 [expr {[fet $a right] - 0.115}] $y [expr {[fet $b left] + 0.115}] [expr {$y + 0.26}]
}

# Bring the open drains out on metal2
foreach {name port} {mny REQ_Y_N mnx REQ_X_N} {
    lassign [drain_via $name] x y
    vwire metal2 $x -0.145 $y
    set pin($port) [list $x 0.2]
}

# Place the photodiode and MLR above the pfet row
# The diode is drawn without vias, so no metal1 covers it.
set island_left $origin
set island_low [expr {$rail_p + $nwell_margin + $tap_to_nwell + $tap_half}]
set diode_w [size d1 w]
set diode_l [size d1 l]
set diode_ring [expr {$diode_w / 2.0 + 0.51}]
set at(d1,x) [expr {$island_left + $tap_half + $ring_to_diode + $diode_ring}]
set mlr_w [size mlr w]
set mlr_l [size mlr l]
set mlr_half_well [expr {$mlr_w / 2.0 + 1.485}]
set vm_y [expr {max($island_low + $tap_half + $tap_to_nwell + $mlr_half_well, \
    $rail_p + $nwell_margin + $nwell_space + $mlr_half_well, \
    $island_low + $tap_half + $ring_to_diode + 0.085)}]
set at(d1,y) [expr {$vm_y + $diode_l / 2.0 + 0.425}]
set at(mlr,x) [expr {max($at(d1,x) + $diode_w / 2.0 + 0.51 + $lv_to_hv + $mlr_l / 2.0 + 1.29, \
    [fet mrst right] - $mlr_l / 2.0 - 0.145)}]
set at(mlr,y) $vm_y
place d1 $at(d1,x) $at(d1,y) vias 0
place mlr $at(mlr,x) $at(mlr,y) nf 1 guard 1 viagb 100
set island_right [expr {$at(mlr,x) + $mlr_l / 2.0 + 1.29 + $tap_to_nwell + $tap_half}]
set island_high [expr {$at(d1,y) + $diode_l / 2.0 + 0.51 + $ring_to_diode + $tap_half}]

# Place the capacitors over the rows
# Cm is turned so that both top plates face each other across the gap, which
# capm.11 sets to at least 1.34 um from capm to the other bottom plate.
set cap_y [expr {$rail_p / 2.0}]
set cm_w [size cm w]
set cm_l [size cm l]
set cfb_w [size cfb w]
set cfb_l [size cfb l]
set cm_left [expr {$origin - 0.2}]
set cfb_left [expr {$cm_left + $cm_w + 1.86 + $plate_gap}]
set at(cm,x) [expr {$cm_left + $cm_w / 2.0 + 0.93}]
set at(cfb,x) [expr {$cfb_left + $cfb_w / 2.0 + 0.93}]
place cm $at(cm,x) $cap_y
select cell cm
rotate 180
centre_on cm $at(cm,x) $cap_y
place cfb $at(cfb,x) $cap_y
set vap_plate_x [expr {$cfb_left + 0.3}]

# Route X, VAP and VDD up into the island
set jog_y [expr {($rail_p + $island_low) / 2.0}]
lassign [drain_via mrst] x y
set x_mlr [fet mlr right]
vwire metal2 $x $y $jog_y
hwire metal2 $x $x_mlr $jog_y
vwire metal2 $x_mlr $jog_y $vm_y
via1 $x_mlr $vm_y v v

set vap_x [expr {min(max([fet mlr left] + 1.0, $vap_plate_x), [fet mlr x])}]
set vap_y [expr {[fet mlr gate_low] - 0.115}]
vwire metal2 $drain(VAP,high) [expr {[fet mp2 pad_high] - 0.18}] $jog_y
hwire metal2 [expr {min($drain(VAP,high), $vap_plate_x)}] $vap_x $jog_y
vwire metal2 $vap_x $jog_y $vap_y
via1 $vap_x $vap_y h v

set vdd_x [expr {$x_mlr + 0.55}]
hwire metal1 $row_p_right [expr {max($vdd_x + 0.18, $row_p_right)}] $rail_p 0.3
via1 $vdd_x $rail_p h v
vwire metal2 $vdd_x $rail_p [fet mlr ring_low]
via1 $vdd_x [fet mlr ring_low] h v

# Tie the bottom plates to VAP and VSS
# Via2 may not sit under or next to the capm, so VAP reaches Cfb through a metal3 tab.
vwire metal3 $vap_plate_x [expr {$cap_y + $cfb_l / 2.0}] $jog_y 0.4
via2 $vap_plate_x $jog_y

set vss_x $origin
via1 $vss_x 0 h v
vwire metal2 $vss_x 0 $island_low
via2 $vss_x $cap_y

# Join the top plates on metal4
set cm_top_left [expr {$at(cm,x) - $cm_w / 2.0 + 0.925}]
set cm_top_right [expr {$at(cm,x) + $cm_w / 2.0 + 0.535}]
set cfb_top_left [expr {$at(cfb,x) - $cfb_w / 2.0 - 0.535}]
hwire metal4 [expr {$cm_top_right - 0.3}] [expr {$cfb_top_left + 0.3}] $cap_y 0.6

# Route VM from the first inverter's gates to the island
via1 $vm_x $track(2) v v
vwire metal2 $vm_x $track(2) $vm_y
via1 $vm_x $vm_y h h
hwire metal1 $vm_x [fet mlr left] $vm_y
set contact_x [expr {$at(d1,x) - $diode_w / 2.0 + 0.25}]
set contact_y [expr {$at(d1,y) - $diode_l / 2.0 + 0.25}]
mcon $contact_x $contact_y v
vwire metal1 $contact_x $vm_y $contact_y 0.23

# Keep the metal2 runs of VM and VSS as {x low high}
set vm_trunk [list $vm_x $track(2) $vm_y]
set vss_strap [list $vss_x 0 $island_low]

# Lift VM to the top plates
via2 $vm_x $vm_y
via3 $vm_x $vm_y
set plate_x [expr {max($vm_x, $cm_top_left + 0.3)}]
centred metal3 $vm_x $vm_y 0.3 0.3
hwire metal4 [expr {$vm_x - 0.2}] [expr {$plate_x + 0.2}] $vm_y 0.4
vwire metal4 $plate_x [expr {$cap_y + $cm_l / 2.0 - 0.5}] $vm_y 0.4

# Ring VM's diffusion with VSS tap
proc vm_guard_ring {left low right high} {
    global vss_x at diode_w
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

    # Join the ring to the VSS strap and the diode's own ring
    via1 $vss_x $low h v
    set diode_ring_x [expr {$at(d1,x) - $diode_w / 2.0 - 0.425}]
    mcon $diode_ring_x $at(d1,y) h
    hwire metal1 $left $diode_ring_x $at(d1,y) 0.23
}
vm_guard_ring $island_left $island_low $island_right $island_high

# Label the ports and probed nets
proc pin {name layer x y {index 0}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    if {$index} {
        port $name make $index
    }
}
set middle_n [expr {($row_n_left + $row_n_right) / 2.0}]
set middle_p [expr {($row_p_left + $row_p_right) / 2.0}]
pin VDD metal1 $middle_p $rail_p 1
pin VSS metal1 $middle_n 0 2
pin VM metal2 $vm_x [expr {($track(2) + $vm_y) / 2.0}] 3
pin REQ_Y_N metal2 {*}$pin(REQ_Y_N) 4
pin ACK_Y metal1 [expr {([fet mpa x] + [fet mnx x]) / 2.0}] $track(2) 5
pin REQ_X_N metal2 {*}$pin(REQ_X_N) 6
pin ACK_X metal1 [expr {([fet mpb x] + [fet mna x]) / 2.0}] $track(3) 7
pin N1 metal2 $drain(N1,low) $track(3)
pin VAP metal2 $drain(VAP,low) $track(3)
pin RST_N metal2 [expr {($rst_left + $rst_right) / 2.0}] $track(4)

# Write the GDS
select top cell
puts "pixel.tcl: bounding box [box values] um"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
