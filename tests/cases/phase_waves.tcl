# Phase and output-stage bench decks driven by ideal PWL outputs in place of the block

namespace eval ::phase_waves {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable outputs {lo0 lo90 lo180 lo270}
    variable edge 20e-12
}
lappend auto_path [file join $::phase_waves::root lib]
package require tenphasor::spice

# The parameter lines, the .tran line and the control blocks of a bench in
# benches/, with the files it includes from the project
proc ::phase_waves::bench_parts {name} {
    variable root
    set bench [file join $root benches $name]
    set channel [open $bench r]
    set text [read $channel]
    close $channel

    # included files, as signoff and the tool read them
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> relative]} {
            set channel [open [file join $root $relative] r]
            lappend lines {*}[split [read $channel] \n]
            close $channel
        } else {
            lappend lines $line
        }
    }

    set parameters {}
    set saves {}
    set tran ""
    set control {}
    set inside 0
    foreach line $lines {
        if {[regexp {^\.control\s*$} $line]} {
            set inside 1
        }
        if {$inside} {
            lappend control $line
            if {[regexp {^\.endc\s*$} $line]} {
                set inside 0
            }
        } elseif {[regexp {^\.(cs)?param\s} $line]} {
            lappend parameters $line
        } elseif {[regexp {^\.save\s} $line]} {
            lappend saves $line
        } elseif {[regexp {^\.tran\s} $line]} {
            set tran $line
        }
    }
    if {$tran eq "" || [llength $control] == 0 || $inside} {
        error "$bench has no .tran line or no whole .control block"
    }
    set control [join $control \n]
    return [dict create parameters $parameters saves $saves tran $tran control $control]
}

# Numeric value of a SPICE expression over plain numeric .param values
proc ::phase_waves::evaluate {expression values} {
    set expression [string trim $expression "{}"]
    regsub -all {\m[A-Za-z_]\w*} $expression {[dict get $values &]} expression
    expr [subst $expression]
}

# PWL points of one output. Pulse m is centred at
# P*(m + 0.4 + (phase + pattern(m))/360), so with the default phases the
# rising crossings sit at 0.15, 0.4, 0.65 and 0.9 of each period, well clear
# of the window edges, which fall on whole input periods. levels gives the
# low and high voltages, overshoot a spike of that percent of vdd past the
# new level just after each edge, and sag a high level that falls to that
# percent of vdd at the pulse centre.
proc ::phase_waves::points {period phase duty pattern until vdd end
        {levels {}} {overshoot 0} {sag ""}} {
    variable edge
    if {$levels eq ""} {
        set levels [list 0 $vdd]
    }
    lassign $levels low high
    set spike [expr {$overshoot/100.0*$vdd}]
    set width [expr {$duty/100.0*$period}]
    set points [list 0 $low]
    set last 0.0
    for {set m 0} {1} {incr m} {
        set shift [lindex $pattern [expr {$m % [llength $pattern]}]]
        set centre [expr {$period*($m + 0.4 + ($phase + $shift)/360.0)}]
        set rise [expr {$centre - $width/2.0 - $edge/2.0}]
        set fall [expr {$centre + $width/2.0 - $edge/2.0}]
        if {$rise > $end || ($until ne "" && $rise > $until)} {
            break
        }
        if {$rise <= $last} {
            continue
        }
        set pulse [list $rise $low]
        if {$spike > 0} {
            lappend pulse [expr {$rise + $edge}] [expr {$high + $spike}] \
                [expr {$rise + 2*$edge}] $high
        } else {
            lappend pulse [expr {$rise + $edge}] $high
        }
        if {$sag ne ""} {
            lappend pulse $centre [expr {$sag/100.0*$vdd}]
        }
        lappend pulse $fall $high
        if {$spike > 0} {
            lappend pulse [expr {$fall + $edge}] [expr {$low - $spike}] \
                [expr {$fall + 2*$edge}] $low
            set last [expr {$fall + 2*$edge}]
        } else {
            lappend pulse [expr {$fall + $edge}] $low
            set last [expr {$fall + $edge}]
        }
        foreach {time level} $pulse {
            lappend points [format %.10e $time] $level
        }
    }
    return $points
}

# Writes deck.sp into a fresh run folder and returns the deck's path.
# The output options take a dict keyed by lo0 lo90 lo180 lo270:
#   -phase    absolute phase in degrees of the output's own period
#   -duty     duty cycle in percent
#   -scale    output period over the input period
#   -pattern  degrees added pulse by pulse, cycled
#   -flat     level in volts held for the whole run
#   -until    input periods after which the output stops switching
#   -levels   low and high voltage
#   -overshoot  spike past the new level after each edge, percent of vdd
#   -sag      level at the pulse centre, percent of vdd
# The others take one value:
#   -bench    deck in benches/, phase.sp unless given
#   -set      dict of deck parameters, set after the deck's own
#   -stop     SPICE expression in place of the stop time of the .tran line
#   -corners  corners of a quiet PWL source, which changes only the number
#             of time points
#   -frequency, -vdd, -load (ohms)
#   -chain    a fake generator xdut with a pre-delay chain, as a dict: duty of
#             clkp and clkn in percent (50 unless given), and in1 and in3 each
#             as {rise DEGREES fall DEGREES}, the delay of each edge after the
#             same edge of clkp or clkn, or as {flat VOLTS}
proc ::phase_waves::deck {folder args} {
    variable outputs

    set options [dict create -frequency 860e6 -vdd 1.8 -load 324 \
        -phase {lo0 0 lo90 90 lo180 180 lo270 270} -duty {} -scale {} \
        -pattern {} -flat {} -until {} -levels {} -overshoot {} -sag {} -stop "" \
        -corners 0 -bench phase.sp -set {} -chain {}]
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "unknown option \"$name\""
        }
        if {$name eq "-phase"} {
            set value [dict merge [dict get $options -phase] $value]
        }
        dict set options $name $value
    }
    set frequency [dict get $options -frequency]
    set vdd [dict get $options -vdd]
    set parts [bench_parts [dict get $options -bench]]

    # run length from the bench's own .tran
    set values [dict create f $frequency vdd $vdd]
    foreach line [dict get $parts parameters] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    set tran [dict get $parts tran]
    set field {(?:\{[^\}]*\}|\S+)}
    if {![regexp "^\\.tran\\s+$field\\s+($field)" $tran -> stop]} {
        error "cannot read the stop time of \"$tran\""
    }
    set end [expr {[evaluate $stop $values] + 4.0/$frequency}]
    if {[dict get $options -stop] ne ""} {
        regsub "^(\\.tran\\s+$field\\s+)$field" $tran \
            "\\1\{[dict get $options -stop]\}" tran
    }

    set lines [list "Bench on ideal outputs, case [file tail $folder]" \
        ".param vdd=$vdd" ".param f=$frequency" {*}[dict get $parts parameters]]
    dict for {name value} [dict get $options -set] {
        lappend lines ".param $name = $value"
    }
    lappend lines ""

    # outputs
    foreach out $outputs {
        if {[dict exists $options -flat $out]} {
            lappend lines "V$out $out 0 [dict get $options -flat $out]"
            continue
        }
        set scale 1.0
        if {[dict exists $options -scale $out]} {
            set scale [dict get $options -scale $out]
        }
        set duty 50.0
        if {[dict exists $options -duty $out]} {
            set duty [dict get $options -duty $out]
        }
        set pattern 0
        if {[dict exists $options -pattern $out]} {
            set pattern [dict get $options -pattern $out]
        }
        set until ""
        if {[dict exists $options -until $out]} {
            set until [expr {[dict get $options -until $out]/$frequency}]
        }
        set shape {}
        foreach {name default} {-levels {} -overshoot 0 -sag {}} {
            lappend shape [expr {[dict exists $options $name $out]
                ? [dict get $options $name $out] : $default}]
        }
        set points [points [expr {$scale/$frequency}] [dict get $options -phase $out] \
            $duty $pattern $until $vdd $end {*}$shape]
        lappend lines "V$out $out 0 PWL("
        foreach {time level} $points {
            lappend lines "+ $time $level"
        }
        lappend lines "+ )"
    }

    # clkp and clkn, and a generator holding in1 and in3
    set chain [dict get $options -chain]
    if {[dict size $chain] > 0} {
        lappend lines {*}[chain_lines $chain $frequency $vdd $end] ""
    }

    # quiet source, corners off the period grid
    set corners [dict get $options -corners]
    if {$corners > 0} {
        lappend lines "Vquiet quiet 0 PWL("
        for {set n 1} {$n <= $corners} {incr n} {
            lappend lines "+ [format %.10e [expr {($n - 0.37)*$end/($corners + 1)}]] 0"
        }
        lappend lines "+ )"
    }

    # supply, 1.8 V into 324 ohm is 10.000 mW
    lappend lines "Vdd vdd 0 {vdd}" "Rload vdd 0 [dict get $options -load]" "" \
        {*}[dict get $parts saves] $tran "" [dict get $parts control] .end

    ::tenphasor::spice::folder $folder
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# One PWL source, named and on its own node, from a list of points
proc ::phase_waves::pwl {name node points} {
    set lines [list "V$name $node 0 PWL("]
    foreach {time level} $points {
        lappend lines "+ $time $level"
    }
    lappend lines "+ )"
    return $lines
}

# clkp and clkn at the input period, clkp centred like lo0 and clkn half a
# period later, and the subckt xdut whose nets in1 and in3 follow them
proc ::phase_waves::chain_lines {chain frequency vdd end} {
    set period [expr {1.0/$frequency}]
    set duty 50.0
    if {[dict exists $chain duty]} {
        set duty [dict get $chain duty]
    }
    set lines {}
    set inner {}
    foreach clock {clkp clkn} node {in1 in3} phase {0 180} {
        lappend lines {*}[pwl $clock $clock [points $period $phase $duty 0 "" $vdd $end]]
        if {![dict exists $chain $node]} {
            error "-chain has no $node"
        }
        set shape [dict get $chain $node]
        if {[dict exists $shape flat]} {
            lappend inner "V$node $node 0 [dict get $shape flat]"
            continue
        }

        # The pulse moves by the mean of the two delays and widens by their difference.
        set rise [dict get $shape rise]
        set fall [dict get $shape fall]
        set centre [expr {$phase + ($rise + $fall)/2.0}]
        set width [expr {$duty + ($fall - $rise)/3.6}]
        lappend inner {*}[pwl $node $node [points $period $centre $width 0 "" $vdd $end]]
    }
    lappend lines "Xdut clkp clkn tp_fake_chain" ".subckt tp_fake_chain clkp clkn" \
        {*}$inner ".ends"
    return $lines
}

proc phase_case_deck {folder args} {
    ::phase_waves::deck $folder {*}$args
}
