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
    set record [tenphasor::record::read_file [file join $root design quad_gen.tcl]]
    set sizing [lindex [dict get $record stages] 0]
    dict set sizing set_a wn 0.41
    dict set record stages [lreplace [dict get $record stages] 0 0 $sizing]
    set path [makeFile [list dict create {*}$record] narrow.tcl]
} -body {
    set result [layout_run -record $path -out [file join [temporaryDirectory] narrow]]
    list {*}[lrange $result 0 1] [string match "*stage 1 set_a wn 0.41 is below*" [lindex $result 2]]
} -cleanup {
    removeFile narrow.tcl
} -result {2 1 1}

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

# The corrector's plan and columns, read without Magic
namespace eval ::tplayout {}
source [file join $root layout corrector.tcl]

# {set from to units} of every inverter, from a plan or from a netlist
proc plan_inverters {plan} {
    set inverters {}
    dict for {k members} [dict get $plan groups] {
        foreach device $members {
            lappend inverters [list [dict get $device set] [dict get $device from] $k [dict get $device nf]]
        }
    }
    dict for {k device} [dict get $plan injection] {
        lappend inverters [list C [dict get $device from] $k [dict get $device nf]]
    }
    lsort $inverters
}

proc netlist_inverters {path} {
    set channel [open $path r]
    set count [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^x([abc])_((?:in)?\d)_(\d)_\d+ } $line -> set from to]} {
            dict incr count [list [string toupper $set] $from $to]
        }
    }
    close $channel
    set inverters {}
    dict for {key units} $count {
        lappend inverters [list {*}$key $units]
    }
    lsort $inverters
}

test layout-3.1 {the plan draws every inverter of the committed netlist with its unit count as fingers} -body {
    set record [tenphasor::record::read_file [file join $root design quad_gen.tcl]]
    set plan [::tplayout::corrector_plan [lindex [dict get $record stages] 0]]
    list [llength [plan_inverters $plan]] \
        [expr {[plan_inverters $plan] eq [netlist_inverters [file join $root cells tp_quad_corrector.spice]]}]
} -result {16 1}

test layout-3.2 {columns of a four-finger inverter: sources outside, drains inside, pad on the left} -body {
    set columns [::tplayout::inverter_columns {nf 4 l 0.30} 1.0 0]
    list [lmap x [dict get $columns sources] {format %.3f $x}] \
        [lmap x [dict get $columns drains] {format %.3f $x}] \
        [format %.3f [dict get $columns pad]] [format %.3f [dict get $columns drain]] \
        [format %.3f [dict get $columns x1]]
} -result {{1.145 2.305 3.465} {1.725 2.885} 0.680 1.725 3.610}

test layout-3.3 {a flipped one-finger inverter has its pad and source on the right} -body {
    set columns [::tplayout::inverter_columns {nf 1 l 0.60} 1.0 1]
    list [lmap x [dict get $columns sources] {format %.3f $x}] \
        [lmap x [dict get $columns drains] {format %.3f $x}] \
        [format %.3f [dict get $columns pad]]
} -result {2.025 1.145 2.490}

test layout-3.4 {every set of the frame's widest devices fits, and one 0.01 um wider does not} -body {
    set record [tenphasor::record::read_file [file join $root design quad_gen.tcl]]
    set sizing [lindex [dict get $record stages] 0]
    foreach key {set_a set_b set_c} {
        dict set sizing $key wn 0.50
        dict set sizing $key wp 1.30
    }
    set fits [catch {::tplayout::corrector_fits [::tplayout::corrector_plan $sizing]}]
    dict set sizing set_b wp 1.31
    set wide [catch {::tplayout::corrector_fits [::tplayout::corrector_plan $sizing]} message]
    list $fits $wide $message
} -result {0 1 {corrector: set B wp 1.31 um is above the 1.30 um the corrector row holds}}

test layout-3.5 {a record wider than the corrector frame exits 2 before Magic runs} -setup {
    set record [tenphasor::record::read_file [file join $root design quad_gen.tcl]]
    set stages [dict get $record stages]
    set sizing [lindex $stages end]
    dict set sizing set_a wn 0.51
    dict set record stages [lreplace $stages end end $sizing]
    set path [makeFile [list dict create {*}$record] wide_set_a.tcl]
    set out [file join [temporaryDirectory] wide]
} -body {
    set result [layout_run -record $path -out $out]
    list {*}[lrange $result 0 1] [file exists [file join $out gds]] [string match "*set A wn 0.51 um is above*" [lindex $result 2]]
} -cleanup {
    removeFile wide_set_a.tcl
} -result {2 1 0 1}

# Fingers of the pre-delay chain, read without Magic
source [file join $root layout pre_delay.tcl]

proc fits {chain} {
    if {[catch {::tplayout::pre_delay_fits $chain} message]} {
        return $message
    }
    return fits
}

proc fingers {wn wp} {
    set fingers [::tplayout::chain_fingers [dict create wn $wn wp $wp l 0.18]]
    lmap key {nf_n wn nf_p wp nf} {
        set value [dict get $fingers $key]
        if {![string is integer $value]} {
            set value [format %.4f $value]
        }
        set value
    }
}

test layout-5.1 {the two-inverter chain fits, its 0.84 um NMOS as two fingers of 0.42 um} -body {
    list [fits {{wn 0.42 wp 1.26 l 0.18} {wn 0.84 wp 1.68 l 0.18}}] [fingers 0.42 1.26] [fingers 0.84 1.68]
} -result {fits {1 0.4200 1 1.2600 1} {2 0.4200 2 0.8400 2}}

test layout-5.2 {each device takes its own least count, the larger one setting the columns} -body {
    list [fingers 0.42 1.31] [fingers 0.84 1.26] [fingers 2.0 4.0] [fingers 0.50 1.30]
} -result {{1 0.4200 2 0.6550 2} {2 0.4200 1 1.2600 2} {4 0.5000 4 1.0000 4} {1 0.5000 1 1.3000 1}}

test layout-5.3 {a finger width off the 5 nm grid fails, and one on it fits} -body {
    list [fits {{wn 0.42 wp 1.26 l 0.18} {wn 0.865 wp 1.68 l 0.18}}] \
        [fits {{wn 0.42 wp 1.26 l 0.18} {wn 0.87 wp 1.68 l 0.18}}] \
        [fits {{wn 0.42 wp 2.605 l 0.18} {wn 0.84 wp 1.68 l 0.18}}]
} -result {{pre_delay: inverter 2 wn 0.865 um gives 2 fingers of 0.4325 um, off the 5 nm grid} fits {pre_delay: inverter 1 wp 2.605 um gives 3 fingers of 0.8683 um, off the 5 nm grid}}

test layout-5.4 {an NMOS just past the frame splits into fingers under the models' 0.42 um and fails} -body {
    list [fits {{wn 0.50 wp 1.30 l 0.15} {wn 0.51 wp 1.30 l 0.15}}] \
        [fits {{wn 0.42 wp 1.26 l 0.18} {wn 0.80 wp 1.68 l 0.18}}]
} -result {{pre_delay: inverter 2 wn 0.51 um gives 2 fingers of 0.255 um, under the 0.42 um the device models start at} {pre_delay: inverter 2 wn 0.80 um gives 2 fingers of 0.4 um, under the 0.42 um the device models start at}}

test layout-5.5 {a gate length off the grid and a missing width fail} -body {
    list [fits {{wn 0.42 wp 1.26 l 0.182}}] [fits {{wn 0.42 l 0.18}}]
} -result {{pre_delay: inverter 1 l 0.182 um is off the 5 nm grid} {pre_delay: inverter 1 has no usable wp in "wn 0.42 l 0.18"}}

# The count of inverters is the record reader's to judge.
test layout-5.6 {an odd or an empty chain is not the fit check's business} -body {
    list [fits {{wn 0.42 wp 1.26 l 0.18} {wn 0.84 wp 1.68 l 0.18} {wn 0.84 wp 1.68 l 0.18}}] [fits {}]
} -result {fits fits}

test layout-5.7 {the record reader refuses an odd chain for what it is and reads an empty one as none} -body {
    set record [tenphasor::record::read_file [file join $root design quad_gen.tcl]]
    lmap chain {{{wn 0.42 wp 1.26 l 0.18}} {}} {
        dict set record chain $chain
        set refused [catch {tenphasor::record::validate $record} message]
        list $refused [string match "*unknown key*" $message]
    }
} -result {{1 0} {0 0}}

test layout-5.8 {a record whose chain cannot be drawn exits 2 before Magic runs} -setup {
    set record [tenphasor::record::read_file [file join $root design quad_gen.tcl]]
    dict set record chain {{wn 0.42 wp 1.26 l 0.18} {wn 0.80 wp 1.68 l 0.18}}
    set path [makeFile [list dict create {*}$record] narrow_chain.tcl]
    set out [file join [temporaryDirectory] narrow_chain]
} -body {
    set result [layout_run -record $path -out $out]
    list {*}[lrange $result 0 1] [file exists [file join $out gds]] \
        [string match "*pre_delay: inverter 2 wn 0.80 um gives 2 fingers*" [lindex $result 2]]
} -cleanup {
    removeFile narrow_chain.tcl
} -result {2 1 0 1}

# The sizing table's reader, without drawing
source [file join $root layout corrector_nodes.tcl]

proc symmetry_text {{drop ""}} {
    set lines {}
    foreach name $::nodes::wanted value {11.51 11.53 11.53 11.50 16.42 16.33 16.32 16.36 0.0444 0.1928 0.0315} {
        if {$name ne $drop} {
            lappend lines "$name = $value"
        }
    }
    join [linsert $lines 0 "cap_in0_ff = 1.9209"] \n
}

test layout-4.1 {the table reader takes every figure the symmetry command prints} -body {
    set figures [::nodes::read_figures [symmetry_text]]
    list [dict get $figures node_total_2_ff] [dict get $figures cap_in0_ff] [dict size $figures]
} -result {16.32 1.9209 12}

test layout-4.2 {a garbled figure line stops the table reader} -body {
    list [catch {::nodes::read_figures "[symmetry_text]\nnode_diff_ff = 0.03x"} message] $message
} -result {1 {not a figure line: "node_diff_ff = 0.03x"}}

test layout-4.3 {a missing node figure stops the table reader} -body {
    list [catch {::nodes::read_figures [symmetry_text node_diff_ff]} message] $message
} -result {1 {no node_diff_ff in the symmetry figures}}

test layout-4.4 {a sizing replaces the three sets in every stage and keeps the output stage} -body {
    set base [tenphasor::record::read_file [file join $root design quad_gen.tcl]]
    set record [::nodes::record $base {{3 0.20 0.42 1.26} {2 0.40 0.42 0.84} {4 0.30 0.48 0.96}}]
    set sizing [lindex [dict get $record stages] end]
    list [llength [dict get $record stages]] [llength [tenphasor::record::correctors $record]] \
        [dict get $sizing set_a] [dict get $sizing set_b units] [dict get $sizing set_c l] \
        [expr {[dict get $record out_stage] eq [dict get $base out_stage]}] \
        [catch {tenphasor::record::validate $record}]
} -result {6 2 {units 3 l 0.20 wn 0.42 wp 1.26} 2 0.30 1 0}
