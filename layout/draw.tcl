# Layout drawing procedures

# Draw in um on the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Centre shapes on the grid, so that a cut keeps its drawn size
proc centred {layer x y half_width half_height} {
    set x [grid $x]
    set y [grid $y]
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

proc via2 {x y {lower v}} {
    centred via2 $x $y 0.14 0.14
    if {$lower eq "v"} {
        centred metal2 $x $y 0.14 0.19
    } else {
        centred metal2 $x $y 0.19 0.14
    }
    centred metal3 $x $y 0.19 0.165
}

proc via3 {x y} {
    centred via3 $x $y 0.16 0.16
    centred metal3 $x $y 0.21 0.16
    centred metal4 $x $y 0.165 0.165
}

# Draw straight wires
proc hwire {layer x1 x2 y {width 0.26}} {
    set y [grid $y]
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set x [grid $x]
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Label a point, and make it a port when given its index
proc label_at {name layer x y {index 0}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    if {$index} {
        port $name make $index
    }
}
