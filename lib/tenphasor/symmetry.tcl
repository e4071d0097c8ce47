# tenphasor symmetry: capacitance and coupling of the phase nets of an
# extracted netlist, or of the two chains of a pre-delay cell

package require Tcl 8.6
package require tenphasor::cli

namespace eval ::tenphasor::symmetry {
    namespace export read_netlist sums differences nodes chain_sums chain_differences main

    variable options {
        netlist {path ""}
        cell    {value ""}
    }

    # Accepted endings of a value and their factor to fF. A lone f is femto,
    # as in SPICE, so 2.1e-15F reads as 2.1e-30 F and not as farads.
    variable suffixes {
        "" 1e15  f 1  ff 1  p 1e3  pf 1e3  n 1e6  nf 1e6  u 1e9  uf 1e9  m 1e12  mf 1e12
    }
}

# Reads one subckt of a flat extracted netlist. Returns a dict of kind,
# path, cell and capacitors (each {line net net fF}, pieces folded). A
# phase reading adds phase (the phase nets in port order) and groups (each
# four nets in phase order), a chain reading nets (both chains from the
# clock to the output) and pairs (the nets that mirror each other).
proc ::tenphasor::symmetry::read_netlist {path {cell ""}} {
    set subckt [ReadSubckt $path $cell]
    if {[IsChain [dict get $subckt ports]]} {
        return [ReadChain $subckt]
    }
    ReadPhase $subckt
}

# The subckt picked, with the file's lines and the subckt's header
proc ::tenphasor::symmetry::ReadSubckt {path cell} {
    if {![file isfile $path]} {
        return -code error "symmetry: $path: no such file"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        return -code error "symmetry: $path: cannot read: $message"
    }

    # Lines with their continuations
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                return -code error "symmetry: $path line $number: continuation with no line before it: \"$line\""
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # The subckt
    set starts {}
    set names {}
    set index 0
    foreach entry $lines {
        set words [regexp -all -inline {\S+} [lindex $entry 1]]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            lappend names [lindex $words 1]
            if {$cell eq "" || [string equal -nocase [lindex $words 1] $cell]} {
                lappend starts $index
            }
        }
        incr index
    }
    if {[llength $starts] == 0} {
        if {$cell eq ""} {
            return -code error "symmetry: $path: no .subckt"
        }
        return -code error "symmetry: $path: no .subckt $cell, only [join $names {, }]"
    }
    if {[llength $starts] > 1} {
        set numbers [lmap start $starts {lindex $lines $start 0}]
        if {$cell eq ""} {
            return -code error "symmetry: $path: subckts [join $names {, }] at lines [join $numbers {, }], -cell must pick one"
        }
        return -code error "symmetry: $path: .subckt $cell at lines [join $numbers {, }]"
    }
    set start [lindex $starts 0]
    lassign [lindex $lines $start] at header
    set words [regexp -all -inline {\S+} $header]
    dict create path $path lines $lines start $start at $at \
        name [lindex $words 1] ports [lrange $words 2 end]
}

# A subckt with a port clkp or clkn and no phase 0 net (in0, out0, lo0) is
# a pre-delay cell
proc ::tenphasor::symmetry::IsChain {ports} {
    expr {("clkp" in $ports || "clkn" in $ports) && [lsearch -regexp $ports {\D0$}] < 0}
}

# Phase nets of the ports, in groups of four
proc ::tenphasor::symmetry::ReadPhase {subckt} {
    dict with subckt {}

    # Phase nets by name
    set found [dict create]
    foreach port $ports {
        if {[regexp {^(.*\D)(0|1|2|3|90|180|270)$} $port -> prefix suffix]} {
            dict lappend found $prefix $suffix
        }
    }
    set groups {}
    dict for {prefix present} $found {
        if {[lsearch -regexp $present {^(90|180|270)$}] >= 0} {
            set wanted {0 90 180 270}
        } else {
            set wanted {0 1 2 3}
        }
        set missing [lmap suffix $wanted {
            if {$suffix in $present} continue
            string cat $prefix $suffix
        }]
        if {[llength $missing] > 0} {
            return -code error "symmetry: $path line $at: phase net [join $missing {, }] missing from the ports of $name"
        }
        foreach suffix $present {
            if {$suffix ni $wanted} {
                return -code error "symmetry: $path line $at: port $prefix$suffix mixes with $prefix[lindex $wanted 1] in the ports of $name"
            }
        }
        lappend groups [lmap suffix $wanted {string cat $prefix $suffix}]
    }
    if {[llength $groups] == 0} {
        return -code error "symmetry: $path line $at: no phase nets in the ports of $name"
    }
    set phase [lmap port $ports {
        if {$port ni [concat {*}$groups]} continue
        set port
    }]
    dict create kind phase path $path cell $name phase $phase groups $groups \
        capacitors [Capacitors $subckt]
}

# Nets of the two chains, from clkp through d1_1 and on to in1 and from
# clkn through d3_1 and on to in3, each paired with its mirror image
proc ::tenphasor::symmetry::ReadChain {subckt} {
    dict with subckt {}
    foreach net {clkp clkn in1 in3} {
        if {$net ni $ports} {
            return -code error "symmetry: $path line $at: chain net $net missing from the ports of $name"
        }
    }
    set capacitors [Capacitors $subckt]

    # Inner nets, from the capacitors that reach them
    set inner [dict create 1 {} 3 {}]
    foreach capacitor $capacitors {
        foreach net [lrange $capacitor 1 2] {
            if {[regexp {^d([13])_([0-9]+)$} $net -> side index] && $index ni [dict get $inner $side]} {
                dict lappend inner $side $index
            }
        }
    }
    foreach {side other} {1 3 3 1} {
        foreach index [dict get $inner $side] {
            if {$index ni [dict get $inner $other]} {
                return -code error "symmetry: $path: chain net d${side}_$index has no d${other}_$index to pair with"
            }
        }
    }
    set indices [lsort -integer [dict get $inner 1]]
    for {set index 1} {$index <= [llength $indices]} {incr index} {
        if {[lindex $indices $index-1] != $index} {
            return -code error "symmetry: $path: the chains skip d1_$index and d3_$index"
        }
    }

    set pairs [list {clkp clkn}]
    foreach index $indices {
        lappend pairs [list d1_$index d3_$index]
    }
    lappend pairs {in1 in3}
    set nets [concat [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}]]
    dict create kind chain path $path cell $name nets $nets pairs $pairs capacitors $capacitors
}

# Capacitors of the subckt up to .ends
proc ::tenphasor::symmetry::Capacitors {subckt} {
    variable suffixes
    dict with subckt {}
    set capacitors {}
    set ended 0
    foreach entry [lrange $lines $start+1 end] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".ends"} {
            set ended 1
            break
        }
        switch -- [string index $first 0] {
            x - m - r {
                continue
            }
            c {}
            default {
                return -code error "symmetry: $path line $number: not a capacitor or device line: \"$line\""
            }
        }
        if {[llength $words] < 4} {
            return -code error "symmetry: $path line $number: capacitor with fewer than four fields: \"$line\""
        }
        set value [lindex $words 3]
        if {![regexp -nocase {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?)(.*)$} $value -> figure - - suffix]
                || [scan $figure %g figure] != 1 || abs($figure) == Inf} {
            return -code error "symmetry: $path line $number: value \"$value\" is not a number: \"$line\""
        }
        set suffix [string tolower $suffix]
        if {![dict exists $suffixes $suffix]} {
            return -code error "symmetry: $path line $number: value \"$value\" has a unit other than f, p, n, u or m with an optional F: \"$line\""
        }
        if {$figure < 0} {
            return -code error "symmetry: $path line $number: negative value \"$value\": \"$line\""
        }

        # Resistance extraction splits a net into NET__piece
        set nets {}
        foreach net [lrange $words 1 2] {
            set cut [string first __ $net 1]
            if {$cut > 0} {
                set net [string range $net 0 $cut-1]
            }
            lappend nets $net
        }
        lappend capacitors [list $number {*}$nets [expr {$figure * [dict get $suffixes $suffix]}]]
    }
    if {!$ended} {
        return -code error "symmetry: $path line $at: .subckt $name has no .ends"
    }
    return $capacitors
}

# Capacitance of each phase net to ground (any net that is not a phase net)
# and between each pair of phase nets in port order, in fF
proc ::tenphasor::symmetry::sums {reading} {
    set phase [dict get $reading phase]
    set ground [dict create]
    set coupling [dict create]
    foreach net $phase {
        dict set ground $net 0.0
    }
    foreach net $phase {
        foreach other [lrange $phase [lsearch -exact $phase $net]+1 end] {
            dict set coupling [list $net $other] 0.0
        }
    }

    set touched {}
    foreach capacitor [dict get $reading capacitors] {
        lassign $capacitor number first second value
        set ends [lmap net [list $first $second] {expr {$net in $phase}}]
        if {$ends eq "1 1"} {
            # A capacitor between two pieces of one net is neither.
            if {$first eq $second} {
                continue
            }
            if {[lsearch -exact $phase $first] > [lsearch -exact $phase $second]} {
                lassign [list $second $first] first second
            }
            dict set coupling [list $first $second] [expr {[dict get $coupling [list $first $second]] + $value}]
            lappend touched $first $second
        } elseif {$ends eq "1 0"} {
            dict set ground $first [expr {[dict get $ground $first] + $value}]
            lappend touched $first
        } elseif {$ends eq "0 1"} {
            dict set ground $second [expr {[dict get $ground $second] + $value}]
            lappend touched $second
        }
    }
    foreach net $phase {
        if {$net ni $touched} {
            return -code error "symmetry: [dict get $reading path]: no capacitance on $net"
        }
    }
    dict create ground $ground coupling $coupling
}

# Largest spread of ground capacitance within a group of four, and largest
# spread of coupling within a class of pairs that the rotation k -> k+1
# maps onto each other. Returns {cap_diff couple_diff} in fF.
proc ::tenphasor::symmetry::differences {groups figures} {
    set ground [dict get $figures ground]
    set coupling [dict get $figures coupling]

    # Ground capacitance
    set cap_diff 0.0
    foreach group $groups {
        set values [lmap net $group {dict get $ground $net}]
        set cap_diff [expr {max($cap_diff, [::tcl::mathfunc::max {*}$values] - [::tcl::mathfunc::min {*}$values])}]
    }

    # Classes of pairs
    set classes {}
    foreach group $groups {
        lappend classes [lmap k {0 1 2 3} {list [lindex $group $k] [lindex $group [expr {($k + 1) % 4}]]}]
        lappend classes [list [lmap k {0 2} {lindex $group $k}] [lmap k {1 3} {lindex $group $k}]]
    }
    set count [llength $groups]
    for {set one 0} {$one < $count} {incr one} {
        for {set two [expr {$one + 1}]} {$two < $count} {incr two} {
            foreach offset {0 1 2 3} {
                lappend classes [lmap k {0 1 2 3} {
                    list [lindex $groups $one $k] [lindex $groups $two [expr {($k + $offset) % 4}]]
                }]
            }
        }
    }

    # Coupling within each class
    set couple_diff 0.0
    foreach class $classes {
        set values [lmap pair $class {
            if {![dict exists $coupling $pair]} {
                set pair [lreverse $pair]
            }
            dict get $coupling $pair
        }]
        set couple_diff [expr {max($couple_diff, [::tcl::mathfunc::max {*}$values] - [::tcl::mathfunc::min {*}$values])}]
    }
    list $cap_diff $couple_diff
}

# Each node that out k of one cell forms with in k of the next, for a cell
# abutting its own copy, in phase order, as {ground total}. The total adds
# every coupling of out k or in k to another phase net, one between out k
# and in k counted once. Empty unless the ports hold an in and an out group.
proc ::tenphasor::symmetry::nodes {groups figures} {
    set ground [dict get $figures ground]
    set found [dict create]
    foreach group $groups {
        dict set found [string range [lindex $group 0] 0 end-1] $group
    }
    if {![dict exists $found in] || ![dict exists $found out]} {
        return {}
    }

    # A capacitor from out k to in k lies within the node, and one from out k
    # to in j is coupling, so neither is in the ground figures summed here.
    lmap input [dict get $found in] output [dict get $found out] {
        set node [expr {[dict get $ground $input] + [dict get $ground $output]}]
        set total $node
        dict for {pair value} [dict get $figures coupling] {
            if {$input in $pair || $output in $pair} {
                set total [expr {$total + $value}]
            }
        }
        list $node $total
    }
}

# Capacitance of each chain net to ground (any net outside the chains) and
# its total with every coupling to another chain net, in fF
proc ::tenphasor::symmetry::chain_sums {reading} {
    set figures [sums [dict replace $reading phase [dict get $reading nets]]]
    set total [dict get $figures ground]
    dict for {pair value} [dict get $figures coupling] {
        foreach net $pair {
            dict set total $net [expr {[dict get $total $net] + $value}]
        }
    }
    dict create ground [dict get $figures ground] total $total
}

# Largest difference within a pair, to ground and in total, in fF
proc ::tenphasor::symmetry::chain_differences {pairs figures} {
    set result {}
    foreach kind {ground total} {
        set values [dict get $figures $kind]
        set largest 0.0
        foreach pair $pairs {
            lassign $pair first second
            set largest [expr {max($largest, abs([dict get $values $first] - [dict get $values $second]))}]
        }
        lappend result $largest
    }
    return $result
}

proc ::tenphasor::symmetry::main {arguments} {
    variable options
    set settings [::tenphasor::cli::options symmetry $options $arguments]
    if {[dict get $settings netlist] eq ""} {
        ::tenphasor::cli::usage_error "symmetry: -netlist FILE is needed"
    }

    set reading [read_netlist [dict get $settings netlist] [dict get $settings cell]]
    if {[dict get $reading kind] eq "chain"} {
        set figures [chain_sums $reading]
        lassign [chain_differences [dict get $reading pairs] $figures] chain_diff chain_total_diff
        foreach kind {ground total} prefix {cap total} {
            dict for {net value} [dict get $figures $kind] {
                puts [format "%s_%s_ff = %.4f" $prefix $net $value]
            }
        }
        puts [format "chain_diff_ff = %.4f" $chain_diff]
        puts [format "chain_total_diff_ff = %.4f" $chain_total_diff]
        return
    }
    set figures [sums $reading]
    lassign [differences [dict get $reading groups] $figures] cap_diff couple_diff
    set nodes [nodes [dict get $reading groups] $figures]

    dict for {net value} [dict get $figures ground] {
        puts [format "cap_%s_ff = %.4f" $net $value]
    }
    dict for {pair value} [dict get $figures coupling] {
        puts [format "couple_%s_%s_ff = %.4f" {*}$pair $value]
    }
    puts [format "cap_diff_ff = %.4f" $cap_diff]
    puts [format "couple_diff_ff = %.4f" $couple_diff]
    if {[llength $nodes] > 0} {
        foreach which {0 1} format {"node_%d_ff = %.4f" "node_total_%d_ff = %.4f"} {
            set k 0
            foreach node $nodes {
                puts [format $format $k [lindex $node $which]]
                incr k
            }
        }
        set grounds [lmap node $nodes {lindex $node 0}]
        set node_diff [expr {[::tcl::mathfunc::max {*}$grounds] - [::tcl::mathfunc::min {*}$grounds]}]
        puts [format "node_diff_ff = %.4f" $node_diff]
    }
}

package provide tenphasor::symmetry 0.1
