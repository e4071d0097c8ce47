# Quadri-phase corrector tp_quad_corrector

# Upper row drives phases 0 and 1, lower row 2 and 3. Each row holds the
# injection units of both its phases first, so that the input tracks end
# before any other unit needs the output tracks in the same place.
proc ::tplayout::corrector_plan {record} {
    foreach set {A B C} {
        set sets($set) [::tenphasor::record::set_cell $record $set]
    }
    set plan {}
    foreach {row phases} {upper {0 1} lower {2 3}} {
        set units {}
        foreach k $phases {
            for {set u 1} {$u <= [dict get $sets(C) units]} {incr u} {
                lappend units [list C in$k $k $u [dict get $sets(C) cell]]
            }
        }
        foreach k $phases {
            set edges [list A [expr {($k + 1) % 4}] A [expr {($k + 2) % 4}] B [expr {($k + 3) % 4}]]
            foreach {set from} $edges {
                for {set u 1} {$u <= [dict get $sets($set) units]} {incr u} {
                    lappend units [list $set $from $k $u [dict get $sets($set) cell]]
                }
            }
        }
        dict set plan $row $units
    }
    return $plan
}

proc ::tplayout::corrector {record geometry} {
    variable rule
    dict with geometry {}

    load tp_quad_corrector -silent
    select top cell
    erase *
    snap internal

    # Tracks on metal 3 in the order S t0 S t1 S t3 S t2 S from the top, S
    # being a grounded shield, so that the row flip maps 0 onto 2 and 1 onto 3.
    set tie 0.90
    set pitch 0.64
    set track_y [dict create 0 [expr {3 * $pitch}] 1 $pitch 3 [expr {-$pitch}] 2 [expr {-3 * $pitch}]]
    set shield_y [list [expr {4 * $pitch}] [expr {2 * $pitch}] 0 [expr {-2 * $pitch}] [expr {-4 * $pitch}]]
    set half_track 0.17

    set plan [corrector_plan $record]
    set count [llength [dict get $plan upper]]
    set total [expr {$tie + $count * $width}]

    # unit cells and their stubs
    set in_end [dict create]
    set out_start [dict create]
    foreach row {upper lower} {
        set sign [expr {$row eq "upper" ? 1 : -1}]
        set y_pin [expr {$sign * $pin_y}]
        set x $tie
        set previous {}
        foreach unit [dict get $plan $row] {
            lassign $unit set from to index cell
            set name [string tolower "x${set}_${from}_${to}_$index"]
            if {$row eq "upper"} {
                place $cell $name $x 0
            } else {
                place_flipped $cell $name $x 0
            }

            set x_out [expr {$x + $out_lane}]
            stub $x_out $y_pin [dict get $track_y $to]
            if {![dict exists $out_start $to]} {
                dict set out_start $to [expr {$x_out - 0.20}]
            }

            if {$set eq "C"} {
                # Injection units of one phase share one input stub, and
                # their gates are joined in local interconnect.
                if {$index == 1} {
                    set x_in [expr {$x + $in_upper}]
                    stub $x_in $y_pin [dict get $track_y $to]
                    dict set in_end $to [expr {$x_in + 0.20}]
                    set gate_start [expr {$x + 0.30}]
                }
                set gate_end [expr {$x + $center + 0.165}]
                set gate_lo [expr {$sign * $pcy0}]
                set gate_hi [expr {$sign * ($pcy0 + $rule(pc_size))}]
                rect li $gate_start [expr {min($gate_lo, $gate_hi)}] $gate_end [expr {max($gate_lo, $gate_hi)}]
            } else {
                set lane [expr {$row eq "upper" ? $in_upper : $in_lower}]
                stub [expr {$x + $lane}] $y_pin [dict get $track_y $from]
            }
            set x [expr {$x + $width}]
        }
    }

    # phase tracks and shields
    foreach k {0 1 2 3} {
        set y [dict get $track_y $k]
        rect m3 0 [expr {$y - $half_track}] [dict get $in_end $k] [expr {$y + $half_track}]
        rect m3 [dict get $out_start $k] [expr {$y - $half_track}] $total [expr {$y + $half_track}]
    }
    foreach y $shield_y {
        rect m3 0 [expr {$y - $half_track}] $total [expr {$y + $half_track}]
    }

    # tie column: rails, well, shield and supply straps
    set rail $rule(rail_half)
    rect m1 0 [expr {-$rail}] $tie $rail
    rect m1 0 [expr {$height - 0.34}] $tie $height
    rect m1 0 [expr {-$height}] $tie [expr {-$height + 0.34}]
    rect nwell 0 [expr {$yp0 - $rule(nwell_poly)}] $tie [expr {$height + $rule(nwell_encl)}]
    rect nwell 0 [expr {-$height - $rule(nwell_encl)}] $tie [expr {-$yp0 + $rule(nwell_poly)}]

    set x_vss 0.20
    set top_shield [lindex $shield_y 0]
    rect m2 [expr {$x_vss - 0.10}] [expr {-$top_shield - 0.185}] [expr {$x_vss + 0.10}] [expr {$top_shield + 0.185}]
    foreach y $shield_y {
        rect m2 [expr {$x_vss - 0.14}] [expr {$y - 0.185}] [expr {$x_vss + 0.14}] [expr {$y + 0.185}]
        via2 $x_vss $y
    }
    rect m2 [expr {$x_vss - 0.13}] -0.16 [expr {$x_vss + 0.13}] 0.16
    via1 $x_vss 0

    set x_vdd 0.60
    set y_vdd [expr {$height - 0.17}]
    rect m2 [expr {$x_vdd - 0.10}] [expr {-$y_vdd}] [expr {$x_vdd + 0.10}] $y_vdd
    foreach y [list $y_vdd [expr {-$y_vdd}]] {
        rect m2 [expr {$x_vdd - 0.13}] [expr {$y - 0.16}] [expr {$x_vdd + 0.13}] [expr {$y + 0.16}]
        via1 $x_vdd $y
    }

    # pins
    foreach k {0 1 2 3} {
        set y [dict get $track_y $k]
        pin in$k m3 0 [expr {$y - $half_track}] 0.30 [expr {$y + $half_track}] [expr {$k + 1}]
        pin out$k m3 [expr {$total - 0.30}] [expr {$y - $half_track}] $total [expr {$y + $half_track}] [expr {$k + 5}]
    }
    pin VDD m1 0 [expr {$height - $rail}] $total $height 9
    pin VSS m1 0 [expr {-$rail}] $total $rail 10
    select clear
    return [dict create width $total height [expr {2 * $height}]]
}

# A vertical metal-2 stub from a cell pin at (x, y_pin) to the track at y_track
proc ::tplayout::stub {x y_pin y_track} {
    variable rule
    rect m2 [expr {$x - 0.13}] [expr {$y_pin - 0.16}] [expr {$x + 0.13}] [expr {$y_pin + 0.16}]
    via1 $x $y_pin
    rect m2 [expr {$x - 0.10}] [expr {min($y_pin, $y_track)}] [expr {$x + 0.10}] [expr {max($y_pin, $y_track)}]
    rect m2 [expr {$x - 0.14}] [expr {$y_track - 0.185}] [expr {$x + 0.14}] [expr {$y_track + 0.185}]
    via2 $x $y_track
}

proc ::tplayout::place_flipped {cell inst x y} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    getcell $cell v child 0 0 parent [iu $x] [iu $y]
    identify $inst
    select clear
}
