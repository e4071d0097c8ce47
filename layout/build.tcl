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

    dict for {cell size} $cells {
        inverter $cell $size $geometry
    }
    set sizes [dict create]
    set correctors [::tenphasor::record::correctors $record]
    dict for {cell entry} $correctors {
        dict set sizes $cell [corrector $cell [dict get $entry sizing]]
    }
    dict set sizes tp_out_stage [dict filter [out_stage $record] key width height]
    set chain [::tenphasor::record::chain $record]
    if {[llength $chain] > 0} {
        dict set sizes tp_pre_delay [pre_delay $chain]
    }

    writeall force
    foreach cell [concat [dict keys $cells] [dict keys $sizes]] {
        load $cell
        select top cell
        gds write [file join .. gds $cell.gds]
    }
    return $sizes
}
