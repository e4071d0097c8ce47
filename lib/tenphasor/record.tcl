# Sizing record: reader, validation and the unit-cell rule

package require Tcl 8.6
package require tenphasor::cli

namespace eval ::tenphasor::record {
    namespace export read_file validate cells set_cell

    variable default_path design/quad_gen.tcl
    variable set_keys {A set_a B set_b C set_c}
    variable device_keys {units l wn wp}

    # Lower limits in um. nfet_01v8 has no model under 0.42 um width.
    variable minimum {l 0.15 wn 0.42 wp 0.42}
    variable units_range {1 8}
    variable stages_range {1 20}

    # Output stage parts, each with one NMOS and one PMOS size that all its
    # devices share. The layout draws every device as one finger, so widths
    # stop at 8 um.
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
    variable minimum
    variable units_range
    variable stages_range

    CheckKeys $source record $record [list stages {*}[dict values $set_keys] out_stage]
    CheckInteger $source stages [dict get $record stages] $stages_range

    foreach key [dict values $set_keys] {
        set device [dict get $record $key]
        CheckKeys $source $key $device $device_keys
        CheckInteger $source "$key units" [dict get $device units] $units_range
        CheckSizes $source $key $device ""
    }

    # output stage
    variable stage_parts
    variable stage_width_max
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

# Set A is drawn with tp_inv_l and set B with tp_inv_s. Set C reuses one of
# them when its device matches, A first, and otherwise gets tp_inv_c.
proc ::tenphasor::record::set_cell {record set} {
    variable set_keys
    if {![dict exists $set_keys $set]} {
        return -code error "unknown inverter set \"$set\", expected A, B or C"
    }
    set device [dict get $record [dict get $set_keys $set]]
    switch -- $set {
        A {set cell tp_inv_l}
        B {set cell tp_inv_s}
        C {
            if {[SameDevice $device [dict get $record set_a]]} {
                set cell tp_inv_l
            } elseif {[SameDevice $device [dict get $record set_b]]} {
                set cell tp_inv_s
            } else {
                set cell tp_inv_c
            }
        }
    }
    return [dict create cell $cell units [dict get $device units]]
}

# Every unit cell the record needs, as cell name -> {l .. wn .. wp ..}.
proc ::tenphasor::record::cells {record} {
    variable set_keys
    set result [dict create]
    dict for {set key} $set_keys {
        set cell [dict get [set_cell $record $set] cell]
        if {![dict exists $result $cell]} {
            set device [dict get $record $key]
            dict set result $cell [dict filter $device key l wn wp]
        }
    }
    return $result
}

package provide tenphasor::record 0.1
