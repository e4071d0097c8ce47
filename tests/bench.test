# tenphasor bench: command line, worst-case picks, statistics and run reading

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root bin tenphasor]
lappend auto_path [file join $root lib]
source [file join $root tests helpers.tcl]
package require tenphasor::bench

# The committed design, as the command sets it up before preparing runs
set ::tenphasor::bench::design [::tenphasor::bench::Design [file join $root design quad_gen.tcl]]

proc refused {pattern args} {
    global tool
    lassign [run $tool bench {*}$args] status out err
    set err [string trimright $err \n]
    list $status [llength [split $err \n]] [string match "tenphasor: bench: $pattern" $err] $out
}

# A finished run folder with the given logs and exit status, as the reader sees it
proc finished {folder log {post ""}} {
    set path [makeDirectory $folder]
    foreach {name text} [list run.log $log post.log $post] {
        set channel [open [file join $path $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $path
}

proc good_log {} {
    join {
        "err_90_deg = 1.0"
        "err_180_deg = -0.5"
        "err_270_deg = 0.25"
        "err_max_deg = 1.0"
        "duty_min_pct = 48.0"
        "duty_max_pct = 52.0"
        "swing_min_pct = 97.0"
        "power_mw = 7.5"
        "period_err_ppm = 0.6"
        "settle_deg = 0.001"
        "spread_deg = 0.002"
    } \n
}

proc good_post {} {
    join {
        "fit_err_90_deg = 1.01"
        "fit_err_180_deg = -0.49"
        "fit_err_270_deg = 0.26"
        "fit_gap_deg = 0.01"
    } \n
}

# Refused command lines, before anything runs
test bench-1.1 {an unknown process or corner} -body {
    refused {unknown process or corner "nokit"*} -corner nokit
} -result {2 1 1 {}}

test bench-1.2 {-f that is not a positive number} -body {
    list [refused {-f "0" is not a positive frequency} -f 0] \
        [refused {-f "-860e6" is not a positive frequency} -f -860e6] \
        [refused {-f "fast" is not a number} -f fast] \
        [refused {-f "" is not a number} -f 470e6,,860e6]
} -result [lrepeat 4 {2 1 1 {}}]

test bench-1.3 {-mc negative or fractional} -body {
    list [refused {-mc "-1" is not a count of samples} -mc -1] \
        [refused {-mc "1.5" is not a count of samples} -mc 1.5]
} -result [lrepeat 2 {2 1 1 {}}]

test bench-1.4 {-seed not an integer} -body {
    list [refused {-seed "2.5" is not a positive integer} -seed 2.5] \
        [refused {-seed "x" is not a positive integer} -seed x]
} -result [lrepeat 2 {2 1 1 {}}]

test bench-1.5 {a locked corner sets its own supply} -body {
    refused {corner ss_1v62_125c sets its own supply*} -corner ss_1v62_125c -vdd 1.8
} -result {2 1 1 {}}

test bench-1.9 {a process with its own supply and temperature is not taken for the corner tt} -body {
    refused {-seed "x" is not a positive integer} -corner tt -vdd 1.62 -temp 125 -seed x
} -result {2 1 1 {}}

test bench-1.10 {-vdd that is not a positive number} -body {
    list [refused {-vdd "0" is not a positive supply} -corner ss -vdd 0] \
        [refused {-vdd "low" is not a number} -corner ss -vdd low]
} -result [lrepeat 2 {2 1 1 {}}]

test bench-1.6 {a bad option} -body {
    refused {unknown option "-frequency"} -frequency 860e6
} -result {2 1 1 {}}

test bench-1.7 {-sweep takes no single corner} -body {
    refused {-corner names corners, and -sweep*} -sweep -corner tt
} -result {2 1 1 {}}

test bench-1.8 {-keep with more than one run} -body {
    refused {-keep writes the waveforms of one run*} -mc 2 -keep [temporaryDirectory]
} -result {2 1 1 {}}

# Worst of each sense, in both orders
test bench-1.11 {an unknown bench} -body {
    refused {unknown bench "ring", expected one of phase, out_stage} -bench ring
} -result {2 1 1 {}}

test bench-1.12 {-param without a value, with a garbled value, or naming a run's own parameter} -body {
    list [refused {-param "duty" is not name=value} -param duty] \
        [refused {-param duty "4o" is not a number} -param duty=4o] \
        [refused {-param f is set by the run or given twice} -param f=1e9] \
        [refused {-param duty is set by the run or given twice} -param "duty=40 duty=30"]
} -result [lrepeat 4 {2 1 1 {}}]

test bench-1.13 {a list of corners stops at the first unknown one} -body {
    refused {unknown process or corner "nokit"*} -corner tt,nokit
} -result {2 1 1 {}}

test bench-1.14 {deck parameters run as every combination, in the order given} -body {
    ::tenphasor::bench::Parameters "duty=45,40 split=1,10"
} -result {{duty 45.0 split 1.0} {duty 45.0 split 10.0} {duty 40.0 split 1.0} {duty 40.0 split 10.0}}

test bench-1.15 {no deck parameters make one run} -body {
    ::tenphasor::bench::Parameters ""
} -result {{}}

test bench-1.16 {a run's label and place carry its deck parameters} -body {
    list [::tenphasor::bench::Label tt 860e6 "" {duty 40.0 split 10.0}] \
        [::tenphasor::bench::Where tt 860e6 3 {duty 40.0}]
} -result {tt_860mhz_duty40_split10 {tt, 860 MHz, duty 40, seed 3}}

test bench-1.17 {the output-stage bench reads its edge figures after the phase figures} -body {
    lrange [dict keys [::tenphasor::bench::Figures out_stage]] end-2 end
} -result {fit_gap_deg edge_err_deg edge_gap_deg}

test bench-2.1 {a signed figure's worst is its largest magnitude, either sign first} -body {
    list [::tenphasor::bench::worst signed {-0.8 0.5}] \
        [::tenphasor::bench::worst signed {0.5 -0.8}] \
        [::tenphasor::bench::worst signed {0.3 0.7}] \
        [::tenphasor::bench::worst signed {0.7 0.3}]
} -result {0 1 1 0}

test bench-2.2 {least and greatest, both orders} -body {
    list [::tenphasor::bench::worst min {46.9 53.1}] \
        [::tenphasor::bench::worst min {53.1 46.9}] \
        [::tenphasor::bench::worst max {46.9 53.1}] \
        [::tenphasor::bench::worst max {53.1 46.9}] \
        [::tenphasor::bench::worst max {}]
} -result {0 1 1 0 -1}

test bench-2.3 {statistics against a hand calculation} -body {
    lassign [::tenphasor::bench::statistics {1 2 3 4}] mean sigma
    format "%.6f %.6f" $mean $sigma
} -result {2.500000 1.290994}

# Reading a finished run
test bench-3.1 {a good run gives all fifteen figures} -body {
    set folder [finished good [good_log] [good_post]]
    set figures [::tenphasor::bench::Read $folder 0]
    list [dict size $figures] [dict get $figures err_270_deg] [dict get $figures fit_gap_deg]
} -result {15 0.25 0.01}

test bench-3.2 {a missing figure names the log} -body {
    set folder [finished missing [regsub -line {^spread_deg.*$} [good_log] ""] [good_post]]
    ::tenphasor::bench::Read $folder 0
} -returnCodes error -match glob -result {no figure spread_deg, see */missing/run.log}

test bench-3.3 {a NaN figure fails} -body {
    set folder [finished nan [regsub -line {^power_mw.*$} [good_log] "power_mw = nan"] [good_post]]
    ::tenphasor::bench::Read $folder 0
} -returnCodes error -match glob -result {figure power_mw is not a number, see */nan/run.log}

test bench-3.4 {an ngspice error names the log} -body {
    set folder [finished broken "Error: phase bench: lo90 has 0 rising crossings at VDD/2 in the window\n"]
    ::tenphasor::bench::Read $folder 3
} -returnCodes error -match glob -result {Error: phase bench: lo90 has 0 rising*, see */broken/run.log}

test bench-3.5 {a failed fit names its log} -body {
    set folder [finished nofit [good_log] "Error: sinefit: lo0 is flat\n"]
    ::tenphasor::bench::Read $folder 4
} -returnCodes error -match glob -result {Error: sinefit: lo0 is flat, see */nofit/post.log}

test bench-3.6 {a missing fit figure fails even when the run exited 0} -body {
    set folder [finished nogap [good_log] [regsub -line {^fit_gap_deg.*$} [good_post] ""]]
    ::tenphasor::bench::Read $folder 0
} -returnCodes error -match glob -result {no figure fit_gap_deg, see */nogap/post.log}

proc unfit_post {} {
    return "sinefit: no fit figures, v(lo90) has a fundamental of 0.0157 V, under 1% of the 1.62 V supply\n"
}

test bench-3.7 {a fit with no fundamental keeps the crossing figures and gives its reason} -body {
    set folder [finished halfrate [good_log] [unfit_post]]
    set result [::tenphasor::bench::Read $folder 0]
    list [dict get $result err_270_deg] [dict get $result fit_gap_deg] \
        [dict get $result fit_err_90_deg] [dict get $result note]
} -result {0.25 {} {} {sinefit: no fit figures, v(lo90) has a fundamental of 0.0157 V, under 1% of the 1.62 V supply}}

test bench-3.8 {a fit figure printed beside the no-fit line fails} -body {
    set folder [finished halfgap [good_log] "[unfit_post]fit_gap_deg = 0.01\n"]
    ::tenphasor::bench::Read $folder 0
} -returnCodes error -match glob -result {figure fit_gap_deg printed with no fit figures, see */halfgap/post.log}

test bench-3.9 {runs with no fit figure are left out of the worst, either order} -setup {
    array set ::tenphasor::bench::State {}
} -body {
    set ::tenphasor::bench::State(results) [dict create \
        0 {fit_gap_deg 0.2} 1 {fit_gap_deg {}} 2 {fit_gap_deg 0.1}]
    set first [::tenphasor::bench::Measured {0 1 2} fit_gap_deg]
    set ::tenphasor::bench::State(results) [dict create \
        0 {fit_gap_deg {}} 1 {fit_gap_deg 0.1} 2 {fit_gap_deg 0.2}]
    list $first [::tenphasor::bench::Measured {0 1 2} fit_gap_deg] \
        [::tenphasor::bench::Measured {0} fit_gap_deg]
} -cleanup {
    array unset ::tenphasor::bench::State
} -result {{0 2} {1 2} {}}

test bench-3.10 {the record keeps a run with no fit, its fit columns empty and its note as status} -body {
    set path [file join [temporaryDirectory] unfit.csv]
    set corner {process ss vdd 1.62 temp -40 res high cap high}
    set figures [::tenphasor::bench::Figures phase]
    set result [::tenphasor::bench::Read [finished halfcsv [good_log] [unfit_post]] 0]
    ::tenphasor::bench::Csv $path "test" [dict create 0 $result] \
        [list [list 0 [list ss_1v62_m40c $corner 860e6 "" {}]]] $figures {}
    set row [lindex [split [string trim [slurp $path]] \n] end]
    file delete $path
    set row
} -result {ss_1v62_m40c,ss,1.62,-40,high,high,8.6e+08,,1,-0.5,0.25,1,48,52,97,7.5,0.6,0.001,0.002,,,,,"sinefit: no fit figures, v(lo90) has a fundamental of 0.0157 V, under 1% of the 1.62 V supply"}

# Chain and stage figures, read from the fixture logs in tests/cases (bench_*.txt)
proc fixture {name} {
    global root
    slurp [file join $root tests cases $name]
}

# A finished run folder from fixture logs, with a stage log when one is named
proc fixture_run {folder log {stages ""}} {
    set path [finished $folder [fixture $log] [fixture bench_post.txt]]
    if {$stages ne ""} {
        set channel [open [file join $path stages.log] w]
        puts -nonewline $channel $stages
        close $channel
    }
    return $path
}

test bench-3.11 {with the chain on, its six figures follow the fit figures} -body {
    set figures [::tenphasor::bench::Read [fixture_run chain bench_chain_run.txt] 0 \
        [::tenphasor::bench::Figures phase 1]]
    list [dict size $figures] [lrange [dict keys $figures] 15 end] \
        [dict get $figures chain_fall_in3_deg] [dict get $figures chain_min_deg]
} -result {21 {chain_rise_in1_deg chain_fall_in1_deg chain_rise_in3_deg chain_fall_in3_deg chain_min_deg chain_max_deg} 80.25 61.25}

test bench-3.12 {with the chain on, a run without chain figures fails} -body {
    ::tenphasor::bench::Read [fixture_run nochain bench_run.txt] 0 \
        [::tenphasor::bench::Figures phase 1]
} -returnCodes error -match glob -result {no figure chain_rise_in1_deg, see */nochain/run.log}

test bench-3.13 {with the chain off, a chain figure fails} -body {
    ::tenphasor::bench::Read [fixture_run offchain bench_chain_run.txt] 0 \
        [::tenphasor::bench::Figures phase]
} -returnCodes error -match glob -result {figure chain_rise_in1_deg printed with the chain off, see */offchain/run.log}

test bench-3.14 {one chain figure missing or garbled fails} -body {
    set log [fixture bench_chain_run.txt]
    set figures [::tenphasor::bench::Figures phase 1]
    set found {}
    foreach {folder text} [list nomax [regsub -line {^chain_max_deg.*$} $log ""] \
            nanmin [regsub -line {^chain_min_deg.*$} $log "chain_min_deg = nan"]] {
        catch {::tenphasor::bench::Read [finished $folder $text [fixture bench_post.txt]] 0 \
            $figures} message
        lappend found [regsub {see .*/} $message {see }]
    }
    set found
} -result {{no figure chain_max_deg, see run.log} {figure chain_min_deg is not a number, see run.log}}

test bench-3.15 {with two stages, their sixteen figures come from the stage log} -body {
    set figures [::tenphasor::bench::Read \
        [fixture_run staged bench_run.txt [fixture bench_stages.txt]] 0 \
        [::tenphasor::bench::Figures phase 0 2]]
    list [dict size $figures] [lindex [dict keys $figures] 15] [lindex [dict keys $figures] end] \
        [dict get $figures stage_1_err_90_deg] [dict get $figures stage_2_err_max_deg]
} -result {31 stage_1_f_mhz stage_2_duty_split_pct -15.071487 3.777669}

test bench-3.16 {a stage figure missing from the stage log fails} -body {
    set stages [regsub -line {^stage_2_err_max_deg.*$} [fixture bench_stages.txt] ""]
    ::tenphasor::bench::Read [fixture_run stagemissing bench_run.txt $stages] 0 \
        [::tenphasor::bench::Figures phase 0 2]
} -returnCodes error -match glob -result {no figure stage_2_err_max_deg, see */stagemissing/stages.log}

test bench-3.17 {a stage beyond the count fails} -body {
    ::tenphasor::bench::Read [fixture_run stagemore bench_run.txt [fixture bench_stages.txt]] 0 \
        [::tenphasor::bench::Figures phase 0 1]
} -returnCodes error -match glob -result {figure stage_2_f_mhz printed for no stage of this run, see */stagemore/stages.log}

test bench-3.18 {a garbled stage figure fails} -body {
    set stages [regsub -line {^stage_1_f_mhz.*$} [fixture bench_stages.txt] "stage_1_f_mhz = 8b0"]
    ::tenphasor::bench::Read [fixture_run stagegarbled bench_run.txt $stages] 0 \
        [::tenphasor::bench::Figures phase 0 2]
} -returnCodes error -match glob -result {figure stage_1_f_mhz is not a number, see */stagegarbled/stages.log}

test bench-3.19 {a failed stage script names its log, and a missing stage log fails} -body {
    set found {}
    catch {::tenphasor::bench::Read [fixture_run stagefail bench_run.txt \
        "Error: stages: s3_1 has 1 rising crossings at VDD/2 in the window\n"] 5 \
        [::tenphasor::bench::Figures phase 0 6]} message
    lappend found [regsub {see .*/} $message {see }]
    catch {::tenphasor::bench::Read [fixture_run stagenone bench_run.txt] 0 \
        [::tenphasor::bench::Figures phase 0 2]} message
    lappend found [regsub {log .*/} $message {log }]
} -result {{Error: stages: s3_1 has 1 rising crossings at VDD/2 in the window, see stages.log} {no log stages.log}}

# The summary of two runs, given as chain_min_deg and chain_max_deg of each
proc chain_summary {first second} {
    array set ::tenphasor::bench::State {}
    set corner {process tt vdd 1.8 temp 27 res typ cap typ}
    set ::tenphasor::bench::State(figures) [::tenphasor::bench::Figures phase 1]
    set ::tenphasor::bench::State(prepared) [dict create \
        0 [list - - [list tt $corner 470e6 "" {}]] 1 [list - - [list tt $corner 860e6 "" {}]]]
    set results [dict create]
    foreach key {0 1} values [list $first $second] {
        set result [dict create]
        foreach name [dict keys $::tenphasor::bench::State(figures)] {
            dict set result $name 1.0
        }
        lassign $values least largest
        dict set results $key [dict replace $result chain_min_deg $least chain_max_deg $largest]
    }
    set ::tenphasor::bench::State(results) $results
    try {
        ::tenphasor::bench::Summary {0 1} worst
    } finally {
        array unset ::tenphasor::bench::State
    }
}

# Only the two chain figures with a sense have a worst.
test bench-3.20 {the summary lists the least chain_min_deg and the largest chain_max_deg} -body {
    chain_summary {50 80} {55 90}
} -match regexp -output {^worst\n(?!.*chain_rise)(?=.*  chain_min_deg +50  at tt, 470 MHz\n)(?=.*  chain_max_deg +90  at tt, 860 MHz\n)}

test bench-3.21 {the same with the runs the other way round} -body {
    chain_summary {55 90} {50 80}
} -match regexp -output {^worst\n(?!.*chain_rise)(?=.*  chain_min_deg +50  at tt, 860 MHz\n)(?=.*  chain_max_deg +90  at tt, 470 MHz\n)}

# The deck and job script of one run, with and without the chain and stages
proc prepared {chain stages} {
    global root
    set base [file join [temporaryDirectory] prepared]
    set corner {process tt vdd 1.8 temp 27 res typ cap typ}
    set here [pwd]
    cd $root
    try {
        lassign [::tenphasor::bench::Prepare $base phase [list tt $corner 860e6 "" {}] "" "" \
            $chain $stages] folder script
    } finally {
        cd $here
    }
    set deck [slurp [file join $folder run.sp]]
    set job [slurp $script]
    set include [file join $folder stages.inc]
    set saves [expr {[file exists $include]
        ? [regexp -all -line {^\.save } [slurp $include]] : 0}]
    file delete -force $base
    list [regexp -line {^\.param chain=1$} $deck] [regexp -line {^\.param stages=\d+$} $deck] \
        [regexp -line {^\.include .*/stages\.inc$} $deck] $saves [regexp {stages\.py} $job]
}

test bench-3.23 {Prepare passes chain=1 and the stage count only when they are asked for} -body {
    list [prepared 0 0] [prepared 1 0] [prepared 0 6] [prepared 1 2]
} -result {{0 0 0 0 0} {1 0 0 0 0} {0 1 1 6 1} {1 1 1 2 1}}

test bench-3.22 {the committed record has no chain and six stages, the four-stage one a chain} -body {
    lmap name {quad_gen quad_gen_four_stage} {
        set design [::tenphasor::bench::Design [file join $root design $name.tcl]]
        list [dict get $design chain] [dict get $design stages]
    }
} -result {{0 6} {1 4}}

test bench-1.18 {-stages on the output-stage bench, and chain or stages as -param} -body {
    list [refused {-stages reads the generator's stages*} -stages -bench out_stage] \
        [refused {-param chain is set by the run or given twice} -param chain=1] \
        [refused {-param stages is set by the run or given twice} -param stages=2]
} -result [lrepeat 3 {2 1 1 {}}]

# The locked row's bound, read from a limits file
proc limits_file {name text} {
    makeFile $text $name
}

test bench-5.1 {the locked row's max comes from the limits file} -body {
    ::tenphasor::spice::bound [file join $root signoff quad_gen.limits.toml] locked max
} -result 100

test bench-5.2 {a row without the bound fails} -body {
    set path [limits_file nomax.toml "\[\[spec\]\]\nname = \"locked\"\nmin = 3\n"]
    ::tenphasor::spice::bound $path locked max
} -returnCodes error -match glob -result {*no row locked with a max}

test bench-5.3 {a garbled bound fails} -body {
    set path [limits_file garbled.toml "\[\[spec\]\]\nname = \"locked\"\nmax = 1oo\n"]
    ::tenphasor::spice::bound $path locked max
} -returnCodes error -match glob -result {*row locked has max "1oo", which is not a number}

test bench-5.4 {the bound of another row is not taken} -body {
    set path [limits_file other.toml "\[\[spec\]\]\nname = \"settled\"\nmax = 0.2\n\n\[\[spec\]\]\nname = \"locked\"\nmax = 100\n"]
    ::tenphasor::spice::bound $path locked max
} -result 100

# Corners and frequencies of the limits file
test bench-6.1 {every locked corner with its res/cap corner} -body {
    set corners [::tenphasor::spice::corners [file join $root signoff quad_gen.limits.toml]]
    list [dict size $corners] [dict get $corners ss_1v62_m40c] \
        [::tenphasor::spice::frequencies [file join $root signoff quad_gen.limits.toml]]
} -result {23 {name ss_1v62_m40c process ss vdd 1.62 temp -40 res high cap high} {470000000.0 665000000.0 860000000.0}}

test bench-6.2 {a corner without a supply fails} -body {
    set path [limits_file novdd.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n"]
    ::tenphasor::spice::corners $path
} -returnCodes error -match glob -result {*corner without vdd}

test bench-6.3 {a garbled corner line fails} -body {
    set path [limits_file garbled_corner.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8 V\ntemp = 27\n"]
    ::tenphasor::spice::corners $path
} -returnCodes error -match glob -result {*cannot read "vdd = 1.8 V" in a corner}

test bench-6.7 {a key given twice in one corner fails} -body {
    set path [limits_file twice.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\nvdd = 1.62\ntemp = 27\n"]
    ::tenphasor::spice::corners $path
} -returnCodes error -match glob -result {*vdd is given twice in one corner table}

test bench-6.8 {an unknown corner key fails} -body {
    set path [limits_file unknown_key.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\nvoltage = 1.8\n"]
    ::tenphasor::spice::corners $path
} -returnCodes error -match glob -result {*unknown corner key "voltage"}

test bench-5.5 {a row given twice fails} -body {
    set path [limits_file row_twice.toml "\[\[spec\]\]\nname = \"locked\"\nmax = 100\n\n\[\[spec\]\]\nname = \"locked\"\nmax = 50\n"]
    ::tenphasor::spice::bound $path locked max
} -returnCodes error -match glob -result {*row locked gives max 2 times}

test bench-6.4 {a frequency that is not positive fails} -body {
    set path [limits_file badf.toml "\[\[spec\]\]\nname = \"x\"\nat = {f = \[470e6, -1\]}\n"]
    ::tenphasor::spice::frequencies $path
} -returnCodes error -match glob -result {*frequency "-1" is not a positive number}

test bench-6.5 {the model section of an unknown process fails} -body {
    ::tenphasor::spice::models nokit 0
} -returnCodes error -match glob -result {unknown process "nokit"*}

test bench-6.6 {a mismatch header takes the kit's _mm section and the seed} -body {
    set header [::tenphasor::spice::header {process tt vdd 1.8 temp 27 res typ cap typ} 7]
    list [regexp {MC_MM_SWITCH=1} $header] [regexp -line {^\.option seed=7$} $header] \
        [regexp -line {^\.param vdd=1.8$} $header] [regexp {\.lib} $header]
} -result {1 1 1 0}

test bench-7.1 {a path with a space and a quote reaches bash whole} -body {
    exec bash -c "printf %s [::tenphasor::spice::quote {run folder/it's}]"
} -result {run folder/it's}

# A project of its own whose phase deck drives the outputs with PWL sources.
# lo90 is delayed by npp x 10 fs, so each -points gives its own err_90_deg
# (0.310 degrees at 100 points, 0.929 at 300), while the run's label stays
# tt_860mhz for both.
proc pwl_project {} {
    global root
    set project [file join [temporaryDirectory] pwl_project]
    file delete -force $project
    foreach folder {benches cells design signoff} {
        file mkdir [file join $project $folder]
    }
    set deck [slurp [phase_case_deck [file join [temporaryDirectory] pwl_deck]]]
    set start [string first "Vlo90 lo90" $deck]
    set end [string first "+ )" $deck $start]
    set deck [string replace $deck $end [expr {$end + 2}] "+ ) td=\{npp*1e-14\}"]
    set channel [open [file join $project benches phase.sp] w]
    puts -nonewline $channel $deck
    close $channel
    foreach script {sinefit.py wavefiles.py} {
        file copy [file join $root benches $script] [file join $project benches]
    }
    file copy [file join $root design quad_gen.tcl] [file join $project design]
    file copy [file join $root signoff quad_gen.limits.toml] [file join $project signoff]
    foreach path [::tenphasor::bench::Netlists] {
        file copy [file join $root $path] [file join $project cells]
    }
    return $project
}

# Starts the commands together in a folder, returns {status stdout stderr} of each
proc together {folder commands} {
    global tool
    set here [pwd]
    cd $folder
    set channels {}
    try {
        foreach arguments $commands {
            lappend channels [open |[list $tool {*}$arguments 2>@1] r]
        }
    } finally {
        cd $here
    }
    set results {}
    foreach channel $channels {
        set out [read $channel]
        set status 0
        if {[catch {close $channel} message options]} {
            set status [lindex [dict get $options -errorcode] 2]
        }
        lappend results [list $status $out]
    }
    return $results
}

test bench-8.1 {two commands started together each finish with the figures of their own runs} -setup {
    source [file join $root tests cases phase_waves.tcl]
    set project [pwl_project]
    set stale [file join $project build runs phase 999999999]
    set live [file join $project build runs phase [pid]]
    file mkdir $stale $live
} -body {
    set results [together $project {
        {bench -corner tt -f 860e6 -points 100}
        {bench -corner tt -f 860e6 -points 300}
    }]
    set found {}
    foreach result $results expected {0.3096 0.9288} {
        lassign $result status out
        set figures [::tenphasor::spice::figures $out]
        if {$status != 0 || ![dict exists $figures err_90_deg]} {
            lappend found "exit $status: [string trim $out]"
            continue
        }
        lappend found [expr {abs([dict get $figures err_90_deg] - $expected) < 0.02}]
    }
    set folders [glob -nocomplain -directory [file join $project build runs phase] -tails *]
    lappend found [llength $folders] [file exists $stale] [file exists $live]
} -cleanup {
    file delete -force $project [file join [temporaryDirectory] pwl_deck]
} -result {1 1 3 0 1}

# The PWL project with the layout sources, the sign-off configuration and a
# GDS written after them, and a folder for a signoff stub
proc extracted_project {} {
    global root
    uplevel #0 [list source [file join $root tests cases phase_waves.tcl]]
    set project [pwl_project]
    file delete -force [file join [temporaryDirectory] pwl_deck]
    foreach folder {layout build/gds stub} {
        file mkdir [file join $project $folder]
    }
    foreach path [glob -directory [file join $root layout] *.tcl] {
        file copy $path [file join $project layout]
    }
    file mkdir [file join $project lib tenphasor]
    foreach name {layout.tcl record.tcl} {
        file copy [file join $root lib tenphasor $name] [file join $project lib tenphasor]
    }
    file copy [file join $root signoff quad_gen.toml] [file join $project signoff]
    set gds [file join $project build gds tp_quad_corrector.gds]
    close [open $gds w]
    file mtime $gds [expr {[clock seconds] + 60}]
    return $project
}

# Dates every layout source of the project before its GDS, then the one
# source given after it
proc newer_source {project source} {
    set sources [list design/quad_gen.tcl lib/tenphasor/layout.tcl lib/tenphasor/record.tcl \
        {*}[glob -directory $project -tails layout/*.tcl]]
    foreach path $sources {
        file mtime [file join $project $path] 1000000000
    }
    file mtime [file join $project build gds tp_quad_corrector.gds] 1000000100
    file mtime [file join $project $source] 1000000200
}

proc stub {project body} {
    set path [file join $project stub signoff]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $path -permissions 0755
    return [file dirname $path]
}

# The tool in the project with the given PATH, as {status stdout}, and
# whether any run folder was made
proc extracted_bench {project path args} {
    global env
    set saved $env(PATH)
    set env(PATH) $path
    try {
        lassign [lindex [together $project [list [list bench -extracted {*}$args]]] 0] status out
    } finally {
        set env(PATH) $saved
    }
    set runs [glob -nocomplain -directory [file join $project build runs phase] */tt_*]
    list $status [string trim $out] [llength $runs]
}

test bench-9.1 {-extracted without a GDS fails before any run and names make layout} -setup {
    set project [extracted_project]
    file delete [file join $project build gds tp_quad_corrector.gds]
} -body {
    extracted_bench $project $env(PATH) -corner tt -f 860e6
} -cleanup {
    file delete -force $project
} -result {1 {tenphasor: bench: no layout build/gds/tp_quad_corrector.gds, run make layout} 0}

test bench-9.2 {-extracted with a layout source newer than the GDS fails} -setup {
    set project [extracted_project]
    newer_source $project layout/corrector.tcl
} -body {
    extracted_bench $project $env(PATH) -corner tt -f 860e6
} -cleanup {
    file delete -force $project
} -result {1 {tenphasor: bench: build/gds/tp_quad_corrector.gds is older than layout/corrector.tcl, run make layout} 0}

test bench-9.8 {-extracted with the layout command newer than the GDS fails} -setup {
    set project [extracted_project]
    newer_source $project lib/tenphasor/layout.tcl
} -body {
    extracted_bench $project $env(PATH) -corner tt -f 860e6
} -cleanup {
    file delete -force $project
} -result {1 {tenphasor: bench: build/gds/tp_quad_corrector.gds is older than lib/tenphasor/layout.tcl, run make layout} 0}

test bench-9.9 {-extracted with the record reader newer than the GDS fails} -setup {
    set project [extracted_project]
    newer_source $project lib/tenphasor/record.tcl
} -body {
    extracted_bench $project $env(PATH) -corner tt -f 860e6
} -cleanup {
    file delete -force $project
} -result {1 {tenphasor: bench: build/gds/tp_quad_corrector.gds is older than lib/tenphasor/record.tcl, run make layout} 0}

test bench-9.3 {-extracted without signoff on PATH fails} -setup {
    set project [extracted_project]
    set bare [file join $project bare]
    file mkdir $bare
    file link -symbolic [file join $bare tclsh] [info nameofexecutable]
} -body {
    extracted_bench $project $bare -corner tt -f 860e6
} -cleanup {
    file delete -force $project
} -result {1 {tenphasor: bench: signoff is not on PATH} 0}

test bench-9.4 {a failing extraction fails with its last line, and one that writes nothing fails too} -setup {
    set project [extracted_project]
} -body {
    set found {}
    stub $project {echo "reading signoff/quad_gen.toml"; echo "error: no cell tp_quad_corrector"; exit 1}
    lappend found [extracted_bench $project [file join $project stub]:$env(PATH) -corner tt -f 860e6]
    stub $project {echo "extracted nothing"}
    lappend found [extracted_bench $project [file join $project stub]:$env(PATH) -corner tt -f 860e6]
} -cleanup {
    file delete -force $project
} -match glob -result {{1 {tenphasor: bench: signoff extract exited with 1: error: no cell tp_quad_corrector} 0} {1 {tenphasor: bench: signoff extract wrote no */build/runs/phase/*/extracted/tp_quad_corrector.spice: extracted nothing} 0}}

test bench-9.5 {the output-stage bench refuses -extracted} -body {
    refused {-extracted takes the correctors from their layout*} -extracted -bench out_stage
} -result {2 1 1 {}}

# A signoff stub that stands in for the extraction. It notes its arguments
# and writes a corrector with the schematic's ports to the --to folder, so
# the runs need no Magic.
proc extraction_stub {project} {
    stub $project {
        echo "$*" >>"$(dirname "$0")/calls"
        while [ $# -gt 0 ]; do
            [ "$1" = --to ] && to=$2
            shift
        done
        mkdir -p "$to"
        printf '%s\n' '* tp_quad_corrector, extracted' \
            '.subckt tp_quad_corrector in0 in1 in2 in3 out0 out1 out2 out3 VDD VSS' \
            'C0 out0 VSS 1f' '.ends' >"$to/tp_quad_corrector.spice"
        echo "wrote $to/tp_quad_corrector.spice"
    }
}

test bench-9.6 {an -extracted run includes the corrector extracted into its command folder} -setup {
    set project [extracted_project]
    extraction_stub $project
} -body {
    lassign [extracted_bench $project [file join $project stub]:$env(PATH) \
        -corner tt -f 860e6 -points 100] status out runs
    set figures [::tenphasor::spice::figures $out]
    set folders [glob -directory [file join $project build runs phase] *]
    set deck [slurp [file join [lindex $folders 0] tt_860mhz run.sp]]
    set extracted [file join [lindex $folders 0] extracted tp_quad_corrector.spice]
    set calls [slurp [file join $project stub calls]]
    list $status [dict exists $figures err_90_deg] [llength $folders] \
        [expr {[string first ".include $extracted\n" $deck] >= 0}] \
        [string first cells/tp_quad_corrector.spice $deck] \
        [expr {[string first cells/tp_quad_gen.spice $deck] >= 0}] \
        [regexp {^extract signoff/quad_gen.toml tp_quad_corrector --out \S+ --to \S+\n$} $calls]
} -cleanup {
    file delete -force $project
} -result {0 1 1 1 -1 1 1}

test bench-9.7 {a Monte Carlo extracts once and every sample takes the extracted corrector} -setup {
    set project [extracted_project]
    extraction_stub $project
} -body {
    lassign [extracted_bench $project [file join $project stub]:$env(PATH) \
        -corner tt -f 860e6 -points 100 -mc 2] status out runs
    set figures [::tenphasor::spice::figures $out]
    set folder [lindex [glob -directory [file join $project build runs phase] *] 0]
    set extracted [file join $folder extracted tp_quad_corrector.spice]
    set taken {}
    foreach deck [lsort [glob -directory $folder */run.sp]] {
        lappend taken [file tail [file dirname $deck]] \
            [expr {[string first ".include $extracted\n" [slurp $deck]] >= 0}]
    }
    list $status [dict exists $figures err_90_deg_sigma] $runs $taken \
        [llength [split [string trim [slurp [file join $project stub calls]]] \n]]
} -cleanup {
    file delete -force $project
} -result {0 1 2 {tt_860mhz_sample_1 1 tt_860mhz_sample_2 1} 1}

# One whole run of the schematic generator
test bench-4.1 {tt, 860 MHz prints every figure once and exits 0} -body {
    lassign [run $tool bench -corner tt -f 860e6] status out err
    set names [regexp -all -inline -line {^\w+(?= = [-+0-9.e]+$)} $out]
    list $status [llength $names] [llength [lsort -unique $names]] $err
} -result {0 15 15 {}}

test bench-4.2 {tt, 860 MHz with -stages prints the eight figures of each of the six stages} -body {
    lassign [run $tool bench -corner tt -f 860e6 -stages] status out err
    set names [regexp -all -inline -line {^\w+(?= = [-+0-9.e]+$)} $out]
    set stages [lsearch -all -inline $names stage_*]
    list $status [llength $names] [llength [lsort -unique $stages]] [lindex $stages end] $err
} -result {0 63 48 stage_6_duty_split_pct {}}

# Designs other than the committed record
test bench-10.1 {the committed record takes cells/, build/gds and signoff/quad_gen.toml} -body {
    set design [::tenphasor::bench::Design [file join $root design quad_gen.tcl]]
    list [dict get $design netlists] [dict get $design gds] [dict get $design config] \
        [dict get $design drawn] [lindex [dict get $design cells] end]
} -result {cells build/gds signoff/quad_gen.toml tp_quad_corrector tp_quad_gen}

test bench-10.2 {another record takes its own build folder and configuration, and draws its chain} -body {
    set design [::tenphasor::bench::Design [file join $root design quad_gen_four_stage.tcl]]
    list [dict get $design netlists] [dict get $design gds] [dict get $design config] \
        [dict get $design drawn] [dict get $design remake]
} -result {build/quad_gen_four_stage/cells build/quad_gen_four_stage/gds signoff/quad_gen_four_stage.toml {tp_quad_corrector_1 tp_quad_corrector_2 tp_quad_corrector_3 tp_quad_corrector_4 tp_pre_delay} {make design NAME=quad_gen_four_stage}}

test bench-10.3 {netlists of another record must exist and be newer than the record and the emitter} -setup {
    set project [makeDirectory design_project]
    file mkdir [file join $project design] [file join $project lib tenphasor]
    file copy [file join $root design quad_gen_four_stage.tcl] [file join $project design]
    foreach name {size.tcl record.tcl} {
        file copy [file join $root lib tenphasor $name] [file join $project lib tenphasor]
    }
    set here [pwd]
    cd $project
    set saved $::tenphasor::bench::design
} -body {
    set ::tenphasor::bench::design [::tenphasor::bench::Design design/quad_gen_four_stage.tcl]
    set found {}
    lappend found [catch {::tenphasor::bench::Fresh} message] $message
    file mkdir build/quad_gen_four_stage/cells
    foreach cell [dict get $::tenphasor::bench::design cells] {
        set path [file join build quad_gen_four_stage cells $cell.spice]
        close [open $path w]
        file mtime $path [expr {[clock seconds] + 60}]
    }
    lappend found [catch {::tenphasor::bench::Fresh} message] $message
    file mtime design/quad_gen_four_stage.tcl [expr {[clock seconds] + 120}]
    lappend found [catch {::tenphasor::bench::Fresh} message] $message
} -cleanup {
    set ::tenphasor::bench::design $saved
    cd $here
    removeDirectory design_project
} -result {1 {bench: no netlist build/quad_gen_four_stage/cells/tp_inv_l_1.spice, run make design NAME=quad_gen_four_stage} 0 {} 1 {bench: build/quad_gen_four_stage/cells/tp_inv_l_1.spice is older than design/quad_gen_four_stage.tcl, run make design NAME=quad_gen_four_stage}}

test bench-10.4 {a missing or bad record for -design exits 2 with one line before any run} -body {
    global tool
    set nine [makeFile "dict create stages \[lrepeat 9 {set_a {units 1 l 0.3 wn 0.42 wp 0.42} set_b {units 1 l 0.3 wn 0.42 wp 0.42} set_c {units 1 l 0.3 wn 0.42 wp 0.42}}\] out_stage {}" nine.tcl]
    set found {}
    foreach path [list no_such.tcl $nine] {
        lassign [run $tool bench -design $path] status out err
        lappend found $status [llength [split [string trim $err] \n]] [string trim $err]
    }
    set found
} -cleanup {
    removeFile nine.tcl
} -match glob -result {2 1 {tenphasor: record no_such.tcl: no such file} 2 1 {tenphasor: record *nine.tcl: stages holds 9 sizings, at most 8}}

test bench-10.5 {a record without a configuration gets one for its extraction, with its own cells} -setup {
    set base [makeDirectory extract_config]
    set saved $::tenphasor::bench::design
    set here [pwd]
    cd $root
} -body {
    set ::tenphasor::bench::design [::tenphasor::bench::Design design/quad_gen_four_stage_change1.tcl]
    set path [::tenphasor::bench::ExtractConfig $base]
    set text [slurp $path]
    list [regexp {cells = \["tp_inv_l_1", "tp_inv_s_1", "tp_inv_c_1", "tp_inv_l_2", } $text] \
        [regexp -line {^layout = "build/quad_gen_four_stage_change1/gds/\{cell\}.gds"$} $text] \
        [regexp -line {^schematic = "build/quad_gen_four_stage_change1/cells/\{cell\}.spice"$} $text] \
        [regexp -line {^include = "signoff/quad_gen.limits.toml"$} $text] \
        [catch {exec signoff validate $path}]
} -cleanup {
    cd $here
    set ::tenphasor::bench::design $saved
    removeDirectory extract_config
} -result {1 1 1 1 0}

# The chain figures of a transistor chain against ngspice's own meas, taken
# in a block after the bench's, at a point where rise and fall differ by
# about ten degrees, so that a swapped edge or a factor of 2 shows.
test bench-11.1 {chain delays of the four-stage schematic agree with meas on one edge} -setup {
    set folder [tenphasor::spice::folder [file join [temporaryDirectory] chain_second]]
    set cells [file join $folder cells]
    set record [tenphasor::record::read_file [file join $root design quad_gen_four_stage.tcl]]
    package require tenphasor::size
    tenphasor::size::emit $record design/quad_gen_four_stage.tcl $cells
    set corners [tenphasor::spice::corners [file join $root signoff quad_gen.limits.toml]]
    set second {
        .control
        foreach direction rise fall
          meas tran second_clock when v(clkp)=$&vth $direction=1 td=$&tw0
          meas tran second_node when v(xdut.in1)=$&vth $direction=1 td=$&second_clock
          let second_$direction = (second_node - second_clock)/period*360
        end
        print second_rise
        print second_fall
        .endc
    }
    tenphasor::spice::write_deck $folder "chain against meas" \
        [tenphasor::spice::header [dict get $corners ff_1v98_m40c]] \
        [lmap cell [tenphasor::record::netlist_cells $record] {file join $cells $cell.spice}] \
        [file join $root benches phase.sp] {f 470e6 chain 1} [split [string trim $second] \n]
} -body {
    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp >run.log 2>&1}
    cd $here
    set figures [tenphasor::spice::figures [slurp [file join $folder run.log]]]
    set rise [dict get $figures chain_rise_in1_deg]
    set fall [dict get $figures chain_fall_in1_deg]
    list [expr {abs($rise - [dict get $figures second_rise]) < 0.3}] \
        [expr {abs($fall - [dict get $figures second_fall]) < 0.3}] \
        [expr {abs($fall - $rise) > 1.0}]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

cleanupTests
