package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {corners results ngspice} {
    source [file join $root char $part.tcl]
}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ddc_sequence_[pid]]
file delete -force $scratch

# The sequence deck on one netlist of kb_ddc_1 at a corner, in a folder of
# its own. Returns the cycles whose Q, W or QC differ from the deck's
# expected values, and tpqc_ns.
proc sequence {name netlist corner} {
    set deck [file join $::root tests cases sim ddc_sequence.sp]
    if {![file exists $netlist]} {error "$name: no netlist $netlist"}
    set body [lrange [split [char::read_text $deck] \n] 1 end]
    set lines [list "* ddc sequence $name at $corner"]
    lappend lines {*}[char::model_lines $corner]
    lappend lines ".param vdd=[dict get [char::corner $corner] vdd]"
    lappend lines ".include $netlist"
    lappend lines {*}$body
    set output [lindex [char::simulate [file join $::scratch $name] [join $lines \n]\n] 0]
    set wrong {}
    set cycles 0
    set errors ""
    set tpqc ""
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error} $line]} {error "$name: $line"}
        if {[regexp {^cycle (\d+): Q (\d) W (\d) QC (\d) held (\d) moved (\d), want Q (\d) W (\d) QC (\d)$} $line \
                -> k q w qc held moved want_q want_w want_qc]} {
            incr cycles
            if {$q != $want_q || $w != $want_w || $qc != $want_qc || $held != $want_qc || $moved} {lappend wrong $k}
        }
        regexp {^sequence_errors = (\S+)$} $line -> errors
        regexp {^tpqc_ns = (\S+)$} $line -> tpqc
    }
    if {$cycles == 0 || ![char::is_number $errors] || ![char::is_number $tpqc]} {
        error "$name: the deck printed no result: [string range $output end-1000 end]"
    }
    if {$errors != [llength $wrong]} {error "$name: the deck counts $errors errors, its cycles $wrong"}
    return [list $wrong $tpqc]
}

set schematic [file join $root spice kb_ddc_1.spice]
set paper [file join $root tests cases sim kb_ddc_1_paper_qc.spice]

test sequence-typical {
    every cycle as expected at tt, QC settled within the 0.9 ns of row tpqc_ns
} -body {
    lassign [sequence typical $schematic typ_1p20V_25C] wrong tpqc
    list $wrong [expr {$tpqc > 0 && $tpqc < 0.9}]
} -result {{} 1}

test sequence-slow {
    every cycle as expected at ss, QC settled within 0.9 ns
} -body {
    lassign [sequence slow $schematic slow_1p08V_125C] wrong tpqc
    list $wrong [expr {$tpqc > 0 && $tpqc < 0.9}]
} -result {{} 1}

test sequence-paper-formula {
    QC = Q XOR WH is wrong on the second of two late transitions in a row,
    in both directions, and on the second of the three near the falling edge
} -body {
    lindex [sequence paper $paper typ_1p20V_25C] 0
} -result {9 13 16}

test sequence-no-netlist {
    a netlist that does not exist is an error
} -body {
    sequence missing [file join $root spice kb_nocell.spice] typ_1p20V_25C
} -returnCodes error -match glob -result {missing: no netlist *}

test sequence-no-cell {
    a netlist without kb_ddc_1 stops ngspice and is an error
} -body {
    sequence other [file join $root spice kb_c3_1.spice] typ_1p20V_25C
} -returnCodes error -match glob -result {*ngspice failed: Error: unknown subckt*kb_ddc_1*}

file delete -force $scratch
cleanupTests
