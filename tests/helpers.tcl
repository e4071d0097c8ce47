# Procs shared by the test files

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a tool from the repository root, returns {status stdout stderr}
proc run {program args} {
    global root
    set out [file join [::tcltest::temporaryDirectory] run.out]
    set err [file join [::tcltest::temporaryDirectory] run.err]
    set here [pwd]
    set status 0
    cd $root
    try {
        exec $program {*}$args >$out 2>$err
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
    }
    set result [list $status [slurp $out] [slurp $err]]
    file delete $out $err
    return $result
}
