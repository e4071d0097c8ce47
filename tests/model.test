# tenphasor model: matrix power, closed form, pole and the published finding

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root bin tenphasor]
lappend auto_path [file join $root lib]
source [file join $root tests helpers.tcl]
package require tenphasor::model
package require tenphasor::topology

# Table cell of the tool's output at one f/fc and stage count
proc cell {out x stage} {
    set columns {}
    foreach line [split $out \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "f/fc"} {
            set columns [lrange $words 1 end]
        }
        if {[lindex $words 0] eq [format %.6f $x]} {
            return [lindex $words [expr {[lsearch -exact $columns N=$stage] + 1}]]
        }
    }
    return missing
}

# Reference: equation 8 reduced to two nodes and solved by Cramer's rule,
# written here apart from the tool. sign flips j in h, and swap exchanges
# a and b, to show that the comparison can see either mistake.
proc reference {a b G x stages {sign 1} {swap 0}} {
    if {$swap} {
        lassign [list $b $a] a b
    }
    set denominator [expr {1.0 + $x * $x}]
    set hr [expr {-$G / $denominator}]
    set hi [expr {$sign * $G * $x / $denominator}]
    set ar [expr {1.0 + $a * $hr}]
    set ai [expr {$a * $hi}]
    set br [expr {($a - $b) * $hr}]
    set bi [expr {($a - $b) * $hi}]
    set dr [expr {$ar * $ar - $ai * $ai + $br * $br - $bi * $bi}]
    set di [expr {2.0 * $ar * $ai + 2.0 * $br * $bi}]
    set q0 {1.0 0.0}
    set q1 {1.0 0.0}
    for {set stage 0} {$stage < $stages} {incr stage} {
        lassign $q0 q0r q0i
        lassign $q1 q1r q1i
        # p0 = (A q0 + B q1)/det, p1 = (A q1 - B q0)/det
        set n0r [expr {$ar * $q0r - $ai * $q0i + $br * $q1r - $bi * $q1i}]
        set n0i [expr {$ar * $q0i + $ai * $q0r + $br * $q1i + $bi * $q1r}]
        set n1r [expr {$ar * $q1r - $ai * $q1i - $br * $q0r + $bi * $q0i}]
        set n1i [expr {$ar * $q1i + $ai * $q1r - $br * $q0i - $bi * $q0r}]
        set magnitude [expr {$dr * $dr + $di * $di}]
        set q0 [list [expr {($n0r * $dr + $n0i * $di) / $magnitude}] \
            [expr {($n0i * $dr - $n0r * $di) / $magnitude}]]
        set q1 [list [expr {($n1r * $dr + $n1i * $di) / $magnitude}] \
            [expr {($n1i * $dr - $n1r * $di) / $magnitude}]]
    }
    lassign $q0 p0r p0i
    lassign $q1 p1r p1i
    # arg(j p1 / p0)
    expr {(atan2($p1r, -$p1i) - atan2($p0i, $p0r)) * 45.0 / atan(1.0)}
}

proc wrapped {degrees} {
    expr {$degrees - 360.0 * round($degrees / 360.0)}
}

# Largest wrapped distance between two lists of degrees
proc distance {first second} {
    set largest 0.0
    foreach one $first other $second {
        set largest [expr {max($largest, abs([wrapped [expr {$one - $other}]]))}]
    }
    return $largest
}

set default_run [run $tool model -ab 3.4 -G 10 -stages 1:6 -fratio 1.0:4.0:0.05]
set given_run [run $tool model -ab 2.0 -G 12 -a 0.05 -stages 1:5 -fratio 0.2:3.0:0.1]

# Closed form against the matrix way
test model-1.1 {the closed form matches the matrix solves at chosen points} -body {
    set worst 0.0
    foreach {a b G x} {
        0.1   0.0294118  10  1.0
        0.1   0.0294118  10  2.45
        0.05  0.0147059  10  0.3
        0.12  0.0352941  10  3.9
        0.3   0.5        8   1.7
        0.02  0.01       50  0.0
        0.1   0.0294118  10  0.7059
    } {
        set matrix [tenphasor::model::matrix_errors $a $b $G $x 12]
        for {set stage 1} {$stage <= 12} {incr stage} {
            set closed [tenphasor::model::closed_error $a $b $G $x $stage]
            set worst [expr {max($worst, abs([wrapped [expr {$closed - [lindex $matrix $stage-1]}]]))}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

test model-1.2 {both ways call the natural frequency singular} -body {
    set a 0.1
    set b [expr {$a / 3.4}]
    set x [expr {10.0 * ($a - $b)}]
    list [lsort -unique [tenphasor::model::matrix_errors $a $b 10 $x 3]] \
        [tenphasor::model::closed_error $a $b 10 $x 3]
} -result {singular singular}

test model-1.3 {the ideal point of equation 16 is quadrature after one stage} -body {
    set a 0.1
    set b [expr {$a / 3.4}]
    set near [expr {10.0 * ($a - $b) + 1e-6}]
    expr {abs([tenphasor::model::closed_error $a $b 10 $near 1]) < 1e-4}
} -result 1

# Table against the two-node reference
test model-2.1 {default table at three points matches the reference} -body {
    lassign $default_run status out
    set a 0.1
    set b [expr {$a / 3.4}]
    set worst 0.0
    foreach {x stage} {1.0 1  2.5 4  4.0 6} {
        set worst [expr {max($worst, abs([cell $out $x $stage] - [reference $a $b 10 $x $stage]))}]
    }
    list $status [expr {$worst < 2e-6}]
} -result {0 1}

test model-2.2 {table with a given a at three points matches the reference} -body {
    lassign $given_run status out
    set worst 0.0
    foreach {x stage} {0.2 2  1.5 5  3.0 3} {
        set worst [expr {max($worst, abs([cell $out $x $stage] - [reference 0.05 0.025 12 $x $stage]))}]
    }
    list $status [expr {$worst < 2e-6}]
} -result {0 1}

test model-2.3 {the reference sees a flipped j and a swapped a and b at those points} -body {
    set a 0.1
    set b [expr {$a / 3.4}]
    set right {}
    set flipped {}
    set swapped {}
    foreach {x stage} {1.0 1  2.5 4  4.0 6} {
        lappend right [reference $a $b 10 $x $stage]
        lappend flipped [reference $a $b 10 $x $stage -1]
        lappend swapped [reference $a $b 10 $x $stage 1 1]
    }
    list [expr {[distance $right $flipped] > 1.0}] [expr {[distance $right $swapped] > 1.0}]
} -result {1 1}

test model-2.4 {the default run prints the agreement under the limit} -body {
    lassign $default_run status out
    regexp -line {^largest difference from the closed form \(equation 13\): (\S+) deg over (\d+) points, 0 singular} \
        $out -> largest count
    list $status [expr {$largest < 1e-9}] $count
} -result {0 1 366}

test model-2.5 {every table row has a value for each stage} -body {
    lassign $default_run status out
    set rows 0
    foreach line [split $out \n] {
        if {[regexp {^\d+\.\d{6}\s} $line]} {
            incr rows
            if {[llength $line] != 7 || [lsearch -not -regexp [lrange $line 1 end] {^-?\d+\.\d{6}$}] >= 0} {
                return "bad row: $line"
            }
        }
    }
    set rows
} -result 61

# Comparison routine
test model-3.1 {a difference just past 1e-9 fails} -body {
    catch {tenphasor::model::compare {10.0 20.0} [list 10.0 [expr {20.0 + 1.1e-9}]] 1e-9} message
    list [catch {tenphasor::model::compare {10.0 20.0} [list 10.0 [expr {20.0 + 1.1e-9}]] 1e-9}] \
        [string match "*over the limit*" $message]
} -result {1 1}

test model-3.2 {a difference just inside 1e-9 passes} -body {
    lassign [tenphasor::model::compare {10.0 20.0} [list 10.0 [expr {20.0 + 0.9e-9}]] 1e-9] largest count
    list [expr {abs($largest - 0.9e-9) < 1e-12}] $count
} -result {1 2}

test model-3.3 {the largest difference is found in either order} -body {
    list [lindex [tenphasor::model::compare {1.0 2.0 3.0} {1.5 2.1 3.0} 1] 0] \
        [lindex [tenphasor::model::compare {3.0 2.0 1.0} {3.0 2.1 1.5} 1] 0]
} -result {0.5 0.5}

test model-3.4 {differences are taken across the wrap at 180 degrees} -body {
    set largest [lindex [tenphasor::model::compare {179.9999} {-179.9999} 1] 0]
    expr {abs($largest - 0.0002) < 1e-9}
} -result 1

test model-3.5 {singular pairs are left out and counted} -body {
    lrange [tenphasor::model::compare {1.0 singular 2.0} {1.0 2.5 singular} 1e-9] 1 2
} -result {1 2}

test model-3.6 {a garbled error fails} -body {
    tenphasor::model::compare {1.0 1.0} {1.0 1.0x} 1e-9
} -returnCodes error -match glob -result {*cannot compare*}

test model-3.7 {nothing to compare fails} -body {
    tenphasor::model::compare {singular} {singular} 1e-9
} -returnCodes error -match glob -result {*no point to compare*}

test model-3.8 {lists of unequal length fail} -body {
    tenphasor::model::compare {1.0 2.0} {1.0} 1e-9
} -returnCodes error -match glob -result {*2 errors against 1*}

test model-3.9 {the tool exits 1 when the two ways disagree} -setup {
    set copy [makeDirectory broken]
    file mkdir [file join $copy bin]
    file copy [file join $root bin tenphasor] [file join $copy bin]
    file copy [file join $root lib] $copy
    exec patch -s -d $copy -p1 -i [file join $root tests cases model_closed_form_sign.patch]
} -body {
    lassign [run [file join $copy bin tenphasor] model] status out err
    list $status [llength [split [string trimright $err \n] \n]] \
        [string match "tenphasor: model: the matrix power and the closed form differ by *" $err] \
        [string match "*agreement: *" $out]
} -cleanup {
    removeDirectory broken
} -result {1 1 1 1}

# Interval finder
test model-4.1 {the run around the least error, least first} -body {
    set found [tenphasor::model::interval {1 2 3 4 5} {0.2 0.5 0.9 3.0 0.1} 1.0]
    list [dict get $found low] [dict get $found high] [dict get $found at]
} -result {5 5 5}

test model-4.2 {the run around the least error, least last} -body {
    set found [tenphasor::model::interval {1 2 3 4 5} {0.1 3.0 0.9 0.5 0.2} 1.0]
    list [dict get $found low] [dict get $found high] [dict get $found at]
} -result {1 1 1}

test model-4.3 {unequal errors inside one run, in both orders} -body {
    set up [tenphasor::model::interval {1 2 3 4 5} {5.0 0.8 0.3 0.6 5.0} 1.0]
    set down [tenphasor::model::interval {1 2 3 4 5} {5.0 0.6 0.3 0.8 5.0} 1.0]
    list [dict get $up low] [dict get $up high] [dict get $up at] \
        [dict get $up outside_low] [dict get $up outside_high] \
        [dict get $down at] [dict get $down error]
} -result {2 4 3 0 4 3 0.3}

test model-4.4 {a negative error counts by its size} -body {
    dict get [tenphasor::model::interval {1 2 3} {0.5 -0.2 0.4} 1.0] at
} -result 2

test model-4.5 {no point within the limit reports none} -body {
    list [tenphasor::model::interval {1 2 3} {1.5 2.0 1.01} 1.0] \
        [tenphasor::model::covers [tenphasor::model::interval {1 2 3} {1.5 2.0 1.01} 1.0] {2.1 2.7}]
} -result {{} none}

test model-4.6 {an error just past the limit ends the run} -body {
    set found [tenphasor::model::interval {1 2 3 4} {0.5 1.0 1.000001 0.2} 1.0]
    list [dict get $found low] [dict get $found high]
} -result {4 4}

test model-4.7 {a singular point does not split a run} -body {
    set found [tenphasor::model::interval {1 2 3 4 5} {2.0 0.5 singular 0.4 2.0} 1.0]
    list [dict get $found low] [dict get $found high] [dict get $found at]
} -result {2 4 4}

test model-4.8 {a garbled error fails} -body {
    tenphasor::model::interval {1 2} {0.5 abc} 1.0
} -returnCodes error -match glob -result {*"abc" is not a number*}

test model-4.9 {coverage needs both ends} -body {
    lmap run {
        {low 2.1 high 2.7}
        {low 2.1000001 high 2.7}
        {low 2.1 high 2.6999999}
        {low 1.0 high 3.0}
    } {tenphasor::model::covers $run {2.1 2.7}}
} -result {yes no no yes}

test model-4.10 {the default interval edges sit at 1 degree} -body {
    lassign $default_run status out
    regexp -line {^recomputed: four stages within 1 deg for f/fc (\S+) to (\S+), around the four-stage minimum} \
        $out -> low high
    set a 0.1
    set b [expr {$a / 3.4}]
    list [expr {abs(abs([tenphasor::model::closed_error $a $b 10 $low 4]) - 1.0) < 1e-3}] \
        [expr {abs(abs([tenphasor::model::closed_error $a $b 10 $high 4]) - 1.0) < 1e-3}] \
        [expr {$low < 0.706 && $high > 0.706}]
} -result {1 1 1}

test model-4.11 {the published comparison is printed and never sets the status} -body {
    lassign $default_run status out
    list $status [regexp -line {^published: four stages hold the error flat for f/fc 2.1 to 2.7} $out] \
        [regexp -line {^agreement: (yes|no), } $out] \
        [regexp -line {^(no a covers|a \S+ to \S+ \(aG \S+ to \S+\) covers) 2.1 to 2.7} $out]
} -result {0 1 1 1}

test model-4.12 {the search agrees with the runs just inside and just outside its ends} -body {
    lmap gain {1.795 1.800 1.875 1.880} {
        set a [expr {$gain / 10.0}]
        set runs [tenphasor::model::Flat $a [expr {$a / 3.4}] 10]
        expr {[dict size [tenphasor::model::Covering $runs {2.1 2.7}]] > 0}
    }
} -result {0 1 1 0}

test model-4.13 {the default search prints the a that covers the published band} -body {
    lassign $default_run status out
    regexp -line -inline {^a \S+ to \S+ \(aG \S+ to \S+\) covers 2.1 to 2.7 at G 10 and a/b 3.4, where the pole is \S+} $out
} -result {{a 0.18 to 0.1875 (aG 1.800 to 1.875) covers 2.1 to 2.7 at G 10 and a/b 3.4, where the pole is unstable}}

test model-4.14 {a weak a/b has no a that covers it} -body {
    lassign [run $tool model -ab 2 -stages 4 -fratio 1:1:1] status out
    list $status [regexp -line {^no a covers 2.1 to 2.7 at G 10 and a/b 2 } $out]
} -result {0 1}

# Pole
test model-5.1 {-a 0.12 -G 10 reports an unstable pole and marks forced solutions} -body {
    lassign [run $tool model -a 0.12 -G 10 -fratio 1:2:0.5] status out
    list $status \
        [regexp -line {^quadrature pole s/\(2 pi fc\) = 0.200000 \+/- j0.847059, unstable$} $out] \
        [regexp -line {forced solutions$} $out]
} -result {0 1 1}

test model-5.2 {-a 0.05 reports a stable pole} -body {
    lassign [run $tool model -a 0.05 -fratio 1:2:0.5] status out
    list $status \
        [regexp -line {^quadrature pole s/\(2 pi fc\) = -0.500000 \+/- j0.352941, stable$} $out] \
        [regexp {forced} $out]
} -result {0 1 0}

test model-5.3 {the default a = 1/G is marginal} -body {
    lassign $default_run status out
    regexp -line {^quadrature pole s/\(2 pi fc\) = 0.000000 \+/- j0.705882, marginal$} $out
} -result 1

test model-5.4 {the latch mode decides when b is the stronger} -body {
    dict get [tenphasor::model::poles 0.05 0.2 10] latch
} -result {1.0 0.0}

# Singular point
test model-6.1 {a range through the natural frequency marks it and exits 0} -body {
    lassign [run $tool model -fratio 0.5:1.0:0.002] status out
    set rows [regexp -all -line -inline {^0\.705882 .*$} $out]
    list $status [llength $rows] [llength [lsearch -all [lindex $rows 0] singular]] \
        [regexp -line {, 6 singular left out,} $out]
} -result {0 1 6 1}

test model-6.2 {a natural frequency on the grid is not printed twice} -body {
    lassign [run $tool model -ab 4 -fratio 0.5:1.0:0.002 -stages 1:2] status out
    set rows [regexp -all -line -inline {^0\.750000 .*$} $out]
    list $status [llength $rows] [lindex $rows 0 1]
} -result {0 1 singular}

# Bad input
test model-7.1 {each bad input exits 2 with one line and no output} -body {
    set results {}
    foreach arguments {
        {-bogus 1}
        {-stages 1:0}
        {-fratio 1:0}
        {-fratio 1.0:4.0:0}
        {-fratio 4.0:1.0:0.05}
        {-fratio 1.0:4.0:-0.05}
        {-G x}
        {-ab 3.4x}
        {-a nan}
        {-G Inf}
        {-G 0}
        {-G -10}
        {-ab 0}
        {-a 0}
        {-fratio 0:1:0.0005}
        {-stages 0:3}
        {-stages 1:21}
        {-stages 1.5}
        {-fratio -1:1:0.1}
        {-a}
    } {
        lassign [run $tool model {*}$arguments] status out err
        lappend results [list $status [llength [split [string trimright $err \n] \n]] \
            [string match "tenphasor: model: *" $err] [string length $out]]
    }
    lsort -unique $results
} -result {{2 1 1 0}}

test model-7.2 {1000 points run and 1001 are refused} -body {
    lassign [run $tool model -stages 1 -fratio 1:1.999:0.001] ok
    lassign [run $tool model -stages 1 -fratio 1:2:0.001] refused out err
    list $ok $refused [string match "*gives 1001 points, more than 1000*" $err]
} -result {0 2 1}

# Equation 2 against the corrector's wiring
test model-8.1 {the model's pattern is the edge table the netlist is checked against} -body {
    set from_pattern {}
    set row 0
    foreach entries $tenphasor::model::pattern {
        set column 0
        foreach entry $entries {
            if {$entry ne "1"} {
                lappend from_pattern [list [string toupper $entry] out$column out$row]
            }
            incr column
        }
        incr row
    }
    set from_edges {}
    foreach set {A B} {
        foreach {input output} [dict get $tenphasor::topology::edges $set] {
            lappend from_edges [list $set $input $output]
        }
    }
    list [llength $from_pattern] [expr {[lsort $from_pattern] eq [lsort $from_edges]}]
} -result {12 1}

cleanupTests
