# tenphasor char: gain, corner frequency and trip point of one inverter, and
# the free-running frequency of one corrector

package require Tcl 8.6
package require tenphasor::bench
package require tenphasor::cli
package require tenphasor::record
package require tenphasor::size
package require tenphasor::spice

namespace eval ::tenphasor::char {
    namespace export main hand

    variable limits signoff/quad_gen.limits.toml
    variable sizing design/quad_gen.tcl
    variable decks [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] spice]
    variable cells {tp_inv_l tp_inv_s tp_inv_c tp_quad_corrector}

    # Types and the record's set that each stands for in a sweep
    variable types {L set_a S set_b}

    # Largest departure of the measured figure from the hand calculation
    variable agreement {G 0.10 fc 0.20}

    # What the inverter deck must print
    variable op_figures {trip_v out_v cgate_ff cdrain_ff cload_ff cout_ff gm_n gm_p gds_n gds_p gain fc_hz}

    variable spec {
        type      {value ""}
        w         {value ""}
        wp        {value ""}
        l         {value ""}
        cload     {value ""}
        corner    {value ""}
        vdd       {value ""}
        temp      {value ""}
        corrector {flag}
        sweep     {flag}
        jobs      {value ""}
        record    {value ""}
    }
}

# Measured against hand-calculated G and fc from the figures an inverter
# run printed. Returns the figures to report, or an error when one is missing
# or garbled, or when the two differ by more than the agreement allows.
proc ::tenphasor::char::hand {found {where ""}} {
    variable op_figures
    variable agreement
    set suffix [expr {$where eq "" ? "" : ", see $where"}]
    foreach name $op_figures {
        if {![dict exists $found $name]} {
            return -code error "no figure $name$suffix"
        }
        if {[dict get $found $name] eq "garbled"} {
            return -code error "figure $name is not a number$suffix"
        }
    }
    dict with found {}
    set gds [expr {$gds_n + $gds_p}]
    set capacitance [expr {($cload_ff + $cout_ff) * 1e-15}]
    if {$gds <= 0 || $capacitance <= 0 || $gain <= 0 || $fc_hz <= 0} {
        return -code error "gds [expr {$gds}] S, C $capacitance F, G $gain and fc $fc_hz Hz must all be positive$suffix"
    }
    set g_hand [expr {($gm_n + $gm_p) / $gds}]
    set fc_hand [expr {$gds / (2 * acos(-1) * $capacitance)}]
    set result [dict create G $gain fc_mhz [expr {$fc_hz / 1e6}] trip_v $trip_v \
        cload_ff $cload_ff G_hand $g_hand fc_hand_mhz [expr {$fc_hand / 1e6}] \
        G_ratio [expr {$gain / $g_hand}] fc_ratio [expr {$fc_hz / $fc_hand}]]
    foreach {name label} {G G fc fc} {
        set ratio [dict get $result ${name}_ratio]
        set allowed [dict get $agreement $name]
        if {abs($ratio - 1) > $allowed} {
            return -code error [format "%s measured is %.4g times the hand calculation, outside %g %%%s" \
                $label $ratio [expr {$allowed * 100}] $suffix]
        }
    }
    return $result
}

# A capacitance such as 21f, 0.021p or 21e-15, in farads
proc ::tenphasor::char::Farads {text} {
    set usage ::tenphasor::cli::usage_error
    if {![regexp -nocase {^(.*?)([fp]?)$} $text -> number unit]
            || ![::tenphasor::cli::is_number $number]} {
        $usage "char: -cload \"$text\" is not a capacitance such as 21f"
    }
    set scale [dict get {"" 1.0 f 1e-15 p 1e-12} [string tolower $unit]]
    set farads [expr {double($number) * $scale}]
    if {$farads <= 0 || $farads > 1e-9} {
        $usage "char: -cload \"$text\" is not a capacitance between 0 and 1 nF"
    }
    return $farads
}

# One size option as a number of um, at least the kit's least
proc ::tenphasor::char::Size {option value least} {
    set number [::tenphasor::cli::number char $option $value]
    if {$number < $least} {
        ::tenphasor::cli::usage_error "char: -$option $value um is under the least $least um"
    }
    return $number
}

proc ::tenphasor::char::Options {arguments} {
    variable spec
    variable limits
    variable sizing
    variable types
    set options [::tenphasor::cli::options char $spec $arguments]
    dict with options {}
    set usage ::tenphasor::cli::usage_error
    set minimum $::tenphasor::record::minimum

    # Which runs
    if {$corrector && $sweep} {
        $usage "char: -sweep runs the corrector already, so -corrector does not apply"
    }
    if {$corrector || $sweep} {
        foreach name {type w wp l cload} {
            if {[dict get $options $name] ne ""} {
                set which [expr {$sweep ? "-sweep takes the sizes of $sizing" : "-corrector runs the committed netlists"}]
                $usage "char: $which, so -$name does not apply"
            }
        }
    } else {
        if {$type ni [dict keys $types]} {
            $usage "char: -type \"$type\" is not L or S"
        }
        foreach name {w l} {
            if {[dict get $options $name] eq ""} {
                $usage "char: -$name is needed for one inverter"
            }
        }
        set w [Size w $w [dict get $minimum wn]]
        set l [Size l $l [dict get $minimum l]]
        set wp [expr {$wp eq "" ? 2 * $w : [Size wp $wp [dict get $minimum wp]]}]
        set cload [expr {$cload eq "" ? 0 : [Farads $cload]}]
    }

    # Corners
    set locked [::tenphasor::spice::corners $limits]
    if {$sweep} {
        foreach name {corner vdd temp} {
            if {[dict get $options $name] ne ""} {
                $usage "char: -sweep runs every locked corner, so -$name does not apply"
            }
        }
        set chosen $locked
    } else {
        set chosen [::tenphasor::spice::choose char $corner $vdd $temp $locked $limits]
    }

    if {$jobs eq ""} {
        set jobs [::tenphasor::spice::cores]
    } elseif {![regexp {^[0-9]{1,4}$} $jobs] || $jobs < 1} {
        $usage "char: -jobs \"$jobs\" is not a positive count"
    } else {
        scan $jobs %d jobs
    }
    if {$record ne "" && ![regexp {^[A-Za-z0-9][\w.-]*$} $record]} {
        $usage "char: -record \"$record\" is not a plain file name"
    }

    # The inverters of a sweep are the record's, read once the line is good
    set inverters {}
    if {$sweep} {
        set sized [::tenphasor::record::read_file $sizing]
        dict for {name key} $types {
            set device [dict get $sized $key]
            lappend inverters [dict create type $name w [dict get $device wn] \
                wp [dict get $device wp] l [dict get $device l] cload 0]
        }
    } elseif {!$corrector} {
        lappend inverters [dict create type $type w $w wp $wp l $l cload $cload]
    }

    set runs {}
    dict for {name values} $chosen {
        foreach inverter $inverters {
            lappend runs [dict merge $inverter [dict create kind inverter corner $values]]
        }
        if {$corrector || $sweep} {
            lappend runs [dict create kind corrector corner $values]
        }
    }
    return [dict create runs $runs jobs $jobs record $record]
}

# Label of one run, also its folder name
proc ::tenphasor::char::Label {run} {
    set name [dict get $run corner name]
    if {[dict get $run kind] eq "corrector"} {
        return ${name}_corrector
    }
    dict with run {
        return [format %s_%s_w%g_wp%g_l%g $name $type $w $wp $l]
    }
}

# Where a run sits, for progress lines and the summary
proc ::tenphasor::char::Where {run} {
    set name [dict get $run corner name]
    if {[dict get $run kind] eq "corrector"} {
        return "$name, corrector"
    }
    return "$name, type [dict get $run type]"
}

# Folder, deck and job script of one run
proc ::tenphasor::char::Prepare {base run} {
    variable decks
    variable cells
    set folder [file join $base [Label $run]]
    ::tenphasor::spice::folder $folder
    set corner [dict get $run corner]
    set place [format "%s, %g V, %g C" [dict get $corner name] [dict get $corner vdd] \
        [dict get $corner temp]]

    if {[dict get $run kind] eq "corrector"} {
        set title "free-running tp_quad_corrector at $place"
        set deck [file join $decks char_corrector.sp]
        set netlists [lmap cell $cells {file join cells $cell.spice}]
        set parameters {}
    } else {
        dict with run {}
        set title [format "type %s inverter, wn %g um, wp %g um, l %g um, at %s" \
            $type $w $wp $l $place]
        set deck [file join $decks char_inverter.sp]
        set netlists [list [file join $folder inverter.spice]]
        ::tenphasor::spice::Write [lindex $netlists 0] [join [list \
            "* inverter under characterisation, written by tenphasor char" \
            ".subckt tp_char_inverter in out VDD VSS" \
            [::tenphasor::size::device XMP out in VDD pfet $wp $l] \
            [::tenphasor::size::device XMN out in VSS nfet $w $l] \
            .ends ""] \n]
        set parameters [dict create cload [format %.6g $cload]]
    }
    foreach path [list $deck {*}$netlists] {
        if {![file readable $path]} {
            return -code error "char: cannot read $path"
        }
    }
    ::tenphasor::spice::write_deck $folder $title [::tenphasor::spice::header $corner] \
        $netlists $deck $parameters

    set script [file join $folder job.sh]
    ::tenphasor::spice::Write $script [join [list \
        "cd [::tenphasor::spice::quote [file normalize $folder]] || exit 1" \
        "ngspice -b run.sp >run.log 2>&1 || exit 3" ""] \n]
    return [list $folder $script]
}

# Figures of a finished run, or an error naming the log
proc ::tenphasor::char::Read {folder status kind} {
    set log [file join $folder run.log]
    set found [::tenphasor::spice::read_log $log $status]
    if {$status != 0} {
        return -code error "the run exited with $status, see $log"
    }
    if {$kind eq "inverter"} {
        return [hand $found $log]
    }
    if {![dict exists $found free_run_mhz]} {
        return -code error "no figure free_run_mhz, see $log"
    }
    set value [dict get $found free_run_mhz]
    if {$value eq "garbled" || $value <= 0} {
        return -code error "figure free_run_mhz is not a positive number, see $log"
    }
    return [dict create free_run_mhz $value]
}

proc ::tenphasor::char::Value {value} {
    format %.6g $value
}

proc ::tenphasor::char::Finished {key status} {
    variable State
    lassign [dict get $State(prepared) $key] folder run
    incr State(finished)
    set kind [dict get $run kind]
    if {[catch {Read $folder $status $kind} result]} {
        dict set State(results) $key [dict create error $result]
        set line "failed: $result"
    } elseif {$kind eq "inverter"} {
        dict set result wp_um [dict get $run wp]
        dict set State(results) $key $result
        set line [format "G %.4g, fc %.4g MHz, trip %.4g V, load %.4g fF" \
            [dict get $result G] [dict get $result fc_mhz] [dict get $result trip_v] \
            [dict get $result cload_ff]]
    } else {
        dict set State(results) $key $result
        set line [format "free-running at %.4g MHz" [dict get $result free_run_mhz]]
    }
    if {$State(total) > 1} {
        puts [format "\[%d/%d\] %s: %s" $State(finished) $State(total) [Where $run] $line]
        flush stdout
    }
}

# Least and greatest of one figure over a set of runs, with their corners
proc ::tenphasor::char::Range {keys figure} {
    variable State
    set values [lmap key $keys {dict get $State(results) $key $figure}]
    set ends {}
    foreach sense {min max} {
        set index [::tenphasor::bench::worst $sense $values]
        set run [lindex [dict get $State(prepared) [lindex $keys $index]] 1]
        lappend ends [Value [lindex $values $index]] [dict get $run corner name]
    }
    format "%-13s %10s at %-14s to %10s at %s" $figure {*}$ends
}

proc ::tenphasor::char::Summary {good} {
    variable State
    variable limits
    set groups [dict create]
    foreach key $good {
        set run [lindex [dict get $State(prepared) $key] 1]
        set group [expr {[dict get $run kind] eq "corrector" ? "corrector" : "type [dict get $run type]"}]
        dict lappend groups $group $key
    }
    dict for {group keys} $groups {
        puts ""
        puts "$group, [llength $keys] corners"
        if {$group eq "corrector"} {
            puts "  [Range $keys free_run_mhz]"
            set values [lmap key $keys {dict get $State(results) $key free_run_mhz}]
            set slowest [tcl::mathfunc::min {*}$values]
            set fastest [tcl::mathfunc::max {*}$values]
            set band [::tenphasor::spice::frequencies $limits]
            set low [expr {[lindex $band 0] / 1e6}]
            set high [expr {[lindex $band end] / 1e6}]
            puts [format "  the band %g to %g MHz asks for lock from %.3f to %.3f times the free-running frequency" \
                $low $high [expr {$low / $fastest}] [expr {$high / $slowest}]]
        } else {
            foreach figure {G fc_mhz trip_v cload_ff G_ratio fc_ratio} {
                puts "  [Range $keys $figure]"
            }
        }
    }
}

proc ::tenphasor::char::Csv {path command order} {
    variable State
    set figures {G fc_mhz trip_v cload_ff G_hand fc_hand_mhz G_ratio fc_ratio free_run_mhz}
    set channel [::tenphasor::spice::run_record $path $command]
    puts $channel [join [list corner process vdd_v temp_c res cap kind type wn_um wp_um l_um \
        {*}$figures status] ,]
    foreach key $order {
        set run [lindex [dict get $State(prepared) $key] 1]
        set corner [dict get $run corner]
        set row [lmap name {name process vdd temp res cap} {dict get $corner $name}]
        lappend row [dict get $run kind]
        foreach name {type w wp l} {
            lappend row [expr {[dict exists $run $name] ? [dict get $run $name] : ""}]
        }
        set result [dict get $State(results) $key]
        if {[dict exists $result error]} {
            lappend row {*}[lrepeat [llength $figures] ""] \
                "\"failed: [string map {\" '} [dict get $result error]]\""
        } else {
            foreach name $figures {
                lappend row [expr {[dict exists $result $name] ? [Value [dict get $result $name]] : ""}]
            }
            lappend row ok
        }
        puts $channel [join $row ,]
    }
    close $channel
}

proc ::tenphasor::char::main {arguments} {
    variable State
    set settings [Options $arguments]
    dict with settings {}

    set base [::tenphasor::spice::command_folder char]
    array unset State
    set State(prepared) [dict create]
    set State(results) [dict create]
    set State(finished) 0
    set State(total) [llength $runs]
    set scripts {}
    set key 0
    foreach run $runs {
        lassign [Prepare $base $run] folder script
        dict set State(prepared) $key [list $folder $run]
        lappend scripts $key $script
        incr key
    }
    ::tenphasor::spice::pool $scripts $jobs ::tenphasor::char::Finished

    set good {}
    set failed {}
    foreach key [lsort -integer [dict keys $State(results)]] {
        if {[dict exists $State(results) $key error]} {
            lappend failed $key
        } else {
            lappend good $key
        }
    }
    if {$State(total) == 1 && [llength $good] == 1} {
        set run [lindex [dict get $State(prepared) 0] 1]
        set result [dict get $State(results) 0]
        if {[dict get $run kind] eq "inverter"} {
            puts "type = [dict get $run type]"
            foreach name {G fc_mhz trip_v wp_um cload_ff G_hand fc_hand_mhz G_ratio fc_ratio} {
                puts "$name = [Value [dict get $result $name]]"
            }
        } else {
            puts "free_run_mhz = [Value [dict get $result free_run_mhz]]"
        }
    } elseif {[llength $good] > 0} {
        Summary $good
    }

    if {$record ne ""} {
        set path [file join runs $record.csv]
        Csv $path "tenphasor char [join $arguments { }]" [lsort -integer [dict keys $State(prepared)]]
        puts "record: $path"
    }
    if {[llength $failed] > 0} {
        set messages {}
        foreach key $failed {
            set run [lindex [dict get $State(prepared) $key] 1]
            lappend messages "[Where $run]: [dict get $State(results) $key error]"
        }
        return -code error "[llength $failed] of $State(total) runs failed: [join $messages {; }]"
    }
}

package provide tenphasor::char 0.1
