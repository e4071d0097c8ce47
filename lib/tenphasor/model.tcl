# Linear model of the quadri-phase corrector

package require Tcl 8.6
package require math::complexnumbers
package require tenphasor::cli

namespace eval ::tenphasor::model {
    namespace export main matrix_errors closed_error compare runs interval \
        covers poles

    # Equation 2 of "Analysis and Design of Open-Loop Multiphase
    # Local-Oscillator Generator for Wireless Applications" (Section II-A).
    # Row k, column j names the set whose inverter drives node k from node j.
    variable pattern {
        {1 a a b}
        {b 1 a a}
        {a b 1 a}
        {a a b 1}
    }
    variable input {1 1 -1 -1}

    variable options {
        ab     {value 3.4}
        G      {value 10}
        a      {value {}}
        stages {value 1:6}
        fratio {value 1.0:4.0:0.05}
    }
    variable most_points 1000
    variable most_stages 20
    variable agreement_limit 1e-9

    # A pivot or eigenvalue this far under the matrix's own scale is a zero
    variable singular 1e-12

    # Published four-stage flat region and the error that bounds a run
    variable published {2.1 2.7}
    variable flat_deg 1.0

    # Grids of f/fc for the runs and of aG for the search
    variable span {0.01 10.0 0.005}
    variable search {0.005 10.0 0.005}
}

proc ::tenphasor::model::Gain {G fratio} {
    ::math::complexnumbers::/ [list [expr {-double($G)}] 0.0] [list 1.0 $fratio]
}

proc ::tenphasor::model::Degrees {z} {
    expr {[::math::complexnumbers::arg $z] * 45.0 / atan(1.0)}
}

proc ::tenphasor::model::Wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

# Matrix of equation 2 at one f/fc, as a list of rows of complex numbers
proc ::tenphasor::model::Matrix {a b G fratio} {
    variable pattern
    set h [Gain $G $fratio]
    set strength [dict create a [list [expr {-double($a)}] 0.0] b [list [expr {-double($b)}] 0.0]]
    lmap row $pattern {
        lmap entry $row {
            if {$entry eq "1"} {
                list 1.0 0.0
            } else {
                ::math::complexnumbers::* [dict get $strength $entry] $h
            }
        }
    }
}

# Gaussian elimination with partial pivoting. Returns the solution of
# matrix x = vector, or an empty list when a pivot vanishes.
proc ::tenphasor::model::Solve {matrix vector} {
    variable singular
    set size [llength $vector]
    set scale 0.0
    foreach row $matrix {
        foreach entry $row {
            set scale [expr {max($scale, [::math::complexnumbers::mod $entry])}]
        }
    }
    set rows {}
    foreach row $matrix value $vector {
        lappend rows [concat $row [list $value]]
    }

    for {set column 0} {$column < $size} {incr column} {
        set best $column
        set largest -1.0
        for {set index $column} {$index < $size} {incr index} {
            set magnitude [::math::complexnumbers::mod [lindex $rows $index $column]]
            if {$magnitude > $largest} {
                set largest $magnitude
                set best $index
            }
        }
        if {$largest <= $singular * $scale} {
            return {}
        }
        set pivot [lindex $rows $best]
        lset rows $best [lindex $rows $column]
        lset rows $column $pivot

        set diagonal [lindex $pivot $column]
        for {set index [expr {$column + 1}]} {$index < $size} {incr index} {
            set row [lindex $rows $index]
            set factor [::math::complexnumbers::/ [lindex $row $column] $diagonal]
            for {set entry $column} {$entry <= $size} {incr entry} {
                lset row $entry [::math::complexnumbers::- [lindex $row $entry] \
                    [::math::complexnumbers::* $factor [lindex $pivot $entry]]]
            }
            lset rows $index $row
        }
    }

    set solution [lrepeat $size {0.0 0.0}]
    for {set index [expr {$size - 1}]} {$index >= 0} {incr index -1} {
        set row [lindex $rows $index]
        set sum [lindex $row $size]
        for {set entry [expr {$index + 1}]} {$entry < $size} {incr entry} {
            set sum [::math::complexnumbers::- $sum \
                [::math::complexnumbers::* [lindex $row $entry] [lindex $solution $entry]]]
        }
        lset solution $index [::math::complexnumbers::/ $sum [lindex $row $index]]
    }
    return $solution
}

# Phase error of equation 6 after each of 1 to stages correctors, by
# solving equation 2 once per stage on the input of equation 5. Every
# entry is "singular" where the matrix is.
proc ::tenphasor::model::matrix_errors {a b G fratio stages} {
    variable input
    set matrix [Matrix $a $b $G $fratio]
    set bh [::math::complexnumbers::* [list [expr {double($b)}] 0.0] [Gain $G $fratio]]
    set vector [lmap sign $input {::math::complexnumbers::* [list $sign 0.0] $bh}]

    set errors {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set vector [Solve $matrix $vector]
        if {$vector eq {}} {
            return [lrepeat $stages singular]
        }

        # Only the ratio counts, so each stage is scaled back to keep the
        # near-singular cases from overflowing.
        set largest [tcl::mathfunc::max {*}[lmap z $vector {::math::complexnumbers::mod $z}]]
        set vector [lmap z $vector {
            ::math::complexnumbers::/ $z [list $largest 0.0]
        }]

        lassign $vector p0 p1
        if {[::math::complexnumbers::mod $p0] == 0.0} {
            return [lrepeat $stages singular]
        }
        set ratio [::math::complexnumbers::/ $p1 $p0]
        lappend errors [Degrees [::math::complexnumbers::* {0.0 1.0} $ratio]]
    }
    return $errors
}

# Phase error of equation 6 from the closed form of equation 13, with
# A = 1 + ah and B = (a - b)h, or "singular" where A + jB vanishes
proc ::tenphasor::model::closed_error {a b G fratio stages} {
    variable singular
    set denominator [expr {1.0 + $fratio * $fratio}]
    set hr [expr {-$G / $denominator}]
    set hi [expr {$G * $fratio / $denominator}]
    set ar [expr {1.0 + $a * $hr}]
    set ai [expr {$a * $hi}]
    set br [expr {($a - $b) * $hr}]
    set bi [expr {($a - $b) * $hi}]

    # A + jB and A - jB
    set plus_r [expr {$ar - $bi}]
    set plus_i [expr {$ai + $br}]
    set minus_r [expr {$ar + $bi}]
    set minus_i [expr {$ai - $br}]
    set scale [expr {hypot($ar, $ai) + hypot($br, $bi)}]
    if {hypot($plus_r, $plus_i) <= $singular * $scale} {
        return singular
    }

    # R = (A - jB)/(A + jB) to the power N, taken as its inverse U when
    # |R| > 1 so that neither form can overflow
    set magnitude [expr {hypot($minus_r, $minus_i) / hypot($plus_r, $plus_i)}]
    set angle [expr {atan2($minus_i, $minus_r) - atan2($plus_i, $plus_r)}]
    if {$magnitude <= 1.0} {
        set tr [expr {pow($magnitude, $stages) * cos($stages * $angle)}]
        set ti [expr {pow($magnitude, $stages) * sin($stages * $angle)}]
        # (j + T)/(1 + jT)
        set nr $tr
        set ni [expr {1.0 + $ti}]
        set dr [expr {1.0 - $ti}]
        set di $tr
    } else {
        set ur [expr {pow($magnitude, -$stages) * cos($stages * $angle)}]
        set ui [expr {-pow($magnitude, -$stages) * sin($stages * $angle)}]
        # (jU + 1)/(U + j)
        set nr [expr {1.0 - $ui}]
        set ni $ur
        set dr $ur
        set di [expr {$ui + 1.0}]
    }
    if {hypot($dr, $di) <= $singular * hypot($nr, $ni)} {
        return singular
    }

    # arg(j p1/p0)
    set error [expr {atan2($nr, -$ni) - atan2($di, $dr)}]
    return [Wrap [expr {$error * 45.0 / atan(1.0)}]]
}

# Largest wrapped difference, in degrees, between two lists of errors that
# should agree. "singular" in either list leaves that pair out. Fails over
# the limit, on any other word, or when nothing is left to compare.
proc ::tenphasor::model::compare {first second limit} {
    if {[llength $first] != [llength $second]} {
        return -code error "model: [llength $first] errors against [llength $second]"
    }
    set largest 0.0
    set compared 0
    set skipped 0
    foreach one $first other $second {
        if {$one eq "singular" || $other eq "singular"} {
            incr skipped
            continue
        }
        if {![string is double -strict $one] || ![string is double -strict $other]} {
            return -code error "model: cannot compare \"$one\" with \"$other\""
        }
        set difference [expr {abs([Wrap [expr {$one - $other}]])}]
        if {!($difference <= $largest)} {
            set largest $difference
        }
        incr compared
    }
    if {$compared == 0} {
        return -code error "model: no point to compare, all $skipped are singular"
    }
    if {!($largest <= $limit)} {
        return -code error [format \
            "model: the matrix power and the closed form differ by %.3g deg, over the limit of %g" \
            $largest $limit]
    }
    return [list $largest $compared $skipped]
}

# Every run of consecutive points whose errors are all within limit, in
# order, each a dict: low, high, at (the point of its least error), error,
# their indices, and outside_low and outside_high, the first points beyond
# the run or -1 at the ends. Singular points neither end a run nor count
# as its least error.
proc ::tenphasor::model::runs {points errors limit} {
    if {[llength $points] != [llength $errors]} {
        return -code error "model: [llength $points] points against [llength $errors] errors"
    }
    set found {}
    set current {}
    set last_outside -1
    set index 0
    foreach x $points error $errors {
        if {$error eq "singular"} {
            incr index
            continue
        }
        if {![string is double -strict $error]} {
            return -code error "model: error \"$error\" is not a number"
        }
        if {abs($error) <= $limit} {
            if {[dict size $current] == 0} {
                set current [dict create low $x low_index $index at $x error $error \
                    outside_low $last_outside]
            } elseif {abs($error) < abs([dict get $current error])} {
                dict set current at $x
                dict set current error $error
            }
            dict set current high $x
            dict set current high_index $index
        } else {
            if {[dict size $current]} {
                dict set current outside_high $index
                lappend found $current
                set current {}
            }
            set last_outside $index
        }
        incr index
    }
    if {[dict size $current]} {
        dict set current outside_high -1
        lappend found $current
    }
    return $found
}

# The run around the least error of all, or an empty dict when no error is
# within limit. The first of equal least errors wins.
proc ::tenphasor::model::interval {points errors limit} {
    Least [runs $points $errors $limit]
}

proc ::tenphasor::model::Least {runs} {
    set best {}
    foreach run $runs {
        if {[dict size $best] == 0 || abs([dict get $run error]) < abs([dict get $best error])} {
            set best $run
        }
    }
    return $best
}

# Whether a run holds the whole of band: "yes", "no" or "none" for no run
proc ::tenphasor::model::covers {run band} {
    if {[dict size $run] == 0} {
        return none
    }
    lassign $band from to
    expr {[dict get $run low] <= $from && [dict get $run high] >= $to ? "yes" : "no"}
}

# Real parts and imaginary magnitudes of the poles s/(2 pi fc) of the
# corrector's four modes (the circulant's eigenvectors), quadrature first
proc ::tenphasor::model::poles {a b G} {
    dict create \
        quadrature [list [expr {$a * $G - 1.0}] [expr {abs($G * ($a - $b))}]] \
        latch      [list [expr {$b * $G - 1.0}] 0.0] \
        common     [list [expr {-1.0 - (2.0 * $a + $b) * $G}] 0.0]
}

proc ::tenphasor::model::Stability {a b G} {
    set worst -Inf
    dict for {mode pole} [poles $a $b $G] {
        set worst [expr {max($worst, [lindex $pole 0])}]
    }
    if {abs($worst) <= 1e-9} {
        return marginal
    }
    expr {$worst < 0.0 ? "stable" : "unstable"}
}

# Every four-stage run on the span, with each edge bisected between its
# last point inside and its first point outside. An edge at the end of the
# span is marked open, and the run around the least error of all is
# marked least.
proc ::tenphasor::model::Flat {a b G} {
    variable span
    variable flat_deg
    set points [::tenphasor::cli::grid model span [join $span :] 100000]
    set errors [lmap x $points {closed_error $a $b $G $x 4}]
    set found [runs $points $errors $flat_deg]
    set least [Least $found]
    lmap run $found {
        dict set run least [expr {[dict get $run low_index] == [dict get $least low_index]}]
        foreach {edge outside} {low outside_low high outside_high} {
            set beyond [dict get $run $outside]
            dict set run ${edge}_open [expr {$beyond < 0}]
            if {$beyond < 0} {
                continue
            }
            set inside [dict get $run $edge]
            set out [lindex $points $beyond]
            for {set step 0} {$step < 40} {incr step} {
                set middle [expr {($inside + $out) / 2.0}]
                set error [closed_error $a $b $G $middle 4]
                if {$error ne "singular" && abs($error) > $flat_deg} {
                    set out $middle
                } else {
                    set inside $middle
                }
            }
            dict set run $edge $inside
        }
        set run
    }
}

proc ::tenphasor::model::Covering {runs band} {
    foreach run $runs {
        if {[covers $run $band] eq "yes"} {
            return $run
        }
    }
    return {}
}

# Every aG on the search grid with a four-stage run that covers the
# published band, at the given G and a/b. The band is checked on the span's
# own points, which is the same as asking whether a run covers it, because
# bisection only ever moves a run's edges outward.
proc ::tenphasor::model::Reproducing {G ratio} {
    variable search
    variable span
    variable published
    variable flat_deg
    lassign $published from to
    set band {}
    foreach x [::tenphasor::cli::grid model span [join $span :] 100000] {
        if {$x >= $from - 1e-9 && $x <= $to + 1e-9} {
            lappend band $x
        }
    }

    # Ends first, where most candidates fail
    set band [linsert [lrange $band 1 end-1] 0 [lindex $band 0] [lindex $band end]]

    set found {}
    foreach gain [::tenphasor::cli::grid model search [join $search :] 100000] {
        set a [expr {$gain / $G}]
        set b [expr {$a / $ratio}]
        set inside 1
        foreach x $band {
            set error [closed_error $a $b $G $x 4]
            if {$error ne "singular" && abs($error) > $flat_deg} {
                set inside 0
                break
            }
        }
        if {$inside} {
            lappend found $gain
        }
    }
    return $found
}

# Consecutive grid values as runs {first last}
proc ::tenphasor::model::Runs {values step} {
    set runs {}
    foreach value $values {
        if {[llength $runs] && $value - [lindex $runs end 1] < 1.5 * $step} {
            lset runs end 1 $value
        } else {
            lappend runs [list $value $value]
        }
    }
    return $runs
}

proc ::tenphasor::model::Options {arguments} {
    variable options
    variable most_points
    variable most_stages
    set given [::tenphasor::cli::options model $options $arguments]

    set G [::tenphasor::cli::number model G [dict get $given G]]
    set ratio [::tenphasor::cli::number model ab [dict get $given ab]]
    foreach {name value} [list G $G ab $ratio] {
        if {$value <= 0.0} {
            ::tenphasor::cli::usage_error "model: -$name \"[dict get $given $name]\" is not positive"
        }
    }
    if {[dict get $given a] eq ""} {
        set a [expr {1.0 / $G}]
        set chosen "1/G, equation 16"
    } else {
        set a [::tenphasor::cli::number model a [dict get $given a]]
        if {$a <= 0.0} {
            ::tenphasor::cli::usage_error "model: -a \"[dict get $given a]\" is not positive"
        }
        set chosen "given"
    }
    set stages [::tenphasor::cli::integers model stages [dict get $given stages] 1 $most_stages]
    set points [::tenphasor::cli::grid model fratio [dict get $given fratio] $most_points]
    if {[lindex $points 0] < 0.0} {
        ::tenphasor::cli::usage_error "model: -fratio \"[dict get $given fratio]\" starts below 0"
    }
    dict create G $G ratio $ratio a $a b [expr {$a / $ratio}] chosen $chosen \
        stages $stages points $points
}

proc ::tenphasor::model::main {arguments} {
    variable agreement_limit
    variable published
    variable flat_deg
    variable span
    variable search
    set settings [Options $arguments]
    dict with settings {}

    puts [format "G %g, a/b %g, a %.6g (%s), b %.6g" $G $ratio $a $chosen $b]

    # Poles
    lassign [dict get [poles $a $b $G] quadrature] real imaginary
    set stability [Stability $a $b $G]
    puts [format "quadrature pole s/(2 pi fc) = %.6f +/- j%.6f, %s" $real $imaginary $stability]
    set natural {}
    if {$stability eq "marginal"} {
        set natural [expr {$G * ($a - $b)}]
        puts [format "the quadrature eigenvalue vanishes at the natural frequency, f/fc = %.6f" $natural]
    }
    if {$stability eq "unstable"} {
        puts "the linear corrector is unstable, so every phasor result below is a forced solution that no circuit settles to"
    }

    # The natural frequency gets its own row when it falls inside the
    # range, since the grid would otherwise step over the singular point.
    # A grid point within rounding of it is moved onto it instead.
    if {$natural ne "" && $natural >= [lindex $points 0] && $natural <= [lindex $points end]} {
        set nearest [lindex [lsort -real -indices [lmap x $points {
            expr {abs($x - $natural)}
        }]] 0]
        if {abs([lindex $points $nearest] - $natural) <= 1e-9 * max(1.0, $natural)} {
            lset points $nearest $natural
        } else {
            lappend points $natural
            set points [lsort -real $points]
        }
    }

    # Table
    set deepest [tcl::mathfunc::max {*}$stages]
    puts ""
    set heading "phase error in degrees (equation 6), from $deepest solves of equation 2"
    if {$stability eq "unstable"} {
        append heading ", forced solutions"
    }
    puts $heading
    set line [format %-12s f/fc]
    foreach stage $stages {
        append line [format %15s N=$stage]
    }
    puts $line

    set matrix_all {}
    set closed_all {}
    foreach x $points {
        set errors [matrix_errors $a $b $G $x $deepest]
        set line [format %-12.6f $x]
        foreach stage $stages {
            set by_matrix [lindex $errors $stage-1]
            set by_closed [closed_error $a $b $G $x $stage]
            if {$by_matrix eq "singular" || $by_closed eq "singular"} {
                append line [format %15s singular]
            } else {
                append line [format %15.6f $by_matrix]
            }
            lappend matrix_all $by_matrix
            lappend closed_all $by_closed
        }
        puts $line
    }

    set failed [catch {compare $matrix_all $closed_all $agreement_limit} agreement]
    if {$failed} {
        puts [string range $agreement [string length "model: "] end]
    } else {
        lassign $agreement largest compared skipped
        puts [format "largest difference from the closed form (equation 13): %.3g deg over %d points, %d singular left out, limit %g" \
            $largest $compared $skipped $agreement_limit]
    }

    # Published finding
    lassign $published from to
    puts ""
    puts "published: four stages hold the error flat for f/fc $from to $to (Section II-A)"
    set flat [Flat $a $b $G]
    lassign $span first last step
    if {[llength $flat] == 0} {
        puts [format "recomputed: no four-stage error within %g deg for f/fc %g to %g" $flat_deg $first $last]
    }
    foreach run $flat {
        set low [format %.4f [dict get $run low]]
        set high [format %.4f [dict get $run high]]
        if {[dict get $run low_open]} {
            set low "$first (end of grid)"
        }
        if {[dict get $run high_open]} {
            set high "$last (end of grid)"
        }
        set where [expr {[dict get $run least] ? "around the four-stage minimum" : "around a local minimum"}]
        puts [format "recomputed: four stages within %g deg for f/fc %s to %s, %s of %.6f deg at f/fc %.4f (grid %g to %g, step %g)" \
            $flat_deg $low $high $where [dict get $run error] [dict get $run at] $first $last $step]
    }
    set covering [Covering $flat $published]
    if {[dict size $covering]} {
        puts "agreement: yes, a recomputed interval covers $from to $to"
    } elseif {[llength $flat]} {
        puts "agreement: no, no recomputed interval covers $from to $to"
    } else {
        puts "agreement: no, there is no recomputed interval"
    }

    lassign $search first last step
    set runs [Runs [Reproducing $G $ratio] $step]
    if {[llength $runs] == 0} {
        puts [format "no a covers %g to %g at G %g and a/b %g (searched aG %g to %g, step %g)" \
            $from $to $G $ratio $first $last $step]
    }
    foreach run $runs {
        lassign $run lowest highest
        set kinds [lsort -unique [lmap gain $run {
            Stability [expr {$gain / $G}] [expr {$gain / $G / $ratio}] $G
        }]]
        puts [format "a %.4g to %.4g (aG %.3f to %.3f) covers %g to %g at G %g and a/b %g, where the pole is %s (searched aG %g to %g, step %g)" \
            [expr {$lowest / $G}] [expr {$highest / $G}] $lowest $highest \
            $from $to $G $ratio [join $kinds " or "] $first $last $step]
    }

    if {$failed} {
        return -code error $agreement
    }
}

package provide tenphasor::model 0.1
