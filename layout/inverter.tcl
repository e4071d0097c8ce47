# Unit inverter cells (tp_inv_l, tp_inv_s, tp_inv_c)

# Row geometry shared by every unit cell, from the widest devices in the record
proc ::tplayout::row_geometry {wn_max wp_max} {
    variable rule

    set width 1.50
    set center 0.80
    set yn0 [expr {$rule(tap_half) + $rule(tap_space)}]
    set pcy0 [expr {$yn0 + $wn_max + $rule(pc_diff)}]
    set pin_y [expr {$pcy0 + $rule(pc_size) / 2.0}]
    set pad_lo [expr {$pin_y - $rule(via1_size) / 2.0 - $rule(via1_encl2)}]
    set pad_hi [expr {$pin_y + $rule(via1_size) / 2.0 + $rule(via1_encl2)}]
    set yp0 [expr {max($pcy0 + $rule(pc_size) + $rule(pc_diff), \
                       $pad_hi + $rule(m1_space), \
                       $yn0 + $wn_max + $rule(nwell_ndiff) + $rule(nwell_poly))}]
    set height [expr {$yp0 + $wp_max + $rule(tap_space) + $rule(tap_half)}]

    foreach name {yn0 pcy0 yp0 height pin_y pad_lo pad_hi} {
        set $name [ongrid [set $name]]
    }

    return [dict create width $width center $center height $height \
        yn0 $yn0 pcy0 $pcy0 yp0 $yp0 pin_y $pin_y pad_lo $pad_lo pad_hi $pad_hi \
        in_pad {0.06 0.74} out_pad [list [expr {$center + 0.14}] [expr {$center + 0.45}]]]
}

proc ::tplayout::ongrid {value} {
    return [expr {ceil($value / 0.005 - 1e-6) * 0.005}]
}

proc ::tplayout::inverter {name size geometry} {
    variable rule
    dict with geometry {}
    set l [dict get $size l]
    set wn [dict get $size wn]
    set wp [dict get $size wp]

    load $name -silent
    select top cell
    erase *
    snap internal

    # A gate longer than 0.30 um widens the cell on both sides, so that the
    # straps and pads keep their distance from the contacts.
    set delta [expr {max(0.0, ($l - 0.30) / 2.0)}]
    set width [expr {$width + 2 * $delta}]
    set xc [expr {$center + $delta}]
    lset in_pad 1 [expr {[lindex $in_pad 1] + $delta}]
    set out_pad [lmap x $out_pad {expr {$x + 2 * $delta}}]

    # devices
    set common [list l $l nf 1 guard 0 topc 0 botc 0]
    device nfet xn $xc [expr {$yn0 + $wn / 2.0}] [concat w $wn $common]
    device pfet xp $xc [expr {$yp0 + $wp / 2.0}] [concat w $wp $common]

    # gate and its contact
    set half_l [expr {$l / 2.0}]
    rect poly [expr {$xc - $half_l}] [expr {$yn0 + $wn}] [expr {$xc + $half_l}] $yp0
    set pc_half [expr {$rule(pc_size) / 2.0}]
    rect pc [expr {$xc - $pc_half}] $pcy0 [expr {$xc + $pc_half}] [expr {$pcy0 + $rule(pc_size)}]

    # A gate shorter than the contact needs a pad that encloses it
    rect poly [expr {$xc - $pc_half - 0.05}] [expr {$pcy0 - 0.08}] [expr {$xc + $pc_half + 0.05}] [expr {$pcy0 + $rule(pc_size) + 0.08}]
    set mcon_x 0.40
    rect li [expr {$mcon_x - 0.10}] $pcy0 [expr {$xc + $pc_half + $rule(li_encl)}] [expr {$pcy0 + $rule(pc_size)}]
    rect mcon [expr {$mcon_x - 0.085}] $pcy0 [expr {$mcon_x + 0.085}] [expr {$pcy0 + $rule(pc_size)}]

    # source straps to the rails, drain strap between the devices
    set src0 [expr {$xc - 0.41 - $delta}]
    set src1 [expr {$xc - 0.18 - $delta}]
    rect m1 $src0 0 $src1 [expr {$yn0 + $wn}]
    rect m1 $src0 $yp0 $src1 $height
    rect m1 [expr {$xc + 0.18 + $delta}] $yn0 [expr {$xc + 0.41 + $delta}] [expr {$yp0 + $wp}]

    # substrate tap under VSS, well tap under VDD
    rect psd 0 0 $width $rule(tap_half)
    rect nsd 0 [expr {$height - $rule(tap_half)}] $width $height
    rect nwell -0.18 [expr {$yp0 - $rule(nwell_poly)}] [expr {$width + 0.18}] [expr {$height + $rule(nwell_encl)}]
    set cut_lo [expr {($rule(tap_half) - 0.17) / 2.0}]
    foreach x [list 0.165 [expr {$width - 0.335}]] {
        rect psc $x $cut_lo [expr {$x + 0.17}] [expr {$cut_lo + 0.17}]
        rect nsc $x [expr {$height - $cut_lo - 0.17}] [expr {$x + 0.17}] [expr {$height - $cut_lo}]
    }
    rect li 0 0 $width $rule(tap_half)
    rect li 0 [expr {$height - $rule(tap_half)}] $width $height
    set mx [expr {$width / 2.0 - 0.085}]
    rect mcon $mx 0.095 [expr {$mx + 0.17}] 0.265
    rect mcon $mx [expr {$height - 0.265}] [expr {$mx + 0.17}] [expr {$height - 0.095}]

    # pins
    pin VSS m1 0 0 $width $rule(rail_half) 4
    pin VDD m1 0 [expr {$height - $rule(rail_half)}] $width $height 3
    pin in m1 [lindex $in_pad 0] $pad_lo [lindex $in_pad 1] $pad_hi 1
    pin out m1 [lindex $out_pad 0] $pad_lo [lindex $out_pad 1] $pad_hi 2
    select clear
    return
}
