# Command-line options and usage errors

package require Tcl 8.6

namespace eval ::tenphasor::cli {
    namespace export options usage_error
}

# Every usage error carries this error code, so the dispatcher can tell a
# bad command line (exit 2) from a failure while running (exit 1).
proc ::tenphasor::cli::usage_error {message} {
    return -code error -errorcode {TENPHASOR USAGE} $message
}

# Parse -name value pairs against a spec of name {kind default}. A flag
# takes no value and defaults to 0. A path must not be empty. Returns a dict
# of option name (without the dash) to value, defaults filled in.
proc ::tenphasor::cli::options {command spec arguments} {
    set result [dict create]
    dict for {name entry} $spec {
        lassign $entry kind default
        if {$kind ni {flag path}} {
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

package provide tenphasor::cli 0.1
