# benches/stages.py through its unittest cases, one tcltest test for each

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]

set cases [file join $root tests test_stages.py]
set expected 24

# Names come from the source, so that a case which never ran still fails by name.
set names {}
foreach {- name} [regexp -all -inline -line {^\s+def (test_\w+)\(self\)} [slurp $cases]] {
    lappend names $name
}

# One unittest run for the whole file
if {[catch {run python3 $cases -v} outcome]} {
    set outcome [list "not run: $outcome" "" ""]
}
lassign $outcome status out log

set results [dict create]
foreach {- name result} [regexp -all -inline -line {^(test_\w+) \([^)]*\) \.\.\. (.*)$} $log] {
    dict set results $name [string trim $result]
}
foreach {- kind name} [regexp -all -inline -line {^(FAIL|ERROR): (test_\w+) } $log] {
    dict set results $name $kind
}

# The result of one case, with its traceback when it did not pass
proc outcome {name} {
    global results log
    if {![dict exists $results $name]} {
        return "no result in the unittest log"
    }
    set result [dict get $results $name]
    if {$result eq "ok"} {
        return ok
    }
    set start [string first "$result: $name " $log]
    if {$start < 0} {
        return $result
    }

    # The section runs past its own rule line to the next rule of = or -.
    set body [string first \n $log [expr {[string first \n $log $start] + 1}]]
    set end [string length $log]
    foreach rule {===== -----} {
        set next [string first \n$rule $log $body]
        if {$next >= 0 && $next < $end} {
            set end $next
        }
    }
    return [string trimright [string range $log $start $end-1]]
}

test stages-run "the unittest run exits 0 after at least $expected cases" -body {
    set count 0
    regexp -line {^Ran (\d+) tests? } $log -> count
    list $status [expr {$count >= $expected}] [expr {[llength $names] >= $expected}]
} -result {0 1 1}

foreach name $names {
    test stages-[string range $name 5 end] "unittest case $name" -body {
        outcome $name
    } -result ok
}

cleanupTests
