proc fail {message} {
    global tool
    puts stderr "$tool: $message"
    exit 1
}

# sta's exit status and output for SCRIPT run under it with ARGS; sta takes
# no arguments, so a short file sets argv and sources the script
proc run_sta {script args} {
    global tool
    set sta [auto_execok sta]
    if {$sta eq ""} {fail "sta is not on PATH"}
    set channel [file tempfile driver $tool.tcl]
    puts $channel [list set argv $args]
    puts $channel [list source [file normalize $script]]
    close $channel
    set status 0
    if {[catch {exec {*}$sta -no_init -no_splash -exit $driver 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    file delete $driver
    return [list $status $output]
}

# the files that a check reads, each refused unless it can be read
proc readable {paths} {
    foreach path $paths {
        if {![file isfile $path] || ![file readable $path]} {fail "cannot read $path"}
    }
}

# the records that sta printed, each a list whose first word SHAPES names
# with its length; anything else, an error or an early stop fails the check
proc sta_records {status output shapes {context ""}} {
    global tool
    set records {}
    set complaints {}
    set finished 0
    foreach line [split [string trim $output] \n] {
        if {$line eq ""} {continue}
        if {$line eq "done"} {
            set finished 1
        } elseif {[string is list $line] && [llength $line] > 0 && [dict exists $shapes [lindex $line 0]]
                && [llength $line] == [dict get $shapes [lindex $line 0]]} {
            lappend records $line
        } elseif {[regexp {^(Warning|Error)} $line]} {
            lappend complaints "sta: $line"
        } else {
            lappend complaints "unparsed line from sta: $line"
        }
    }
    if {$status != 0} {lappend complaints "sta exited with status $status"}
    if {!$finished && $status == 0} {lappend complaints "sta stopped before it finished"}
    if {[llength $complaints] > 0} {
        foreach complaint $complaints {puts stderr "$tool: $context$complaint"}
        exit 1
    }
    return $records
}
