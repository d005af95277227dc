package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
foreach part {corners cells deck results liberty} {
    source [file join $root char $part.tcl]
}

proc case_text {name} {
    return [char::read_text [file join $::cases $name]]
}

proc parse_case {name} {
    char::parse_output deck_$name.sp [case_text $name] point {{0 0} {0 1}} {d_r_0 s_r_0}
}

# ngspice output
test parse-reads-every-point {
    two complete points give two dicts of numbers
} -body {
    set points [parse_case good.out]
    list [dict get $points {0 1} d_r_0] [dict get $points {0 0} s_r_0]
} -result {2.55702E-10 2.23498E-11}

test parse-missing-point-fails {
    an output without point 0 1 fails and names the deck
} -body {
    parse_case missing_point.out
} -returnCodes error -result {deck_missing_point.out.sp: no result for point 0 1}

test parse-empty-value-fails {
    a field left empty by a failed measure fails with the deck's name
} -body {
    parse_case empty_value.out
} -returnCodes error -match glob -result {deck_empty_value.out.sp: line 2: d_r_0 is not a number ('')}

test parse-nan-fails {
    a NaN measure fails although Tcl reads nan as a double
} -body {
    parse_case nan_value.out
} -returnCodes error -match glob -result {deck_nan_value.out.sp: line 2: d_r_0 is not a number ('nan')}

test parse-hex-fails {
    a value in hexadecimal is no ngspice number and fails
} -body {
    parse_case hex_value.out
} -returnCodes error -match glob -result {*d_r_0 is not a number ('0x10')}

test parse-missing-field-fails {
    a point without one of its measures fails
} -body {
    parse_case missing_field.out
} -returnCodes error -match glob -result {deck_missing_field.out.sp: line 2 has no value for s_r_0: *}

test parse-measure-error-fails {
    an ngspice measure error fails the run even where a later line looks whole
} -body {
    parse_case measure_failed.out
} -returnCodes error -match glob -result {deck_measure_failed.out.sp: ngspice reported on line 2: Error: measure*}

test parse-missing-variable-fails {
    an echo of a vector that no measure made fails at the error line
} -body {
    parse_case no_such_variable.out
} -returnCodes error -match glob -result {deck_no_such_variable.out.sp: ngspice reported on line 2: *no such variable*}

test parse-repeated-point-fails {
    a point printed twice fails
} -body {
    parse_case repeated.out
} -returnCodes error -match glob -result {deck_repeated.out.sp: line 2 repeats point 0 0}

test parse-unknown-point-fails {
    a point outside the grid fails
} -body {
    parse_case unknown_key.out
} -returnCodes error -match glob -result {deck_unknown_key.out.sp: line 3 has an unexpected key:*}

test parse-empty-output-fails {
    no output at all fails on the first point
} -body {
    char::parse_output empty.sp "" point {{0 0}} {d_r_0}
} -returnCodes error -result {empty.sp: no result for point 0 0}

# worst side state
test worst-later-candidate-is-greater {
    the second of two side states is slower and is kept
} -body {
    char::pick_worst {{delay 1.0 transition 0.5} {delay 2.0 transition 0.4}}
} -result {delay 2.0 transition 0.5}

test worst-earlier-candidate-is-greater {
    the same two side states in the other order give the same result
} -body {
    char::pick_worst {{delay 2.0 transition 0.4} {delay 1.0 transition 0.5}}
} -result {delay 2.0 transition 0.5}

test worst-negative-delays {
    of two negative delays the one nearer zero is the slower
} -body {
    list [char::pick_worst {{delay -0.2} {delay -0.1}}] [char::pick_worst {{delay -0.1} {delay -0.2}}]
} -result {{delay -0.1} {delay -0.1}}

test worst-of-none-fails {
    an empty list of side states fails
} -body {
    char::pick_worst {}
} -returnCodes error -result {no side state to pick from}

test worst-different-figures-fail {
    side states with different figures fail
} -body {
    char::pick_worst {{delay 1.0} {energy 2.0}}
} -returnCodes error -result {side states differ in their figures (energy)}

# grid
test index-of-seven-passes {
    the kit's slew index is accepted
} -body {
    char::check_index slew $char::slews 7
} -result {}

test index-of-six-fails {
    one value short of the grid fails
} -body {
    char::check_index slew [lrange $char::slews 0 5] 7
} -returnCodes error -result {slew index has 6 values, 7 expected}

test index-of-eight-fails {
    one value past the grid fails
} -body {
    char::check_index load [concat $char::loads 0.4] 7
} -returnCodes error -result {load index has 8 values, 7 expected}

test index-not-rising-fails {
    two equal neighbours fail
} -body {
    char::check_index load {0.001 0.01 0.01} 3
} -returnCodes error -match glob -result {load index is not a rising list*}

test index-nan-fails {
    a NaN in an index fails
} -body {
    char::check_index load {0.001 nan 0.3} 3
} -returnCodes error -match glob -result {load index is not a rising list*}

test ramp-is-slew-over-sixty-percent {
    a 0.6 ns slew between 20% and 80% is a 1 ns ramp
} -body {
    format %.6f [char::ramp 0.6]
} -result {1.000000}

test window-at-the-heaviest-point {
    the window at the last slew and load is 1 + 2 ramps + 100 ns/pF
} -body {
    format %.4f [char::window 2.5074 0.3]
} -result [format %.4f [expr {1 + 2 * 2.5074 / 0.6 + 30}]]

test events-of-a-buffer {
    a buffer gets one rise and one fall of A, a window apart
} -body {
    set plan [char::arc_events [dict get [char::cell kb_cdly_1] arcs A] 0.0186 0.001]
    set windows {}
    foreach window [dict get $plan windows] {lappend windows [lrange $window 1 end]}
    list [llength [dict get $plan events]] $windows
} -result {2 {{A rise rise 0} {A fall fall 0}}}

test events-of-the-c-element {
    the C-element's side inputs rise before A rises and fall before A falls
} -body {
    set plan [char::arc_events [dict get [char::cell kb_c3_1] arcs A] 0.0186 0.001]
    set order {}
    foreach event [dict get $plan events] {lappend order [lindex $event 1][lindex $event 3]}
    set order
} -result {B1 C1 A1 B0 C0 A0}

test deck-of-a-buffer {
    the deck holds one thread, 49 transients and a reset before each
} -body {
    set text [char::arc_deck kb_cdly_1 A typ_1p20V_25C /nowhere/kb_cdly_1.spice]
    list [regexp -all -line {^set num_threads=1$} $text] [regexp -all -line {^tran } $text] \
        [regexp -all -line {^reset$} $text] [regexp -all -line {^echo "kbchar point} $text]
} -result {1 49 49 49}

test deck-unknown-corner-fails {
    a corner the characteriser does not know fails
} -body {
    char::arc_deck kb_cdly_1 A nocorner_1p00V_0C /nowhere/kb_cdly_1.spice
} -returnCodes error -match glob -result {unknown corner nocorner_1p00V_0C *}

test deck-unknown-cell-fails {
    a cell with no description fails
} -body {
    char::arc_deck kb_none_1 A typ_1p20V_25C /nowhere/kb_none_1.spice
} -returnCodes error -result {no characterisation description of kb_none_1}

test leakage-deck-seeds-the-held-state {
    each C-element state gets its inputs and a seed of Y and yb
} -body {
    set text [char::leakage_deck kb_c3_1 typ_1p20V_25C /nowhere/kb_c3_1.spice]
    list [regexp -all -line {^op$} $text] [regexp -line {^\.nodeset v\(y\)=\{seed_y\*vdd\} v\(xdut\.yb\)=\{seed_yb\*vdd\}$} $text]
} -result {14 1}

# figures from measures
proc buffer_points {overrides} {
    set points {}
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            dict set points "$i $j" [dict merge {
                d_r_0 1e-10 s_r_0 2e-11 q_r_0 -2.0e-14 c_r_0 -2.4e-15 l_r_0 -1e-10 v_r_0 1.2
                d_f_0 1.5e-10 s_f_0 3e-11 q_f_0 -1.0e-14 c_f_0 2.4e-15 l_f_0 -1e-10 v_f_0 0
            } $overrides]
        }
    }
    return $points
}

proc reduce_buffer {overrides} {
    char::reduce_arc deck.sp [dict get [char::cell kb_cdly_1] arcs A] {vdd 1.2} [buffer_points $overrides]
}

test reduce-energy-by-hand {
    at 1 fF: 24 fJ from the supply, less 1.44 fJ of load and 0.139 aJ of leakage over 1.162 ns
} -body {
    set tables [dict get [reduce_buffer {}] tables]
    list [format %.8f [lindex [dict get $tables energy_rise] 0]] [format %.8f [lindex [dict get $tables energy_fall] 0]]
} -result [list [format %.8f [expr {(24e-15 - 1.44e-15 - 1e-10 * 1.2 * 1.162e-9) * 1e12}]] \
    [format %.8f [expr {(12e-15 - 1e-10 * 1.2 * 1.162e-9) * 1e12}]]]

test reduce-delay-and-capacitance {
    delays come out in ns on their own edge, and 2.4 fC over 1.2 V is 2 fF
} -body {
    set result [reduce_buffer {}]
    list [lindex [dict get $result tables delay_rise] 0] [lindex [dict get $result tables delay_fall] 0] \
        [format %.6f [dict get $result capacitance rise]] [format %.6f [dict get $result capacitance fall]]
} -result {0.1 0.15 0.002000 0.002000}

test reduce-settled-at-99-percent {
    an output at exactly 99% of VDD at the window's end has settled
} -body {
    llength [dict get [reduce_buffer {v_r_0 1.188}] tables delay_rise]
} -result 49

test reduce-short-of-99-percent-fails {
    an output just under 99% of VDD has not settled and fails
} -body {
    reduce_buffer {v_r_0 1.1879}
} -returnCodes error -match glob -result {deck.sp: the output did not settle at slew 0.0186 ns, load 0.001 pF*}

test reduce-fall-settled-at-1-percent {
    a falling output at exactly 1% of VDD has settled
} -body {
    llength [dict get [reduce_buffer {v_f_0 0.012}] tables delay_fall]
} -result 49

test reduce-fall-past-1-percent-fails {
    a falling output just over 1% of VDD fails
} -body {
    reduce_buffer {v_f_0 0.0121}
} -returnCodes error -match glob -result {deck.sp: the output did not settle*}

test reduce-wrong-charge-sign-fails {
    an input that gives back charge while rising fails
} -body {
    reduce_buffer {c_r_0 2.4e-15}
} -returnCodes error -match glob -result {deck.sp: input charge has the wrong sign*}

test reduce-zero-transition-fails {
    a transition of zero fails
} -body {
    reduce_buffer {s_f_0 0}
} -returnCodes error -match glob -result {deck.sp: transition 0 s*}

test leakage-adds-input-sources {
    25 pA from the supply and 10 pA from an input at 1.2 V give 42 pW
} -body {
    set cell [char::cell kb_cdly_1]
    set result [char::reduce_leakage deck.sp $cell {vdd 1.2} {
        0 {supply 25e-12 in_a 10e-12 x 0}
        1 {supply 25e-12 in_a 10e-12 x 1.2}
    }]
    list [format %.3f [lindex $result 0 1]] [format %.3f [lindex $result 1 1]]
} -result {30.000 42.000}

test leakage-wrong-state-fails {
    an output that settled on the other rail fails
} -body {
    char::reduce_leakage deck.sp [char::cell kb_cdly_1] {vdd 1.2} {
        0 {supply 25e-12 in_a 0 x 1.2}
        1 {supply 25e-12 in_a 0 x 1.2}
    }
} -returnCodes error -result {deck.sp: state !A&!X settled with X at 1.2 V}

# Liberty
test condition-of-one-side-state {
    B and C high give B&C and its sdf_cond
} -body {
    char::condition {{B 1 C 1}}
} -result {B&C {B == 1'b1 && C == 1'b1}}

test condition-of-two-side-states {
    two side states are joined by or
} -body {
    char::condition {{B 1 C 0} {B 0 C 1}}
} -result {(B&!C)|(!B&C) {(B == 1'b1 && C == 1'b0) || (B == 1'b0 && C == 1'b1)}}

test condition-of-no-side-input {
    a buffer's empty side state gives no condition
} -body {
    char::condition {{}}
} -result {}

test table-of-48-values-fails {
    one value short of a 7 by 7 table fails
} -body {
    char::table_lines 0 cell_rise TIMING_DELAY_7x7 [lrange [lrepeat 49 1.0] 1 end]
} -returnCodes error -result {table cell_rise has 48 values, 49 expected}

# the first entry of a table group in written Liberty lines
proc first_entry {lines name} {
    set at [lsearch -glob $lines "*$name (*"]
    if {$at < 0} {return "no $name"}
    set row [string trim [lindex $lines [expr {$at + 4}]]]
    return [lindex [split [string trim $row {"\\ ,}] ,] 0]
}

test liberty-cell-puts-tables-on-their-edges {
    each table lands under its own name, and leakage, capacitance and area are written
} -body {
    set lines [char::liberty_cell kb_cdly_1 16.33 [file join $cases results]]
    set first {}
    foreach name {cell_rise rise_transition cell_fall fall_transition rise_power fall_power} {
        lappend first $name [first_entry $lines $name]
    }
    set text [join $lines \n]
    regexp {cell_leakage_power : ([0-9.]+);} $text -> leakage
    regexp {  capacitance : ([0-9.]+);} $text -> capacitance
    regexp {area : ([0-9.]+);} $text -> area
    list $first $leakage $capacitance $area
} -result {{cell_rise 1 rise_transition 3 cell_fall 2 fall_transition 4 rise_power 5 fall_power 6} 150 0.0018 16.33}

test liberty-cell-without-results-fails {
    a cell whose results were never made fails and names the file
} -body {
    char::liberty_cell kb_cdly_2 18.144 [file join $cases results]
} -returnCodes error -match glob -result {no characterisation result *kb_cdly_2/leakage/result.tcl}

test liberty-without-the-macro-fails {
    a LEF without one of the group's cells fails
} -body {
    char::liberty kb_central_typ typ_1p20V_25C {kb_cdly_1 {4.32 3.78} kb_cdly_2 {4.8 3.78}} [file join $cases results]
} -returnCodes error -result {the LEF has no MACRO kb_c3_1}

cleanupTests
