# Pre-delay chains tp_pre_delay, in the corrector's frame

namespace eval ::tplayout {
    # The kit's nfet_01v8 and pfet_01v8 models start at 0.42 um, so a
    # finger must not be narrower even where LVS would merge it.
    variable finger_least 0.42
}

# Fingers of one chain inverter. Each device takes the least count that
# fits the corrector frame, every finger w/nf wide.
proc ::tplayout::chain_fingers {inverter} {
    variable corrector_capacity
    set fingers [dict create l [dict get $inverter l]]
    foreach key {wn wp} side {nf_n nf_p} {
        set w [dict get $inverter $key]
        set count [expr {max(1, int(ceil($w / [dict get $corrector_capacity $key] - 1e-9)))}]
        dict set fingers $side $count
        dict set fingers $key [expr {$w / $count}]
    }
    dict set fingers nf [expr {max([dict get $fingers nf_n], [dict get $fingers nf_p])}]
    return $fingers
}

proc ::tplayout::on_grid {value} {
    expr {abs($value / 0.005 - round($value / 0.005)) < 1e-6}
}

# Checks that every inverter of the chain can be drawn. The count of
# inverters is the record's business.
proc ::tplayout::pre_delay_fits {chain} {
    variable finger_least
    set position 0
    foreach inverter $chain {
        incr position
        foreach key {wn wp l} {
            if {[catch {dict get $inverter $key} value] || ![string is double -strict $value] || $value <= 0} {
                return -code error "pre_delay: inverter $position has no usable $key in \"$inverter\""
            }
        }
        if {![on_grid [dict get $inverter l]]} {
            return -code error "pre_delay: inverter $position l [dict get $inverter l] um is off the 5 nm grid"
        }
        set fingers [chain_fingers $inverter]
        foreach key {wn wp} side {nf_n nf_p} {
            set count [dict get $fingers $side]
            set finger [expr {double([format %.4f [dict get $fingers $key]])}]
            if {![on_grid [dict get $fingers $key]]} {
                return -code error "pre_delay: inverter $position $key [dict get $inverter $key] um gives $count fingers of $finger um, off the 5 nm grid"
            }
            if {[dict get $fingers $key] < $finger_least - 1e-9} {
                return -code error "pre_delay: inverter $position $key [dict get $inverter $key] um gives $count fingers of $finger um, under the $finger_least um the device models start at"
            }
        }
    }
}

# Draws tp_pre_delay with the chain of in1 in the upper row and its mirror
# image, the chain of in3, in the lower one. clkp and clkn pass through on
# the corrector's lanes of in0 and in2, and in1 and in3 leave the right
# edge on its lanes of in1 and in3, so the cell abuts a corrector's left edge.
proc ::tplayout::pre_delay {chain} {
    variable corrector_lanes
    variable row_sources
    if {[llength $chain] == 0} {
        return -code error "pre_delay: the chain has no inverter"
    }
    pre_delay_fits $chain
    set frame [corrector_frame]
    dict with frame {}

    load tp_pre_delay -silent
    select top cell
    erase *
    snap internal

    set up {1 1 0}
    set mirror {1 -1 0}
    foreach {k position} $corrector_lanes {
        set lane_y($k) [expr {$position * $pitch}]
    }
    set clock_y $lane_y(0)
    set out_y $lane_y(1)

    # Inverters left to right, the first gate pad clear of the tie column,
    # and each drain bar running on to the next gate pad
    set x0 [expr {0.60 + 0.50 + 0.135 + 0.32}]
    set placed {}
    foreach inverter $chain {
        set device [chain_fingers $inverter]
        set columns [inverter_columns $device $x0 0]
        lappend placed [list $device $x0 $columns]
        set x0 [expr {[dict get $columns x1] + 0.65}]
    }
    for {set i 0} {$i < [llength $placed] - 1} {incr i} {
        lset placed $i 0 [dict replace [lindex $placed $i 0] drain_to [dict get [lindex $placed $i+1 2] pad]]
    }
    set first [lindex $placed 0 2]
    set last [lindex $placed end 2]
    set width [expr {[dict get $last right] + 0.30}]

    set row_sources {}
    foreach orient [list $up $mirror] {
        foreach item $placed {
            lassign $item device x0 columns
            set n_right [dict get [draw_inverter $frame $device $x0 0 $orient] n_right]
            foreach source [dict get $columns sources] {
                if {$source < $n_right} {
                    lappend_row_sources $orient $source
                }
            }
        }

        # inner nets joined at the next gate pad
        foreach item [lrange $placed 1 end] {
            set pad [dict get [lindex $item 2] pad]
            orect $orient m1 [expr {$pad - 0.115}] $pad_y [expr {$pad + 0.115}] $drain_y
        }

        # clock and output stubs
        drop $orient [dict get $first pad] $pad_y $clock_y
        drop $orient [dict get $last drain] $drain_y $out_y
    }

    # Lanes, shields, rows and the tie column
    foreach sy {1 -1} {
        set y [expr {$sy * $clock_y}]
        rect m2 0 [expr {$y - $lane / 2.0}] $width [expr {$y + $lane / 2.0}]
        set y [expr {$sy * $out_y}]
        rect m2 [expr {[dict get $last drain] - 0.13}] [expr {$y - $lane / 2.0}] $width [expr {$y + $lane / 2.0}]
    }
    shields $frame $width {}
    rows $frame $width
    tie_column $frame

    # Pins
    set index 1
    foreach name {clkp clkn} y [list $clock_y [expr {-$clock_y}]] {
        pin $name m2 0 [expr {$y - $lane / 2.0}] 0.30 [expr {$y + $lane / 2.0}] $index
        incr index
    }
    foreach name {in1 in3} y [list $out_y [expr {-$out_y}]] {
        pin $name m2 [expr {$width - 0.30}] [expr {$y - $lane / 2.0}] $width [expr {$y + $lane / 2.0}] $index
        incr index
    }
    pin VDD m1 0 [expr {$top - 0.34}] $width $top $index
    incr index
    pin VSS m2 0 [expr {-$shield / 2.0}] 0.30 [expr {$shield / 2.0}] $index
    select clear
    return [dict create width [format %.3f $width] height [format %.3f [expr {2 * $top}]]]
}
