# Draws every cell of the record in Magic and writes .mag and GDS
#
# Run by tenphasor layout, which sets ::tplayout::params (record, out) first.

set here [file dirname [file normalize [info script]]]
foreach part {rules inverter corrector pre_delay out_stage} {
    source [file join $here $part.tcl]
}

proc ::tplayout::build {record out} {
    set cells [::tenphasor::record::cells $record]
    set wn_max 0
    set wp_max 0
    dict for {cell size} $cells {
        set wn_max [expr {max($wn_max, [dict get $size wn])}]
        set wp_max [expr {max($wp_max, [dict get $size wp])}]
    }
    set geometry [row_geometry $wn_max $wp_max]

    file mkdir [file join $out mag] [file join $out gds]
    cd [file join $out mag]

    # Stale views go first. A cell loaded from an old .mag keeps its subcell
    # instances through erase, and a changed record then moves the wrong one.
    file delete {*}[glob -nocomplain *.mag]

    foreach cell {tp_inv_l tp_inv_s tp_inv_c} {
        if {[dict exists $cells $cell]} {
            inverter $cell [dict get $cells $cell] $geometry
        }
    }
    set sizes [dict create tp_quad_corrector [corrector $record]]
    dict set sizes tp_out_stage [dict filter [out_stage $record] key width height]
    if {[dict exists $record chain] && [llength [dict get $record chain]] > 0} {
        dict set sizes tp_pre_delay [pre_delay [dict get $record chain]]
    }

    writeall force
    foreach cell [concat [dict keys $cells] [dict keys $sizes]] {
        load $cell
        select top cell
        gds write [file join .. gds $cell.gds]
    }
    return $sizes
}
