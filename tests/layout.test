# tenphasor layout: refusals before Magic starts, and one whole build

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root bin tenphasor]
lappend auto_path [file join $root lib]
source [file join $root tests helpers.tcl]
package require tenphasor::record

# Runs the tool from the repository root, returns {status stderr}
proc layout_run {args} {
    global root tool
    set err [file join [temporaryDirectory] layout.err]
    set status 0
    set here [pwd]
    cd $root
    try {
        exec $tool layout {*}$args >/dev/null 2>$err
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
    }
    set channel [open $err r]
    set text [string trim [read $channel]]
    close $channel
    return [list $status [llength [split $text \n]] $text]
}

test layout-1.1 {an unknown option exits 2 with one line} -body {
    lrange [layout_run -corner tt] 0 1
} -result {2 1}

test layout-1.2 {a missing record exits 2 before Magic runs} -setup {
    set out [file join [temporaryDirectory] no_record]
} -body {
    set result [layout_run -record [file join [temporaryDirectory] absent.tcl] -out $out]
    list {*}[lrange $result 0 1] [file exists $out]
} -result {2 1 0}

test layout-1.3 {a record under the NMOS minimum exits 2} -setup {
    set record [makeFile {dict create stages 6 set_a {units 4 l 0.30 wn 0.41 wp 0.84} set_b {units 1 l 0.30 wn 0.49 wp 0.98} set_c {units 3 l 0.40 wn 0.48 wp 0.96}} narrow.tcl]
} -body {
    lrange [layout_run -record $record -out [file join [temporaryDirectory] narrow]] 0 1
} -cleanup {
    removeFile narrow.tcl
} -result {2 1}

test layout-2.1 {the committed record gives a GDS for each cell} -setup {
    set out [file join [temporaryDirectory] whole]
} -body {
    set status [lindex [layout_run -out $out] 0]
    set files [lsort [lmap path [glob -nocomplain -directory [file join $out gds] *.gds] {file tail $path}]]
    list $status $files
} -cleanup {
    file delete -force $out
} -result {0 {tp_inv_c.gds tp_inv_l.gds tp_inv_s.gds tp_out_stage.gds tp_quad_corrector.gds}}

# Height of tp_out_stage as printed by one run
proc stage_height {args} {
    global tool
    lassign [run $tool layout {*}$args] status out
    regexp {tp_out_stage [0-9.]+ x ([0-9.]+) um} $out -> height
    return $height
}

test layout-2.2 {an 8 um driver PMOS raises the output stage by what it adds to the widest PMOS} -setup {
    set record [tenphasor::record::read_file [file join $root design quad_gen.tcl]]
    set widest 0
    dict for {part size} [dict get $record out_stage] {
        set widest [expr {max($widest, [dict get $size wp])}]
    }
    dict set record out_stage drive wp 8.0
    set path [makeFile [list dict create {*}$record] wide_drive.tcl]
    set out [file join [temporaryDirectory] stage]
} -body {
    set normal [stage_height -out $out]
    set wide [stage_height -out $out -record $path]
    format %.2f [expr {$wide - $normal - (8.0 - $widest)}]
} -cleanup {
    removeFile wide_drive.tcl
    file delete -force $out
} -result 0.00
