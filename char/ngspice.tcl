proc char::spiceinit {} {
    set osdi [file join [pdk_root] ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]
    return "set num_threads=1\nset rndseed=1\nset ng_nomodcheck\nosdi $osdi\n"
}

# runs a deck in its own folder and returns its output, the CPU seconds of
# the ngspice process (bash's times reports them for its children) and the
# wall seconds
proc char::simulate {folder text} {
    write_text [file join $folder deck.sp] $text
    write_text [file join $folder .spiceinit] [spiceinit]
    set script {ngspice -b deck.sp > ngspice.out 2>&1; status=$?; times; exit $status}
    set started [clock milliseconds]
    if {[catch {exec bash -c "cd [list $folder] && $script"} times]} {
        set output ""
        catch {set output [read_text [file join $folder ngspice.out]]}
        error "[file join $folder deck.sp]: ngspice failed: [string range $output end-2000 end]"
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set lines [split [string trim $times] \n]
    if {[llength $lines] != 2 || ![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $lines 1] -> um us sm ss]} {
        error "cannot read the CPU time of ngspice from '$times'"
    }
    set cpu [expr {60 * $um + $us + 60 * $sm + $ss}]
    return [list [read_text [file join $folder ngspice.out]] $cpu $wall]
}

# An ngspice session in pipe mode, for trials that hang on the one before
# or that may have to run again: the deck is loaded once and each trial is
# sent as control lines. Every line sent is kept in session.sp and every line received in
# ngspice.out, both in the session's folder.
namespace eval char {
    variable sessions {}
    variable session_count 0
}

proc char::session_open {folder text} {
    variable sessions
    variable session_count
    write_text [file join $folder deck.sp] $text
    write_text [file join $folder .spiceinit] [spiceinit]
    set script {ngspice -p deck.sp 2>&1; status=$?; times; exit $status}
    set started [clock milliseconds]
    set channel [open [list | bash -c "cd [list $folder] && $script"] r+]
    fconfigure $channel -buffering line -translation lf
    set session session[incr session_count]
    dict set sessions $session [dict create channel $channel folder $folder started $started \
        log [open [file join $folder ngspice.out] w] sent [open [file join $folder session.sp] w] trials 0]
    if {[catch {
        set output [session_exchange $session {{set noaskquit}} kbready]
        foreach line [split $output \n] {
            if {[regexp -nocase {^error\y|\yerror:} [string trim $line]]} {
                error "[file join $folder deck.sp]: ngspice reported: [string trim $line]"
            }
        }
    } message options]} {
        catch {session_close $session}
        return -options $options $message
    }
    return $session
}

# sends LINES and an echo of TAG, and returns what ngspice printed up to that echo
proc char::session_exchange {session lines tag} {
    variable sessions
    set channel [dict get $sessions $session channel]
    set log [dict get $sessions $session log]
    set sent [dict get $sessions $session sent]
    foreach line [concat $lines [list "echo $tag"]] {
        puts $sent $line
        puts $channel $line
    }
    flush $sent
    set received {}
    while 1 {
        if {[gets $channel line] < 0} {
            set tail [join [lrange $received end-40 end] \n]
            error "[dict get $sessions $session folder]: ngspice ended before $tag: $tail"
        }
        puts $log $line
        if {$line eq $tag} {break}
        lappend received $line
    }
    flush $log
    return [join $received \n]
}

# one trial: its control lines end by echoing "kbchar trial ...", whose fields are returned
proc char::session_trial {session lines fields} {
    variable sessions
    set count [dict get $sessions $session trials]
    dict set sessions $session trials [incr count]
    set output [session_exchange $session $lines "kbdone $count"]
    if {[regexp -line {^.*Timestep too small.*$} $output line]} {
        return -code error -errorcode {CHAR TIMESTEP} "[dict get $sessions $session folder]: trial $count: [string trim $line]"
    }
    set deck [file join [dict get $sessions $session folder] session.sp]
    set found [parse_output "$deck, trial $count" $output trial {{}} $fields]
    return [dict get $found {}]
}

# ends the session and returns its CPU and wall seconds and its trial count
proc char::session_close {session} {
    variable sessions
    set channel [dict get $sessions $session channel]
    set folder [dict get $sessions $session folder]
    catch {puts $channel quit; flush $channel}
    set rest {}
    while {[gets $channel line] >= 0} {lappend rest $line}
    set status [catch {close $channel} message]
    set log [dict get $sessions $session log]
    foreach line $rest {puts $log $line}
    close $log
    close [dict get $sessions $session sent]
    set wall [expr {([clock milliseconds] - [dict get $sessions $session started]) / 1000.0}]
    set trials [dict get $sessions $session trials]
    dict unset sessions $session
    if {$status} {error "$folder: ngspice failed: $message"}
    set times [lrange $rest end-1 end]
    if {[llength $times] != 2 || ![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $times 1] -> um us sm ss]} {
        error "$folder: cannot read the CPU time of ngspice from '[join $times \n]'"
    }
    return [list [expr {60 * $um + $us + 60 * $sm + $ss}] $wall $trials]
}
