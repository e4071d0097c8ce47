# SKY130 rules and drawing helpers shared by the layout scripts (um)

namespace eval ::tplayout {
    variable rule
    array set rule {
        grid        0.005
        diff_space  0.27
        tap_space   0.27
        nwell_encl  0.18
        nwell_ndiff 0.34
        poly_ext    0.13
        pc_size     0.17
        pc_diff     0.25
        li_width    0.17
        li_space    0.17
        li_encl     0.08
        mcon_size   0.17
        m1_space    0.14
        via1_size   0.15
        via1_encl   0.055
        via1_encl2  0.085
        m2_width    0.14
        m2_space    0.14
        via2_size   0.20
        via2_encl   0.04
        via2_encl2  0.085
        via2_m3     0.065
        m3_width    0.30
        m3_space    0.30
        rail_half   0.30
        via1_area   0.26
        via2_area   0.28
        nwell_poly  0.31
        tap_half    0.34
    }
}

# Coordinates in um become internal units of 5 nm
proc ::tplayout::iu {value} {
    return [expr {int(round($value / 0.005))}]
}

proc ::tplayout::rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

proc ::tplayout::pin {name layer x1 y1 x2 y2 {index {}}} {
    rect $layer $x1 $y1 $x2 $y2
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name c $layer
    if {$index ne {}} {
        port make $index
    } else {
        port make
    }
}

# A device from the PDK generator, placed with its centre at (x, y)
proc ::tplayout::device {type inst x y parameters} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $inst {*}$parameters
    select cell $inst
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [expr {[iu $x] - $width / 2}] [expr {[iu $y] - $height / 2}]
    select clear
}

# One instance of a cell drawn earlier, with its origin at (x, y)
proc ::tplayout::place {cell inst x y} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    getcell $cell child 0 0 parent [iu $x] [iu $y]
    identify $inst
    select clear
}

# Vias centred at (x, y). Magic draws a via as its cut with the least
# metal enclosure, so the painted square is larger than the cut.
proc ::tplayout::via1 {x y} {
    variable rule
    set half [expr {$rule(via1_area) / 2.0}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ::tplayout::via2 {x y} {
    variable rule
    set half [expr {$rule(via2_area) / 2.0}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
