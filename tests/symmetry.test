# tenphasor symmetry: phase-net capacitance and coupling of extracted netlists

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root bin tenphasor]
set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures]
source [file join $root tests helpers.tcl]

# Runs the check, returns {status figures stderr} with the figures as a
# dict in the order printed
proc figures {path args} {
    global tool
    lassign [run $tool symmetry -netlist $path {*}$args] status out err
    set found [dict create]
    foreach line [split [string trimright $out \n] \n] {
        if {![regexp {^(\w+) = ([0-9]+\.[0-9]{4})$} $line -> name value]} {
            return [list $status "not a figure line: \"$line\"" $err]
        }
        dict set found $name $value
    }
    list $status $found $err
}

# Status, number of stderr lines, and whether stderr matches the pattern
proc refused {pattern args} {
    global tool
    lassign [run $tool symmetry {*}$args] status out err
    set err [string trimright $err \n]
    list $status [llength [split $err \n]] [string match "tenphasor: symmetry: $pattern" $err] $out
}

# The even netlist with some of its text replaced, written as a file
proc variant {name map} {
    global cases
    makeFile [string map $map [slurp [file join $cases symmetry_even.spice]]] $name.spice
}

proc planted {name line} {
    variant $name [list .ends "$line\n.ends"]
}

# Status, the net's own figure and both differences, with the VSS
# capacitor of one output net of the even netlist moved by change fF
proc ground_case {net change} {
    set value [format %.2ff [expr {13.4 + $change}]]
    set path [variant ground_$net [list "VSS $net 1.34e-14" "VSS $net $value"]]
    lassign [figures $path] status found err
    list $status [dict get $found cap_${net}_ff] [dict get $found cap_diff_ff] [dict get $found couple_diff_ff]
}

# Status, the four nodes, node_diff_ff, cap_diff_ff and couple_diff_ff
proc nodes {path args} {
    lassign [figures $path {*}$args] status found err
    if {$status != 0} {
        return [list $status $found $err]
    }
    list $status [lmap k {0 1 2 3} {dict get $found node_${k}_ff}] \
        [dict get $found node_diff_ff] [dict get $found cap_diff_ff] [dict get $found couple_diff_ff]
}

# The nodes of the even netlist with the VSS capacitor of each named phase
# net moved by its change in fF
proc node_case {name changes} {
    set map {}
    dict for {net change} $changes {
        set value [dict get {in 1.1e-15 out 1.34e-14} [string trimright $net 0123]]
        lappend map "VSS $net $value" [format "VSS %s %.2ff" $net [expr {$value * 1e15 + $change}]]
    }
    nodes [variant $name $map]
}

# Lines of the tool's output that start with node_
proc node_lines {args} {
    global tool
    lassign [run $tool symmetry {*}$args] status out err
    list $status [regexp -all -inline -line {^node_.*$} $out] $err
}

# Symmetric case
test symmetry-1.1 {the even netlist prints every figure in port order, the four nodes alike and every difference 0} -body {
    figures [file join $cases symmetry_even.spice]
} -result {0 {cap_in0_ff 1.9000 cap_in1_ff 1.9000 cap_in2_ff 1.9000 cap_in3_ff 1.9000 cap_out0_ff 19.0000 cap_out1_ff 19.0000 cap_out2_ff 19.0000 cap_out3_ff 19.0000 couple_in0_in1_ff 0.0470 couple_in0_in2_ff 0.0250 couple_in0_in3_ff 0.0470 couple_in0_out0_ff 0.5800 couple_in0_out1_ff 0.1400 couple_in0_out2_ff 0.0000 couple_in0_out3_ff 0.0000 couple_in1_in2_ff 0.0470 couple_in1_in3_ff 0.0250 couple_in1_out0_ff 0.0000 couple_in1_out1_ff 0.5800 couple_in1_out2_ff 0.1400 couple_in1_out3_ff 0.0000 couple_in2_in3_ff 0.0470 couple_in2_out0_ff 0.0000 couple_in2_out1_ff 0.0000 couple_in2_out2_ff 0.5800 couple_in2_out3_ff 0.1400 couple_in3_out0_ff 0.1400 couple_in3_out1_ff 0.0000 couple_in3_out2_ff 0.0000 couple_in3_out3_ff 0.5800 couple_out0_out1_ff 1.9000 couple_out0_out2_ff 3.5000 couple_out0_out3_ff 1.9000 couple_out1_out2_ff 1.9000 couple_out1_out3_ff 3.5000 couple_out2_out3_ff 1.9000 cap_diff_ff 0.0000 couple_diff_ff 0.0000 node_0_ff 20.9000 node_1_ff 20.9000 node_2_ff 20.9000 node_3_ff 20.9000 node_total_0_ff 29.1790 node_total_1_ff 29.1790 node_total_2_ff 29.1790 node_total_3_ff 29.1790 node_diff_ff 0.0000} {}}

# Adjacent pairs (1.9 fF) and opposite pairs (3.5 fF) are separate
# classes, as are the in-out offsets (0.58 and 0.14 fF), so this must read 0.
test symmetry-1.2 {classes of different size are not compared with each other} -body {
    lassign [figures [file join $cases symmetry_even.spice]] status found
    list $status [dict get $found couple_diff_ff]
} -result {0 0.0000}

test symmetry-1.3 {out0 split into pieces with continued lines reads the same as the even netlist} -body {
    lassign [figures [file join $cases symmetry_even.spice]] status even
    lassign [figures [file join $cases symmetry_pieces.spice]] status pieces
    list $status [expr {$pieces eq $even}] [dict size $pieces]
} -result {0 1 47}

test symmetry-1.4 {a generator named by degrees, with an inner net and an input counted as ground} -body {
    figures [file join $cases symmetry_two_cells.spice] -cell tp_quad_gen
} -result {0 {cap_lo0_ff 8.8000 cap_lo90_ff 8.6200 cap_lo180_ff 8.5000 cap_lo270_ff 8.5000 couple_lo0_lo90_ff 0.8000 couple_lo0_lo180_ff 1.1000 couple_lo0_lo270_ff 0.8000 couple_lo90_lo180_ff 0.8000 couple_lo90_lo270_ff 1.1000 couple_lo180_lo270_ff 0.8000 cap_diff_ff 0.3000 couple_diff_ff 0.0000} {}}

test symmetry-1.5 {values in every accepted form read alike} -body {
    lmap value {5.6e-15 5.6E-15 5.6f 5.6F 5.6fF 5.6ff 0.0056p 0.0056pF 5.6e-6n 5.6e-9u 5.6e-12mF +5.6f 5.60f} {
        lassign [figures [variant form [list "VDD out0 5.6e-15" "VDD out0 $value"]]] status found
        list $status [dict get $found cap_out0_ff]
    }
} -result [lrepeat 13 {0 19.0000}]

# Ground capacitance, the changed net first, inside and last in port order
test symmetry-2.1 {out0 0.46 fF heavier} -body {
    ground_case out0 0.46
} -result {0 19.4600 0.4600 0.0000}

test symmetry-2.2 {out1 0.46 fF heavier} -body {
    ground_case out1 0.46
} -result {0 19.4600 0.4600 0.0000}

test symmetry-2.3 {out3 0.44 fF heavier} -body {
    ground_case out3 0.44
} -result {0 19.4400 0.4400 0.0000}

test symmetry-2.4 {out0 0.44 fF heavier} -body {
    ground_case out0 0.44
} -result {0 19.4400 0.4400 0.0000}

test symmetry-2.5 {out0 0.46 fF lighter} -body {
    ground_case out0 -0.46
} -result {0 18.5400 0.4600 0.0000}

test symmetry-2.6 {out3 0.46 fF lighter} -body {
    ground_case out3 -0.46
} -result {0 18.5400 0.4600 0.0000}

# Coupling
test symmetry-3.1 {1 fF more between out0 and out2 moves the coupling and not the ground capacitance} -body {
    lassign [figures [planted couple_0_2 "Cplant out0 out2 1e-15"]] status found
    list $status [dict get $found couple_out0_out2_ff] [dict get $found couple_diff_ff] [dict get $found cap_diff_ff]
} -result {0 4.5000 1.0000 0.0000}

test symmetry-3.2 {a larger first adjacent pair, out0 to out1} -body {
    lassign [figures [planted couple_0_1 "Cplant out0 out1 0.3f"]] status found
    list $status [dict get $found couple_out0_out1_ff] [dict get $found couple_diff_ff] [dict get $found cap_diff_ff]
} -result {0 2.2000 0.3000 0.0000}

test symmetry-3.3 {a larger last adjacent pair, written out3 to out0} -body {
    lassign [figures [planted couple_3_0 "Cplant out3 out0 0.3f"]] status found
    list $status [dict get $found couple_out0_out3_ff] [dict get $found couple_diff_ff] [dict get $found cap_diff_ff]
} -result {0 2.2000 0.3000 0.0000}

test symmetry-3.4 {a smaller last adjacent pair} -body {
    lassign [figures [variant couple_3_0_small {"out0 out3 1.9e-15" "out0 out3 1.75e-15"}]] status found
    list $status [dict get $found couple_out0_out3_ff] [dict get $found couple_diff_ff]
} -result {0 1.7500 0.1500}

test symmetry-3.5 {one pair of the in to out class at offset 1 larger} -body {
    lassign [figures [planted couple_in3_out0 "Cplant in3 out0 0.2f"]] status found
    list $status [dict get $found couple_in3_out0_ff] [dict get $found couple_diff_ff]
} -result {0 0.3400 0.2000}

# Refusals
test symmetry-4.1 {a phase net missing from the ports} -body {
    refused {*symmetry_missing_port.spice line 2: phase net out3 missing from the ports of tp_quad_corrector} \
        -netlist [file join $cases symmetry_missing_port.spice]
} -result {1 1 1 {}}

test symmetry-4.2 {a phase net with no capacitor} -body {
    refused {*symmetry_no_cap.spice: no capacitance on out3} -netlist [file join $cases symmetry_no_cap.spice]
} -result {1 1 1 {}}

test symmetry-4.3 {a capacitor line with three fields} -body {
    refused {*symmetry_garbled.spice line 8: *"Cw6 VDD out15.6e-15"} -netlist [file join $cases symmetry_garbled.spice]
} -result {1 1 1 {}}

test symmetry-4.4 {values with a unit the reader does not know} -body {
    lmap value {2.1zF 2.1meg 2.1x 2.1e 2.1fFF} {
        refused "*line 11: value \"$value\" has a unit *" -netlist [variant unit [list "VDD out0 5.6e-15" "VDD out0 $value"]]
    }
} -result [lrepeat 5 {1 1 1 {}}]

test symmetry-4.5 {values that are not numbers} -body {
    lmap value {abc f .e-15 1e999} {
        refused "*line 11: value \"$value\" is not a number*" -netlist [variant word [list "VDD out0 5.6e-15" "VDD out0 $value"]]
    }
} -result [lrepeat 4 {1 1 1 {}}]

test symmetry-4.6 {a negative value} -body {
    refused {*line 11: negative value "-5.6e-15"*} -netlist [variant negative {"VDD out0 5.6e-15" "VDD out0 -5.6e-15"}]
} -result {1 1 1 {}}

test symmetry-4.7 {a line that is neither a capacitor nor a device} -body {
    refused {*line 11: not a capacitor or device line: "L1 VDD out0 1n"} -netlist [variant inductor {"Cw5 VDD out0 5.6e-15" "L1 VDD out0 1n"}]
} -result {1 1 1 {}}

test symmetry-4.8 {no such file} -body {
    refused {*absent.spice: no such file} -netlist [file join [temporaryDirectory] absent.spice]
} -result {1 1 1 {}}

test symmetry-4.9 {two subckts and no -cell} -body {
    refused {*: subckts tp_out_stage, tp_quad_gen at lines 2, 7, -cell must pick one} \
        -netlist [file join $cases symmetry_two_cells.spice]
} -result {1 1 1 {}}

test symmetry-4.10 {-cell names no subckt of the file} -body {
    refused {*: no .subckt tp_absent, *} -netlist [file join $cases symmetry_two_cells.spice] -cell tp_absent
} -result {1 1 1 {}}

test symmetry-4.11 {a subckt without phase nets} -body {
    refused {*line 2: no phase nets in the ports of tp_out_stage} \
        -netlist [file join $cases symmetry_two_cells.spice] -cell tp_out_stage
} -result {1 1 1 {}}

test symmetry-4.12 {a subckt without .ends} -body {
    refused {*line 2: .subckt tp_quad_corrector has no .ends} -netlist [variant open {".ends tp_quad_corrector" ""}]
} -result {1 1 1 {}}

test symmetry-4.13 {no -netlist, and an unknown option, are usage errors} -body {
    list [refused {-netlist FILE is needed}] \
        [refused {unknown option "-limit"} -netlist [file join $cases symmetry_even.spice] -limit 0.45]
} -result {{2 1 1 {}} {2 1 1 {}}}

# First corrector layout, extracted
set first [file join $fixtures tp_quad_corrector_first_layout.spice]

test symmetry-5.1 {out0 to ground and to out2 against the capacitors of the file} -body {
    lassign [figures $first] status found
    list $status \
        [expr {[dict get $found cap_out0_ff] eq [format %.4f [expr {5.60422 + 13.4399}]]}] \
        [expr {[dict get $found couple_out0_out2_ff] eq [format %.4f 5.20887]}]
} -result {0 1 1}

# By hand from the file, in fF:
#   ground: out0 5.60422 + 13.4399 = 19.04412, out1 4.63567 + 12.9987 = 17.63437,
#   out2 5.57486 + 13.4924 = 19.06726, out3 4.63426 + 12.9518 = 17.58606,
#   so out2 - out3 = 1.48120; in0 and in2 1.93411, in1 2.92298, in3 2.92300,
#   so in3 - in0 = 0.98889
#   out opposite pairs 5.20887 - 3.52665 = 1.68222, out adjacent pairs
#   1.98433 - 1.33378 = 0.65055, in to out at offset 3 0.13967 - 0 = 0.13967
test symmetry-5.2 {both differences of the first corrector layout} -body {
    lassign [figures $first] status found
    list $status [dict get $found cap_diff_ff] [dict get $found couple_diff_ff]
} -result {0 1.4812 1.6822}

# Nodes by hand, ground of out k plus in k from the sums above, in fF:
#   19.04412 + 1.93411 = 20.97823, 17.63437 + 2.92298 = 20.55735,
#   19.06726 + 1.93411 = 21.00137, 17.58606 + 2.92300 = 20.50906,
#   so node 2 - node 3 = 0.49231. Node 1 prints as 20.5573 because its
#   binary sum lies just under the half.
test symmetry-5.3 {the nodes of the first corrector layout} -body {
    lrange [nodes $first] 0 2
} -result {0 {20.9782 20.5573 21.0014 20.5091} 0.4923}

# Nodes between two abutting correctors
test symmetry-6.1 {in0 and out0 each 0.3 fF heavier add up to 0.6 fF on node 0} -body {
    nodes [file join $cases symmetry_node_same.spice]
} -result {0 {21.5000 20.9000 20.9000 20.9000} 0.6000 0.3000 0.0000}

test symmetry-6.2 {in0 0.3 fF heavier and out0 0.3 fF lighter leave the nodes alike} -body {
    nodes [file join $cases symmetry_node_opposed.spice]
} -result {0 {20.9000 20.9000 20.9000 20.9000} 0.0000 0.3000 0.0000}

# Either side of 0.45 fF, split between input and output so that neither
# group spreads by more than half of it
test symmetry-6.3 {node 1 0.46 fF heavier} -body {
    node_case node_past {in1 0.23 out1 0.23}
} -result {0 {20.9000 21.3600 20.9000 20.9000} 0.4600 0.2300 0.0000}

test symmetry-6.4 {node 1 0.44 fF heavier} -body {
    node_case node_under {in1 0.22 out1 0.22}
} -result {0 {20.9000 21.3400 20.9000 20.9000} 0.4400 0.2200 0.0000}

test symmetry-6.5 {node 3 0.46 fF lighter} -body {
    node_case node_light {in3 -0.23 out3 -0.23}
} -result {0 {20.9000 20.9000 20.9000 20.4400} 0.4600 0.2300 0.0000}

# Four unequal nodes, heaviest first and lightest last, then the reverse
test symmetry-6.6 {nodes falling in port order} -body {
    node_case node_falling {in0 0.2 out0 0.1 in1 0.1 out3 -0.1}
} -result {0 {21.2000 21.0000 20.9000 20.8000} 0.4000 0.2000 0.0000}

test symmetry-6.7 {nodes rising in port order} -body {
    node_case node_rising {out0 -0.1 in2 0.1 in3 0.2 out3 0.1}
} -result {0 {20.8000 20.9000 21.0000 21.2000} 0.4000 0.2000 0.0000}

# Node 0 by hand from the file, in F: in0 to VDD (Cw1), VSS (Cw10) and the
# inner net a_25_112# (Cw18), and out0 to VDD through both pieces (Cw5, Cw6)
# and to VSS (Cw14). Cw19 (in0 to out0__1) and Cw33 (between the pieces of
# out0) stay out. The spread is node 2 less node 1,
#   (8.104e-16 + 1.1205e-15 + 5.6311e-15 + 1.34924e-14)
#   - (7.988e-16 + 1.0917e-15 + 5.5402e-15 + 1.32987e-14) = 0.3250 fF
test symmetry-6.8 {node 0 and the spread of an uneven netlist against its capacitors} -body {
    lassign [nodes [file join $cases symmetry_node_uneven.spice]] status values node_diff
    set node_0 [expr {(8.213e-16 + 1.1342e-15 + 4.12e-17 + 3.1187e-15 + 2.4615e-15 + 1.34211e-14) * 1e15}]
    list $status [lindex $values 0] [format %.4f $node_0] $node_diff
} -result {0 20.9980 20.9980 0.3250}

# Were Cw37 counted, node 0 would gain 2.4 fF, and were Cw38 counted as
# ground, nodes 1 and 3 would gain 0.7 fF.
test symmetry-6.9 {out0 to in0 is within the node and out1 to in3 is coupling, so neither moves a node} -body {
    lassign [figures [file join $cases symmetry_node_joined.spice]] status found
    list {*}[nodes [file join $cases symmetry_node_joined.spice]] \
        [dict get $found couple_in0_out0_ff] [dict get $found couple_in3_out1_ff]
} -result {0 {20.9000 20.9000 20.9000 20.9000} 0.0000 0.0000 1.2000 1.7800 0.7000}

test symmetry-6.10 {a generator with only lo0 to lo270 prints no node lines} -body {
    node_lines -netlist [file join $cases symmetry_two_cells.spice] -cell tp_quad_gen
} -result {0 {} {}}

test symmetry-6.11 {an in group beside a group other than out prints no node lines} -body {
    node_lines -netlist [variant no_out {out lo}]
} -result {0 {} {}}

test symmetry-6.12 {a garbled line in a node case fails with one line and prints no figure} -body {
    set path [makeFile [string map {"VSS out0 1.37e-14" "VSS out01.37e-14"} \
        [slurp [file join $cases symmetry_node_same.spice]]] node_garbled.spice]
    refused {*node_garbled.spice line 19: capacitor with fewer than four fields: "Cw13 VSS out01.37e-14"} -netlist $path
} -result {1 1 1 {}}

# Total of node 0 by hand from symmetry_even.spice: ground of in0 (1.9) and
# out0 (19.0), and every coupling of either to another phase net: in0 to
# in1, in2, in3 (0.047, 0.025, 0.047), in0 to out0 (0.58, once), in0 to
# out1 (0.14), in3 to out0 (0.14), out0 to out1, out2, out3 (1.9, 3.5, 1.9).
test symmetry-7.1 {node total by hand on the even netlist} -body {
    lassign [figures [file join $cases symmetry_even.spice]] status found
    list $status [dict get $found node_total_0_ff] \
        [format %.4f [expr {1.9 + 19.0 + 0.047 + 0.025 + 0.047 + 0.58 + 0.14 + 0.14 + 1.9 + 3.5 + 1.9}]]
} -result {0 29.1790 29.1790}

test symmetry-7.2 {a capacitor between out0 and in0 adds to the total of node 0 once and to no other node} -body {
    lassign [figures [planted same_node "Cplant out0 in0 1f"]] status found
    list $status [lmap k {0 1 2 3} {dict get $found node_total_${k}_ff}] [dict get $found node_0_ff]
} -result {0 {30.1790 29.1790 29.1790 29.1790} 20.9000}

test symmetry-7.3 {a coupling between out1 and in2 adds to the totals of nodes 1 and 2 only} -body {
    lassign [figures [planted across "Cplant out1 in2 0.5f"]] status found
    list $status [lmap k {0 1 2 3} {dict get $found node_total_${k}_ff}] [dict get $found node_diff_ff]
} -result {0 {29.1790 29.6790 29.6790 29.1790} 0.0000}

# Pre-delay chains
set chain_even [file join $cases symmetry_chain_even.spice]

proc chain_variant {name map} {
    global chain_even
    makeFile [string map $map [slurp $chain_even]] $name.spice
}

# Status and both chain differences, with VSS capacitors moved by fF
proc chain_case {name changes} {
    set map {}
    dict for {net change} $changes {
        set value [dict get {clkp 1.28 clkn 1.28 d1_1 0.44 d3_1 0.44 in1 0.53 in3 0.53} $net]
        set old [expr {$value * 1e-15}]
        lappend map "VSS $net [format %g $old]" [format "VSS %s %.2ff" $net [expr {$value + $change}]]
    }
    lassign [figures [chain_variant $name $map]] status found err
    if {$status != 0} {
        return [list $status $found $err]
    }
    list $status [dict get $found chain_diff_ff] [dict get $found chain_total_diff_ff]
}

test symmetry-8.1 {mirrored chains print every net to ground and in total, and read 0} -body {
    figures $chain_even -cell tp_pre_delay
} -result {0 {cap_clkp_ff 1.4600 cap_d1_1_ff 0.7600 cap_in1_ff 0.6500 cap_clkn_ff 1.4600 cap_d3_1_ff 0.7600 cap_in3_ff 0.6500 total_clkp_ff 1.5800 total_d1_1_ff 0.9723 total_in1_ff 0.8138 total_clkn_ff 1.5800 total_d3_1_ff 0.9723 total_in3_ff 0.8138 chain_diff_ff 0.0000 chain_total_diff_ff 0.0000} {}}

test symmetry-8.2 {clkn 0.46 fF heavier and in1 0.44 fF heavier} -body {
    chain_case chain_first {clkn 0.46 in1 0.44}
} -result {0 0.4600 0.4600}

test symmetry-8.3 {clkp 0.44 fF heavier and in3 0.46 fF heavier} -body {
    chain_case chain_last {clkp 0.44 in3 0.46}
} -result {0 0.4600 0.4600}

test symmetry-8.4 {d3_1 0.44 fF lighter alone} -body {
    chain_case chain_inner {d3_1 -0.44}
} -result {0 0.4400 0.4400}

# Total of d1_1 by hand from symmetry_chain_even.spice: VDD (0.32) and VSS
# (0.44), then clkp (0.078), in1 (0.13) and d3_1 (0.0043).
test symmetry-8.5 {total of d1_1 by hand} -body {
    lassign [figures $chain_even] status found
    list $status [dict get $found total_d1_1_ff] [format %.4f [expr {0.32 + 0.44 + 0.078 + 0.13 + 0.0043}]]
} -result {0 0.9723 0.9723}

test symmetry-8.6 {a coupling from clkp to d3_1 moves two totals and no ground figure} -body {
    lassign [figures [chain_variant chain_cross {.ends "Cplant clkp d3_1 0.3f\n.ends"}]] status found
    list $status [dict get $found total_clkp_ff] [dict get $found total_d3_1_ff] \
        [dict get $found chain_diff_ff] [dict get $found chain_total_diff_ff]
} -result {0 1.8800 1.2723 0.0000 0.3000}

test symmetry-8.7 {the same coupling with its mirror image, clkn to d1_1, reads 0} -body {
    lassign [figures [chain_variant chain_crossed {.ends "Cplant clkp d3_1 0.3f\nCmirror clkn d1_1 0.3f\n.ends"}]] status found
    list $status [dict get $found total_clkn_ff] [dict get $found chain_diff_ff] [dict get $found chain_total_diff_ff]
} -result {0 1.8800 0.0000 0.0000}

test symmetry-8.8 {a generator with clkp and clkn beside lo0 to lo270 is read by its phase nets} -body {
    set path [makeFile [string map {inp clkp inn clkn} [slurp [file join $cases symmetry_two_cells.spice]]] clock_ports.spice]
    lassign [figures $path -cell tp_quad_gen] status found
    list $status [dict keys $found]
} -result {0 {cap_lo0_ff cap_lo90_ff cap_lo180_ff cap_lo270_ff couple_lo0_lo90_ff couple_lo0_lo180_ff couple_lo0_lo270_ff couple_lo90_lo180_ff couple_lo90_lo270_ff couple_lo180_lo270_ff cap_diff_ff couple_diff_ff}}

test symmetry-9.1 {a chain net missing from the ports} -body {
    refused {*symmetry_chain_missing.spice line 2: chain net clkn missing from the ports of tp_pre_delay} \
        -netlist [file join $cases symmetry_chain_missing.spice]
} -result {1 1 1 {}}

test symmetry-9.2 {an inner net with no partner in the other chain} -body {
    refused {*symmetry_chain_unpaired.spice: chain net d1_1 has no d3_1 to pair with} \
        -netlist [file join $cases symmetry_chain_unpaired.spice]
} -result {1 1 1 {}}

test symmetry-9.3 {a garbled value} -body {
    refused {*symmetry_chain_garbled.spice line 21: value ".e-16" is not a number: "Cw10 VSS d3_1 .e-16"} \
        -netlist [file join $cases symmetry_chain_garbled.spice]
} -result {1 1 1 {}}

test symmetry-9.4 {a capacitor line with three fields} -body {
    refused {*line 22: capacitor with fewer than four fields: "Cw11 VSS in15.3e-16"} \
        -netlist [chain_variant chain_fields {"VSS in1 5.3e-16" "VSS in15.3e-16"}]
} -result {1 1 1 {}}

test symmetry-9.5 {chains that skip an inner pair} -body {
    refused {*: the chains skip d1_1 and d3_1} -netlist [chain_variant chain_gap {d1_1 d1_2 d3_1 d3_2}]
} -result {1 1 1 {}}

test symmetry-9.6 {a chain net with no capacitor} -body {
    refused {*: no capacitance on in3} -netlist [chain_variant chain_bare {
        "Cw6 VDD in3 1.2e-16" "" "Cw12 VSS in3 5.3e-16" "" "Cw19 clkn in3 3.1e-17" ""
        "Cw21 d3_1 in3 1.3e-16" "" "Cw23 in1 in3 2.8e-18" ""}]
} -result {1 1 1 {}}

cleanupTests
