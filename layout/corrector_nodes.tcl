#!/usr/bin/env tclsh
# Wiring of the corrector's nodes for other sizings, each drawn in a scratch copy

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require tenphasor::record

namespace eval ::nodes {
    # Sizings of the corrector that the cascades under study use, as set A,
    # set B and set C, each {units l wn wp}
    variable sizings {
        committed {{4 0.30 0.42 0.84} {1 0.30 0.49 0.98} {3 0.40 0.48 0.96}}
        stage_1   {{3 0.20 0.42 0.84} {1 0.60 0.42 0.84} {3 0.30 0.48 0.96}}
        stage_2   {{3 0.20 0.42 0.84} {1 0.60 0.42 0.84} {2 0.35 0.48 0.96}}
        stage_3   {{3 0.20 0.42 1.26} {1 0.40 0.42 0.84} {2 0.30 0.48 0.96}}
        stage_4   {{4 0.33 0.42 1.26} {1 0.50 0.42 0.84} {3 0.35 0.48 0.96}}
    }

    variable wanted {
        node_0_ff node_1_ff node_2_ff node_3_ff
        node_total_0_ff node_total_1_ff node_total_2_ff node_total_3_ff
        cap_diff_ff couple_diff_ff node_diff_ff
    }
}

# Figures printed by tenphasor symmetry. Any line that is not "name = number"
# and any missing figure fails.
proc ::nodes::read_figures {text} {
    variable wanted
    set found [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (-?[0-9]+\.[0-9]+)$} $line -> name value]} {
            return -code error "not a figure line: \"$line\""
        }
        dict set found $name $value
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            return -code error "no $name in the symmetry figures"
        }
    }
    return $found
}

# The committed record with the three sets replaced in every stage
proc ::nodes::record {base sets} {
    set sizing {}
    foreach key {set_a set_b set_c} size $sets {
        lassign $size units l wn wp
        dict set sizing $key [dict create units $units l $l wn $wn wp $wp]
    }
    dict set base stages [lrepeat [llength [dict get $base stages]] $sizing]
    return $base
}

# Draws, checks and extracts one sizing in build/corrector_nodes/NAME.
# Returns the row's figures; a step that fails raises its message.
proc ::nodes::measure {name record} {
    global root
    set scratch [file join $root build corrector_nodes $name]
    file delete -force $scratch
    file mkdir [file join $scratch design]
    foreach folder {bin lib layout signoff} {
        file copy [file join $root $folder] $scratch
    }
    set channel [open [file join $scratch design quad_gen.tcl] w]
    puts $channel [list dict create {*}$record]
    close $channel

    set here [pwd]
    cd $scratch
    try {
        exec bin/tenphasor size -emit -out cells
        set drawn [exec bin/tenphasor layout]
        if {![regexp {tp_quad_corrector ([0-9.]+) x ([0-9.]+) um} $drawn -> width height]} {
            return -code error "layout printed no corrector size"
        }

        # signoff runs DRC on every cell and leaves PARTIAL when all pass
        set drc [exec signoff run signoff/quad_gen.toml --only drc 2>@1]
        if {![regexp {PASS\s+drc} $drc]} {
            return -code error "drc did not pass: [lindex [split [string trim $drc] \n] end]"
        }
        exec signoff extract signoff/quad_gen.toml tp_quad_corrector
        set figures [read_figures [exec bin/tenphasor symmetry \
            -netlist build/extracted/tp_quad_corrector.spice -cell tp_quad_corrector]]
    } finally {
        cd $here
    }
    dict set figures width_um $width
    dict set figures height_um $height
    return $figures
}

proc ::nodes::main {arguments} {
    global root
    variable sizings
    set counts [expr {"-counts" in $arguments}]
    set output [expr {$counts ? "corrector_counts" : "corrector_nodes"}]
    set base [::tenphasor::record::read_file [file join $root design quad_gen.tcl]]

    # With -counts, every unit count the sizing study may use at the
    # committed sizes, and the least and most the record allows
    set cases {}
    if {$counts} {
        lassign [dict get $sizings committed] a b c
        foreach units_a {2 3 4} {
            foreach units_b {1 2} {
                foreach units_c {2 3 4} {
                    lappend cases a${units_a}_b${units_b}_c${units_c} [list \
                        [lreplace $a 0 0 $units_a] [lreplace $b 0 0 $units_b] [lreplace $c 0 0 $units_c]]
                }
            }
        }
        foreach units {1 8} {
            lappend cases a${units}_b${units}_c${units} [list \
                [lreplace $a 0 0 $units] [lreplace $b 0 0 $units] [lreplace $c 0 0 $units]]
        }
    } else {
        set cases $sizings
    }

    set columns {sizing set_a set_b set_c width_um height_um area_um2
        ground_0_ff ground_1_ff ground_2_ff ground_3_ff
        total_0_ff total_1_ff total_2_ff total_3_ff
        cap_diff_ff couple_diff_ff node_diff_ff status}
    set rows {}
    set failed 0
    foreach {name sets} $cases {
        set row [list $name {*}[lmap size $sets {join $size /}]]
        if {[catch {measure $name [record $base $sets]} figures]} {
            incr failed
            lappend row {*}[lrepeat [expr {[llength $columns] - 5}] ""] \
                "failed: [string map {, { } \n { }} [lindex [split $figures \n] 0]]"
            puts "$name: failed: $figures"
        } else {
            dict with figures {}
            lappend row $width_um $height_um [format %.2f [expr {$width_um * $height_um}]] \
                $node_0_ff $node_1_ff $node_2_ff $node_3_ff \
                $node_total_0_ff $node_total_1_ff $node_total_2_ff $node_total_3_ff \
                $cap_diff_ff $couple_diff_ff $node_diff_ff ok
            puts [format "%s: ground %.2f to %.2f fF, total %.2f to %.2f fF, diffs %s %s %s" $name \
                [tcl::mathfunc::min $node_0_ff $node_1_ff $node_2_ff $node_3_ff] \
                [tcl::mathfunc::max $node_0_ff $node_1_ff $node_2_ff $node_3_ff] \
                [tcl::mathfunc::min $node_total_0_ff $node_total_1_ff $node_total_2_ff $node_total_3_ff] \
                [tcl::mathfunc::max $node_total_0_ff $node_total_1_ff $node_total_2_ff $node_total_3_ff] \
                $cap_diff_ff $couple_diff_ff $node_diff_ff]
        }
        lappend rows [join $row ,]
    }

    set path [file join $root runs $output.csv]
    set channel [open $path w]
    puts $channel "# tclsh layout/corrector_nodes.tcl [join $arguments]"
    puts $channel "# [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S} -timezone UTC] UTC"
    puts $channel "# sets are units/l/wn/wp in um; ground and total are out k plus in k of one cell"
    puts $channel [join $columns ,]
    puts $channel [join $rows \n]
    close $channel
    puts "wrote $path"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [expr {[::nodes::main $argv] > 0}]
}
