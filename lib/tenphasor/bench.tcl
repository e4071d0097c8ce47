# tenphasor bench: the phase bench at one point, a sweep or a Monte Carlo

package require Tcl 8.6
package require tenphasor::cli
package require tenphasor::record
package require tenphasor::spice

namespace eval ::tenphasor::bench {
    namespace export main worst statistics

    variable benches {phase out_stage}
    variable post benches/sinefit.py
    variable stage_post benches/stages.py
    variable limits signoff/quad_gen.limits.toml

    # The design under test, set by Design: its record, netlist cells and
    # where its netlists, layouts and signoff configuration lie
    variable design {}

    # Figures in print order, with the sense of their worst
    variable figures {
        err_90_deg      signed
        err_180_deg     signed
        err_270_deg     signed
        err_max_deg     max
        duty_min_pct    min
        duty_max_pct    max
        swing_min_pct   min
        power_mw        max
        period_err_ppm  max
        settle_deg      max
        spread_deg      max
        fit_err_90_deg  signed
        fit_err_180_deg signed
        fit_err_270_deg signed
        fit_gap_deg     max
    }

    # Figures that one bench prints besides those
    variable extra {
        out_stage {edge_err_deg signed edge_gap_deg max}
    }

    # Pre-delay chain figures of the phase bench, and those of each stage K.
    # A figure of sense "value" has no worst.
    variable chain_figures {
        chain_rise_in1_deg value
        chain_fall_in1_deg value
        chain_rise_in3_deg value
        chain_fall_in3_deg value
        chain_min_deg      min
        chain_max_deg      max
    }
    variable stage_figures {
        f_mhz           value
        period_err_ppm  max
        err_90_deg      signed
        err_180_deg     signed
        err_270_deg     signed
        err_max_deg     max
        edge_err_max_deg max
        duty_split_pct  signed
    }

    variable spec {
        bench     {value phase}
        param     {value ""}
        corner    {value ""}
        vdd       {value ""}
        temp      {value ""}
        f         {value ""}
        mc        {value 0}
        seed      {value 1}
        sweep     {flag}
        extracted {flag}
        stages    {flag}
        jobs      {value ""}
        points    {value ""}
        record    {value ""}
        keep      {path ""}
        design    {path design/quad_gen.tcl}
    }
}

# The worst of a list of values in a figure's sense, as its index, or -1
# for an empty list. A signed figure's worst is the largest magnitude.
proc ::tenphasor::bench::worst {sense values} {
    set best -1
    set index 0
    foreach value $values {
        switch -- $sense {
            signed  {set key [expr {abs($value)}]}
            max     {set key $value}
            min     {set key [expr {-$value}]}
            default {return -code error "unknown sense \"$sense\""}
        }
        if {$best < 0 || $key > $chosen} {
            set best $index
            set chosen $key
        }
        incr index
    }
    return $best
}

# Mean and sample standard deviation (N - 1), as signoff takes them
proc ::tenphasor::bench::statistics {values} {
    set count [llength $values]
    if {$count == 0} {
        return -code error "no values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    if {$count < 2} {
        return [list $mean 0.0]
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

proc ::tenphasor::bench::Options {arguments} {
    variable spec
    variable limits
    set options [::tenphasor::cli::options bench $spec $arguments]
    dict with options {}
    set usage ::tenphasor::cli::usage_error

    # Benches and their parameters
    variable benches
    if {$bench ni $benches} {
        $usage "bench: unknown bench \"$bench\", expected one of [join $benches {, }]"
    }
    set sets [Parameters $param]
    if {$extracted && $bench eq "out_stage"} {
        $usage "bench: -extracted takes the correctors from their layout, and the out_stage bench holds no corrector"
    }
    if {$stages && $bench ne "phase"} {
        $usage "bench: -stages reads the generator's stages, and only the phase bench holds them"
    }

    # Corners
    set locked [::tenphasor::spice::corners $limits]
    if {$sweep} {
        foreach name {vdd temp} {
            if {[dict get $options $name] ne ""} {
                $usage "bench: -$name sets one corner, and -sweep runs every locked corner"
            }
        }
        if {$corner ne ""} {
            $usage "bench: -corner names corners, and -sweep runs every locked corner"
        }
        set chosen $locked
    } else {
        set chosen [::tenphasor::spice::choose bench $corner $vdd $temp $locked $limits]
    }

    # Frequencies
    if {$f eq ""} {
        set frequencies [expr {$sweep ? [::tenphasor::spice::frequencies $limits] : {860e6}}]
    } else {
        set frequencies {}
        foreach value [split $f ,] {
            set number [::tenphasor::cli::number bench f [string trim $value]]
            if {$number <= 0} {
                $usage "bench: -f \"$value\" is not a positive frequency"
            }
            lappend frequencies $number
        }
    }

    # Samples, seeds, points and jobs
    if {![regexp {^[0-9]{1,6}$} $mc]} {
        $usage "bench: -mc \"$mc\" is not a count of samples"
    }
    if {![regexp {^[0-9]{1,9}$} $seed] || $seed == 0} {
        $usage "bench: -seed \"$seed\" is not a positive integer"
    }
    if {$points ne "" && (![regexp {^[0-9]{1,4}$} $points] || $points < 20)} {
        $usage "bench: -points \"$points\" is not a whole number of steps a period, at least 20"
    }
    if {$jobs eq ""} {
        set jobs [::tenphasor::spice::cores]
    } elseif {![regexp {^[0-9]{1,4}$} $jobs] || $jobs < 1} {
        $usage "bench: -jobs \"$jobs\" is not a positive count"
    }
    if {$record ne "" && ![regexp {^[A-Za-z0-9][\w.-]*$} $record]} {
        $usage "bench: -record \"$record\" is not a plain file name"
    }
    scan $mc %d mc
    scan $seed %d seed
    if {$points ne ""} {
        scan $points %d points
    }
    scan $jobs %d jobs

    set points_list {}
    dict for {name corner} $chosen {
        foreach frequency $frequencies {
            foreach values $sets {
                if {$mc == 0} {
                    lappend points_list [list $name $corner $frequency "" $values]
                }
                for {set index 0} {$index < $mc} {incr index} {
                    lappend points_list [list $name $corner $frequency \
                        [expr {$seed + $index}] $values]
                }
            }
        }
    }
    if {$keep ne "" && [llength $points_list] > 1} {
        $usage "bench: -keep writes the waveforms of one run, and this asks for [llength $points_list]"
    }
    return [dict create runs $points_list jobs $jobs points $points record $record \
        keep $keep mc $mc bench $bench names [dict keys [lindex $sets 0]] \
        extracted $extracted stages $stages design_path $design]
}

# Deck parameters from "name=value,value name=value", as every combination.
# The run sets f, vdd, the points a period (npp), chain and stages itself.
proc ::tenphasor::bench::Parameters {text} {
    set usage ::tenphasor::cli::usage_error
    set lists [dict create]
    foreach item [regexp -all -inline {\S+} $text] {
        if {![regexp {^([a-z]\w*)=(.+)$} $item -> name values]} {
            $usage "bench: -param \"$item\" is not name=value"
        }
        if {$name in {f vdd npp chain stages} || [dict exists $lists $name]} {
            $usage "bench: -param $name is set by the run or given twice"
        }
        set numbers {}
        foreach value [split $values ,] {
            lappend numbers [::tenphasor::cli::number bench "param $name" $value]
        }
        dict set lists $name $numbers
    }
    set sets [list [dict create]]
    dict for {name numbers} $lists {
        set grown {}
        foreach values $sets {
            foreach number $numbers {
                lappend grown [dict replace $values $name $number]
            }
        }
        set sets $grown
    }
    return $sets
}

# Label of one run, also its folder name
proc ::tenphasor::bench::Label {name frequency seed {values {}}} {
    set label [format %s_%gmhz $name [expr {$frequency / 1e6}]]
    dict for {parameter value} $values {
        append label [format _%s%g $parameter $value]
    }
    if {$seed ne ""} {
        append label _sample_$seed
    }
    return $label
}

# The design of a sizing record. The committed record design/quad_gen.tcl
# takes its netlists from cells/, its layouts from build/gds and
# signoff/quad_gen.toml; another record design/NAME.tcl takes them from
# build/NAME/cells, build/NAME/gds and signoff/NAME.toml, which
# make design NAME=NAME builds.
proc ::tenphasor::bench::Design {path} {
    set record [::tenphasor::record::read_file $path]
    set name [file rootname [file tail $path]]
    set chain [expr {[llength [::tenphasor::record::chain $record]] > 0}]
    set drawn [dict keys [::tenphasor::record::correctors $record]]
    if {$chain} {
        lappend drawn tp_pre_delay
    }
    if {$name eq "quad_gen"} {
        set netlists cells
        set build build
        set remake "make layout"
    } else {
        set netlists [file join build $name cells]
        set build [file join build $name]
        set remake "make design NAME=$name"
    }
    dict create path $path name $name record $record \
        cells [::tenphasor::record::netlist_cells $record] drawn $drawn \
        chain $chain stages [llength [::tenphasor::record::stage_cells $record]] \
        netlists $netlists gds [file join $build gds] remake $remake \
        config [file join signoff $name.toml]
}

# Netlists of the cells, the correctors and the chain taken from a folder of
# extracted netlists when one is given
proc ::tenphasor::bench::Netlists {{extracted ""}} {
    variable design
    set drawn [dict get $design drawn]
    lmap cell [dict get $design cells] {
        if {$extracted ne "" && $cell in $drawn} {
            file join $extracted $cell.spice
        } else {
            file join [dict get $design netlists] $cell.spice
        }
    }
}

# Every built file present and newer than each of its sources
proc ::tenphasor::bench::Built {kind paths sources} {
    variable design
    set remake [dict get $design remake]
    foreach path $paths {
        if {![file isfile $path]} {
            return -code error "bench: no $kind $path, run $remake"
        }
        foreach source $sources {
            if {[file mtime $path] < [file mtime $source]} {
                return -code error "bench: $path is older than $source, run $remake"
            }
        }
    }
}

# Netlists written from a record other than the committed one must be newer
# than the record and the emitter.
proc ::tenphasor::bench::Fresh {} {
    variable design
    if {[dict get $design name] eq "quad_gen"} {
        return
    }
    Built netlist [lmap cell [dict get $design cells] {
        file join [dict get $design netlists] $cell.spice
    }] [list [dict get $design path] lib/tenphasor/size.tcl lib/tenphasor/record.tcl]
}

# A record of a study has no signoff configuration of its own, so its
# extraction gets one in the command's folder, with the record's cells.
proc ::tenphasor::bench::ExtractConfig {base} {
    variable design
    variable limits
    set name [dict get $design name]
    set cells [lmap cell [dict get $design cells] {string cat \" $cell \"}]
    set lines [list "# Extraction of [dict get $design path], written by tenphasor bench" \
        "include = \"$limits\"" "name = \"quad_gen-$name\"" "" "\[library\]" \
        "cells = \[[join $cells {, }]\]" \
        "layout = \"[dict get $design gds]/{cell}.gds\"" \
        "schematic = \"[dict get $design netlists]/{cell}.spice\"" "" \
        "\[\[cell\]\]" "name = \"tp_quad_gen\"" "layout = \"\""]
    set path [file join $base extract.toml]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Extracts the correctors and the chain from their GDS into the command's
# folder, and returns the folder of their netlists
proc ::tenphasor::bench::Extract {base} {
    variable design
    set correctors [dict get $design drawn]
    set config [dict get $design config]
    Built layout [lmap cell $correctors {file join [dict get $design gds] $cell.gds}] \
        [list [dict get $design path] lib/tenphasor/layout.tcl lib/tenphasor/record.tcl \
            {*}[lsort [glob -nocomplain layout/*.tcl]]]
    if {![file isfile $config]} {
        set config [ExtractConfig $base]
    }
    if {[auto_execok signoff] eq ""} {
        return -code error "bench: signoff is not on PATH"
    }

    # signoff empties its --out folder, so the logs get one of their own.
    set folder [file normalize [file join $base extracted]]
    set logs [file normalize [file join $base extract]]
    set log [file join $base extract.log]
    set status 0
    if {[catch {exec signoff extract $config {*}$correctors --out $logs --to $folder >& $log} \
            message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "bench: signoff extract did not run: $message"
        }
        set status [lindex $code 2]
    }
    set lines [lsearch -all -inline -not [split [::tenphasor::spice::Slurp $log] \n] {}]
    set last [expr {[llength $lines] ? [string trim [lindex $lines end]] : "no output"}]
    if {$status != 0} {
        return -code error "bench: signoff extract exited with $status: $last"
    }
    foreach cell $correctors {
        set path [file join $folder $cell.spice]
        if {![file isfile $path]} {
            return -code error "bench: signoff extract wrote no $path: $last"
        }
    }
    return $folder
}

# Saves and control lines of the stage outputs, for benches/stages.py. The
# waveforms are written from just before the window to the end of the run, so
# that the last pulses in the window close.
proc ::tenphasor::bench::StageLines {count} {
    set lines [list "* stage outputs of tp_quad_gen for benches/stages.py" \
        ".csparam stages = {stages}"]
    set nodes {}
    set names {}
    for {set stage 1} {$stage <= $count} {incr stage} {
        set saves {}
        for {set phase 0} {$phase < 4} {incr phase} {
            lappend saves "v(xdut.s${stage}_$phase)"
            lappend names s${stage}_$phase
        }
        lappend lines ".save [join $saves]"
        lappend nodes {*}$saves
    }
    lappend lines .control \
        "set measured = \$curplot" \
        "print freq > stage_window.txt" \
        "print tw0 >> stage_window.txt" \
        "print tw1 >> stage_window.txt" \
        "print vsupply >> stage_window.txt" \
        "print stages >> stage_window.txt" \
        "linearize [join $nodes]" \
        "let last = length(time) - 1" \
        "let first = floor(\{\$measured\}.tw0/(time\[1\] - time\[0\])) - 2" \
        "if first lt 0" \
        "  let first = 0" \
        "end" \
        "let window_time = time\[first,last\]"
    foreach node $nodes name $names {
        lappend lines "let $name = $node\[first,last\]"
    }
    lappend lines "setscale window_time" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata stage_waves.txt [join $names]" \
        "setplot \$measured" \
        .endc
    return $lines
}

# Folder, deck and job script of one run. chain 1 turns on the chain figures
# and a stage count over 0 the stage figures.
proc ::tenphasor::bench::Prepare {base bench run points extracted {chain 0} {stages 0}} {
    variable post
    variable stage_post
    lassign $run name corner frequency seed values
    set folder [file join $base [Label $name $frequency $seed $values]]
    ::tenphasor::spice::folder $folder

    set title [format "%s bench at %s, %g V, %g C, %g MHz" $bench $name \
        [dict get $corner vdd] [dict get $corner temp] [expr {$frequency / 1e6}]]
    dict for {parameter value} $values {
        append title ", $parameter $value"
    }
    if {$seed ne ""} {
        append title ", mismatch sample seed $seed"
    }
    # Without -points the deck keeps its own step, as under signoff.
    set parameters [dict create f $frequency]
    if {$points ne ""} {
        dict set parameters npp $points
    }
    if {$chain} {
        dict set parameters chain 1
    }
    set extra {}
    if {$stages > 0} {
        dict set parameters stages $stages
        ::tenphasor::spice::Write [file join $folder stages.inc] \
            "[join [StageLines $stages] \n]\n"
        lappend extra ".include [file normalize [file join $folder stages.inc]]"
    }
    ::tenphasor::spice::write_deck $folder $title \
        [::tenphasor::spice::header $corner $seed] [Netlists $extracted] [Deck $bench] \
        [dict merge $parameters $values] $extra

    set root [::tenphasor::spice::quote [pwd]]
    set here [::tenphasor::spice::quote [file normalize $folder]]
    set script [file join $folder job.sh]
    set channel [open $script w]
    puts $channel "cd $here || exit 1"
    puts $channel "ngspice -b run.sp >run.log 2>&1 || exit 3"
    puts $channel "cd $root || exit 1"
    puts $channel "SIGNOFF_DIR=$here OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1\
        python3 [::tenphasor::spice::quote $post] $here >$here/post.log 2>&1 || exit 4"
    if {$stages > 0} {
        puts $channel "OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1\
            python3 [::tenphasor::spice::quote $stage_post] $here >$here/stages.log 2>&1 || exit 5"
    }
    close $channel
    return [list $folder $script]
}

proc ::tenphasor::bench::Deck {bench} {
    file join benches $bench.sp
}

# Figures of a bench in print order, with the sense of their worst, and
# those of the chain and of each of the given count of stages
proc ::tenphasor::bench::Figures {bench {chain 0} {stages 0}} {
    variable figures
    variable extra
    variable chain_figures
    variable stage_figures
    set result $figures
    if {[dict exists $extra $bench]} {
        set result [dict merge $result [dict get $extra $bench]]
    }
    if {$chain} {
        set result [dict merge $result $chain_figures]
    }
    for {set stage 1} {$stage <= $stages} {incr stage} {
        dict for {name sense} $stage_figures {
            dict set result stage_${stage}_$name $sense
        }
    }
    return $result
}

# Figures of a finished run, or an error naming the log. The chain and stage
# figures are read when the figures asked for hold them, and any other chain
# or stage figure fails the run.
proc ::tenphasor::bench::Read {folder status {figures ""}} {
    if {$figures eq ""} {
        set figures [Figures phase]
    }
    set log [file join $folder run.log]
    set postlog [file join $folder post.log]
    set stagelog [file join $folder stages.log]
    set found [::tenphasor::spice::read_log $log $status]
    foreach {code path reason} [list 4 $postlog "the sine fit failed" \
            5 $stagelog "the stage figures failed"] {
        if {$status == $code} {
            set lines {}
            if {[file exists $path]} {
                set lines [::tenphasor::spice::errors [::tenphasor::spice::Slurp $path]]
            }
            set first [expr {[llength $lines] ? [lindex $lines 0] : $reason}]
            return -code error "$first, see $path"
        }
    }
    if {$status != 0} {
        return -code error "the run exited with $status, see $log"
    }
    set post [::tenphasor::spice::Slurp $postlog]
    set found [dict merge $found [::tenphasor::spice::figures $post]]

    # stage figures, only from their own log
    set staged [dict create]
    if {[llength [dict keys $figures stage_*]] > 0} {
        if {![file exists $stagelog]} {
            return -code error "no log $stagelog"
        }
        set staged [::tenphasor::spice::figures [::tenphasor::spice::Slurp $stagelog]]
        set found [dict merge [dict remove $found {*}[dict keys $found stage_*]] $staged]
    }
    foreach name [dict keys $found] {
        if {[dict exists $figures $name]} {
            continue
        }
        if {[string match chain_* $name]} {
            return -code error "figure $name printed with the chain off, see $log"
        }
        if {[string match stage_* $name]} {
            set where [expr {[dict exists $staged $name] ? $stagelog : $log}]
            return -code error "figure $name printed for no stage of this run, see $where"
        }
    }

    # An output with no fundamental leaves the fit figures empty, and the
    # run keeps its crossing figures with the fit's reason as its note.
    set unfit [regexp -line {^sinefit: no fit figures, .*$} $post note]
    set result [dict create]
    dict for {name sense} $figures {
        set where [expr {[string match fit_* $name] ? $postlog
            : [string match stage_* $name] ? $stagelog : $log}]
        if {$unfit && [string match fit_* $name]} {
            if {[dict exists $found $name]} {
                return -code error "figure $name printed with no fit figures, see $where"
            }
            dict set result $name ""
            continue
        }
        if {![dict exists $found $name]} {
            return -code error "no figure $name, see $where"
        }
        set value [dict get $found $name]
        if {$value eq "garbled"} {
            return -code error "figure $name is not a number, see $where"
        }
        dict set result $name $value
    }
    if {$unfit} {
        dict set result note $note
    }
    return $result
}

proc ::tenphasor::bench::Finished {key status} {
    variable State
    lassign [dict get $State(prepared) $key] folder - run
    incr State(finished)
    if {[catch {Read $folder $status $State(figures)} result]} {
        dict set State(results) $key [dict create error $result]
        set line "failed: $result"
    } else {
        dict set State(results) $key $result
        set line [format "err_max %.3f deg, duty %.2f to %.2f %%, swing %.1f %%, %.3f mW, %.3g ppm" \
            [dict get $result err_max_deg] [dict get $result duty_min_pct] \
            [dict get $result duty_max_pct] [dict get $result swing_min_pct] \
            [dict get $result power_mw] [dict get $result period_err_ppm]]
        if {[dict exists $result chain_min_deg]} {
            append line [format ", chain %.1f to %.1f deg" [dict get $result chain_min_deg] \
                [dict get $result chain_max_deg]]
        }
        if {[dict exists $result note]} {
            append line ", no fit figures"
        }
    }
    if {$State(total) > 1} {
        lassign $run name - frequency seed values
        puts [format "\[%d/%d\] %s: %s" $State(finished) $State(total) \
            [Where $name $frequency $seed $values] $line]
        flush stdout
    }
}

proc ::tenphasor::bench::Where {name frequency seed {values {}}} {
    set text [format "%s, %g MHz" $name [expr {$frequency / 1e6}]]
    dict for {parameter value} $values {
        append text [format ", %s %g" $parameter $value]
    }
    if {$seed ne ""} {
        append text ", seed $seed"
    }
    return $text
}

proc ::tenphasor::bench::Value {value} {
    return [format %.6g $value]
}

# Worst of every figure over a set of keys, with where it was seen
proc ::tenphasor::bench::Summary {keys heading} {
    variable State
    puts $heading
    dict for {name sense} $State(figures) {
        if {$sense eq "value"} {
            continue
        }
        set measured [Measured $keys $name]
        if {[llength $measured] == 0} {
            puts [format "  %-16s %12s" $name "not measured"]
            continue
        }
        set values [lmap key $measured {dict get $State(results) $key $name}]
        set index [worst $sense $values]
        lassign [dict get $State(prepared) [lindex $measured $index]] - - run
        lassign $run corner - frequency seed parameters
        set line [format "  %-16s %12s  at %s" $name [Value [lindex $values $index]] \
            [Where $corner $frequency $seed $parameters]]
        set missing [expr {[llength $keys] - [llength $measured]}]
        if {$missing > 0} {
            append line ", $missing not measured"
        }
        puts $line
    }
}

# Keys whose run gave a value of the figure
proc ::tenphasor::bench::Measured {keys name} {
    variable State
    lmap key $keys {
        if {[dict get $State(results) $key $name] eq ""} {
            continue
        }
        set key
    }
}

proc ::tenphasor::bench::Csv {path command results order figures names} {
    set channel [::tenphasor::spice::run_record $path $command]
    puts $channel [join [list corner process vdd_v temp_c res cap f_hz seed \
        {*}$names {*}[dict keys $figures] status] ,]
    foreach key $order {
        lassign $key - run
        lassign $run name corner frequency seed values
        set row [list $name [dict get $corner process] [dict get $corner vdd] \
            [dict get $corner temp] [dict get $corner res] [dict get $corner cap] \
            [format %g $frequency] $seed]
        foreach parameter $names {
            lappend row [format %g [dict get $values $parameter]]
        }
        set result [dict get $results [lindex $key 0]]
        if {[dict exists $result error]} {
            lappend row {*}[lrepeat [dict size $figures] ""] \
                "\"failed: [string map {\" '} [dict get $result error]]\""
        } else {
            foreach name [dict keys $figures] {
                set value [dict get $result $name]
                lappend row [expr {$value eq "" ? "" : [Value $value]}]
            }
            if {[dict exists $result note]} {
                lappend row "\"[string map {\" '} [dict get $result note]]\""
            } else {
                lappend row ok
            }
        }
        puts $channel [join $row ,]
    }
    close $channel
}

proc ::tenphasor::bench::main {arguments} {
    variable State
    variable limits
    set settings [Options $arguments]
    dict with settings {}

    # Chain and stages of the generator in the sizing record
    variable post
    variable stage_post
    variable design
    set design [Design $design_path]
    set chain 0
    set count 0
    if {$bench eq "phase"} {
        set chain [dict get $design chain]
        if {$stages} {
            set count [dict get $design stages]
        }
    }
    set figures [Figures $bench $chain $count]
    set posts [list $post]
    if {$count > 0} {
        lappend posts $stage_post
    }

    # Extraction, run folders and job scripts
    set base [::tenphasor::spice::command_folder $bench]
    Fresh
    set netlists ""
    if {$extracted} {
        set netlists [Extract $base]
    }
    foreach path [list [Deck $bench] {*}$posts {*}[Netlists $netlists]] {
        if {![file readable $path]} {
            return -code error "bench: cannot read $path"
        }
    }
    array unset State
    set State(bench) $bench
    set State(figures) $figures
    set State(prepared) [dict create]
    set State(results) [dict create]
    set State(finished) 0
    set State(total) [llength $runs]
    set scripts {}
    set order {}
    set key 0
    foreach run $runs {
        lassign [Prepare $base $bench $run $points $netlists $chain $count] folder script
        dict set State(prepared) $key [list $folder $script $run]
        lappend scripts $key $script
        lappend order [list $key $run]
        incr key
    }
    ::tenphasor::spice::pool $scripts $jobs ::tenphasor::bench::Finished

    # Figures of one run, or the worst of each and the Monte Carlo statistics
    set good {}
    set failed {}
    dict for {key result} $State(results) {
        if {[dict exists $result error]} {
            lappend failed $key
        } else {
            lappend good $key
        }
    }
    set good [lsort -integer $good]
    set failed [lsort -integer $failed]
    if {$State(total) == 1 && [llength $good] == 1} {
        set result [dict get $State(results) 0]
        dict for {name sense} $figures {
            if {[dict get $result $name] ne ""} {
                puts "$name = [Value [dict get $result $name]]"
            }
        }
        if {[dict exists $result note]} {
            puts [dict get $result note]
        }
    } elseif {[llength $good] > 0} {
        # Unlocked runs are listed apart, since their phase figures swamp
        # the worst of the locked ones.
        set limit [::tenphasor::spice::bound $limits locked max]
        set locked {}
        set unlocked {}
        foreach key $good {
            if {[dict get $State(results) $key period_err_ppm] > $limit} {
                lappend unlocked $key
            } else {
                lappend locked $key
            }
        }
        puts ""
        puts "not locked (period error over $limit ppm): [llength $unlocked] of [llength $good] runs"
        foreach key $unlocked {
            lassign [dict get $State(prepared) $key] - - run
            lassign $run name - frequency seed values
            puts [format "  %s, %s ppm, err_max %s deg" [Where $name $frequency $seed $values] \
                [Value [dict get $State(results) $key period_err_ppm]] \
                [Value [dict get $State(results) $key err_max_deg]]]
        }
        if {[llength $locked] > 0} {
            puts ""
            Summary $locked "worst of [llength $locked] locked runs"
        }
    }
    if {$mc > 0 && [llength $good] > 0} {
        set groups [dict create]
        foreach key $good {
            lassign [dict get $State(prepared) $key] - - run
            lassign $run name - frequency - values
            dict lappend groups [list $name $frequency $values] $key
        }
        dict for {group keys} $groups {
            lassign $group name frequency values
            puts ""
            puts "Monte Carlo at [Where $name $frequency {} $values], [llength $keys] samples"
            dict for {figure sense} $figures {
                set measured [Measured $keys $figure]
                if {[llength $measured] < [llength $keys]} {
                    puts "$figure: [expr {[llength $keys] - [llength $measured]}] samples not measured"
                }
                if {[llength $measured] == 0} {
                    continue
                }
                set values [lmap key $measured {dict get $State(results) $key $figure}]
                lassign [statistics $values] mean sigma
                puts "${figure}_mean = [Value $mean]"
                puts "${figure}_sigma = [Value $sigma]"
                if {$sense ne "value"} {
                    set index [worst $sense $values]
                    puts "${figure}_worst = [Value [lindex $values $index]]"
                }
            }
        }
    }

    # Waveforms and record
    if {$keep ne "" && [llength $good] == 1} {
        file mkdir $keep
        lassign [dict get $State(prepared) 0] folder
        file copy -force [file join $folder phase_waves.txt] [file join $keep waves.txt]
    }
    if {$record ne ""} {
        set path [file join runs $record.csv]
        Csv $path "tenphasor bench [join $arguments { }]" $State(results) $order \
            $figures $names
        puts "record: $path"
    }

    if {[llength $failed] > 0} {
        set messages {}
        foreach key $failed {
            lassign [dict get $State(prepared) $key] - - run
            lassign $run name - frequency seed values
            lappend messages "[Where $name $frequency $seed $values]: [dict get $State(results) $key error]"
        }
        return -code error "[llength $failed] of $State(total) runs failed: [join $messages {; }]"
    }
}

package provide tenphasor::bench 0.1
