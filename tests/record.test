# Sizing record: reading, limits and the unit-cell rule

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require tenphasor::record

set start_path [file join $root tests cases start_record.tcl]
set sizing {
    set_a {units 4 l 0.30 wn 0.42 wp 0.84}
    set_b {units 1 l 0.30 wn 0.49 wp 0.98}
    set_c {units 3 l 0.40 wn 0.48 wp 0.96}
}
set start [dict create stages [lrepeat 6 $sizing] out_stage {
    window {wn 1.0 wp 0.42 l 0.15}
    pulse  {wn 3.0 wp 2.0 l 0.15}
    reset  {wn 1.0 wp 2.0 l 0.15}
    drive  {wn 3.0 wp 3.5 l 0.15}
    sense  {wn 0.42 wp 0.42 l 0.15}
    hold   {wn 0.42 wp 0.42 l 1.0}
}]
set chain {{wn 0.42 wp 1.26 l 0.18} {wn 0.84 wp 1.68 l 0.18}}

# Writes the start record with some values replaced and returns its path.
# A key path that starts with a stage number changes that stage alone.
proc variant {args} {
    global start
    set record $start
    foreach {keys value} $args {
        if {[string is integer -strict [lindex $keys 0]]} {
            set stages [dict get $record stages]
            set index [expr {[lindex $keys 0] - 1}]
            set stage [lindex $stages $index]
            dict set stage {*}[lrange $keys 1 end] $value
            lset stages $index $stage
            dict set record stages $stages
        } else {
            dict set record {*}$keys $value
        }
    }
    makeFile [list dict create {*}$record] variant.tcl
}

proc read_record {path} {
    tenphasor::record::read_file $path
}

proc stage_value {record stage args} {
    dict get [lindex [dict get $record stages] [expr {$stage - 1}]] {*}$args
}

# Reading
test record-1.1 {the committed record reads} -body {
    dict keys [read_record [file join $root design quad_gen.tcl]]
} -result {stages out_stage}

# The same record with every level rebuilt, so that layout does not count
proc canonical {record} {
    dict create stages [lmap stage [dict get $record stages] {
        dict map {key device} $stage {dict create {*}$device}
    }] out_stage [dict map {key device} [dict get $record out_stage] {dict create {*}$device}]
}

test record-1.2 {the start record reads back unchanged} -body {
    expr {[canonical [read_record $start_path]] eq [canonical $start]}
} -result 1

test record-1.3 {the four-stage record reads, with its chain} -body {
    set record [read_record [file join $root design quad_gen_four_stage.tcl]]
    list [dict keys $record] [llength [dict get $record stages]] [llength [dict get $record chain]]
} -result {{stages chain out_stage} 4 2}

# Limits, each with the last good value and the first bad one
test record-2.1 {set A NMOS at 0.42 um passes} -body {
    stage_value [read_record [variant {1 set_a wn} 0.42]] 1 set_a wn
} -result 0.42

test record-2.2 {set A NMOS at 0.41 um fails, in any stage} -body {
    list [catch {read_record [variant {1 set_a wn} 0.41]} first] $first \
        [catch {read_record [variant {6 set_a wn} 0.41]} last] $last
} -match glob -result {1 {*: stage 1 set_a wn 0.41 is below the 0.42 um minimum} 1 {*: stage 6 set_a wn 0.41 is below the 0.42 um minimum}}

test record-2.3 {set C PMOS at 0.41 um fails} -body {
    read_record [variant {3 set_c wp} 0.41]
} -returnCodes error -match glob -result {*: stage 3 set_c wp 0.41 is below the 0.42 um minimum}

test record-2.4 {length 0.15 um passes and 0.149 um fails} -body {
    list [stage_value [read_record [variant {2 set_b l} 0.15]] 2 set_b l] \
        [catch {read_record [variant {2 set_b l} 0.149]} message] $message
} -match glob -result {0.15 1 {*: stage 2 set_b l 0.149 is below the 0.15 um minimum}}

test record-2.5 {units 1 and 8 pass, 0 and 9 fail} -body {
    list [stage_value [read_record [variant {1 set_a units} 1]] 1 set_a units] \
        [stage_value [read_record [variant {1 set_a units} 8]] 1 set_a units] \
        [catch {read_record [variant {1 set_a units} 0]} low] $low \
        [catch {read_record [variant {1 set_a units} 9]} high] $high
} -match glob -result {1 8 1 {*: stage 1 set_a units 0 is outside 1 to 8} 1 {*: stage 1 set_a units 9 is outside 1 to 8}}

test record-2.6 {an empty stage list fails} -body {
    read_record [variant stages {}]
} -returnCodes error -match glob -result {*: stages is empty}

test record-2.7 {one and eight stages pass, nine fail} -body {
    global sizing
    list [llength [dict get [read_record [variant stages [list $sizing]]] stages]] \
        [llength [dict get [read_record [variant stages [lrepeat 8 $sizing]]] stages]] \
        [catch {read_record [variant stages [lrepeat 9 $sizing]]} message] $message
} -match glob -result {1 8 1 {*: stages holds 9 sizings, at most 8}}

test record-2.8 {a fractional unit count fails} -body {
    read_record [variant {1 set_b units} 1.5]
} -returnCodes error -match glob -result {*: stage 1 set_b units "1.5" is not an integer}

test record-2.9 {a garbled stage list fails} -body {
    list [catch {read_record [variant stages "\{set_a"]} first] $first \
        [catch {read_record [variant stages {6}]} second] $second \
        [catch {read_record [variant stages {{set_a {units 4 l 0.30 wn 0.42 wp 0.84}}}]} third] $third
} -match glob -result {1 {*: stages is not a list} 1 {*: stage 1 is not a dict: "6"} 1 {*: stage 1 has no key "set_b"}}

test record-2.10 {stages of different sizings read as given} -body {
    set record [read_record [variant {2 set_c units} 2 {6 set_a l} 0.33]]
    list [stage_value $record 1 set_c units] [stage_value $record 2 set_c units] \
        [stage_value $record 5 set_a l] [stage_value $record 6 set_a l]
} -result {3 2 0.30 0.33}

# Pre-delay chain
test record-6.1 {a chain of two and of four inverters passes} -body {
    global chain
    list [llength [dict get [read_record [variant chain $chain]] chain]] \
        [llength [dict get [read_record [variant chain [concat $chain $chain]]] chain]]
} -result {2 4}

test record-6.2 {a chain of one or three inverters fails} -body {
    global chain
    list [catch {read_record [variant chain [lrange $chain 0 0]]} one] $one \
        [catch {read_record [variant chain [concat $chain [lrange $chain 0 0]]]} three] $three
} -match glob -result {1 {*: chain holds 1 inverters, an odd count} 1 {*: chain holds 3 inverters, an odd count}}

test record-6.3 {an empty chain is no chain} -body {
    tenphasor::record::chain [read_record [variant chain {}]]
} -result {}

test record-6.4 {a chain NMOS at 0.42 um passes and 0.41 um fails, also in the last inverter} -body {
    list [lindex [dict get [read_record [variant chain {{wn 0.42 wp 1.26 l 0.18} {wn 0.84 wp 1.68 l 0.18}}]] chain] 0 1] \
        [catch {read_record [variant chain {{wn 0.41 wp 1.26 l 0.18} {wn 0.84 wp 1.68 l 0.18}}]} first] $first \
        [catch {read_record [variant chain {{wn 0.42 wp 1.26 l 0.18} {wn 0.84 wp 1.68 l 0.149}}]} second] $second
} -match glob -result {0.42 1 {*: chain inverter 1 wn 0.41 is below the 0.42 um minimum} 1 {*: chain inverter 2 l 0.149 is below the 0.15 um minimum}}

test record-6.5 {a chain width of 8 um passes and 8.01 um fails} -body {
    list [lindex [dict get [read_record [variant chain {{wn 0.42 wp 8.0 l 0.18} {wn 0.84 wp 1.68 l 0.18}}]] chain] 0 3] \
        [catch {read_record [variant chain {{wn 0.42 wp 8.01 l 0.18} {wn 0.84 wp 1.68 l 0.18}}]} message] $message
} -match glob -result {8.0 1 {*: chain inverter 1 wp 8.01 is above the 8.0 um maximum}}

test record-6.6 {a garbled chain fails} -body {
    list [catch {read_record [variant chain "\{wn"]} first] $first \
        [catch {read_record [variant chain {{wn 0.42 wp 1.26} {wn 0.84 wp 1.68 l 0.18}}]} second] $second \
        [catch {read_record [variant chain {{wn 0.42 wp 1.26 l 0.18 nf 2} {wn 0.84 wp 1.68 l 0.18}}]} third] $third
} -match glob -result {1 {*: chain is not a list} 1 {*: chain inverter 1 has no key "l"} 1 {*: chain inverter 1 has unknown key "nf"}}

# Malformed records
test record-3.1 {a missing key fails} -body {
    makeFile [list dict create {*}[dict remove $start stages]] variant.tcl
    read_record [file join [temporaryDirectory] variant.tcl]
} -returnCodes error -match glob -result {*: record has no key "stages"}

test record-3.2 {an unknown key fails} -body {
    read_record [variant set_d {units 1 l 0.3 wn 0.42 wp 0.84}]
} -returnCodes error -match glob -result {*: record has unknown key "set_d"}

test record-3.3 {an unknown device key fails} -body {
    read_record [variant {1 set_a nf} 2]
} -returnCodes error -match glob -result {*: stage 1 set_a has unknown key "nf"}

test record-3.4 {a missing device key fails} -body {
    read_record [variant {4 set_c} {units 3 l 0.40 wn 0.48}]
} -returnCodes error -match glob -result {*: stage 4 set_c has no key "wp"}

test record-3.5 {a value that is not a number fails} -body {
    read_record [variant {1 set_b wp} wide]
} -returnCodes error -match glob -result {*: stage 1 set_b wp "wide" is not a number}

test record-3.6 {an unbalanced brace fails} -body {
    read_record [makeFile "dict create stages \{\{set_a \{units 4 l 0.30" variant.tcl]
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
    catch {read_record [variant stages {}]} message options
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
    global sizing
    set stage $sizing
    foreach {keys value} $args {
        dict set stage {*}$keys $value
    }
    set record [dict create stages [lrepeat 6 $stage]]
    list [dict get [tenphasor::record::set_cell $stage C] cell] \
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
    lmap set {A B C} {tenphasor::record::set_cell $sizing $set}
} -result {{cell tp_inv_l units 4} {cell tp_inv_s units 1} {cell tp_inv_c units 3}}

test record-4.10 {an unknown set is refused} -body {
    tenphasor::record::set_cell $sizing D
} -returnCodes error -result {unknown inverter set "D", expected A, B or C}

# Corrector cells of records with several sizings
set four [tenphasor::record::read_file [file join $root design quad_gen_four_stage.tcl]]

test record-7.1 {one sizing in every stage keeps one corrector cell and its names} -body {
    list [dict keys [tenphasor::record::correctors $start]] \
        [lsort -unique [tenphasor::record::stage_cells $start]] \
        [tenphasor::record::netlist_cells $start]
} -result {tp_quad_corrector tp_quad_corrector {tp_inv_l tp_inv_s tp_inv_c tp_quad_corrector tp_out_stage tp_quad_gen}}

test record-7.2 {four sizings give four numbered correctors in stage order} -body {
    list [dict keys [tenphasor::record::correctors $four]] [tenphasor::record::stage_cells $four]
} -result {{tp_quad_corrector_1 tp_quad_corrector_2 tp_quad_corrector_3 tp_quad_corrector_4} {tp_quad_corrector_1 tp_quad_corrector_2 tp_quad_corrector_3 tp_quad_corrector_4}}

test record-7.3 {a unit device drawn for an earlier corrector keeps its cell} -body {
    lmap cell [dict keys [tenphasor::record::correctors $four]] {
        lmap set {A B C} {dict get [tenphasor::record::correctors $four] $cell sets $set cell}
    }
} -result {{tp_inv_l_1 tp_inv_s_1 tp_inv_c_1} {tp_inv_l_1 tp_inv_s_1 tp_inv_c_2} {tp_inv_l_3 tp_inv_s_3 tp_inv_c_1} {tp_inv_l_4 tp_inv_s_4 tp_inv_c_2}}

test record-7.4 {every unit cell once, with its sizes} -body {
    tenphasor::record::cells $four
} -result {tp_inv_l_1 {l 0.20 wn 0.42 wp 0.84} tp_inv_s_1 {l 0.60 wn 0.42 wp 0.84} tp_inv_c_1 {l 0.30 wn 0.48 wp 0.96} tp_inv_c_2 {l 0.35 wn 0.48 wp 0.96} tp_inv_l_3 {l 0.20 wn 0.42 wp 1.26} tp_inv_s_3 {l 0.40 wn 0.42 wp 0.84} tp_inv_l_4 {l 0.33 wn 0.42 wp 1.26} tp_inv_s_4 {l 0.50 wn 0.42 wp 0.84}}

test record-7.5 {stages of equal sizing share a cell, also apart} -body {
    set first [lindex [dict get $four stages] 0]
    set second [lindex [dict get $four stages] 1]
    set record [dict replace $four stages [list $first $second $first $second $second]]
    list [tenphasor::record::stage_cells $record] \
        [dict get [tenphasor::record::correctors $record] tp_quad_corrector_2 stages]
} -result {{tp_quad_corrector_1 tp_quad_corrector_2 tp_quad_corrector_1 tp_quad_corrector_2 tp_quad_corrector_2} {2 4 5}}

test record-7.6 {a unit count alone makes a sizing of its own} -body {
    set first [lindex [dict get $four stages] 0]
    set other $first
    dict set other set_a units 4
    tenphasor::record::stage_cells [dict replace $four stages [list $first $other]]
} -result {tp_quad_corrector_1 tp_quad_corrector_2}

test record-7.7 {the chain cell comes after the correctors, only with a chain} -body {
    list [lrange [tenphasor::record::netlist_cells $four] end-3 end] \
        [lrange [tenphasor::record::netlist_cells [dict remove $four chain]] end-2 end]
} -result {{tp_quad_corrector_4 tp_pre_delay tp_out_stage tp_quad_gen} {tp_quad_corrector_4 tp_out_stage tp_quad_gen}}

cleanupTests
