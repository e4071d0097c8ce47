# Sizing record: reading, limits and the unit-cell rule

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require tenphasor::record

set start_path [file join $root tests cases start_record.tcl]
set start {
    stages 6
    set_a {units 4 l 0.30 wn 0.42 wp 0.84}
    set_b {units 1 l 0.30 wn 0.49 wp 0.98}
    set_c {units 3 l 0.40 wn 0.48 wp 0.96}
    out_stage {
        window {wn 1.0 wp 0.42 l 0.15}
        pulse  {wn 3.0 wp 2.0 l 0.15}
        reset  {wn 1.0 wp 2.0 l 0.15}
        drive  {wn 3.0 wp 3.5 l 0.15}
        sense  {wn 0.42 wp 0.42 l 0.15}
        hold   {wn 0.42 wp 0.42 l 1.0}
    }
}

# Writes the start record with some values replaced and returns its path
proc variant {args} {
    global start
    set record $start
    foreach {keys value} $args {
        dict set record {*}$keys $value
    }
    makeFile [list dict create {*}$record] variant.tcl
}

proc read_record {path} {
    tenphasor::record::read_file $path
}

# Reading
test record-1.1 {the committed record reads} -body {
    dict keys [read_record [file join $root design quad_gen.tcl]]
} -result {stages set_a set_b set_c out_stage}

test record-1.2 {the start record reads back unchanged} -body {
    expr {[read_record $start_path] eq [dict create {*}$start]}
} -result 1

# Limits, each with the last good value and the first bad one
test record-2.1 {set A NMOS at 0.42 um passes} -body {
    dict get [read_record [variant {set_a wn} 0.42]] set_a wn
} -result 0.42

test record-2.2 {set A NMOS at 0.41 um fails} -body {
    read_record [variant {set_a wn} 0.41]
} -returnCodes error -match glob -result {*: set_a wn 0.41 is below the 0.42 um minimum}

test record-2.3 {set C PMOS at 0.41 um fails} -body {
    read_record [variant {set_c wp} 0.41]
} -returnCodes error -match glob -result {*: set_c wp 0.41 is below the 0.42 um minimum}

test record-2.4 {length 0.15 um passes and 0.149 um fails} -body {
    list [dict get [read_record [variant {set_b l} 0.15]] set_b l] \
        [catch {read_record [variant {set_b l} 0.149]} message] $message
} -match glob -result {0.15 1 {*: set_b l 0.149 is below the 0.15 um minimum}}

test record-2.5 {units 1 and 8 pass, 0 and 9 fail} -body {
    list [dict get [read_record [variant {set_a units} 1]] set_a units] \
        [dict get [read_record [variant {set_a units} 8]] set_a units] \
        [catch {read_record [variant {set_a units} 0]} low] $low \
        [catch {read_record [variant {set_a units} 9]} high] $high
} -match glob -result {1 8 1 {*: set_a units 0 is outside 1 to 8} 1 {*: set_a units 9 is outside 1 to 8}}

test record-2.6 {stages 0 fails} -body {
    read_record [variant stages 0]
} -returnCodes error -match glob -result {*: stages 0 is outside 1 to 20}

test record-2.7 {stages 1 and 20 pass, 21 fails} -body {
    list [dict get [read_record [variant stages 1]] stages] \
        [dict get [read_record [variant stages 20]] stages] \
        [catch {read_record [variant stages 21]} message] $message
} -match glob -result {1 20 1 {*: stages 21 is outside 1 to 20}}

test record-2.8 {a fractional unit count fails} -body {
    read_record [variant {set_b units} 1.5]
} -returnCodes error -match glob -result {*: set_b units "1.5" is not an integer}

# Malformed records
test record-3.1 {a missing key fails} -body {
    makeFile [list dict create {*}[dict remove $start set_b]] variant.tcl
    read_record [file join [temporaryDirectory] variant.tcl]
} -returnCodes error -match glob -result {*: record has no key "set_b"}

test record-3.2 {an unknown key fails} -body {
    read_record [variant set_d {units 1 l 0.3 wn 0.42 wp 0.84}]
} -returnCodes error -match glob -result {*: record has unknown key "set_d"}

test record-3.3 {an unknown device key fails} -body {
    read_record [variant {set_a nf} 2]
} -returnCodes error -match glob -result {*: set_a has unknown key "nf"}

test record-3.4 {a missing device key fails} -body {
    read_record [variant set_c {units 3 l 0.40 wn 0.48}]
} -returnCodes error -match glob -result {*: set_c has no key "wp"}

test record-3.5 {a value that is not a number fails} -body {
    read_record [variant {set_b wp} wide]
} -returnCodes error -match glob -result {*: set_b wp "wide" is not a number}

test record-3.6 {an unbalanced brace fails} -body {
    read_record [makeFile "dict create stages 6 set_a \{units 4 l 0.30" variant.tcl]
} -returnCodes error -match glob -result {*: does not evaluate: missing close-brace}

test record-3.7 {a missing file fails} -body {
    read_record [file join [temporaryDirectory] no_such_record.tcl]
} -returnCodes error -match glob -result {record *no_such_record.tcl: no such file}

test record-3.8 {an empty file fails} -body {
    read_record [makeFile {} variant.tcl]
} -returnCodes error -match glob -result {*: file is empty}

test record-3.9 {a result that is not a dict fails} -body {
    read_record [makeFile {list stages 6 set_a} variant.tcl]
} -returnCodes error -match glob -result {*: record is not a dict: *}

test record-3.10 {the record cannot reach files or programs} -body {
    read_record [makeFile {open /etc/hostname} variant.tcl]
} -returnCodes error -match glob -result {*: does not evaluate: *}

test record-3.11 {record errors carry the TENPHASOR RECORD code} -body {
    catch {read_record [variant stages 0]} message options
    dict get $options -errorcode
} -result {TENPHASOR RECORD}

# Output stage limits, each with the last good value and the first bad one
test record-5.1 {an output stage NMOS at 0.42 um passes and 0.41 um fails} -body {
    list [dict get [read_record [variant {out_stage window wn} 0.42]] out_stage window wn] \
        [catch {read_record [variant {out_stage window wn} 0.41]} message] $message
} -match glob -result {0.42 1 {*: out_stage window wn 0.41 is below the 0.42 um minimum}}

test record-5.2 {an output stage PMOS at 0.41 um fails} -body {
    read_record [variant {out_stage hold wp} 0.41]
} -returnCodes error -match glob -result {*: out_stage hold wp 0.41 is below the 0.42 um minimum}

test record-5.3 {an output stage length of 0.15 um passes and 0.149 um fails} -body {
    list [dict get [read_record [variant {out_stage pulse l} 0.15]] out_stage pulse l] \
        [catch {read_record [variant {out_stage pulse l} 0.149]} message] $message
} -match glob -result {0.15 1 {*: out_stage pulse l 0.149 is below the 0.15 um minimum}}

test record-5.4 {a width of 8 um passes and 8.01 um fails, on either device} -body {
    list [dict get [read_record [variant {out_stage drive wp} 8.0]] out_stage drive wp] \
        [catch {read_record [variant {out_stage drive wp} 8.01]} first] $first \
        [catch {read_record [variant {out_stage reset wn} 8.01]} second] $second
} -match glob -result {8.0 1 {*: out_stage drive wp 8.01 is above the 8.0 um maximum} 1 {*: out_stage reset wn 8.01 is above the 8.0 um maximum}}

test record-5.5 {a long device is not held to the width maximum} -body {
    dict get [read_record [variant {out_stage hold l} 9.0]] out_stage hold l
} -result 9.0

test record-5.6 {a missing output stage fails} -body {
    makeFile [list dict create {*}[dict remove $start out_stage]] variant.tcl
    read_record [file join [temporaryDirectory] variant.tcl]
} -returnCodes error -match glob -result {*: record has no key "out_stage"}

test record-5.7 {a missing or unknown output stage part fails} -body {
    set stage [dict get $start out_stage]
    list [catch {read_record [variant out_stage [dict remove $stage keeper sense]]} first] $first \
        [catch {read_record [variant {out_stage latch} {wn 1 wp 1 l 0.15}]} second] $second
} -match glob -result {1 {*: out_stage has no key "sense"} 1 {*: out_stage has unknown key "latch"}}

test record-5.8 {a part without its length, or with a garbled width, fails} -body {
    list [catch {read_record [variant {out_stage drive} {wn 3.0 wp 3.5}]} first] $first \
        [catch {read_record [variant {out_stage drive wn} 3,0]} second] $second
} -match glob -result {1 {*: out_stage drive has no key "l"} 1 {*: out_stage drive wn "3,0" is not a number}}

# Unit-cell rule
proc cells_for {args} {
    global start
    set record $start
    foreach {keys value} $args {
        dict set record {*}$keys $value
    }
    list [dict get [tenphasor::record::set_cell $record C] cell] \
        [dict keys [tenphasor::record::cells $record]]
}

test record-4.1 {set C equal to set A uses tp_inv_l} -body {
    cells_for set_c {units 3 l 0.30 wn 0.42 wp 0.84}
} -result {tp_inv_l {tp_inv_l tp_inv_s}}

test record-4.2 {set C equal to set B uses tp_inv_s} -body {
    cells_for set_c {units 2 l 0.30 wn 0.49 wp 0.98}
} -result {tp_inv_s {tp_inv_l tp_inv_s}}

test record-4.3 {set C of its own uses tp_inv_c} -body {
    cells_for
} -result {tp_inv_c {tp_inv_l tp_inv_s tp_inv_c}}

test record-4.4 {set C differing from set A in PMOS width only gets its own cell} -body {
    cells_for set_c {units 3 l 0.30 wn 0.42 wp 0.85}
} -result {tp_inv_c {tp_inv_l tp_inv_s tp_inv_c}}

test record-4.5 {set C differing from set B in length only gets its own cell} -body {
    cells_for set_c {units 1 l 0.35 wn 0.49 wp 0.98}
} -result {tp_inv_c {tp_inv_l tp_inv_s tp_inv_c}}

test record-4.6 {sizes compare as numbers} -body {
    cells_for set_c {units 3 l 0.3 wn 0.420 wp .84}
} -result {tp_inv_l {tp_inv_l tp_inv_s}}

test record-4.7 {with all three sets equal, set C takes set A's cell} -body {
    cells_for set_b {units 1 l 0.30 wn 0.42 wp 0.84} set_c {units 3 l 0.30 wn 0.42 wp 0.84}
} -result {tp_inv_l {tp_inv_l tp_inv_s}}

test record-4.8 {each cell carries its device sizes} -body {
    dict get [tenphasor::record::cells $start] tp_inv_c
} -result {l 0.40 wn 0.48 wp 0.96}

test record-4.9 {set cells and units} -body {
    lmap set {A B C} {tenphasor::record::set_cell $start $set}
} -result {{cell tp_inv_l units 4} {cell tp_inv_s units 1} {cell tp_inv_c units 3}}

test record-4.10 {an unknown set is refused} -body {
    tenphasor::record::set_cell $start D
} -returnCodes error -result {unknown inverter set "D", expected A, B or C}

cleanupTests
