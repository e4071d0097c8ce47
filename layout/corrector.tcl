# Quadri-phase corrector tp_quad_corrector

namespace eval ::tplayout {
    # Track plan in um from the shared VSS rail, for the upper half; the lower
    # half mirrors it with phase k + 2 in place of k. Each phase has a
    # boundary track, which carries its input over the injection units and
    # its output after them, and an inner track beside it for the injection
    # outputs. Shields separate the phases but not the two tracks of one
    # phase. The heights, like the unit order below, were chosen on the
    # extracted symmetry figures.
    variable corrector_tracks {
        boundary {0 1.28 1 2.56}
        inner    {0 0.64 1 3.20}
        shields  {0 1.92 4.30}
    }

    # The output stubs of the set-A and set-B units of phases 0 and 2 run on
    # past their pins by this much. Their tracks lie close to the pins, so
    # without it their nets carry less metal than those of phases 1 and 3.
    variable corrector_stub_extension {0 0.80 1 0.0}

    # Order of the set-A and set-B units in each row, for four set-A units,
    # one set-B unit and three injection units ({set from to}). Every stub
    # that crosses the VSS rail couples to the gate of the unit beneath it in
    # the other row, so the order decides which phase nets couple. This one
    # was chosen among orders judged on their extracted netlists by the
    # phase-net symmetry figures. Other unit counts take the order in which
    # the two phases of a row alternate.
    variable corrector_orders {
        {4 1 3} {
            upper {
                {A 2 0} {A 3 1} {B 3 0} {A 2 0} {A 2 1} {A 1 0} {A 3 1} {A 3 1} {A 1 0}
                {A 1 0} {A 1 0} {A 3 1} {A 2 1} {A 2 1} {A 2 0} {B 0 1} {A 2 1} {A 2 0}
            }
            lower {
                {B 2 3} {A 1 3} {A 0 3} {A 3 2} {B 1 2} {A 0 3} {A 1 3} {A 0 2} {A 0 3}
                {A 0 3} {A 0 2} {A 1 3} {A 3 2} {A 0 2} {A 3 2} {A 0 2} {A 1 3} {A 3 2}
            }
        }
    }
}

# Upper row drives phases 0 and 1, lower row 2 and 3. Each row starts with
# the injection units of its two phases, one of each in turn.
proc ::tplayout::corrector_plan {record} {
    variable corrector_orders
    foreach set {A B C} {
        set sets($set) [::tenphasor::record::set_cell $record $set]
    }
    set counts [lmap set {A B C} {dict get $sets($set) units}]

    set plan {}
    foreach {row phases} {upper {0 1} lower {2 3}} {
        set injection {}
        for {set u 1} {$u <= [dict get $sets(C) units]} {incr u} {
            foreach k $phases {
                lappend injection [list C in$k $k $u [dict get $sets(C) cell]]
            }
        }
        set edges {}
        foreach {set offset} {A 1 A 2 B 3} {
            for {set u 1} {$u <= [dict get $sets($set) units]} {incr u} {
                foreach k $phases {
                    lappend edges [list $set [expr {($k + $offset) % 4}] $k $u [dict get $sets($set) cell]]
                }
            }
        }
        if {[dict exists $corrector_orders $counts]} {
            set edges [corrector_order $edges [dict get $corrector_orders $counts $row]]
        }
        dict set plan $row [concat $injection $edges]
    }
    return $plan
}

# The units of a row in the given order of {set from to}
proc ::tplayout::corrector_order {units order} {
    if {[llength $order] != [llength $units]} {
        return -code error "corrector order lists [llength $order] units for a row of [llength $units]"
    }
    set result {}
    foreach wanted $order {
        set index [lsearch -exact [lmap unit $units {lrange $unit 0 2}] $wanted]
        if {$index < 0} {
            return -code error "corrector order: no unit \"$wanted\" left in the row"
        }
        lappend result [lindex $units $index]
        set units [lreplace $units $index $index]
    }
    return $result
}

proc ::tplayout::corrector {record geometry} {
    variable rule
    variable corrector_tracks
    variable corrector_stub_extension
    dict with geometry {}

    load tp_quad_corrector -silent
    select top cell
    erase *
    snap internal

    # Tracks of both halves
    set boundary_y {}
    set inner_y {}
    foreach k {0 1} {
        dict set boundary_y $k [dict get $corrector_tracks boundary $k]
        dict set boundary_y [expr {$k + 2}] [expr {-[dict get $corrector_tracks boundary $k]}]
        dict set inner_y $k [dict get $corrector_tracks inner $k]
        dict set inner_y [expr {$k + 2}] [expr {-[dict get $corrector_tracks inner $k]}]
    }
    set shield_y {}
    foreach y [dict get $corrector_tracks shields] {
        lappend shield_y $y
        if {$y != 0} {
            lappend shield_y [expr {-$y}]
        }
    }
    set half_track 0.17
    set tie 0.90

    set plan [corrector_plan $record]
    set count [llength [dict get $plan upper]]
    set injection [llength [lsearch -all -index 0 [dict get $plan upper] C]]
    set total [expr {$tie + $count * $width}]

    # unit cells and their stubs
    set landing {}
    foreach row {upper lower} {
        set sign [expr {$row eq "upper" ? 1 : -1}]
        set y_pin [expr {$sign * $pin_y}]
        set lane [expr {$row eq "upper" ? $in_upper : $in_lower}]
        set x $tie
        foreach unit [dict get $plan $row] {
            lassign $unit set from to index cell
            set name [string tolower "x${set}_${from}_${to}_$index"]
            if {$row eq "upper"} {
                place $cell $name $x 0
            } else {
                place_flipped $cell $name $x 0
            }
            set x_out [expr {$x + $out_lane}]
            if {$set eq "C"} {
                stub $x_out $y_pin [dict get $inner_y $to]
                stub [expr {$x + $lane}] $y_pin [dict get $boundary_y $to]
            } else {
                set y_track [dict get $boundary_y $to]
                stub $x_out $y_pin $y_track
                stub [expr {$x + $lane}] $y_pin [dict get $boundary_y $from]
                dict lappend landing $x $from

                # extension past the pin, away from the track
                set extension [dict get $corrector_stub_extension [expr {$to % 2}]]
                if {$extension > 0} {
                    set y_end [expr {$y_track > $y_pin ? $y_pin - $extension : $y_pin + $extension}]
                    rect m2 [expr {$x_out - 0.10}] [expr {min($y_pin, $y_end)}] [expr {$x_out + 0.10}] [expr {max($y_pin, $y_end)}]
                }
            }
            set x [expr {$x + $width}]
        }
    }

    # Two input stubs of one column that land on the same track would leave
    # a gap under the metal-2 spacing between their pads, so it is filled.
    dict for {x nets} $landing {
        if {[llength $nets] == 2 && [lindex $nets 0] == [lindex $nets 1]} {
            set y [dict get $boundary_y [lindex $nets 0]]
            rect m2 [expr {$x + $in_upper}] [expr {$y - 0.185}] [expr {$x + $in_lower}] [expr {$y + 0.185}]
        }
    }

    # Phase tracks and shields. The inputs end together after the last
    # injection unit, the inner tracks start together at the first one, and
    # each output jogs onto its boundary track after the injection units.
    set last_injection [expr {$tie + ($injection - 1) * $width}]
    set in_end [expr {$last_injection + max($in_upper, $in_lower) + 0.20}]
    set inner_start [expr {$tie + $out_lane - 0.20}]
    set jog [expr {$tie + $injection * $width}]
    foreach k {0 1 2 3} {
        set y [dict get $boundary_y $k]
        set y_inner [dict get $inner_y $k]
        rect m3 0 [expr {$y - $half_track}] $in_end [expr {$y + $half_track}]
        rect m3 $inner_start [expr {$y_inner - $half_track}] [expr {$jog + $half_track}] [expr {$y_inner + $half_track}]
        rect m3 [expr {$jog - $half_track}] [expr {min($y, $y_inner) - $half_track}] \
            [expr {$jog + $half_track}] [expr {max($y, $y_inner) + $half_track}]
        rect m3 [expr {$jog - $half_track}] [expr {$y - $half_track}] $total [expr {$y + $half_track}]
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
    set top_shield [tcl::mathfunc::max {*}$shield_y]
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
        set y [dict get $boundary_y $k]
        pin in$k m3 0 [expr {$y - $half_track}] 0.30 [expr {$y + $half_track}] [expr {$k + 1}]
        pin out$k m3 [expr {$total - 0.30}] [expr {$y - $half_track}] $total [expr {$y + $half_track}] [expr {$k + 5}]
    }
    pin VDD m1 0 [expr {$height - $rail}] $total $height 9
    pin VSS m1 0 [expr {-$rail}] $total $rail 10
    select clear
    set top [expr {max($height, $top_shield + $half_track)}]
    return [dict create width $total height [expr {2 * $top}]]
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
