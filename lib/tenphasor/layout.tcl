# tenphasor layout: Magic in batch on layout/*.tcl

package require Tcl 8.6
package require tenphasor::cli
package require tenphasor::record

namespace eval ::tenphasor::layout {
    namespace export main

    variable options {
        record {path design/quad_gen.tcl}
        out    {path build}
    }
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc ::tenphasor::layout::main {arguments} {
    variable options
    variable root
    set given [::tenphasor::cli::options layout $options $arguments]
    set record_path [file normalize [dict get $given record]]
    set out [file normalize [dict get $given out]]

    # The record is read here first, so a bad one stops before Magic starts,
    # as does a device wider than the corrector frame holds or a chain
    # inverter that the pre-delay cell cannot draw.
    set record [::tenphasor::record::read_file $record_path]
    namespace eval ::tplayout {}
    source [file join $root layout corrector.tcl]
    source [file join $root layout pre_delay.tcl]
    dict for {cell entry} [::tenphasor::record::correctors $record] {
        if {[catch {::tplayout::corrector_fits [::tplayout::corrector_plan [dict get $entry sizing]]} message]} {
            return -code error -errorcode {TENPHASOR RECORD} "layout: $cell: $message"
        }
    }
    set chain [::tenphasor::record::chain $record]
    if {[llength $chain] > 0 && [catch {::tplayout::pre_delay_fits $chain} message]} {
        return -code error -errorcode {TENPHASOR RECORD} "layout: $message"
    }

    if {![info exists ::env(PDK_ROOT)]} {
        return -code error "layout: PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rcfile]} {
        return -code error "layout: no Magic set-up for sky130A at $rcfile"
    }
    if {[auto_execok magic] eq ""} {
        return -code error "layout: magic is not on PATH"
    }

    file mkdir $out
    set status [file join $out layout.status]
    file delete -force $status
    set driver [file join $out layout_driver.tcl]
    set channel [open $driver w]
    puts $channel [Driver $root $record_path $out $status]
    close $channel

    set log [file join $out layout.log]
    set code [catch {
        exec magic -dnull -noconsole -rcfile $rcfile $driver >& $log
    } message]

    # Magic can exit 0 after a script error, so the driver's own status
    # file is the only word taken for success.
    if {![file isfile $status]} {
        return -code error "layout: Magic did not finish, see $log"
    }
    set channel [open $status r]
    set result [string trim [read $channel]]
    close $channel
    if {[lindex $result 0] ne "ok"} {
        return -code error "layout: [lrange $result 1 end], see $log"
    }
    dict for {cell size} [lindex $result 1] {
        puts [format "%s %.2f x %.2f um" $cell [dict get $size width] [dict get $size height]]
    }
    foreach gds [lsort [glob -nocomplain -directory [file join $out gds] *.gds]] {
        puts "wrote $gds"
    }
}

proc ::tenphasor::layout::Driver {root record out status} {
    return [string map [list @ROOT@ $root @RECORD@ $record @OUT@ $out @STATUS@ $status] {
set auto_path [linsert $auto_path 0 {@ROOT@/lib}]
set code [catch {
    package require tenphasor::record
    source {@ROOT@/layout/build.tcl}
    set record [::tenphasor::record::read_file {@RECORD@}]
    set sizes [::tplayout::build $record {@OUT@}]
} message]
set channel [open {@STATUS@} w]
if {$code} {
    puts $channel [list error [lindex [split $message \n] 0]]
    puts stderr $::errorInfo
} else {
    puts $channel [list ok $sizes]
}
close $channel
quit -noprompt
}]
}

package provide tenphasor::layout 0.1
