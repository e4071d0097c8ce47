# Edge-table check of the corrector netlist

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root lib]
package require tenphasor::record
package require tenphasor::size
package require tenphasor::topology

set start [tenphasor::record::read_file [file join $cases start_record.tcl]]

proc check_case {name} {
    global cases start
    tenphasor::topology::check [file join $cases $name.spice] $start
}

# The start record's corrector, which every case is cut from
proc base_corrector {} {
    global start
    set folder [file join [temporaryDirectory] base]
    tenphasor::size::emit $start cases/start_record.tcl $folder
    file join $folder tp_quad_corrector.spice
}

# Passing netlists
test topology-1.1 {the committed corrector passes with the committed record} -body {
    tenphasor::topology::check [file join $root cells tp_quad_corrector.spice] \
        [tenphasor::record::read_file [file join $root design quad_gen.tcl]]
} -result {}

test topology-1.2 {the corrector the cases are cut from passes} -body {
    tenphasor::topology::check [base_corrector] $start
} -cleanup {
    file delete -force [file join [temporaryDirectory] base]
} -result {}

# Planted cases
test topology-2.1 {a set A edge moved to the wrong input node} -body {
    check_case swapped_edge
} -result {{set A edge out1->out0 (tp_inv_l) is missing} {extra edge out3->out0 (tp_inv_l) at lines 4, 5, 6, 7}}

test topology-2.2 {a reversed set B edge} -body {
    check_case reversed_b_edge
} -result {{set B edge out0->out1 is reversed, wired out1->out0 at line 38}}

test topology-2.3 {a reversed set A edge} -body {
    check_case reversed_a_edge
} -result {{set A edge out3->out2 is reversed, wired out2->out3 at lines 24, 25, 26, 27}}

test topology-2.4 {a missing unit of a set A edge} -body {
    check_case missing_instance
} -result {{set A edge out2->out1 has 3 of 4 tp_inv_l units, an instance is missing}}

test topology-2.5 {a garbled line is named and its unit counted as missing} -body {
    check_case garbled_line
} -result {{line 25: not an instance "x<name> <in> <out> VDD VSS <cell>": "xa_3_2_2 out3 out2 VDD VSStp_inv_l"} {set A edge out3->out2 has 3 of 4 tp_inv_l units, an instance is missing}}

test topology-2.6 {a set B edge drawn with the set A cell} -body {
    check_case wrong_cell
} -result {{set B edge out2->out3 uses tp_inv_l at line 40, set B needs tp_inv_s}}

test topology-2.7 {an extra unit on a set A edge} -body {
    check_case extra_unit
} -result {{set A edge out0->out2 has 5 tp_inv_l units, 4 expected}}

test topology-2.8 {units folded into one instance with m=} -body {
    check_case m_parameter
} -result {{line 32: instance carries m=, units must be repeated instances} {set A edge out1->out3 (tp_inv_l) is missing}}

test topology-2.9 {a missing .ends} -body {
    check_case no_ends
} -result {{no .ends for tp_quad_corrector}}

test topology-2.10 {a wrong port order} -body {
    check_case wrong_ports
} -result {{line 2: ports "in0 in1 in2 in3 out0 out2 out1 out3 VDD VSS" are not "in0 in1 in2 in3 out0 out1 out2 out3 VDD VSS"}}

test topology-2.11 {every case file says what is wrong with it} -body {
    set unmarked {}
    foreach path [glob -directory $cases *.spice] {
        set channel [open $path r]
        set first [gets $channel]
        close $channel
        if {![string match "* Deliberate test case: ?*" $first]} {
            lappend unmarked [file tail $path]
        }
    }
    set unmarked
} -result {}

# Record against netlist, with one set replaced in every stage
proc uniform {record key device} {
    dict set record stages [lmap stage [dict get $record stages] {
        dict replace $stage $key $device
    }]
    return $record
}

test topology-3.1 {a record with fewer set A units flags all eight edges} -body {
    set problems [tenphasor::topology::check [base_corrector] \
        [uniform $start set_a {units 3 l 0.30 wn 0.42 wp 0.84}]]
    list [llength $problems] [lindex $problems 0]
} -cleanup {
    file delete -force [file join [temporaryDirectory] base]
} -result {8 {set A edge out1->out0 has 4 tp_inv_l units, 3 expected}}

test topology-3.2 {a record whose set C matches set A expects tp_inv_l on the injection edges} -body {
    tenphasor::topology::check [base_corrector] \
        [uniform $start set_c {units 3 l 0.30 wn 0.42 wp 0.84}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] base]
} -result {{set C edge in0->out0 uses tp_inv_c at lines 42, 43, 44, set C needs tp_inv_l} {set C edge in1->out1 uses tp_inv_c at lines 45, 46, 47, set C needs tp_inv_l} {set C edge in2->out2 uses tp_inv_c at lines 48, 49, 50, set C needs tp_inv_l} {set C edge in3->out3 uses tp_inv_c at lines 51, 52, 53, set C needs tp_inv_l}}

# Unusable input
test topology-4.1 {a missing file is a problem} -body {
    tenphasor::topology::check [file join [temporaryDirectory] no_such.spice] $start
} -result {{no such file}}

test topology-4.2 {an empty file is a problem} -body {
    tenphasor::topology::check [makeFile {} empty.spice] $start
} -result {{file is empty}}

test topology-4.3 {a file of comments only has no subckt} -body {
    tenphasor::topology::check [makeFile "* nothing here\n" comments.spice] $start
} -result {{no .subckt tp_quad_corrector}}

test topology-4.4 {an instance outside the subckt is a problem} -body {
    lindex [tenphasor::topology::check [makeFile [join {
        {xa_1_0_9 out1 out0 VDD VSS tp_inv_l}
        {.subckt tp_quad_corrector in0 in1 in2 in3 out0 out1 out2 out3 VDD VSS}
        .ends
    } \n] outside.spice] $start] 0
} -result {line 1: "xa_1_0_9 out1 out0 VDD VSS tp_inv_l" is outside the subckt}

# Command-line form
proc run_check {args} {
    global root
    set here [pwd]
    cd $root
    set status 0
    try {
        set out [exec [info nameofexecutable] lib/tenphasor/topology.tcl {*}$args 2>@1]
    } trap CHILDSTATUS {out options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $out {} out
    } finally {
        cd $here
    }
    list $status $out
}

test topology-5.1 {the command passes the committed corrector} -body {
    run_check
} -result {0 {}}

test topology-5.2 {the command reports a planted case and exits 1} -body {
    run_check -netlist tests/cases/reversed_b_edge.spice -record tests/cases/start_record.tcl
} -result {1 {tests/cases/reversed_b_edge.spice: set B edge out0->out1 is reversed, wired out1->out0 at line 38}}

test topology-5.3 {the command refuses a missing record with exit 2} -body {
    run_check -record no_such_record.tcl
} -result {2 {topology: record no_such_record.tcl: no such file}}

test topology-5.4 {the command fails on a missing netlist} -body {
    run_check -netlist no_such.spice
} -result {1 {no_such.spice: no such file}}

cleanupTests
