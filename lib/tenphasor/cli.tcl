# Command-line options and usage errors

package require Tcl 8.6

namespace eval ::tenphasor::cli {
    namespace export options usage_error is_number number grid integers
}

# Every usage error carries this error code, so the dispatcher can tell a
# bad command line (exit 2) from a failure while running (exit 1).
proc ::tenphasor::cli::usage_error {message} {
    return -code error -errorcode {TENPHASOR USAGE} $message
}

# Parse -name value pairs against a spec of name {kind default}. A flag
# takes no value and defaults to 0. A path must not be empty, and a value is
# checked by the command that reads it. Returns a dict of option name
# (without the dash) to value, defaults filled in.
proc ::tenphasor::cli::options {command spec arguments} {
    set result [dict create]
    dict for {name entry} $spec {
        lassign $entry kind default
        if {$kind ni {flag path value}} {
            return -code error "option spec of $command: unknown kind \"$kind\" for -$name"
        }
        if {$kind eq "flag"} {
            set default 0
        }
        dict set result $name $default
    }

    set seen {}
    set count [llength $arguments]
    for {set index 0} {$index < $count} {incr index} {
        set word [lindex $arguments $index]
        if {![string match -* $word] || $word eq "-"} {
            usage_error "$command: unexpected argument \"$word\""
        }
        set name [string range $word 1 end]
        if {![dict exists $spec $name]} {
            usage_error "$command: unknown option \"$word\""
        }
        if {$name in $seen} {
            usage_error "$command: option \"$word\" given twice"
        }
        lappend seen $name

        set kind [lindex [dict get $spec $name] 0]
        if {$kind eq "flag"} {
            dict set result $name 1
            continue
        }

        # A value that is itself one of our options means the real value
        # was left out, as in "-out -record x".
        incr index
        set value [lindex $arguments $index]
        if {$index >= $count
                || ([string match -* $value] && [dict exists $spec [string range $value 1 end]])} {
            usage_error "$command: option \"$word\" needs a value"
        }
        if {$kind eq "path" && [string trim $value] eq ""} {
            usage_error "$command: option \"$word\" has an empty path \"$value\""
        }
        dict set result $name $value
    }
    return $result
}

# A decimal number without hexadecimal, Inf or NaN forms
proc ::tenphasor::cli::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# A finite decimal number, as a double
proc ::tenphasor::cli::number {command option value} {
    if {![is_number $value] || [catch {expr {double($value)}} number] || abs($number) == Inf} {
        usage_error "$command: -$option \"$value\" is not a number"
    }
    return $number
}

# The points of start:stop:step, or of one number, each computed from
# start so that no error accumulates, and at most "most" of them
proc ::tenphasor::cli::grid {command option value most} {
    set fields [split $value :]
    if {[llength $fields] == 1} {
        return [list [number $command $option $value]]
    }
    if {[llength $fields] != 3} {
        usage_error "$command: -$option \"$value\" is not a range start:stop:step"
    }
    set numbers {}
    foreach field $fields {
        if {[catch {number $command $option $field} part]} {
            usage_error "$command: -$option \"$value\" has \"$field\", which is not a number"
        }
        lappend numbers $part
    }
    lassign $numbers start stop step
    if {$stop < $start} {
        usage_error "$command: -$option \"$value\" runs backwards"
    }
    if {$step <= 0} {
        usage_error "$command: -$option \"$value\" has a step that is not positive"
    }

    set count [expr {entier(($stop - $start) / $step + 1e-9) + 1}]
    if {$count > $most} {
        usage_error "$command: -$option \"$value\" gives $count points, more than $most"
    }
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [expr {$start + $index * $step}]
    }
    return $points
}

# first:last or one integer, each from lowest to highest, as the list of
# every integer between them
proc ::tenphasor::cli::integers {command option value lowest highest} {
    set fields [split $value :]
    if {[llength $fields] > 2
            || [lsearch -not -regexp $fields {^[0-9]{1,9}$}] >= 0} {
        usage_error "$command: -$option \"$value\" is not an integer or a range first:last"
    }
    lassign $fields first last
    if {$last eq ""} {
        set last $first
    }
    scan $first %d first
    scan $last %d last
    if {$last < $first} {
        usage_error "$command: -$option \"$value\" runs backwards"
    }
    if {$first < $lowest || $last > $highest} {
        usage_error "$command: -$option \"$value\" is outside $lowest to $highest"
    }
    set numbers {}
    for {set number $first} {$number <= $last} {incr number} {
        lappend numbers $number
    }
    return $numbers
}

package provide tenphasor::cli 0.1
