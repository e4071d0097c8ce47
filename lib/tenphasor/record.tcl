# Sizing record: reader, validation and the unit-cell rule

package require Tcl 8.6
package require tenphasor::cli

namespace eval ::tenphasor::record {
    namespace export read_file validate cells set_cell correctors stage_cells chain netlist_cells

    variable default_path design/quad_gen.tcl
    variable set_keys {A set_a B set_b C set_c}
    variable device_keys {units l wn wp}

    # Lower limits in um. nfet_01v8 has no model under 0.42 um width.
    variable minimum {l 0.15 wn 0.42 wp 0.42}
    variable units_range {1 8}
    variable stages_most 8

    # Output stage parts, each with one NMOS and one PMOS size that all its
    # devices share. The layout draws every device as one finger, so widths
    # stop at 8 um. Chain inverters are held to the same width.
    variable stage_parts {window pulse reset drive sense hold}
    variable stage_width_max 8.0
}

proc ::tenphasor::record::Fail {source message} {
    return -code error -errorcode {TENPHASOR RECORD} "record $source: $message"
}

# Evaluate the record in a safe interpreter and validate what it returns.
proc ::tenphasor::record::read_file {path} {
    if {![file isfile $path]} {
        Fail $path "no such file"
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
    } message]} {
        Fail $path "cannot read: $message"
    }
    if {[string trim $text] eq ""} {
        Fail $path "file is empty"
    }

    # The command limit stops a runaway script rather than hanging the tool.
    set child [interp create -safe]
    interp limit $child command -value [expr {[interp eval $child info cmdcount] + 10000}]
    set code [catch {interp eval $child $text} result]
    interp delete $child
    if {$code} {
        Fail $path "does not evaluate: [lindex [split $result \n] 0]"
    }
    return [validate $result $path]
}

proc ::tenphasor::record::IsNumber {value} {
    ::tenphasor::cli::is_number $value
}

proc ::tenphasor::record::IsInteger {value} {
    regexp {^[0-9]+$} $value
}

proc ::tenphasor::record::CheckKeys {source where value expected} {
    if {[catch {dict size $value}]} {
        Fail $source "$where is not a dict: \"$value\""
    }
    foreach key [dict keys $value] {
        if {$key ni $expected} {
            Fail $source "$where has unknown key \"$key\""
        }
    }
    foreach key $expected {
        if {![dict exists $value $key]} {
            Fail $source "$where has no key \"$key\""
        }
    }
}

proc ::tenphasor::record::CheckInteger {source where value range} {
    lassign $range low high
    if {![IsInteger $value]} {
        Fail $source "$where \"$value\" is not an integer"
    }
    scan $value %d number
    if {$number < $low || $number > $high} {
        Fail $source "$where $value is outside $low to $high"
    }
}

# Returns the record unchanged when it is valid.
proc ::tenphasor::record::validate {record {source "(given)"}} {
    variable set_keys
    variable device_keys
    variable units_range
    variable stages_most

    if {[catch {dict size $record}]} {
        Fail $source "record is not a dict: \"$record\""
    }
    set keys [list stages out_stage]
    if {[dict exists $record chain]} {
        lappend keys chain
    }
    CheckKeys $source record $record $keys

    # Stages, each a corrector sizing
    set stages [dict get $record stages]
    if {[catch {llength $stages} count]} {
        Fail $source "stages is not a list"
    }
    if {$count == 0} {
        Fail $source "stages is empty"
    }
    if {$count > $stages_most} {
        Fail $source "stages holds $count sizings, at most $stages_most"
    }
    set number 0
    foreach stage $stages {
        incr number
        CheckKeys $source "stage $number" $stage [dict values $set_keys]
        foreach key [dict values $set_keys] {
            set device [dict get $stage $key]
            set where "stage $number $key"
            CheckKeys $source $where $device $device_keys
            CheckInteger $source "$where units" [dict get $device units] $units_range
            CheckSizes $source $where $device ""
        }
    }

    # Pre-delay chain. An odd count would invert in1 and in3 and turn a
    # quarter-period delay into three quarters, besides skewing rise and fall.
    variable stage_width_max
    if {[dict exists $record chain]} {
        set inverters [dict get $record chain]
        if {[catch {llength $inverters} count]} {
            Fail $source "chain is not a list"
        }
        if {$count % 2} {
            Fail $source "chain holds $count inverters, an odd count"
        }
        set number 0
        foreach inverter $inverters {
            incr number
            CheckKeys $source "chain inverter $number" $inverter {wn wp l}
            CheckSizes $source "chain inverter $number" $inverter $stage_width_max
        }
    }

    # output stage
    variable stage_parts
    set stage [dict get $record out_stage]
    CheckKeys $source out_stage $stage $stage_parts
    foreach part $stage_parts {
        set device [dict get $stage $part]
        CheckKeys $source "out_stage $part" $device {wn wp l}
        CheckSizes $source "out_stage $part" $device $stage_width_max
    }
    return $record
}

# Length and widths against their lower limits, and the widths against an
# upper one unless it is ""
proc ::tenphasor::record::CheckSizes {source where device most} {
    variable minimum
    dict for {name limit} $minimum {
        set value [dict get $device $name]
        if {![IsNumber $value]} {
            Fail $source "$where $name \"$value\" is not a number"
        }
        if {$value < $limit} {
            Fail $source "$where $name $value is below the $limit um minimum"
        }
        if {$most ne "" && $name ne "l" && $value > $most} {
            Fail $source "$where $name $value is above the $most um maximum"
        }
    }
}

proc ::tenphasor::record::SameDevice {first second} {
    foreach name {l wn wp} {
        if {[dict get $first $name] != [dict get $second $name]} {
            return 0
        }
    }
    return 1
}

proc ::tenphasor::record::SameSizing {first second} {
    variable set_keys
    foreach key [dict values $set_keys] {
        if {![SameDevice [dict get $first $key] [dict get $second $key]]
                || [dict get $first $key units] != [dict get $second $key units]} {
            return 0
        }
    }
    return 1
}

# Within one corrector sizing, set A is drawn with tp_inv_l and set B with
# tp_inv_s. Set C reuses one of them when its device matches, A first, and
# otherwise gets tp_inv_c. The suffix tells the cells of one corrector from
# those of another.
proc ::tenphasor::record::set_cell {sizing set {suffix ""}} {
    variable set_keys
    if {![dict exists $set_keys $set]} {
        return -code error "unknown inverter set \"$set\", expected A, B or C"
    }
    set device [dict get $sizing [dict get $set_keys $set]]
    switch -- $set {
        A {set cell tp_inv_l}
        B {set cell tp_inv_s}
        C {
            if {[SameDevice $device [dict get $sizing set_a]]} {
                set cell tp_inv_l
            } elseif {[SameDevice $device [dict get $sizing set_b]]} {
                set cell tp_inv_s
            } else {
                set cell tp_inv_c
            }
        }
    }
    return [dict create cell $cell$suffix units [dict get $device units]]
}

# Corrector cells in order of first use, as cell name -> dict of sizing,
# stages (numbered from 1) and sets (A, B and C, each {cell .. units ..}).
# Stages of equal sizing share one cell. A record with one sizing keeps
# the names tp_quad_corrector and tp_inv_l, tp_inv_s and tp_inv_c. With
# several, corrector K is tp_quad_corrector_K, its unit cells carry _K, and a
# unit device already drawn for an earlier corrector keeps that cell.
proc ::tenphasor::record::correctors {record} {
    set sizings {}
    set users {}
    set number 0
    foreach stage [dict get $record stages] {
        incr number
        set found -1
        set index 0
        foreach sizing $sizings {
            if {[SameSizing $sizing $stage]} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} {
            lappend sizings $stage
            lappend users [list $number]
        } else {
            lset users $found [concat [lindex $users $found] $number]
        }
    }

    variable set_keys
    set single [expr {[llength $sizings] == 1}]
    set drawn {}
    set result [dict create]
    set index 0
    foreach sizing $sizings stages $users {
        incr index
        set suffix [expr {$single ? "" : "_$index"}]
        set cell [expr {$single ? "tp_quad_corrector" : "tp_quad_corrector$suffix"}]
        set sets {}
        set own {}
        foreach {set key} $set_keys {
            set entry [set_cell $sizing $set $suffix]
            set device [dict filter [dict get $sizing $key] key l wn wp]
            dict for {name size} $drawn {
                if {[SameDevice $size $device]} {
                    dict set entry cell $name
                    break
                }
            }
            dict set own [dict get $entry cell] $device
            dict set sets $set $entry
        }
        set drawn [dict merge $drawn $own]
        dict set result $cell [dict create sizing $sizing stages $stages sets $sets]
    }
    return $result
}

# The corrector cell of every stage, in cascade order
proc ::tenphasor::record::stage_cells {record} {
    set cells [lrepeat [llength [dict get $record stages]] ""]
    dict for {cell entry} [correctors $record] {
        foreach stage [dict get $entry stages] {
            lset cells [expr {$stage - 1}] $cell
        }
    }
    return $cells
}

# Every unit cell the correctors need, as cell name -> {l .. wn .. wp ..}.
proc ::tenphasor::record::cells {record} {
    variable set_keys
    set result [dict create]
    dict for {corrector entry} [correctors $record] {
        foreach {set key} $set_keys {
            set cell [dict get $entry sets $set cell]
            if {![dict exists $result $cell]} {
                dict set result $cell [dict filter [dict get $entry sizing $key] key l wn wp]
            }
        }
    }
    return $result
}

# Inverters of the pre-delay chain, the slicer first; empty without a chain
proc ::tenphasor::record::chain {record} {
    if {[dict exists $record chain]} {
        return [dict get $record chain]
    }
    return {}
}

# Every cell of the netlists, in the order size -emit writes them
proc ::tenphasor::record::netlist_cells {record} {
    set result [dict keys [cells $record]]
    lappend result {*}[dict keys [correctors $record]]
    if {[llength [chain $record]] > 0} {
        lappend result tp_pre_delay
    }
    lappend result tp_out_stage tp_quad_gen
}

package provide tenphasor::record 0.1
