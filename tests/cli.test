# bin/tenphasor: dispatch, options and exit status

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root bin tenphasor]
lappend auto_path [file join $root lib]
source [file join $root tests helpers.tcl]
package require tenphasor::cli

# Status, number of stderr lines, and whether stderr matches the pattern
proc refused {pattern args} {
    global tool
    lassign [run $tool {*}$args] status out err
    set err [string trimright $err \n]
    list $status [llength [split $err \n]] [string match "tenphasor: $pattern" $err] $out
}

# Usage
test cli-1.1 {no arguments prints a line for every command and exits 0} -body {
    lassign [run $tool] status out err
    set missing {}
    foreach command {model char size bench layout drc lvs pex symmetry sheet} {
        if {![regexp -line "^\\s+$command\\s+\\S" $out]} {
            lappend missing $command
        }
    }
    list $status $missing $err
} -result {0 {} {}}

# Refused command lines
test cli-2.1 {unknown command} -body {
    refused {unknown command "frobnicate"} frobnicate
} -result {2 1 1 {}}

test cli-2.2 {unknown option} -body {
    refused {size: unknown option "-bogus"} size -emit -bogus 1
} -result {2 1 1 {}}

test cli-2.3 {option value missing at the end} -body {
    refused {size: option "-out" needs a value} size -emit -out
} -result {2 1 1 {}}

test cli-2.4 {option value left out before the next option} -body {
    refused {size: option "-out" needs a value} size -emit -out -record design/quad_gen.tcl
} -result {2 1 1 {}}

test cli-2.5 {option given twice} -body {
    refused {size: option "-out" given twice} size -emit -out a -out b
} -result {2 1 1 {}}

test cli-2.6 {stray argument} -body {
    refused {size: unexpected argument "extra"} size -emit extra
} -result {2 1 1 {}}

test cli-2.7 {empty path} -body {
    refused {size: option "-out" has an empty path*} size -emit -out {}
} -result {2 1 1 {}}

# Commands not built yet
test cli-3.1 {size without -emit is not built yet} -body {
    refused {size: *not built yet*} size
} -result {2 1 1 {}}

test cli-3.2 {every other unbuilt command says so and exits 2} -body {
    lmap command {drc lvs pex sheet} {
        refused "$command: not built yet" $command
    }
} -result [lrepeat 4 {2 1 1 {}}]

test cli-3.3 {layout without its script exits 2 with one line} -setup {
    set copy [makeDirectory copy]
    file mkdir [file join $copy bin] [file join $copy lib tenphasor]
    file copy [file join $root bin tenphasor] [file join $copy bin]
    foreach name {pkgIndex bench char cli model record size spice symmetry topology} {
        file copy [file join $root lib tenphasor $name.tcl] [file join $copy lib tenphasor]
    }
} -body {
    lassign [run [file join $copy bin tenphasor] layout] status out err
    list $status [llength [split [string trimright $err \n] \n]] \
        [string match "tenphasor: layout: *layout.tcl is missing" [string trim $err]]
} -cleanup {
    removeDirectory copy
} -result {2 1 1}

# Input errors stop before anything is written
test cli-4.1 {missing record exits 2 and writes nothing} -setup {
    set out [file join [temporaryDirectory] untouched]
} -body {
    lassign [refused {record no_such_record.tcl: no such file} \
        size -emit -record no_such_record.tcl -out $out] status lines matched
    list $status $lines $matched [file exists $out]
} -result {2 1 1 0}

test cli-4.2 {the tool finds its library through a link} -constraints unix -setup {
    set link [file join [temporaryDirectory] tenphasor-link]
    file link -symbolic $link $tool
} -body {
    lassign [run $link] status out err
    list $status [string match "usage: tenphasor*" $out] $err
} -cleanup {
    file delete $link
} -result {0 1 {}}

# Option parser
test cli-5.1 {defaults are filled in and flags default to 0} -body {
    tenphasor::cli::options size {emit {flag} out {path cells}} {}
} -result {emit 0 out cells}

test cli-5.2 {given values replace the defaults} -body {
    tenphasor::cli::options size {emit {flag} out {path cells}} {-out build/cells -emit}
} -result {emit 1 out build/cells}

test cli-5.3 {usage errors carry the TENPHASOR USAGE code} -body {
    catch {tenphasor::cli::options size {out {path cells}} {-in x}} message options
    list [dict get $options -errorcode] $message
} -result {{TENPHASOR USAGE} {size: unknown option "-in"}}

test cli-5.4 {a negative number is taken as a value} -body {
    tenphasor::cli::options char {temp {path 27}} {-temp -40}
} -result {temp -40}

# Numbers and ranges
test cli-6.1 {a grid counts its last point despite rounding} -body {
    set points [tenphasor::cli::grid model fratio 1.0:4.0:0.05 1000]
    list [llength $points] [lindex $points end] [lindex $points 20]
} -result {61 4.0 2.0}

test cli-6.2 {a single number is a grid of one point} -body {
    tenphasor::cli::grid model fratio 1.4 1000
} -result 1.4

test cli-6.3 {a range of equal ends is one point} -body {
    tenphasor::cli::grid model fratio 2:2:0.1 1000
} -result 2.0

test cli-6.4 {integers take one value or first:last} -body {
    list [tenphasor::cli::integers model stages 4 1 20] \
        [tenphasor::cli::integers model stages 08:10 1 20]
} -result {4 {8 9 10}}

test cli-6.5 {an empty field in a range is refused} -body {
    tenphasor::cli::grid model fratio 1::0.1 1000
} -returnCodes error -result {model: -fratio "1::0.1" has "", which is not a number}

test cli-6.6 {a hexadecimal or padded number is refused} -body {
    lmap value {0x10 { 10} 1e999} {
        catch {tenphasor::cli::number model G $value}
    }
} -result {1 1 1}

cleanupTests
