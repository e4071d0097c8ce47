# Edge-table check of the corrector netlist

package require Tcl 8.6

# Run as a script, the package folder is not yet on auto_path.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lappend ::auto_path [file dirname [file dirname [file normalize [info script]]]]
}
package require tenphasor::cli
package require tenphasor::record

namespace eval ::tenphasor::topology {
    namespace export check main

    variable ports {in0 in1 in2 in3 out0 out1 out2 out3 VDD VSS}
    variable inputs {in0 in1 in2 in3 out0 out1 out2 out3}
    variable outputs {out0 out1 out2 out3}

    # Rows of equation 2 in "Analysis and Design of Open-Loop Multiphase
    # Local-Oscillator Generator for Wireless Applications" (Section II-A),
    # written as input net -> output net per set. We keep this table apart
    # from the emitter's, so the two cannot share a mistake.
    variable edges {
        A {out1 out0  out2 out0  out2 out1  out3 out1  out0 out2  out3 out2  out0 out3  out1 out3}
        B {out3 out0  out0 out1  out1 out2  out2 out3}
        C {in0 out0  in1 out1  in2 out2  in3 out3}
    }

    variable options {
        netlist {path ""}
        cell    {value ""}
        cells   {path cells}
        record  {path design/quad_gen.tcl}
    }
}

# Reads the netlist text into a dict of {input output cell} -> line
# numbers, appending every line it cannot accept to the problems variable.
proc ::tenphasor::topology::Parse {text cell problemsVar} {
    upvar 1 $problemsVar problems
    variable ports
    variable inputs
    variable outputs

    set found [dict create]
    set names [dict create]
    set state before
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        # Subcircuit frame
        if {$first eq ".subckt"} {
            if {$state ne "before"} {
                lappend problems "line $number: second .subckt"
            } elseif {[lindex $words 1] ne $cell} {
                lappend problems "line $number: subckt \"[lindex $words 1]\" is not $cell"
            } elseif {[lrange $words 2 end] ne $ports} {
                lappend problems "line $number: ports \"[lrange $words 2 end]\" are not \"$ports\""
            }
            set state inside
            continue
        }
        if {$first eq ".ends"} {
            if {$state ne "inside"} {
                lappend problems "line $number: .ends without .subckt"
            }
            set state after
            continue
        }
        if {$state ne "inside"} {
            lappend problems "line $number: \"$line\" is outside the subckt"
            continue
        }

        # Instance line
        if {[lsearch -glob -nocase [lrange $words 1 end] m=*] >= 0} {
            lappend problems "line $number: instance carries m=, units must be repeated instances"
            continue
        }
        if {[llength $words] != 6 || ![string match -nocase x* $first]
                || [string first = $line] >= 0} {
            lappend problems "line $number: not an instance \"x<name> <in> <out> VDD VSS <cell>\": \"$line\""
            continue
        }
        lassign $words name input output supply ground unit
        if {$supply ne "VDD" || $ground ne "VSS"} {
            lappend problems "line $number: supplies \"$supply $ground\" are not \"VDD VSS\""
            continue
        }
        if {$input ni $inputs} {
            lappend problems "line $number: input \"$input\" is not a corrector node"
            continue
        }
        if {$output ni $outputs} {
            lappend problems "line $number: output \"$output\" is not a corrector output"
            continue
        }
        set key [string tolower $name]
        if {[dict exists $names $key]} {
            lappend problems "line $number: instance $name repeats line [dict get $names $key]"
            continue
        }
        dict set names $key $number
        dict lappend found [list $input $output $unit] $number
    }

    if {$state eq "before"} {
        lappend problems "no .subckt $cell"
    } elseif {$state eq "inside"} {
        lappend problems "no .ends for $cell"
    }
    return $found
}

proc ::tenphasor::topology::Lines {numbers} {
    if {[llength $numbers] == 1} {
        return "line $numbers"
    }
    return "lines [join $numbers {, }]"
}

# Returns the list of problems, empty when the netlist of one corrector
# cell matches the edge table and the record's cells and unit counts. The
# cell may be left out when the record has one corrector sizing.
proc ::tenphasor::topology::check {path record {cell ""}} {
    variable edges
    set correctors [::tenphasor::record::correctors $record]
    if {$cell eq ""} {
        if {[dict size $correctors] != 1} {
            return [list "the record has [dict size $correctors] corrector cells, name one"]
        }
        set cell [lindex [dict keys $correctors] 0]
    }
    if {![dict exists $correctors $cell]} {
        return [list "the record has no corrector cell $cell"]
    }
    set sets [dict get $correctors $cell sets]

    if {![file isfile $path]} {
        return [list "no such file"]
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
    } message]} {
        return [list "cannot read: $message"]
    }
    if {[string trim $text] eq ""} {
        return [list "file is empty"]
    }

    set problems {}
    set found [Parse $text $cell problems]
    if {"no .subckt $cell" in $problems} {
        return $problems
    }

    set expected [dict create]
    dict for {set pairs} $edges {
        set unit [dict get $sets $set]
        foreach {input output} $pairs {
            dict set expected [list $input $output [dict get $unit cell]] \
                [list $set [dict get $unit units]]
        }
    }

    # Expected edges
    set used {}
    dict for {edge entry} $expected {
        lassign $edge input output cell
        lassign $entry set units
        set label "set $set edge $input->$output"

        if {[dict exists $found $edge]} {
            set count [llength [dict get $found $edge]]
            if {$count < $units} {
                lappend problems "$label has $count of $units $cell units, an instance is missing"
            } elseif {$count > $units} {
                lappend problems "$label has $count $cell units, $units expected"
            }
            lappend used $edge
            continue
        }

        set reverse [list $output $input $cell]
        if {[dict exists $found $reverse] && ![dict exists $expected $reverse]} {
            lappend problems "$label is reversed, wired $output->$input at [Lines [dict get $found $reverse]]"
            lappend used $reverse
            continue
        }

        set other {}
        dict for {candidate lines} $found {
            lassign $candidate from to type
            if {$from eq $input && $to eq $output && $candidate ni $used
                    && ![dict exists $expected $candidate]} {
                set other $candidate
                break
            }
        }
        if {$other ne ""} {
            lappend problems "$label uses [lindex $other 2] at [Lines [dict get $found $other]], set $set needs $cell"
            lappend used $other
            continue
        }

        lappend problems "$label ($cell) is missing"
    }

    # Edges nobody asked for
    dict for {edge lines} $found {
        if {$edge ni $used && ![dict exists $expected $edge]} {
            lassign $edge input output cell
            lappend problems "extra edge $input->$output ($cell) at [Lines $lines]"
        }
    }
    return $problems
}

# Command-line form. Prints every problem and returns the exit status: 0
# when clean, 1 with problems, 2 for a bad option or record.
proc ::tenphasor::topology::main {arguments} {
    variable options
    if {[catch {
        set given [::tenphasor::cli::options topology $options $arguments]
        set record [::tenphasor::record::read_file [dict get $given record]]
    } message details]} {
        if {[lindex [dict get $details -errorcode] 0] ne "TENPHASOR"} {
            return -options $details $message
        }
        puts stderr "topology: $message"
        return 2
    }

    # One netlist, or every corrector cell of the record in the folder
    set netlist [dict get $given netlist]
    if {$netlist ne ""} {
        set checks [list $netlist [dict get $given cell]]
    } else {
        set checks {}
        foreach cell [dict keys [::tenphasor::record::correctors $record]] {
            lappend checks [file join [dict get $given cells] $cell.spice] $cell
        }
    }
    set status 0
    foreach {path cell} $checks {
        foreach problem [check $path $record $cell] {
            puts "$path: $problem"
            set status 1
        }
    }
    return $status
}

package provide tenphasor::topology 0.1

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::tenphasor::topology::main $::argv]
}
