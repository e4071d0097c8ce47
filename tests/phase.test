# Phase and output-stage benches: their control blocks on ideal PWL outputs

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root tests cases phase_waves.tcl]

set cases [file join [temporaryDirectory] phase_cases]
file delete -force $cases

# Writes a case and runs ngspice in its folder, returns {status stdout stderr}
proc simulate {name args} {
    global cases
    set folder [file join $cases $name]
    file delete -force $folder
    phase_case_deck $folder {*}$args
    set here [pwd]
    set status 0
    cd $folder
    try {
        exec ngspice -b -r deck.raw deck.sp >run.out 2>run.err
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
    }
    list $status [slurp [file join $folder run.out]] [slurp [file join $folder run.err]]
}

# The "name = number" lines of a run that must succeed
proc figures {name args} {
    lassign [simulate $name {*}$args] status out err
    if {$status != 0} {
        set reason [lsearch -inline -glob [split $out \n] Error:*]
        error "case $name: ngspice exited with $status ($reason)"
    }
    return [::tenphasor::spice::figures $out]
}

# Figures that miss their value, given as name value tolerance triples
proc misses {found args} {
    set missed {}
    foreach {key value tolerance} $args {
        if {![dict exists $found $key]} {
            lappend missed "no $key"
        } elseif {abs([dict get $found $key] - $value) > $tolerance} {
            lappend missed "$key = [dict get $found $key], expected $value within $tolerance"
        }
    }
    return $missed
}

# Exit status nonzero, an error line from the bench, no figures
proc refusal {name args} {
    lassign [simulate $name {*}$args] status out err
    list [expr {$status != 0}] [regexp -line {^Error: phase bench: } $out] \
        [regexp -line {^err_max_deg = } $out]
}

# Time points of a run, from the header of its raw file
proc time_points {name} {
    global cases
    set channel [open [file join $cases $name deck.raw] r]
    fconfigure $channel -translation binary
    set header [read $channel 4096]
    close $channel
    regexp {No\. Points:\s*(\d+)} $header -> count
    return $count
}

# Signed errors
test phase-lag {lo90 lagging lo0 by 91 degrees reads +1} -body {
    misses [figures lag -phase {lo90 91}] \
        err_90_deg 1 0.01 err_180_deg 0 0.01 err_270_deg 0 0.01 err_max_deg 1 0.01
} -result {}

test phase-lead {lo90 leading lo0 by 90 degrees reads about 180} -body {
    set error [dict get [figures lead -phase {lo90 -90}] err_90_deg]
    expr {abs($error) > 170 ? "" : "err_90_deg = $error"}
} -result {}

# Largest error, either output, either sign
test phase-worst-positive {the larger of two positive errors, on lo90 then on lo270} -body {
    concat \
        [misses [figures worst-lo90 -phase {lo90 90.7 lo270 270.3}] \
            err_90_deg 0.7 0.01 err_270_deg 0.3 0.01 err_max_deg 0.7 0.01] \
        [misses [figures worst-lo270 -phase {lo90 90.3 lo270 270.7}] \
            err_90_deg 0.3 0.01 err_270_deg 0.7 0.01 err_max_deg 0.7 0.01]
} -result {}

test phase-worst-signed {a negative error against a positive one, in both orders} -body {
    concat \
        [misses [figures negative-lo90 -phase {lo90 89.2 lo270 270.5}] \
            err_90_deg -0.8 0.01 err_270_deg 0.5 0.01 err_max_deg 0.8 0.01] \
        [misses [figures negative-lo270 -phase {lo90 90.5 lo270 269.2}] \
            err_90_deg 0.5 0.01 err_270_deg -0.8 0.01 err_max_deg 0.8 0.01]
} -result {}

# Duty, period and power
test phase-duty {46.9 and 53.1 percent on two outputs} -body {
    misses [figures duty -duty {lo0 46.9 lo180 53.1}] \
        duty_min_pct 46.9 0.05 duty_max_pct 53.1 0.05 err_max_deg 0 0.01
} -result {}

test phase-period-long {every output 150 ppm slower than the input} -body {
    misses [figures period-long -scale {lo0 1.00015 lo90 1.00015 lo180 1.00015 lo270 1.00015}] \
        period_err_ppm 150 5
} -result {}

test phase-half-rate {outputs at half the input frequency, in quadrature at their own rate} -body {
    misses [figures half-rate -scale {lo0 2 lo90 2 lo180 2 lo270 2}] \
        period_err_ppm 1e6 2e4
} -result {}

test phase-power {1.8 V into 324 ohm reads 10.000 mW} -body {
    misses [figures power] power_mw 10.000 0.01
} -result {}

# Swing between the settled levels
proc every {value} {
    list lo0 $value lo90 $value lo180 $value lo270 $value
}

test phase-swing-full {rail-to-rail outputs read 100} -body {
    misses [figures swing-full] swing_min_pct 100 0.1
} -result {}

test phase-swing-overshoot {a 15 percent spike past the rail after each edge still reads 100} -body {
    misses [figures swing-overshoot -overshoot [every 15]] \
        swing_min_pct 100 0.1 err_max_deg 0 0.01
} -result {}

test phase-swing-short {0.1 to 1.7 V at 1.8 V reads 88.9, under the 90 percent row} -body {
    misses [figures swing-short -levels [every {0.1 1.7}]] swing_min_pct 88.89 0.1
} -result {}

test phase-swing-sag {a high level sagging to 80 percent at the pulse centre reads 80 or less} -body {
    set swing [dict get [figures swing-sag -sag [every 80]] swing_min_pct]
    list [expr {$swing <= 80.0 + 1e-6}] [expr {$swing > 79.9}]
} -result {1 1}

test phase-swing-lowest {the lowest of the four, on lo90 and then on lo270} -body {
    concat \
        [misses [figures swing-lo90 -levels {lo90 {0.2 1.6} lo270 {0.1 1.7}}] \
            swing_min_pct 77.78 0.1] \
        [misses [figures swing-lo270 -levels {lo90 {0.1 1.7} lo270 {0.2 1.6}}] \
            swing_min_pct 77.78 0.1]
} -result {}

# Period by period
test phase-spread {+1 and -1 degree in turn on lo90} -body {
    misses [figures spread -pattern {lo90 {1 -1}}] \
        spread_deg 2 0.02 err_90_deg 0 0.02 err_max_deg 0 0.02
} -result {}

test phase-spread-order {the largest spread on lo90, then on lo180} -body {
    concat \
        [misses [figures spread-lo90 -pattern {lo90 {1 -1} lo180 {0.5 -0.5}}] \
            spread_deg 2 0.02] \
        [misses [figures spread-lo180 -pattern {lo90 {0.5 -0.5} lo180 {1.5 -1.5}}] \
            spread_deg 3 0.02]
} -result {}

# Pulse centres, and the sine fit of the same waveforms
test phase-centred-duty {45 and 55 percent pulses centred on their quarter periods} -body {
    set missed [misses [figures centred -duty {lo0 45 lo90 55 lo180 45 lo270 55}] \
        err_90_deg 0 0.01 err_180_deg 0 0.01 err_270_deg 0 0.01 err_max_deg 0 0.01]
    set script [file join $root benches sinefit.py]
    if {![file exists $script]} {
        error "benches/sinefit.py is missing, so the sine fit of this case cannot run"
    }
    lassign [run python3 $script [file join $cases centred]] status out err
    if {$status != 0} {
        error "sinefit.py exited with $status: [string trim $err]"
    }
    set fit [::tenphasor::spice::figures $out]
    concat $missed [misses $fit fit_err_90_deg 0 0.05 fit_err_180_deg 0 0.05 \
        fit_err_270_deg 0 0.05 fit_gap_deg 0 0.05]
} -result {}

# Runs the bench must refuse
test phase-flat-output {lo180 held at 0 V} -body {
    refusal flat -flat {lo180 0}
} -result {1 1 0}

test phase-flat-high {lo90 held at VDD} -body {
    refusal flat-high -flat {lo90 1.8}
} -result {1 1 0}

# The bench's .tran is given a stop time half way through the window, which
# is how a run that ngspice abandons early reaches the control block.
test phase-run-cut-short {the run ends before the window does} -body {
    refusal cut-short -stop {(nfree + nsettle + nwindow/2)/f}
} -result {1 1 0}

test phase-stopped-output {lo180 stopping half way through the window reads as unlocked} -body {
    set values [figures stopped -until {lo180 23}]
    expr {[dict get $values period_err_ppm] > 1e5}
} -result 1

# The crossing counts come from mean()*length, which lands just under a
# whole number for some run lengths. A quiet PWL source moves the length
# until the count of 8 rounds low, then the figures must still be exact.
test phase-count-rounding {a run length where mean()*length falls under the count} -body {
    set found ""
    for {set corners 0} {$corners <= 40} {incr corners} {
        set name rounding-$corners
        set values [figures $name -corners $corners]
        set length [expr {[time_points $name] - 1}]
        if {8.0/$length*$length < 8} {
            set found $corners
            break
        }
    }
    if {$found eq ""} {
        error "no quiet source of up to 40 corners gives a run length that rounds low"
    }
    misses $values err_max_deg 0 0.01 duty_min_pct 50 0.05 period_err_ppm 0 5
} -result {}

test phase-open-rise {a rise in the window whose fall comes after the end is left out} -body {
    set values [figures open-rise -scale {lo180 2} -duty {lo180 60} -phase {lo180 130}]
    expr {[dict get $values period_err_ppm] > 1e5}
} -result 1

# Pre-delay chain, on a fake generator whose in1 and in3 follow clkp and clkn
proc chain {name shape args} {
    figures $name -set {chain 1} -chain $shape {*}$args
}

test chain-hand {rise and fall delays of 60/80 on in1 and 70/90 on in3} -body {
    misses [chain hand {in1 {rise 60 fall 80} in3 {rise 70 fall 90}}] \
        chain_rise_in1_deg 60 0.01 chain_fall_in1_deg 80 0.01 \
        chain_rise_in3_deg 70 0.01 chain_fall_in3_deg 90 0.01 \
        chain_min_deg 60 0.01 chain_max_deg 90 0.01 err_max_deg 0 0.01
} -result {}

test chain-order {the least on in1 then on in3, the largest on in3 then on in1} -body {
    concat \
        [misses [chain least-in1 {in1 {rise 50 fall 70} in3 {rise 60 fall 80}}] \
            chain_min_deg 50 0.01 chain_max_deg 80 0.01] \
        [misses [chain least-in3 {in1 {rise 60 fall 90} in3 {rise 70 fall 55}}] \
            chain_min_deg 55 0.01 chain_max_deg 90 0.01]
} -result {}

# Each edge counts from the latest edge of its clock before it, so a delay
# near 150 degrees reads as it is and never half or twice of it.
test chain-near-150 {delays of 148 to 152 degrees read as given} -body {
    misses [chain near-150 {in1 {rise 150 fall 150} in3 {rise 148 fall 152}}] \
        chain_rise_in1_deg 150 0.01 chain_fall_in1_deg 150 0.01 \
        chain_min_deg 148 0.01 chain_max_deg 152 0.01
} -result {}

# With clocks at 30 percent a rise of in1 140 degrees after the rise of clkp
# comes 32 degrees after its fall, so a swapped edge reads 108 degrees low.
test chain-swapped-edge {clocks at 30 percent, each delay read from its own edge} -body {
    misses [chain swapped {duty 30 in1 {rise 140 fall 100} in3 {rise 130 fall 110}}] \
        chain_rise_in1_deg 140 0.01 chain_fall_in1_deg 100 0.01 \
        chain_rise_in3_deg 130 0.01 chain_fall_in3_deg 110 0.01
} -result {}

# The delay is the chain's own, so it is never wrapped into half a period.
test chain-over-half {a delay of 350 degrees reads 350, not -10} -body {
    misses [chain over-half {in1 {rise 350 fall 300} in3 {rise 10 fall 5}}] \
        chain_rise_in1_deg 350 0.01 chain_min_deg 5 0.01 chain_max_deg 350 0.01
} -result {}

proc chain_refusal {name shape} {
    lassign [simulate $name -set {chain 1} -chain $shape] status out err
    list [expr {$status != 0}] [regexp -line {^Error: phase bench: } $out] \
        [regexp -line {^chain_\w+ = } $out]
}

test chain-flat-in1 {an in1 held low stops the run} -body {
    chain_refusal flat-in1 {in1 {flat 0} in3 {rise 70 fall 90}}
} -result {1 1 0}

test chain-flat-in3 {an in3 held high stops the run} -body {
    chain_refusal flat-in3 {in1 {rise 60 fall 80} in3 {flat 1.8}}
} -result {1 1 0}

test chain-no-nets {chain = 1 on a generator without a chain stops the run} -body {
    lassign [simulate no-nets -set {chain 1}] status out err
    list [expr {$status != 0}] [regexp -line {^Error: phase bench: clkp is not in the run$} $out] \
        [regexp -line {^chain_\w+ = } $out]
} -result {1 1 0}

# Nothing of the chain is saved with chain = 0, which the raw file shows
test chain-off {chain = 0 prints no chain figure and saves no chain net} -body {
    global cases
    lassign [simulate chain-off -chain {in1 {rise 60 fall 80} in3 {rise 70 fall 90}}] \
        status out err
    set raw [slurp [file join $cases chain-off deck.raw]]
    set header [string range $raw 0 [string first Binary: $raw]]
    list $status [regexp -line {^chain_\w+ = } $out] [regexp -line {^err_max_deg = } $out] \
        [regexp {xdut\.in1|clkp} $header]
} -result {0 0 1 0}

test chain-on-saves {chain = 1 saves the clocks and the chain nets} -body {
    global cases
    chain on-saves {in1 {rise 60 fall 80} in3 {rise 70 fall 90}}
    set raw [slurp [file join $cases on-saves deck.raw]]
    set header [string range $raw 0 [string first Binary: $raw]]
    lmap net {clkp clkn xdut.in1 xdut.in3} {regexp "\\m[string map {. \\.} $net]\\M" $header}
} -result {1 1 1 1}

# Output-stage bench: the rising-edge error that split pairs should give,
# half the split of a period on lo90 and lo270
proc stage {name args} {
    figures $name -bench out_stage.sp {*}$args
}

test stage-edge-hand {a 10-point split expects 18 degrees, and outputs that show it read no gap} -body {
    misses [stage edge-hand -set {duty 40 split 10} -frequency 470e6 \
            -phase {lo90 108 lo270 288}] \
        edge_err_deg 18 1e-9 edge_gap_deg 0 0.01
} -result {}

test stage-edge-past {0.3 degrees past the expected error on lo90 reads 0.3} -body {
    misses [stage edge-past -set {duty 45 split 1} -phase {lo90 92.1 lo270 271.8}] \
        edge_err_deg 1.8 1e-9 edge_gap_deg 0.3 0.01
} -result {}

test stage-edge-worst {the larger gap, on lo90 then on lo270} -body {
    concat \
        [misses [stage worst-lo90 -set {duty 45 split 1} -phase {lo90 92.05 lo270 271.9}] \
            edge_gap_deg 0.25 0.01] \
        [misses [stage worst-lo270 -set {duty 45 split 1} -phase {lo90 91.9 lo270 272.05}] \
            edge_gap_deg 0.25 0.01]
} -result {}

test stage-edge-opposite {lo180 off by 0.3 degrees with equal pairs reads 0.3} -body {
    misses [stage edge-opposite -phase {lo180 180.3}] edge_err_deg 0 1e-9 edge_gap_deg 0.3 0.01
} -result {}

test stage-edge-sense {outputs leading by the split read twice the split, not zero} -body {
    misses [stage edge-sense -set {duty 45 split 1} -phase {lo90 88.2 lo270 268.2}] \
        edge_gap_deg 3.6 0.01
} -result {}

test stage-short-phase {phases 1 and 3 shorter than their ramps stop the run} -body {
    lassign [simulate short -bench out_stage.sp -set {duty 30 split 10}] status out
    list [expr {$status != 0}] [regexp -line {^Error: output-stage bench: } $out] \
        [regexp -line {^err_max_deg = } $out]
} -result {1 1 0}

test stage-garbled-split {a split that is not a number stops the run} -body {
    lassign [simulate garbled -bench out_stage.sp -set {split ten}] status out
    list [expr {$status != 0 || [regexp -line {^Error} $out]}] [regexp -line {^edge_gap_deg = } $out]
} -result {1 0}

file delete -force $cases
cleanupTests
