# ngspice runs: corner header, run folders, the job pool and the figure reader

package require Tcl 8.6
package require tenphasor::cli

namespace eval ::tenphasor::spice {
    namespace export models header folder command_folder write_deck figures errors read_log pool cores quote run_record
    namespace export choose corners frequencies bound

    variable library sky130A/libs.tech/combined/sky130.lib.spice
    variable processes {tt ss ff fs sf}

    # The same start-up as signoff's runs, so that both read one netlist alike
    variable init {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }

    # Lines that void a run
    variable failure {(?n)^\s*(Error|ERROR|Fatal|FATAL)\y(?!\s*=)|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|could not find a valid modelname|^Too (few|many) parameters for subcircuit}
}

proc ::tenphasor::spice::Fail {message} {
    return -code error -errorcode {TENPHASOR USAGE} $message
}

proc ::tenphasor::spice::Slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::tenphasor::spice::Write {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The cards of one section of the kit's combined library, with whole paths
# and called sections written out. The kit pairs its passive corners with
# typical transistors only, so a res/cap corner is swapped in by name.
proc ::tenphasor::spice::models {process mismatch {res typ} {cap typ}} {
    variable library
    variable processes
    global env
    if {$process ni $processes} {
        Fail "unknown process \"$process\", expected one of [join $processes {, }]"
    }
    if {($res eq "typ") != ($cap eq "typ") || $res ni {typ low high} || $cap ni {typ low high}} {
        Fail "res \"$res\" and cap \"$cap\" must both be typ, or each low or high"
    }
    if {![info exists env(PDK_ROOT)]} {
        Fail "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) $library]
    if {![file readable $path]} {
        Fail "no model library at $path"
    }
    set section [expr {$mismatch ? "${process}_mm" : $process}]
    set lines [Section $path $section]
    if {$res ne "typ"} {
        set text [join $lines \n]
        if {[string first res_nom $text] < 0} {
            Fail "section $section of $path names no passive corner to replace"
        }
        set text [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $text]
        set lines [split $text \n]
    }
    return $lines
}

proc ::tenphasor::spice::Section {path name} {
    set body {}
    set inside 0
    set found 0
    foreach line [split [Slurp $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside && [lindex $words 0] eq ".lib" && [lindex $words 1] eq $name
                && [llength $words] == 2} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".endl"} {
            set found 1
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {!$found} {
        Fail "no section $name in $path"
    }
    set lines {}
    foreach line $body {
        set words [string map {\" "" ' ""} [regexp -all -inline {\S+} $line]]
        if {[string match .lib* $line]} {
            lappend lines {*}[Section [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match .include* $line]} {
            lappend lines ".include [file join [file dirname $path] [lindex $words 1]]"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Models, seed, temperature and supply of one corner dict (process vdd temp
# res cap); a seed draws one mismatch sample.
proc ::tenphasor::spice::header {corner {seed ""}} {
    set lines [models [dict get $corner process] [expr {$seed ne ""}] \
        [dict get $corner res] [dict get $corner cap]]
    lappend lines ".option seed=[expr {$seed eq "" ? 1 : $seed}]" \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]
}

# An empty run folder with its own one-thread start-up file
proc ::tenphasor::spice::folder {path} {
    variable init
    file delete -force $path
    file mkdir $path
    set lines {}
    foreach line [split [string trim $init] \n] {
        lappend lines [string trim $line]
    }
    Write [file join $path .spiceinit] "[join $lines \n]\n"
    return $path
}

# The folder of one command's runs, build/runs/KIND/PID, made afresh. Two
# commands started together in one checkout never share a run folder. Folders
# of commands that have ended are removed first, to keep build/ from growing,
# and only where /proc shows which processes still run.
proc ::tenphasor::spice::command_folder {kind} {
    set process [pid]
    set base [file join build runs $kind]
    file mkdir $base
    if {[file isdirectory /proc/self]} {
        foreach path [glob -nocomplain -directory $base -types d *] {
            set name [file tail $path]
            if {[regexp {^[0-9]+$} $name] && $name != $process
                    && ![file exists [file join /proc $name]]} {
                file delete -force $path
            }
        }
    }
    set folder [file join $base $process]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# run.sp in the folder: title, header, cells, the deck without its title,
# then the run's parameters, which win because ngspice keeps the last .param,
# and any extra lines. The deck is taken to sit one folder below the project's.
proc ::tenphasor::spice::write_deck {folder title header cells deck parameters {extra {}}} {
    set text [Slurp $deck]
    set body [join [lrange [split $text \n] 1 end] \n]
    regsub -all -line {^\.end\s*$} $body "" body

    # $ROOT is the project's folder, as signoff reads it in a deck
    set root [file dirname [file dirname [file normalize $deck]]]
    set body [string map [list {$ROOT} $root] $body]
    set lines [list "* $title" $header]
    foreach cell $cells {
        lappend lines ".include [file normalize $cell]"
    }
    lappend lines [string trimright $body]
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    lappend lines {*}$extra .end
    return [Write [file join $folder run.sp] "[join $lines \n]\n"]
}

# Lines of a log that void its run
proc ::tenphasor::spice::errors {text} {
    variable failure
    set found {}
    foreach line [split $text \n] {
        if {[regexp -- $failure $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Every "name = number" line of a log, as a dict of name to its last value.
# A name printed with anything but a number is kept as "garbled".
proc ::tenphasor::spice::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[::tenphasor::cli::is_number $value]} {
            dict set found $name [expr {double($value)}]
        } else {
            dict set found $name garbled
        }
    }
    return $found
}

# Figures of a finished ngspice run from its log, or an error naming the log.
# Exit status 3 is the job scripts' own for an ngspice failure.
proc ::tenphasor::spice::read_log {log status} {
    if {![file exists $log]} {
        return -code error "no log $log"
    }
    set text [Slurp $log]
    set found [errors $text]
    if {$status == 3 || [llength $found] > 0} {
        set first [expr {[llength $found] ? [lindex $found 0] : "ngspice exited with an error"}]
        return -code error "$first, see $log"
    }
    return [figures $text]
}

proc ::tenphasor::spice::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# A word for bash, in single quotes
proc ::tenphasor::spice::quote {word} {
    return "'[string map {' '\\''} $word]'"
}

# Run each job's shell script, at most "jobs" at a time. done is called
# with the job's key and its exit status as each one ends, in the order
# they finish.
proc ::tenphasor::spice::pool {scripts jobs done} {
    variable Pool
    set Pool(todo) $scripts
    set Pool(running) 0
    set Pool(done) $done
    set Pool(jobs) $jobs
    set Pool(error) ""
    Start
    while {$Pool(running) > 0} {
        vwait ::tenphasor::spice::Pool(running)
    }
    if {$Pool(error) ne ""} {
        return -code error $Pool(error)
    }
}

proc ::tenphasor::spice::Start {} {
    variable Pool
    while {$Pool(running) < $Pool(jobs) && [llength $Pool(todo)] > 0
            && $Pool(error) eq ""} {
        set Pool(todo) [lassign $Pool(todo) key script]
        set channel [open |[list bash $script 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list ::tenphasor::spice::Drain $channel $key]
        incr Pool(running)
    }
}

proc ::tenphasor::spice::Drain {channel key} {
    variable Pool
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    if {[catch {{*}$Pool(done) $key $status} message] && $Pool(error) eq ""} {
        set Pool(error) $message
    }
    incr Pool(running) -1
    Start
}

# The [[kind]] tables of a limits file, in order, each as its first line,
# a dict of key to the text after "=", and the lines it could not read
proc ::tenphasor::spice::Tables {path kind} {
    if {![file readable $path]} {
        Fail "no limits file $path"
    }
    set tables {}
    set current ""
    set number 0
    foreach line [split [Slurp $path] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> table]} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current [expr {$table eq $kind ? [list $number {} {}] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        lassign $current first entries unread
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            lappend unread [list $number $line]
        } elseif {[dict exists $entries $key]} {
            Fail "$path line $number: $key is given twice in one $kind table"
        } else {
            dict set entries $key $value
        }
        set current [list $first $entries $unread]
    }
    if {$current ne ""} {
        lappend tables $current
    }
    return $tables
}

# A recorded run's CSV file, opened and headed by its command and the time
proc ::tenphasor::spice::run_record {path command} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel "# $command"
    puts $channel "# [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S} -timezone :UTC] UTC"
    return $channel
}

# Corner dicts by name for a comma list of processes and locked corners.
# A process runs at vdd and temp, 1.8 V and 27 C unless given, and is named
# after them when either is given; a locked corner keeps its own.
proc ::tenphasor::spice::choose {command text vdd temp locked limits} {
    variable processes
    set usage ::tenphasor::cli::usage_error
    set chosen [dict create]
    foreach item [split [expr {$text eq "" ? "tt" : $text}] ,] {
        set item [string trim $item]
        if {$item in $processes} {
            # tt, fs and sf are corner names too, with the same 1.8 V and 27 C
            set supply [expr {$vdd eq "" ? 1.8 : [::tenphasor::cli::number $command vdd $vdd]}]
            set heat [expr {$temp eq "" ? 27 : [::tenphasor::cli::number $command temp $temp]}]
            if {$supply <= 0} {
                $usage "$command: -vdd \"$vdd\" is not a positive supply"
            }
            set name $item
            if {$vdd ne "" || $temp ne ""} {
                set name [format %s_%gv_%gc $item $supply $heat]
            }
            dict set chosen $name [dict create name $name process $item \
                vdd $supply temp $heat res typ cap typ]
        } elseif {[dict exists $locked $item]} {
            foreach {name value} [list vdd $vdd temp $temp] {
                if {$value ne ""} {
                    $usage "$command: corner $item sets its own supply and temperature, so -$name does not apply"
                }
            }
            dict set chosen $item [dict get $locked $item]
        } else {
            $usage "$command: unknown process or corner \"$item\", expected one of\
                [join $processes {, }] or a corner of $limits"
        }
    }
    return $chosen
}

# Corner dicts of a limits file, by name, from its [[corner]] tables
proc ::tenphasor::spice::corners {path} {
    set found [dict create]
    foreach table [Tables $path corner] {
        lassign $table number entries unread
        if {[llength $unread] > 0} {
            lassign [lindex $unread 0] line text
            Fail "$path line $line: cannot read \"$text\" in a corner"
        }
        set corner [dict create res typ cap typ]
        dict for {key value} $entries {
            if {$key ni {name process vdd temp res cap}} {
                Fail "$path line $number: unknown corner key \"$key\""
            }
            if {[regexp {^"([^"]*)"$} $value -> text]} {
                dict set corner $key $text
            } elseif {[regexp {^[-+0-9.eE]+$} $value]} {
                dict set corner $key $value
            } else {
                Fail "$path line $number: cannot read \"$key = $value\" in a corner"
            }
        }
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                Fail "$path line $number: corner without $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                Fail "$path line $number: corner $key \"[dict get $corner $key]\" is not a number"
            }
        }
        set name [dict get $corner name]
        if {[dict exists $found $name]} {
            Fail "$path: corner $name is given twice"
        }
        set ordered [dict create]
        foreach key {name process vdd temp res cap} {
            dict set ordered $key [dict get $corner $key]
        }
        dict set found $name $ordered
    }
    if {[dict size $found] == 0} {
        Fail "$path has no corners"
    }
    return $found
}

# Every frequency of the rows' at = {f = ...}, in ascending order
proc ::tenphasor::spice::frequencies {path} {
    set found {}
    foreach table [Tables $path spec] {
        set entries [lindex $table 1]
        if {![dict exists $entries at]
                || ![regexp {\mf\s*=\s*(\[[^\]]*\]|[^,\}]+)} [dict get $entries at] -> list]} {
            continue
        }
        foreach value [split [string trim $list {[] }] ,] {
            set value [string trim $value]
            if {![string is double -strict $value] || $value <= 0} {
                Fail "$path: frequency \"$value\" is not a positive number"
            }
            lappend found [expr {double($value)}]
        }
    }
    if {[llength $found] == 0} {
        Fail "$path has no frequencies"
    }
    return [lsort -real -unique $found]
}

# The max or min of one [[spec]] row of a limits file, by the row's name
proc ::tenphasor::spice::bound {path row key} {
    set found {}
    foreach table [Tables $path spec] {
        set entries [lindex $table 1]
        if {[dict exists $entries name] && [dict get $entries name] eq "\"$row\""
                && [dict exists $entries $key]} {
            lappend found [dict get $entries $key]
        }
    }
    if {[llength $found] == 0} {
        Fail "$path: no row $row with a $key"
    }
    if {[llength $found] > 1} {
        Fail "$path: row $row gives $key [llength $found] times"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        Fail "$path: row $row has $key \"$value\", which is not a number"
    }
    return $value
}

package provide tenphasor::spice 0.1
