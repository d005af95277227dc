proc char::spiceinit {} {
    set osdi [file join [pdk_root] ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]
    return "set num_threads=1\nset ng_nomodcheck\nosdi $osdi\n"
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
