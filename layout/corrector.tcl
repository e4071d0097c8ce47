# Quadri-phase corrector, one cell for each corrector sizing

namespace eval ::tplayout {
    # Channel between the two rows, in um. Phase lanes and grounded shields
    # alternate on metal 2 at one pitch about the centre line, and the stubs
    # drop to them on metal 1. The outer rail over each substrate tap is the
    # last shield.
    variable corrector_channel {
        pitch  0.70
        lane   0.14
        shield 0.14
        rail   0.34
    }

    # Every variant is drawn in one frame, so that correctors of different
    # sizings abut with their rails and lanes continuous. These are the
    # widest devices the frame holds.
    variable corrector_capacity {wn 0.50 wp 1.30}

    # Height of the gap between the NMOS and PMOS diffusions, which holds the
    # gate bar, the gate pads and the drain bar
    variable corrector_gap 0.80

    # Least distance between two stubs in the channel, set by their via pads
    variable stub_pitch 0.40

    # Injection section: distance between the two gate pads, and from the
    # inner pad to the outer inverter's drain stub
    variable injection_spacing {0.8 0.8}

    # Lane of each phase at the left edge, as a multiple of the pitch. The
    # mirror about the centre line takes phase k to k + 2.
    variable corrector_lanes {0 1 1 3 2 -1 3 -3}
}

# Fixed heights of the corrector frame, for the upper half
proc ::tplayout::corrector_frame {} {
    variable corrector_channel
    variable corrector_capacity
    variable corrector_gap
    dict with corrector_channel {}

    set rail_low [expr {4 * $pitch - $shield / 2.0}]
    set rail_y [expr {$rail_low + $rail / 2.0}]
    set tap_high [expr {$rail_y + 0.17}]
    set n_top [expr {$tap_high + 0.27 + [dict get $corrector_capacity wn]}]
    set p_bottom [expr {$n_top + $corrector_gap}]
    set ntap_low [expr {$p_bottom + [dict get $corrector_capacity wp] + 0.27}]
    set top [expr {$ntap_low + 0.34}]

    dict create pitch $pitch lane $lane shield $shield \
        rail_low $rail_low rail_high [expr {$rail_low + $rail}] rail_y $rail_y \
        tap_low [expr {$rail_y - 0.17}] tap_high $tap_high \
        n_top $n_top p_bottom $p_bottom \
        bar_low [expr {$n_top + 0.10}] bar_high [expr {$n_top + 0.27}] \
        pad_y [expr {$n_top + 0.185}] drain_y [expr {$p_bottom - 0.20}] \
        ntap_low $ntap_low top $top vdd_y [expr {$ntap_low + 0.17}]
}

# The inverters of the corrector in drawing order. The injection section
# holds the four set-C inverters. Each group holds the set-A and set-B
# inverters that drive one phase, in the order A from k + 1, A from k + 2,
# B from k + 3.
proc ::tplayout::corrector_plan {sizing} {
    foreach {set key} {A set_a B set_b C set_c} {
        set size [dict get $sizing $key]
        set inverter($set) [dict create nf [dict get $size units] l [dict get $size l] \
            wn [dict get $size wn] wp [dict get $size wp]]
    }
    set groups {}
    foreach k {0 1 2 3} {
        set members {}
        foreach {set offset} {A 1 A 2 B 3} {
            set from [expr {($k + $offset) % 4}]
            lappend members [dict merge $inverter($set) [dict create set $set from $from to $k]]
        }
        dict set groups $k $members
    }
    set injection {}
    foreach k {0 1 2 3} {
        dict set injection $k [dict merge $inverter(C) [dict create set C from in$k to $k]]
    }
    dict create groups $groups injection $injection
}

# Checks that every device fits the frame
proc ::tplayout::corrector_fits {plan} {
    variable corrector_capacity
    set devices [dict values [dict get $plan injection]]
    foreach members [dict values [dict get $plan groups]] {
        lappend devices {*}$members
    }
    foreach device $devices {
        foreach key {wn wp} {
            if {[dict get $device $key] > [dict get $corrector_capacity $key] + 1e-9} {
                return -code error "corrector: set [dict get $device set] $key [dict get $device $key] um is above the [dict get $corrector_capacity $key] um the corrector row holds"
            }
        }
    }
}

# Columns of one inverter with its diffusion starting at x0. A flipped
# inverter has its gate pad on the right and counts its columns from there.
proc ::tplayout::inverter_columns {device x0 flip} {
    set nf [dict get $device nf]
    set l [dict get $device l]
    set step [expr {$l + 0.28}]
    set x1 [expr {$x0 + 0.29 + $nf * $step}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$x0 + 0.145 + $i * $step}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x0 + 0.285 + $i * $step}]
    }
    set reach [expr {[dict exists $device reach] ? [dict get $device reach] : 0.32}]
    if {$flip} {
        set columns [lreverse $columns]
        set pad [expr {$x1 + $reach}]
    } else {
        set pad [expr {$x0 - $reach}]
    }

    # Sources at even positions counted from the pad side
    set sources {}
    set drains {}
    set position 0
    foreach x $columns {
        if {$position % 2 == 0} {
            lappend sources $x
        } else {
            lappend drains $x
        }
        incr position
    }
    dict create x0 $x0 x1 $x1 gates $gates sources $sources drains $drains \
        pad $pad drain [lindex $drains 0] left [expr {min($x0, $pad) - 0.135}] \
        right [expr {max($x1, $pad) + 0.135}]
}

# Paints one rectangle through an orientation {sx sy cx}: x -> cx + sx x, y -> sy y
proc ::tplayout::orect {orient layer x1 y1 x2 y2} {
    lassign $orient sx sy cx
    set a [expr {$cx + $sx * $x1}]
    set b [expr {$cx + $sx * $x2}]
    set c [expr {$sy * $y1}]
    set d [expr {$sy * $y2}]
    rect $layer [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]
}

# A column of diffusion contacts over a device of width w with its top at y_top
proc ::tplayout::contact_column {orient type x y_top w} {
    set count [expr {max(1, int(($w - 0.12 + 0.17) / 0.34 + 1e-6))}]
    set span [expr {$count * 0.17 + ($count - 1) * 0.17}]
    set y0 [expr {$y_top - $w / 2.0 - $span / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$y0 + $i * 0.34}]
        orect $orient $type [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
    }
    list $y0 [expr {$y0 + $span}]
}

# One inverter in the upper row frame, turned by orient. Returns its columns
# with the right ends of both diffusions (n_right, p_right).
# An unflipped device may give the NMOS and PMOS their own finger counts
# (nf_n, nf_p, nf the larger). Both diffusions then start at x0, and the
# fingers of the larger device past the other's end reach only the gate bar.
proc ::tplayout::draw_inverter {frame device x0 flip orient} {
    dict with frame {}
    set wn [dict get $device wn]
    set wp [dict get $device wp]
    set l [dict get $device l]
    set columns [inverter_columns $device $x0 $flip]
    set n_bottom [expr {$n_top - $wn}]
    set p_top [expr {$p_bottom + $wp}]
    set nf [dict get $device nf]
    set nf_n [expr {[dict exists $device nf_n] ? [dict get $device nf_n] : $nf}]
    set nf_p [expr {[dict exists $device nf_p] ? [dict get $device nf_p] : $nf}]
    if {$flip && ($nf_n != $nf || $nf_p != $nf)} {
        return -code error "corrector: a flipped inverter needs equal NMOS and PMOS finger counts"
    }
    set step [expr {$l + 0.28}]
    set n_right [expr {$x0 + 0.29 + $nf_n * $step}]
    set p_right [expr {$x0 + 0.29 + $nf_p * $step}]

    # diffusions and gates
    orect $orient ndiff $x0 $n_bottom $n_right $n_top
    orect $orient pdiff $x0 $p_bottom $p_right $p_top
    set finger 0
    foreach gx [dict get $columns gates] {
        set low [expr {$finger < $nf_n ? $n_bottom - 0.13 : $bar_low}]
        set high [expr {$finger < $nf_p ? $p_top + 0.13 : $bar_high}]
        orect $orient poly $gx $low [expr {$gx + $l}] $high
        incr finger
    }

    # gate bar and pad
    set pad [dict get $columns pad]
    set gates [dict get $columns gates]
    set bar_left [expr {min($pad, [lindex $gates 0])}]
    set bar_right [expr {max($pad, [lindex $gates end] + $l)}]
    if {[dict exists $device bar_beyond]} {
        if {$flip} {
            set bar_left [expr {$bar_left - [dict get $device bar_beyond]}]
        } else {
            set bar_right [expr {$bar_right + [dict get $device bar_beyond]}]
        }
    }
    orect $orient poly $bar_left $bar_low $bar_right $bar_high
    orect $orient poly [expr {$pad - 0.135}] [expr {$pad_y - 0.165}] [expr {$pad + 0.135}] [expr {$pad_y + 0.165}]
    orect $orient pc [expr {$pad - 0.085}] [expr {$pad_y - 0.085}] [expr {$pad + 0.085}] [expr {$pad_y + 0.085}]
    orect $orient li [expr {$pad - 0.085}] [expr {$pad_y - 0.165}] [expr {$pad + 0.085}] [expr {$pad_y + 0.165}]
    orect $orient mcon [expr {$pad - 0.085}] [expr {$pad_y - 0.085}] [expr {$pad + 0.085}] [expr {$pad_y + 0.085}]
    orect $orient m1 [expr {$pad - 0.115}] [expr {$pad_y - 0.145}] [expr {$pad + 0.115}] [expr {$pad_y + 0.145}]

    # sources to the taps on local interconnect
    foreach x [dict get $columns sources] {
        if {$x < $n_right} {
            lassign [contact_column $orient ndc $x $n_top $wn] low high
            orect $orient li [expr {$x - 0.085}] $tap_low [expr {$x + 0.085}] [expr {$high + 0.08}]
        }
        if {$x < $p_right} {
            lassign [contact_column $orient pdc $x $p_top $wp] low high
            orect $orient li [expr {$x - 0.085}] [expr {$low - 0.08}] [expr {$x + 0.085}] [expr {$top - 0.085}]
        }
    }

    # drains joined across the gap, and the drain bar
    foreach x [dict get $columns drains] {
        set low [expr {$drain_y - 0.085}]
        set high [expr {$drain_y + 0.085}]
        if {$x < $n_right} {
            lassign [contact_column $orient ndc $x $n_top $wn] low
        }
        if {$x < $p_right} {
            lassign [contact_column $orient pdc $x $p_top $wp] - high
        }
        orect $orient li [expr {$x - 0.085}] [expr {$low - 0.08}] [expr {$x + 0.085}] [expr {$high + 0.08}]
        orect $orient mcon [expr {$x - 0.085}] [expr {$drain_y - 0.085}] [expr {$x + 0.085}] [expr {$drain_y + 0.085}]
    }
    set reached [dict get $columns drains]
    if {[dict exists $device drain_to]} {
        lappend reached [dict get $device drain_to]
    }
    orect $orient m1 [expr {[tcl::mathfunc::min {*}$reached] - 0.145}] [expr {$drain_y - 0.115}] \
        [expr {[tcl::mathfunc::max {*}$reached] + 0.145}] [expr {$drain_y + 0.115}]
    dict replace $columns n_right $n_right p_right $p_right
}

# A metal-1 stub from a pad at height y_from down to a lane at y_lane, with
# its via pad
proc ::tplayout::drop {orient x y_from y_lane} {
    orect $orient m1 [expr {$x - 0.07}] [expr {min($y_from, $y_lane)}] [expr {$x + 0.07}] [expr {max($y_from, $y_lane)}]
    lane_via $orient $x $y_lane
}

proc ::tplayout::lane_via {orient x y} {
    orect $orient m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    orect $orient m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    lassign $orient sx sy cx
    via1 [expr {$cx + $sx * $x}] [expr {$sy * $y}]
}

# A metal-1 jumper between two lanes
proc ::tplayout::jumper {x y1 y2} {
    set up {1 1 0}
    rect m1 [expr {$x - 0.07}] [expr {min($y1, $y2)}] [expr {$x + 0.07}] [expr {max($y1, $y2)}]
    lane_via $up $x $y1
    lane_via $up $x $y2
}

# Records a lane segment {net y x1 x2}
proc ::tplayout::segment {var net y x1 x2} {
    upvar 1 $var segments
    lappend segments [list $net $y $x1 $x2]
}

proc ::tplayout::corrector {cell sizing} {
    variable corrector_lanes
    variable stub_pitch
    set frame [corrector_frame]
    dict with frame {}
    set plan [corrector_plan $sizing]
    corrector_fits $plan

    load $cell -silent
    select top cell
    erase *
    snap internal

    set up {1 1 0}
    set mirror {1 -1 0}

    # Lanes at the left edge, and the net each lane carries as drawing goes right
    set lane_of {}
    foreach {k position} $corrector_lanes {
        dict set lane_of $k [format %.3f [expr {$position * $pitch}]]
    }
    set carried {}
    dict for {k y} $lane_of {
        dict set carried $y in$k
    }
    set start {}
    dict for {y net} $carried {
        dict set start $y 0.0
    }
    set segments {}
    set shield_cuts {}
    variable row_sources {}

    # Injection section. The inverter of the phase on the outer lane, the one
    # further from the centre line, is flipped, so that both gate pads face
    # each other and every input can end before any output starts.
    set tie 0.60
    set injection [dict get $plan injection]
    set outer [expr {[dict get $lane_of 0] > [dict get $lane_of 1] ? 0 : 1}]
    set inner [expr {1 - $outer}]
    set left_device [dict get $injection $outer]
    set right_device [dict get $injection $inner]

    variable injection_spacing
    lassign $injection_spacing pads pad_to_drain
    set left_x0 [expr {$tie + 0.50 + 0.135}]
    set left [inverter_columns $left_device $left_x0 1]
    set right_pad [expr {[dict get $left pad] + $pads}]
    set out_outer [expr {$right_pad + $pad_to_drain}]
    dict set right_device reach [expr {$pad_to_drain + 0.40}]
    set right_x0 [expr {$right_pad + $pad_to_drain + 0.40}]
    set right [inverter_columns $right_device $right_x0 0]
    set out_inner [dict get $right drain]

    # Dummy metal evens out the two sides: the outer gate bar runs on past
    # its pad as far as the inner one reaches, and the inner drain bar runs
    # on as far as the outer one is carried to its stub, less the longer
    # stub of the inner lane.
    set reach_gap [expr {[dict get $right_device reach] - 0.32}]
    set far [tcl::mathfunc::max {*}[dict get $left drains]]
    set carried_drain [expr {$out_outer - $far}]
    set stub_gap [expr {abs([dict get $lane_of $outer]) - abs([dict get $lane_of $inner])}]
    dict set left_device bar_beyond $reach_gap
    dict set left_device drain_to $out_outer
    dict set right_device drain_to [expr {[tcl::mathfunc::max {*}[dict get $right drains]] \
        + max(0.0, $carried_drain - $stub_gap)}]
    set in_end [expr {$right_pad + 0.16}]
    set out_start [expr {$in_end + 0.14}]

    foreach {orient offset} [list $up 0 $mirror 2] {
        set phase_outer [expr {($outer + $offset) % 4}]
        set phase_inner [expr {($inner + $offset) % 4}]
        set y_outer [expr {abs([dict get $lane_of $phase_outer])}]
        set y_inner [expr {abs([dict get $lane_of $phase_inner])}]
        draw_inverter $frame $left_device $left_x0 1 $orient
        draw_inverter $frame $right_device $right_x0 0 $orient
        foreach columns [list $left $right] {
            foreach source [dict get $columns sources] {
                lappend_row_sources $orient $source
            }
        }


        drop $orient [dict get $left pad] $pad_y $y_outer
        drop $orient [dict get $right pad] $pad_y $y_inner
        drop $orient $out_outer $drain_y $y_outer
        drop $orient $out_inner $drain_y $y_inner
    }
    dict for {k y} $lane_of {
        segment segments in$k $y 0.0 $in_end
        dict set carried $y out$k
        dict set start $y $out_start
    }
    set x [expr {max([dict get $right right], [dict get $right_device drain_to] + 0.345, $out_inner + $stub_pitch)}]

    # Two group regions, each followed by a twist that moves every phase one
    # lane on: phase k takes the lane phase k - 1 had.
    for {set region 0} {$region < 2} {incr region} {
        set x [draw_region $frame $plan $x $carried]
        set x [draw_twist $frame [expr {$x + 0.30}] carried start segments shield_cuts]
    }
    set width [expr {$x + 0.30}]

    # Lane segments to the right edge, then lanes and shields
    dict for {y net} $carried {
        segment segments $net $y [dict get $start $y] $width
    }
    foreach item $segments {
        lassign $item net y x1 x2
        rect m2 $x1 [expr {$y - $lane / 2.0}] $x2 [expr {$y + $lane / 2.0}]
    }
    shields $frame $width $shield_cuts

    # Rows: substrate and well taps, supply rails and wells
    rows $frame $width

    # Tie column: shields and rails to VSS, both VDD rails joined on metal 3
    tie_column $frame

    # Pins
    set index 1
    foreach k {0 1 2 3} {
        set y [dict get $lane_of $k]
        pin in$k m2 0 [expr {$y - $lane / 2.0}] 0.30 [expr {$y + $lane / 2.0}] $index
        incr index
    }
    dict for {y net} $carried {
        set final($net) $y
    }
    foreach k {0 1 2 3} {
        set y $final(out$k)
        pin out$k m2 [expr {$width - 0.30}] [expr {$y - $lane / 2.0}] $width [expr {$y + $lane / 2.0}] $index
        incr index
    }
    pin VDD m1 0 [expr {$top - 0.34}] $width $top $index
    incr index
    pin VSS m2 0 [expr {-$shield / 2.0}] 0.30 [expr {$shield / 2.0}] $index
    select clear
    return [dict create width $width height [expr {2 * $top}]]
}

# Source columns of each row, where the row's rail reaches its tap
proc ::tplayout::lappend_row_sources {orient x} {
    variable row_sources
    lassign $orient sx sy cx
    dict lappend row_sources $sy [expr {$cx + $sx * $x}]
}

# One region: the group of the phase on the upper inner lane in the upper
# row, and the group of the opposite phase turned by a half turn about a
# point on the centre line below it. The half turn takes every stub of the
# upper group onto a stub of the lower one, so the two groups see alike.
proc ::tplayout::draw_region {frame plan x carried} {
    variable stub_pitch
    dict with frame {}
    dict for {y net} $carried {
        set lane_at([string range $net 3 end]) $y
    }
    foreach k {0 1 2 3} {
        if {abs($lane_at($k) - $pitch) < 1e-6} {
            set upper $k
        }
    }

    # upper row
    set members [dict get $plan groups $upper]
    set placed {}
    set x0 [expr {$x + 0.50 + 0.135 + 0.32}]
    set columns {}
    foreach device $members {
        set cols [inverter_columns $device $x0 0]
        lappend placed [list $device $x0 $cols]
        lappend columns [dict get $cols pad] [dict get $cols drain]
        set x0 [expr {[dict get $cols x1] + 0.65}]
    }
    set left [dict get [lindex $placed 0 2] left]
    set right [dict get [lindex $placed end 2] right]

    # Centre of the half turn: the nearest to the middle of the row that
    # keeps every lower stub a stub pitch from every upper one
    set middle [expr {($left + $right) / 2.0}]
    set found 0
    for {set step 0} {$step < 400 && !$found} {incr step} {
        foreach sign {1 -1} {
            set centre [expr {$middle + $sign * $step * 0.005}]
            set closest 1e9
            foreach a $columns {
                foreach b $columns {
                    set closest [expr {min($closest, abs(2 * $centre - $b - $a))}]
                }
            }
            if {$closest >= $stub_pitch - 1e-9} {
                set found 1
                break
            }
        }
    }
    if {!$found} {
        return -code error "corrector: no half turn keeps the stubs of group $upper apart"
    }
    set centre [ongrid $centre]

    # The turned row may start left of the upper one, so both move right
    set shift [expr {max(0.0, $left - (2 * $centre - $right))}]
    if {$shift > 0} {
        set placed [lmap item $placed {
            lassign $item device x0 cols
            list $device [expr {$x0 + $shift}] [inverter_columns $device [expr {$x0 + $shift}] 0]
        }]
        set centre [expr {$centre + $shift}]
        set left [expr {$left + $shift}]
        set right [expr {$right + $shift}]
    }

    foreach {orient offset} [list {1 1 0} 0 [list -1 -1 [expr {2 * $centre}]] 2] {
        lassign $orient sx sy
        foreach item $placed {
            lassign $item device x0 cols
            set from [expr {([dict get $device from] + $offset) % 4}]
            set to [expr {([dict get $device to] + $offset) % 4}]
            draw_inverter $frame $device $x0 0 $orient
            drop $orient [dict get $cols pad] $pad_y [expr {$sy * $lane_at($from)}]
            drop $orient [dict get $cols drain] $drain_y [expr {$sy * $lane_at($to)}]
            foreach source [dict get $cols sources] {
                lappend_row_sources $orient $source
            }
        }
    }
    return [expr {max($right, 2 * $centre - $left)}]
}

# A twist from x: every phase moves to the lane of the phase before it.
# The phase on the upper outer lane waits on the upper shield lane, and its
# mirror on the lower one, while the two inner phases cross the centre.
proc ::tplayout::draw_twist {frame x carriedVar startVar segmentsVar cutsVar} {
    upvar 1 $carriedVar carried $startVar start $segmentsVar segments $cutsVar cuts
    dict with frame {}
    set n [format %.3f $pitch]
    set s [format %.3f [expr {2 * $pitch}]]
    set f [format %.3f [expr {3 * $pitch}]]
    set n_low [format %.3f [expr {-$pitch}]]
    set s_low [format %.3f [expr {-2 * $pitch}]]
    set f_low [format %.3f [expr {-3 * $pitch}]]
    set a [dict get $carried $n]
    set b [dict get $carried $f]
    set c [dict get $carried $n_low]
    set d [dict get $carried $f_low]

    set c1 [expr {$x + 0.20}]
    set c2 [expr {$c1 + 0.50}]
    set c3 [expr {$c2 + 0.50}]
    set c4 [expr {$c3 + 0.50}]
    set c5 [expr {$c4 + 0.50}]

    # outer phases onto the shield lanes
    jumper $c1 $f $s
    jumper $c1 $f_low $s_low
    segment segments $b $f [dict get $start $f] [expr {$c1 + 0.16}]
    segment segments $d $f_low [dict get $start $f_low] [expr {$c1 + 0.16}]

    # inner phases across the centre
    jumper $c2 $n $f_low
    segment segments $a $n [dict get $start $n] [expr {$c2 + 0.16}]
    jumper $c3 $n_low $f
    segment segments $c $n_low [dict get $start $n_low] [expr {$c3 + 0.16}]

    # outer phases down to the inner lanes
    jumper $c4 $s $n
    jumper $c4 $s_low $n_low
    segment segments $b $s [expr {$c1 - 0.16}] [expr {$c4 + 0.16}]
    segment segments $d $s_low [expr {$c1 - 0.16}] [expr {$c4 + 0.16}]
    lappend cuts [list [expr {$c1 - 0.30}] [expr {$c4 + 0.30}]]

    # The shield lanes start again and are grounded to the rails at once.
    jumper $c5 $s $rail_y
    jumper $c5 $s_low [expr {-$rail_y}]

    dict set carried $n $b
    dict set carried $f $c
    dict set carried $n_low $d
    dict set carried $f_low $a
    dict set start $n [expr {$c4 - 0.16}]
    dict set start $f [expr {$c3 - 0.16}]
    dict set start $n_low [expr {$c4 - 0.16}]
    dict set start $f_low [expr {$c2 - 0.16}]
    return [expr {$c5 + 0.16}]
}

# Centre shield, shield lanes with the twists cut out, and the rails over the taps
proc ::tplayout::shields {frame width cuts} {
    dict with frame {}
    set half [expr {$shield / 2.0}]
    rect m2 0 [expr {-$half}] $width $half
    foreach y [list [expr {2 * $pitch}] [expr {-2 * $pitch}]] {
        set from 0
        foreach cut $cuts {
            lassign $cut low high
            rect m2 $from [expr {$y - $half}] $low [expr {$y + $half}]
            set from $high
        }
        rect m2 $from [expr {$y - $half}] $width [expr {$y + $half}]
    }
    rect m2 0 $rail_low $width $rail_high
    rect m2 0 [expr {-$rail_high}] $width [expr {-$rail_low}]
}

# Taps, rails and wells of both rows
proc ::tplayout::rows {frame width} {
    variable row_sources
    dict with frame {}
    foreach sy {1 -1} {
        set orient [list 1 $sy 0]
        orect $orient psd 0 $tap_low $width $tap_high
        orect $orient li 0 [expr {$rail_y - 0.085}] $width [expr {$rail_y + 0.085}]
        foreach x [dict get $row_sources $sy] {
            orect $orient psc [expr {$x - 0.085}] [expr {$rail_y - 0.085}] [expr {$x + 0.085}] [expr {$rail_y + 0.085}]
            orect $orient mcon [expr {$x - 0.085}] [expr {$rail_y - 0.085}] [expr {$x + 0.085}] [expr {$rail_y + 0.085}]
            orect $orient m1 [expr {$x - 0.13}] [expr {$rail_y - 0.16}] [expr {$x + 0.13}] [expr {$rail_y + 0.16}]
            via1 $x [expr {$sy * $rail_y}]
        }

        orect $orient nsd 0.18 $ntap_low [expr {$width - 0.18}] $top
        orect $orient li 0.18 [expr {$vdd_y - 0.085}] [expr {$width - 0.18}] [expr {$vdd_y + 0.085}]
        orect $orient m1 0 $ntap_low $width $top
        for {set x 0.40} {$x < $width - 0.50} {set x [expr {$x + 0.68}]} {
            orect $orient nsc [expr {$x - 0.085}] [expr {$vdd_y - 0.085}] [expr {$x + 0.085}] [expr {$vdd_y + 0.085}]
            orect $orient mcon [expr {$x - 0.085}] [expr {$vdd_y - 0.085}] [expr {$x + 0.085}] [expr {$vdd_y + 0.085}]
        }
        orect $orient nwell 0 [expr {$p_bottom - 0.18}] $width [expr {$top + 0.18}]
    }
}

proc ::tplayout::tie_column {frame} {
    dict with frame {}
    set x 0.25
    rect m1 [expr {$x - 0.07}] [expr {-$rail_y}] [expr {$x + 0.07}] $rail_y
    foreach y [list 0 [expr {2 * $pitch}] [expr {-2 * $pitch}] $rail_y [expr {-$rail_y}]] {
        lane_via {1 1 0} $x $y
    }

    # VDD rails joined on metal 3
    set x 0.45
    rect m3 [expr {$x - 0.17}] [expr {-$vdd_y - 0.19}] [expr {$x + 0.17}] [expr {$vdd_y + 0.19}]
    foreach y [list $vdd_y [expr {-$vdd_y}]] {
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
        via1 $x $y
        via2 $x $y
    }
}
