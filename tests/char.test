# tenphasor char: command line, the hand calculation, run reading and whole runs

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root bin tenphasor]
lappend auto_path [file join $root lib]
source [file join $root tests helpers.tcl]
package require tenphasor::char

proc refused {pattern args} {
    global tool
    lassign [run $tool char {*}$args] status out err
    set err [string trimright $err \n]
    list $status [llength [split $err \n]] [string match "tenphasor: char: $pattern" $err] $out
}

# Runs the tool in another folder, returns {status stdout stderr}
proc run_in {folder args} {
    global tool
    set status 0
    set here [pwd]
    cd $folder
    try {
        set out [exec $tool {*}$args 2>[file join $folder run.err]]
    } trap CHILDSTATUS {message options} {
        set out ""
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
    }
    set err [slurp [file join $folder run.err]]
    file delete [file join $folder run.err]
    list $status $out $err
}

# A project folder with the locked limits and, if given, a sizing record
proc project {name {record ""}} {
    global root
    set folder [makeDirectory $name]
    file mkdir [file join $folder signoff]
    file copy -force [file join $root signoff quad_gen.limits.toml] [file join $folder signoff]
    if {$record ne ""} {
        file mkdir [file join $folder design]
        file copy -force $record [file join $folder design quad_gen.tcl]
    }
    return $folder
}

# The "name = value" lines of a run's output as a dict
proc printed {text} {
    set found [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set found $name $value
    }
    return $found
}

# .op and .ac figures whose hand calculation gives G = 50 and
# fc = 1e-5 / (2 pi 20 fF) = 79.577 MHz
proc op_figures {args} {
    set figures [dict create trip_v 0.85 out_v 0.85 cgate_ff 3.0 cdrain_ff 1.0 \
        cload_ff 15.0 cout_ff 5.0 gm_n 3e-4 gm_p 2e-4 gds_n 6e-6 gds_p 4e-6 \
        gain 50.0 fc_hz [expr {1e-5 / (2 * acos(-1) * 20e-15)}]]
    dict merge $figures [dict create {*}$args]
}

proc scaled {name factor} {
    set figures [op_figures]
    op_figures $name [expr {[dict get $figures $name] * $factor}]
}

# A finished run folder with the given log
proc finished {folder log} {
    set path [makeDirectory $folder]
    set channel [open [file join $path run.log] w]
    puts -nonewline $channel $log
    close $channel
    return $path
}

proc inverter_log {args} {
    set lines {}
    dict for {name value} [op_figures {*}$args] {
        lappend lines "$name = $value"
    }
    join $lines \n
}

# Refused command lines, before anything runs
test char-1.1 {an unknown option} -body {
    refused {unknown option "-width"} -type L -width 1.0 -l 0.15
} -result {2 1 1 {}}

test char-1.2 {a type other than L or S, or none} -body {
    list [refused {-type "C" is not L or S} -type C -w 1.0 -l 0.15] \
        [refused {-type "" is not L or S} -w 1.0 -l 0.15]
} -result [lrepeat 2 {2 1 1 {}}]

test char-1.3 {an NMOS under 0.42 um, a PMOS under 0.42 um, a length under 0.15 um} -body {
    list [refused {-w 0.41 um is under the least 0.42 um} -type L -w 0.41 -l 0.15] \
        [refused {-wp 0.41 um is under the least 0.42 um} -type L -w 0.42 -wp 0.41 -l 0.15] \
        [refused {-l 0.149 um is under the least 0.15 um} -type S -w 1.0 -l 0.149]
} -result [lrepeat 3 {2 1 1 {}}]

test char-1.4 {an unknown process or corner} -body {
    list [refused {unknown process or corner "nokit"*} -type L -w 1.0 -l 0.15 -corner nokit] \
        [refused {unknown process or corner "nokit_1v8"*} -corrector -corner nokit_1v8]
} -result [lrepeat 2 {2 1 1 {}}]

test char-1.5 {a supply that is not a number, or not positive} -body {
    list [refused {-vdd "low" is not a number} -type L -w 1.0 -l 0.15 -corner ss -vdd low] \
        [refused {-vdd "0" is not a positive supply} -type L -w 1.0 -l 0.15 -corner ss -vdd 0] \
        [refused {corner ss_1v62_125c sets its own supply*} -type L -w 1.0 -l 0.15 -corner ss_1v62_125c -vdd 1.8]
} -result [lrepeat 3 {2 1 1 {}}]

test char-1.6 {a load that is not a capacitance} -body {
    list [refused {-cload "21x" is not a capacitance such as 21f} -type L -w 1 -l 0.15 -cload 21x] \
        [refused {-cload "f" is not a capacitance such as 21f} -type L -w 1 -l 0.15 -cload f] \
        [refused {-cload "-5f" is not a capacitance between 0 and 1 nF} -type L -w 1 -l 0.15 -cload -5f]
} -result [lrepeat 3 {2 1 1 {}}]

test char-1.7 {sizes do not apply to the corrector or the sweep, and corners not to the sweep} -body {
    list [refused {-corrector runs the committed netlists, so -w does not apply} -corrector -w 1.0] \
        [refused {-sweep takes the sizes of design/quad_gen.tcl, so -type does not apply} -sweep -type L] \
        [refused {-sweep runs every locked corner, so -corner does not apply} -sweep -corner tt] \
        [refused {-sweep runs the corrector already*} -sweep -corrector]
} -result [lrepeat 4 {2 1 1 {}}]

test char-1.8 {a missing size} -body {
    list [refused {-w is needed for one inverter} -type L -l 0.15] \
        [refused {-l is needed for one inverter} -type S -w 1.0]
} -result [lrepeat 2 {2 1 1 {}}]

test char-1.9 {a sweep without a sizing record stops before anything runs} -body {
    lassign [run_in [project bare] char -sweep] status out err
    list $status [string match {tenphasor: record design/quad_gen.tcl: no such file*} $err] $out
} -result {2 1 {}}

test char-1.10 {capacitances with and without a unit} -body {
    lmap text {21f 0.021p 21e-15 21F} {format %.4g [::tenphasor::char::Farads $text]}
} -result {2.1e-14 2.1e-14 2.1e-14 2.1e-14}

# The hand calculation against the measured figures
test char-2.1 {figures that agree give ratios of one} -body {
    set result [::tenphasor::char::hand [op_figures]]
    lmap name {G G_hand fc_mhz fc_hand_mhz G_ratio fc_ratio} {format %.4f [dict get $result $name]}
} -result {50.0000 50.0000 79.5775 79.5775 1.0000 1.0000}

test char-2.2 {G 9.9 percent off passes, 10.1 percent off fails, in both senses} -body {
    list [catch {::tenphasor::char::hand [scaled gain 1.099]}] \
        [catch {::tenphasor::char::hand [scaled gain 0.901]}] \
        [catch {::tenphasor::char::hand [scaled gain 1.101]}] \
        [catch {::tenphasor::char::hand [scaled gain 0.899]}]
} -result {0 0 1 1}

test char-2.3 {fc 19.9 percent off passes, 20.1 percent off fails, in both senses} -body {
    list [catch {::tenphasor::char::hand [scaled fc_hz 1.199]}] \
        [catch {::tenphasor::char::hand [scaled fc_hz 0.801]}] \
        [catch {::tenphasor::char::hand [scaled fc_hz 1.201]}] \
        [catch {::tenphasor::char::hand [scaled fc_hz 0.799]}]
} -result {0 0 1 1}

test char-2.4 {a factor of 2 either way fails, in the measured or the hand figure} -body {
    list [catch {::tenphasor::char::hand [scaled gain 2]}] \
        [catch {::tenphasor::char::hand [scaled gain 0.5]}] \
        [catch {::tenphasor::char::hand [scaled fc_hz 2]}] \
        [catch {::tenphasor::char::hand [scaled fc_hz 0.5]}] \
        [catch {::tenphasor::char::hand [scaled cload_ff 2]}] \
        [catch {::tenphasor::char::hand [scaled gm_p 2]}]
} -result {1 1 1 1 1 1}

test char-2.5 {the message gives the ratio and the allowance} -body {
    ::tenphasor::char::hand [scaled fc_hz 0.5]
} -returnCodes error -result {fc measured is 0.5 times the hand calculation, outside 20 %}

test char-2.6 {an .op output without a gm or a gds fails} -body {
    lmap name {gm_n gm_p gds_n gds_p cout_ff} {
        set figures [dict remove [op_figures] $name]
        catch {::tenphasor::char::hand $figures} message
        set message
    }
} -result {{no figure gm_n} {no figure gm_p} {no figure gds_n} {no figure gds_p} {no figure cout_ff}}

test char-2.7 {a garbled gds fails} -body {
    ::tenphasor::char::hand [op_figures gds_p garbled]
} -returnCodes error -result {figure gds_p is not a number}

test char-2.8 {an output conductance that is not positive fails} -body {
    ::tenphasor::char::hand [op_figures gds_n -4e-6]
} -returnCodes error -match glob -result {*must all be positive}

# Reading a finished run
test char-3.1 {an inverter log gives the figures} -body {
    set folder [finished good [inverter_log]]
    format %.4f [dict get [::tenphasor::char::Read $folder 0 inverter] G_ratio]
} -result 1.0000

test char-3.2 {an ngspice error names the log} -body {
    set folder [finished broken "Error: no such device or model name m.xdut.xmn\n[inverter_log]"]
    ::tenphasor::char::Read $folder 3 inverter
} -returnCodes error -match glob -result {Error: no such device or model name m.xdut.xmn, see */broken/run.log}

test char-3.3 {a missing gds names the log} -body {
    set folder [finished nogds [regsub -line {^gds_n.*$} [inverter_log] ""]]
    ::tenphasor::char::Read $folder 0 inverter
} -returnCodes error -match glob -result {no figure gds_n, see */nogds/run.log}

test char-3.4 {a corrector log without its frequency, or with a garbled one, fails} -body {
    set none [finished nofree "tfirst = 1e-8\n"]
    set garbled [finished garbledfree "free_run_mhz = nan\n"]
    list [catch {::tenphasor::char::Read $none 0 corrector} first] $first \
        [catch {::tenphasor::char::Read $garbled 0 corrector} second] $second
} -match glob -result {1 {no figure free_run_mhz, see */nofree/run.log} 1 {figure free_run_mhz is not a positive number, see */garbledfree/run.log}}

test char-3.5 {a failed measure in a corrector log names the log} -body {
    set folder [finished stuck "Error: measure  tlast  when(WHEN) : out of interval\n"]
    ::tenphasor::char::Read $folder 0 corrector
} -returnCodes error -match glob -result {Error: measure  tlast*, see */stuck/run.log}

# Whole runs
test char-4.1 {ss, 1.62 V, 125 C prints every figure once and agrees with the hand calculation} -body {
    lassign [run $tool char -type L -w 1.0 -l 0.15 -corner ss -vdd 1.62 -temp 125] status out err
    set found [printed $out]
    list $status [dict keys $found] [dict get $found type] [dict get $found wp_um] \
        [expr {abs([dict get $found G_ratio] - 1) < 0.1}] \
        [expr {abs([dict get $found fc_ratio] - 1) < 0.2}] $err
} -result {0 {type G fc_mhz trip_v wp_um cload_ff G_hand fc_hand_mhz G_ratio fc_ratio} L 2 1 1 {}}

test char-4.2 {fc halves and G stays when the load doubles from 200 to 400 fF} -body {
    set found {}
    foreach load {200f 400f} {
        lassign [run $tool char -type S -w 0.49 -wp 0.98 -l 0.30 -cload $load] status out err
        lappend found [printed $out]
    }
    lassign $found small large
    list [dict get $small cload_ff] [dict get $large cload_ff] \
        [expr {abs([dict get $large fc_mhz] / [dict get $small fc_mhz] - 0.5) < 0.025}] \
        [expr {abs([dict get $large G] / [dict get $small G] - 1) < 1e-4}]
} -result {200 400 1 1}

test char-4.3 {the same figures without a sizing record and with a different one} -setup {
    set other [makeFile {dict create stages [lrepeat 6 {set_a {units 4 l 1.0 wn 0.42 wp 0.84}
        set_b {units 1 l 1.0 wn 0.49 wp 0.98} set_c {units 3 l 1.0 wn 0.48 wp 0.96}}]
        out_stage {window {wn 1.0 wp 0.42 l 0.15} pulse {wn 3.0 wp 2.0 l 0.15}
        reset {wn 1.0 wp 2.0 l 0.15} drive {wn 3.0 wp 3.5 l 0.15}
        sense {wn 0.42 wp 0.42 l 0.15} hold {wn 0.42 wp 0.42 l 1.0}}} long_record.tcl]
} -body {
    set outputs {}
    foreach folder [list $root [project bare] [project long $other]] {
        lassign [run_in $folder char -type L -w 1.0 -l 0.15] status out err
        lappend outputs [list $status $out]
    }
    list [lindex $outputs 0 0] [llength [lsort -unique $outputs]] \
        [dict exists [printed [lindex $outputs 0 1]] cload_ff]
} -result {0 1 1}

test char-4.4 {the free-running frequency against a count of crossings in a second run} -body {
    lassign [run $tool char -corrector -corner tt] status out err
    set measured [dict get [printed $out] free_run_mhz]

    set folder [::tenphasor::spice::folder [file join [temporaryDirectory] counted]]
    set cells [lmap cell {tp_inv_l tp_inv_s tp_inv_c tp_quad_corrector} {
        file join $root cells $cell.spice
    }]
    ::tenphasor::spice::write_deck $folder "free-running corrector, counted" \
        [::tenphasor::spice::header {process tt vdd 1.8 temp 27 res typ cap typ}] \
        $cells [file join $root tests cases free_run_count.sp] {}
    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp 2>@1} log
    cd $here
    set counted [dict get [::tenphasor::spice::figures $log] counted_mhz]
    list $status [expr {abs($counted / $measured - 1) < 0.03}] $err
} -cleanup {
    file delete -force [file join [temporaryDirectory] counted]
} -result {0 1 {}}

test char-4.5 {the trip point and the node load against a DC sweep and an AC current in a second run} -body {
    lassign [run $tool char -type L -w 1.0 -l 0.15] status out err
    set found [printed $out]

    set folder [::tenphasor::spice::folder [file join [temporaryDirectory] second]]
    set cell [file join $folder inverter.spice]
    ::tenphasor::spice::Write $cell [join [list \
        ".subckt tp_char_inverter in out VDD VSS" \
        [::tenphasor::size::device XMP out in VDD pfet 2.0 0.15] \
        [::tenphasor::size::device XMN out in VSS nfet 1.0 0.15] .ends ""] \n]
    ::tenphasor::spice::write_deck $folder "trip point and node load, second way" \
        [::tenphasor::spice::header {process tt vdd 1.8 temp 27 res typ cap typ}] \
        [list $cell] [file join $root tests cases char_second.sp] {}
    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp 2>@1} log
    cd $here
    set second [::tenphasor::spice::figures $log]
    list $status \
        [expr {abs([dict get $second trip_dc] - [dict get $found trip_v]) < 0.002}] \
        [expr {abs([dict get $second load_ff] / [dict get $found cload_ff] - 1) < 0.05}] $err
} -cleanup {
    file delete -force [file join [temporaryDirectory] second]
} -result {0 1 1 {}}

cleanupTests
