# Runs every tests/*.test and holds the results against tests/known_misses

package require Tcl 8.6
package require tcltest 2.5

set folder [file dirname [file normalize [info script]]]
cd [file dirname $folder]

# Known misses
proc read_misses {path} {
    set misses [dict create]
    set channel [open $path r]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $channel
            return -code error "$path line $number: expected \"test_name reason\", got \"$line\""
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# Called from each child interpreter once a test has run
proc note_result {file name status} {
    global results
    if {[dict exists $results $name]} {
        puts "DUPLICATE test name $name in $file and [lindex [dict get $results $name] 0]"
        dict set results $name [list $file failed]
        return
    }
    dict set results $name [list $file $status]
}

# tcltest keeps only totals, so the test command is wrapped to compare the
# counters around each test and report the outcome by name.
set wrapper {
    namespace eval ::tcltest {
        rename test UnwrappedTest
        proc test {name description args} {
            variable numTests
            set passed $numTests(Passed)
            set failed $numTests(Failed)
            set skipped $numTests(Skipped)
            set code [catch {
                uplevel 1 [list ::tcltest::UnwrappedTest $name $description {*}$args]
            } result options]
            if {$numTests(Failed) > $failed || $code} {
                set status failed
            } elseif {$numTests(Skipped) > $skipped} {
                set status skipped
            } elseif {$numTests(Passed) > $passed} {
                set status passed
            } else {
                set status failed
            }
            ::note_result $name $status
            return -options $options $result
        }
    }
}

if {[catch {read_misses [file join $folder known_misses]} misses]} {
    puts "known_misses: $misses"
    puts "0 passed, 1 failed"
    exit 1
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    tenphasor-tests-[pid]]
file delete -force $scratch
set results [dict create]
set broken {}

set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $files] == 0} {
    lappend broken "no test files in $folder"
}

# One child interpreter per file
foreach file $files {
    set tail [file tail $file]
    set child [interp create]
    interp alias $child ::note_result {} note_result $tail
    set temporary [file join $scratch [file rootname $tail]]
    file mkdir $temporary
    if {[catch {
        $child eval {package require tcltest 2.5}
        $child eval $wrapper
        $child eval [list ::tcltest::configure -tmpdir $temporary -testdir $folder]
        $child eval [list source $file]
    } message]} {
        puts "ERROR loading $tail: $message"
        lappend broken "$tail did not load"
    }
    interp delete $child
}
file delete -force $scratch

# Tally
set passed 0
set failed 0
set missed 0
dict for {name entry} $results {
    lassign $entry file status
    set listed [dict exists $misses $name]
    if {$status eq "passed"} {
        incr passed
        if {$listed} {
            lappend broken "$name passed but is listed in known_misses"
        }
    } elseif {$listed} {
        incr missed
        puts "known miss $name ($file): [dict get $misses $name]"
    } else {
        incr failed
        puts "FAILED $name ($file): $status"
    }
}
dict for {name reason} $misses {
    if {![dict exists $results $name]} {
        lappend broken "known_misses lists $name, which matches no test"
    }
}

foreach problem $broken {
    puts "ERROR $problem"
}
if {$missed} {
    puts "$missed known misses"
}
incr failed [llength [lsearch -all -glob $broken "*did not load"]]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
