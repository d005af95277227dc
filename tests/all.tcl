package require Tcl 8.6
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set options [linsert $argv 0 -testdir $here]
tcltest::configure -file *.test {*}$options

# Each file runs in an interpreter of its own, in which [test] also notes
# the outcome of every case by name; tcltest itself keeps only the totals.
set recorder {
    package require tcltest 2.5
    set ::argv {}
    namespace eval ::tcltest {
        variable outcomes {}
        rename test RunCase
        proc test {name args} {
            variable numTests
            variable outcomes
            array set before [array get numTests]
            set code [catch {uplevel 1 [list [namespace current]::RunCase $name {*}$args]} result options]
            foreach outcome {Passed Failed Skipped} {
                if {$numTests($outcome) > $before($outcome)} {lappend outcomes [list $outcome $name]}
            }
            return -options $options $result
        }
    }
}

proc refuse_exit {args} {
    return -code error "a test file may not call exit"
}

# test files
set files {}
foreach pattern [tcltest::matchFiles] {
    foreach path [glob -nocomplain -directory [tcltest::testsDirectory] -types f $pattern] {
        set tail [file tail $path]
        set dropped 0
        foreach skip [tcltest::skipFiles] {
            if {[string match $skip $tail]} {set dropped 1}
        }
        if {!$dropped} {lappend files $path}
    }
}
set files [lsort -unique $files]
if {[llength $files] == 0} {
    puts "no test file in [tcltest::testsDirectory] matches [tcltest::matchFiles]"
    puts "0 passed, 0 failed"
    exit 1
}

# run each file
set passed 0
set failed {}
set skipped {}
set broken {}
foreach path $files {
    set tail [file tail $path]
    set child [interp create]
    $child hide exit
    $child alias exit refuse_exit
    if {[catch {
        $child eval $recorder
        $child eval [list tcltest::configure {*}$options]
        $child eval [list source $path]
    } message]} {
        lappend broken [list $tail $message]
    }
    if {[catch {$child eval {set ::tcltest::outcomes}} outcomes]} {set outcomes {}}
    interp delete $child
    foreach entry $outcomes {
        lassign $entry outcome name
        switch -- $outcome {
            Passed {incr passed}
            Failed {lappend failed "$tail $name"}
            Skipped {lappend skipped "$tail $name"}
        }
    }
}

# summary
puts ""
foreach entry $skipped {puts "skipped: $entry"}
foreach entry $failed {puts "failed: $entry"}
foreach entry $broken {
    lassign $entry tail message
    puts "could not load $tail: $message"
}
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $failed] > 0 || [llength $broken] > 0}]
