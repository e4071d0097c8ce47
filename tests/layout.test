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

# The corrector's unit plan, read without Magic
namespace eval ::tplayout {}
source [file join $root layout corrector.tcl]

# {set from to} of every unit, sorted, from a plan or from a netlist
proc plan_units {plan} {
    set units {}
    foreach row {upper lower} {
        foreach unit [dict get $plan $row] {
            lassign $unit set from to
            lappend units [list $set [string map {in {}} $from] $to]
        }
    }
    lsort $units
}

proc netlist_units {path} {
    set channel [open $path r]
    set units {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^x([abc])_(in)?(\d)_(\d)_\d+ } $line -> set - from to]} {
            lappend units [list [string toupper $set] $from $to]
        }
    }
    close $channel
    lsort $units
}

test layout-3.1 {the chosen order places every unit of the committed corrector once} -body {
    set record [tenphasor::record::read_file [file join $root design quad_gen.tcl]]
    set plan [::tplayout::corrector_plan $record]
    list [llength [dict get $plan upper]] [llength [dict get $plan lower]] \
        [expr {[plan_units $plan] eq [netlist_units [file join $root cells tp_quad_corrector.spice]]}] \
        [lrange [lindex [dict get $plan upper] 6] 0 2]
} -result {24 24 1 {A 2 0}}

test layout-3.2 {other unit counts fall back to the two phases of a row in turn} -body {
    set record [tenphasor::record::read_file [file join $root design quad_gen.tcl]]
    dict set record set_a units 3
    set plan [::tplayout::corrector_plan $record]
    list [llength [dict get $plan upper]] [lmap unit [lrange [dict get $plan upper] 6 9] {lrange $unit 0 2}]
} -result {20 {{A 1 0} {A 2 1} {A 1 0} {A 2 1}}}

test layout-3.3 {an order that misses a unit or names one twice stops the plan} -body {
    set units {{A 1 0 1 tp_inv_l} {A 2 1 1 tp_inv_l}}
    list [catch {::tplayout::corrector_order $units {{A 1 0}}} short] $short \
        [catch {::tplayout::corrector_order $units {{A 1 0} {A 1 0}}} twice] $twice \
        [::tplayout::corrector_order $units {{A 2 1} {A 1 0}}]
} -result {1 {corrector order lists 1 units for a row of 2} 1 {corrector order: no unit "A 1 0" left in the row} {{A 2 1 1 tp_inv_l} {A 1 0 1 tp_inv_l}}}
