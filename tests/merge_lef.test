package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root layout merge_lef.tcl]

# exit status and the text of OUT, or what the script printed when it failed
proc merge {inputs} {
    set channel [file tempfile out merged.lef]
    close $channel
    set status 0
    if {[catch {exec [info nameofexecutable] $::script $out {*}$inputs 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
        regsub {\n?child process exited abnormally$} $output {} output
    } else {
        set channel [open $out]
        set output [read $channel]
        close $channel
    }
    file delete $out
    return [list $status $output]
}

proc count {pattern text} {
    regexp -all -line -- $pattern $text
}

set pair [list [file join $cases merge_one.lef] [file join $cases merge_two.lef]]

# two cells
test two-cells-merge-with-exit-0 {
    merging two per-cell LEF files exits 0
} -body {
    lindex [merge $pair] 0
} -result 0

test merged-lef-holds-both-macros-in-order {
    the merged LEF holds MACRO kb_one then MACRO kb_two, each with its END
} -body {
    set text [lindex [merge $pair] 1]
    list [regexp -all -inline -line {^MACRO \S+$} $text] [count {^END kb_one$} $text] [count {^END kb_two$} $text]
} -result {{{MACRO kb_one} {MACRO kb_two}} 1 1}

test merged-lef-keeps-each-macro-size {
    each MACRO keeps the SIZE of its own file
} -body {
    regexp -all -inline -line {^\s*SIZE .*$} [lindex [merge $pair] 1]
} -result {{  SIZE 0.960 BY 3.780 ;} {  SIZE 1.440 BY 3.780 ;}}

test merged-lef-has-one-header {
    VERSION, DIVIDERCHAR and BUSBITCHARS appear once, before the first MACRO
} -body {
    set text [lindex [merge $pair] 1]
    set first [string first "MACRO " $text]
    list [count {^VERSION } $text] [count {^\s*DIVIDERCHAR } $text] [count {^\s*BUSBITCHARS } $text] \
        [expr {[string first VERSION $text] < $first}]
} -result {1 1 1 1}

test merged-lef-ends-with-one-end-library {
    END LIBRARY appears once, as the last line
} -body {
    set text [lindex [merge $pair] 1]
    list [count {^END LIBRARY$} $text] [lindex [split [string trimright $text] \n] end]
} -result {1 {END LIBRARY}}

# inputs it cannot use
test file-without-end-library-fails {
    a per-cell LEF cut short before END LIBRARY exits 1 and names the file
} -body {
    merge [list [file join $cases merge_one.lef] [file join $cases merge_cut.lef]]
} -match glob -result {1 {merge_lef: *merge_cut.lef has no MACRO or no END LIBRARY}}

test no-input-lef-fails {
    an output path alone exits 1
} -body {
    merge {}
} -result {1 {merge_lef: no LEF to merge}}

cleanupTests
