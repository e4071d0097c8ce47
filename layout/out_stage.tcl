# Output stage tp_out_stage

# The cell draws no metal 2 or metal 3, so stubs and phase tracks of the
# generator can cross it anywhere.
proc ::tplayout::out_stage {record} {
    variable rule
    set stage [dict get $record out_stage]
    foreach part {window pulse reset drive sense hold} {
        foreach key {wn wp l} {
            set ${key}($part) [dict get $stage $part $key]
        }
    }

    # Generator geometry: diffusion reaches 0.29 past the gate, and the
    # contact column is centred 0.145 from the gate edge under 0.23 of metal 1.
    set ext 0.29
    set column 0.145
    set half_m1 0.115
    set pad_width 0.68
    set pad_height 0.32
    set slot [expr {$pad_width + 2 * $rule(m1_space)}]
    set side [expr {$rule(diff_space) / 2.0}]

    # columns
    set x(window) [expr {$side + $l(window) / 2.0 + $ext}]
    set right(window) [expr {$x(window) + $l(window) / 2.0 + $ext}]
    set riser(window) [expr {$x(window) + $l(window) / 2.0 + $column}]

    # The next pad fits between the window riser and the pulse riser.
    set offset [expr {$ext + $l(pulse) + $column - $half_m1}]
    set left(pulse) [expr {$right(window) + max($rule(diff_space), \
        $slot - ($right(window) - $riser(window) - $half_m1) - $offset)}]
    set x(window_gate) [expr {$left(pulse) + $ext + $l(pulse) / 2.0}]
    set x(phase_gate) [expr {$x(window_gate) + $l(pulse) + $ext}]
    set right(pulse) [expr {$x(phase_gate) + $l(pulse) / 2.0 + $ext}]
    set riser(pulse_p) [expr {$x(window_gate) + $l(pulse) / 2.0 + $column}]
    set riser(pulse_n) [expr {$x(phase_gate) + $l(pulse) / 2.0 + $column}]
    set pulse_pad [list [expr {$riser(pulse_p) - $half_m1}] \
        [expr {max($riser(pulse_n) + $half_m1, $riser(pulse_p) - $half_m1 + $pad_width)}]]

    # The phase pad fits between the pulse pad and the clear riser, with its
    # contact clear of the reset gate contact.
    set phase_pad [expr {[lindex $pulse_pad 1] + $rule(m1_space)}]
    set phase_contact [expr {$phase_pad + 0.03 + $rule(mcon_size)}]
    set left(reset) [expr {max($right(pulse) + $rule(diff_space), \
        $phase_pad + $slot - $rule(m1_space) - ($ext + $l(reset) + $column - $half_m1), \
        $phase_contact + $rule(li_space) + 0.165 - $ext - $l(reset) / 2.0)}]
    set x(reset) [expr {$left(reset) + $ext + $l(reset) / 2.0}]
    set right(reset) [expr {$x(reset) + $l(reset) / 2.0 + $ext}]
    set riser(reset) [expr {$x(reset) + $l(reset) / 2.0 + $column}]

    # The reset pad fits between the clear riser and the out riser.
    set reset_pad [expr {$riser(reset) + $half_m1 + $rule(m1_space)}]
    set left(drive) [expr {max($right(reset) + $rule(diff_space), \
        $reset_pad + $slot - $rule(m1_space) - ($ext + $l(drive) + $column - $half_m1))}]
    set x(drive) [expr {$left(drive) + $ext + $l(drive) / 2.0}]
    set right(drive) [expr {$x(drive) + $l(drive) / 2.0 + $ext}]
    set riser(drive) [expr {$x(drive) + $l(drive) / 2.0 + $column}]

    set left(hold) [expr {$right(drive) + $rule(diff_space)}]
    set x(hold) [expr {$left(hold) + $ext + $l(hold) / 2.0}]
    set right(hold) [expr {$x(hold) + $l(hold) / 2.0 + $ext}]
    set riser(hold) [expr {$left(hold) + $column}]

    set left(sense) [expr {$right(hold) + $rule(diff_space)}]
    set x(sense) [expr {$left(sense) + $ext + $l(sense) / 2.0}]
    set right(sense) [expr {$x(sense) + $l(sense) / 2.0 + $ext}]
    set riser(sense) [expr {$x(sense) + $l(sense) / 2.0 + $column}]
    set width [ongrid [expr {$right(sense) + $side}]]

    # rows
    set wn_max 0
    set wp_max 0
    foreach part [array names l] {
        set wn_max [expr {max($wn_max, $wn($part))}]
        set wp_max [expr {max($wp_max, $wp($part))}]
    }
    set pitch [expr {$rule(pc_size) + $rule(li_space)}]
    set yn0 [expr {$rule(tap_half) + $rule(tap_space)}]
    set low [expr {$yn0 + $wn_max + $rule(pc_diff)}]
    set band [expr {$low + $pitch}]
    set high [expr {$band + $pitch}]
    set yp1 [expr {$high + $rule(pc_size) + $rule(pc_diff) + $wp_max}]
    set height [ongrid [expr {$yp1 + $rule(tap_space) + $rule(tap_half)}]]
    set pad_lo [expr {$band - ($pad_height - $rule(pc_size)) / 2.0}]
    set pad_hi [expr {$pad_lo + $pad_height}]

    load tp_out_stage -silent
    select top cell
    erase *
    snap internal

    # devices
    foreach {inst type part gate} {
        xwn nfet window window     xwp pfet window window
        xnw nfet pulse window_gate xpw pfet pulse window_gate
        xnp nfet pulse phase_gate  xpp pfet pulse phase_gate
        xrn nfet reset reset       xrp pfet reset reset
        xdn nfet drive drive       xdp pfet drive drive
        xhn nfet hold hold         xhp pfet hold hold
        xsn nfet sense sense       xsp pfet sense sense
    } {
        set common [list l $l($part) nf 1 guard 0 topc 0 botc 0]
        if {$type eq "nfet"} {
            device nfet $inst $x($gate) [expr {$yn0 + $wn($part) / 2.0}] [concat w $wn($part) $common]
        } else {
            device pfet $inst $x($gate) [expr {$yp1 - $wp($part) / 2.0}] [concat w $wp($part) $common]
        }
    }

    # Gates and their contacts. The driver gate is split in the channel, the
    # NMOS half driven by clear and the PMOS half by pulse.
    foreach {gate part} {window window window_gate pulse phase_gate pulse reset reset hold hold sense sense} {
        gate_strip $x($gate) $l($part) [expr {$yn0 + $wn($part)}] [expr {$yp1 - $wp($part)}]
    }
    gate_strip $x(drive) $l(drive) [expr {$yn0 + $wn(drive)}] [expr {$low + $rule(pc_size) + 0.08}]
    gate_strip $x(drive) $l(drive) [expr {$high - 0.08}] [expr {$yp1 - $wp(drive)}]
    foreach {gate part row} {
        window window band  window_gate pulse high  phase_gate pulse low
        reset reset band  drive drive low  drive drive high  hold hold low  sense sense band
    } {
        poly_contact $x($gate) [set $row] $l($part)
    }

    # sources to the rails
    foreach {part gate sign} {
        window window -1  pulse window_gate -1  reset reset -1
        drive drive -1  hold hold 1  sense sense -1
    } {
        set xs [expr {$x($gate) + $sign * ($l($part) / 2.0 + $column)}]
        rect m1 [expr {$xs - $half_m1}] 0 [expr {$xs + $half_m1}] [expr {$yn0 + $wn($part)}]
        rect m1 [expr {$xs - $half_m1}] [expr {$yp1 - $wp($part)}] [expr {$xs + $half_m1}] $height
    }
    set xs [expr {$x(phase_gate) + $l(pulse) / 2.0 + $column}]
    rect m1 [expr {$xs - $half_m1}] [expr {$yp1 - $wp(pulse)}] [expr {$xs + $half_m1}] $height

    # drain risers
    foreach part {window reset drive hold sense} {
        rect m1 [expr {$riser($part) - $half_m1}] $yn0 [expr {$riser($part) + $half_m1}] $yp1
    }
    rect m1 [expr {$riser(pulse_p) - $half_m1}] $pad_lo [expr {$riser(pulse_p) + $half_m1}] $yp1
    rect m1 [expr {$riser(pulse_n) - $half_m1}] $yn0 [expr {$riser(pulse_n) + $half_m1}] \
        [expr {$high + $rule(pc_size) + 0.06}]

    # inner nets on local interconnect
    li_contact $riser(window) $high
    li_run [expr {$riser(window) - 0.085}] [expr {$x(window_gate) + 0.165}] $high
    li_contact $riser(pulse_n) $high
    li_run [expr {$riser(pulse_n) - 0.085}] [expr {$x(drive) + 0.165}] $high
    li_contact $riser(reset) $low
    li_run [expr {$riser(reset) - 0.085}] [expr {$x(drive) + 0.165}] $low
    li_contact $riser(sense) $low
    li_run [expr {$x(hold) - 0.165}] [expr {$riser(sense) + 0.085}] $low

    # Input pads. Each gate reaches a contact at the near end of its pad on
    # local interconnect, under the risers; phase comes up from the low row.
    set next_pad [expr {$riser(window) + $half_m1 + $rule(m1_space)}]
    foreach {gate pad} [list window $next_pad phase_gate $phase_pad reset $reset_pad] {
        set cut [expr {$pad + 0.03}]
        rect m1 $pad $pad_lo [expr {$pad + $pad_width}] $pad_hi
        li_contact [expr {$cut + 0.085}] $band
        if {$gate eq "phase_gate"} {
            li_run [expr {$x($gate) - 0.165}] [expr {$cut + $rule(mcon_size)}] $low
            rect li $cut $low [expr {$cut + $rule(mcon_size)}] [expr {$band + $rule(pc_size)}]
        } else {
            li_run [expr {$x($gate) - 0.165}] [expr {$cut + $rule(mcon_size)}] $band
        }
    }

    # Output pads. Pulse joins the NAND drains. Out joins the driver and hold
    # drains and runs on to the sense gate, stopping short of the sense riser.
    rect m1 [lindex $pulse_pad 0] $pad_lo [lindex $pulse_pad 1] $pad_hi
    set cut [expr {$riser(sense) - $half_m1 - $rule(m1_space) - 0.03 - $rule(mcon_size)}]
    li_contact [expr {$cut + 0.085}] $band
    li_run $cut [expr {$x(sense) + 0.165}] $band
    set out_pad [expr {$riser(drive) - $half_m1}]
    rect m1 $out_pad $pad_lo [expr {$cut + $rule(mcon_size) + 0.03}] $pad_hi

    # substrate tap under VSS, well tap under VDD
    rect psd 0 0 $width $rule(tap_half)
    rect nsd 0 [expr {$height - $rule(tap_half)}] $width $height
    rect nwell -0.18 [expr {$yp1 - $wp_max - $rule(nwell_poly)}] [expr {$width + 0.18}] [expr {$height + $rule(nwell_encl)}]
    rect li 0 0 $width $rule(tap_half)
    rect li 0 [expr {$height - $rule(tap_half)}] $width $height
    set cut_lo [expr {($rule(tap_half) - 0.17) / 2.0}]
    set count [expr {int(($width - 0.50) / 0.48) + 1}]
    set start [expr {($width - ($count - 1) * 0.48 - 0.17) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set xc [ongrid [expr {$start + $i * 0.48}]]
        rect psc $xc $cut_lo [expr {$xc + 0.17}] [expr {$cut_lo + 0.17}]
        rect nsc $xc [expr {$height - $cut_lo - 0.17}] [expr {$xc + 0.17}] [expr {$height - $cut_lo}]
        rect mcon $xc 0.095 [expr {$xc + 0.17}] 0.265
        rect mcon $xc [expr {$height - 0.265}] [expr {$xc + 0.17}] [expr {$height - 0.095}]
    }

    # pins
    set pads [dict create next $next_pad phase $phase_pad pulse [lindex $pulse_pad 0] \
        reset $reset_pad out $out_pad]
    foreach {name index} {phase 1 next 2 pulse 3 reset 4 out 5} {
        set pad [dict get $pads $name]
        pin $name m1 $pad $pad_lo [expr {$pad + $pad_width}] $pad_hi $index
    }
    pin VDD m1 0 [expr {$height - $rule(rail_half)}] $width $height 6
    pin VSS m1 0 0 $width $rule(rail_half) 7
    select clear

    # Stubs land on a pad 0.14 from its left end in the upper row and 0.54
    # in the mirrored lower row, as on the unit inverters.
    set lanes [dict create]
    dict for {name pad} $pads {
        dict set lanes $name [list [expr {$pad + 0.14}] [expr {$pad + 0.54}]]
    }
    return [dict create width $width height $height pin_y [expr {($pad_lo + $pad_hi) / 2.0}] lanes $lanes]
}

# A vertical gate strip of length l between y1 and y2
proc ::tplayout::gate_strip {x l y1 y2} {
    set half [expr {$l / 2.0}]
    rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Poly contact with its bottom at y, and local interconnect 0.08 past it on both sides
proc ::tplayout::poly_contact {x y l} {
    variable rule
    set half [expr {max($l / 2.0, 0.135)}]
    rect poly [expr {$x - $half}] [expr {$y - 0.08}] [expr {$x + $half}] [expr {$y + $rule(pc_size) + 0.08}]
    rect pc [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + $rule(pc_size)}]
    rect li [expr {$x - 0.165}] $y [expr {$x + 0.165}] [expr {$y + $rule(pc_size)}]
}

# Contact from local interconnect to metal 1, centred at x, bottom at y
proc ::tplayout::li_contact {x y} {
    variable rule
    rect mcon [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + $rule(mcon_size)}]
    rect li [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + $rule(mcon_size)}]
}

# A horizontal run of local interconnect, one contact high
proc ::tplayout::li_run {x1 x2 y} {
    variable rule
    rect li $x1 $y $x2 [expr {$y + $rule(li_width)}]
}
