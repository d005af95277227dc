package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
foreach part {corners cells deck results liberty ngspice search flop lib_reader} {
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
    a LEF without one of the cells asked for fails
} -body {
    char::liberty kb_central_typ typ_1p20V_25C {kb_cdly_1 {4.32 3.78} kb_cdly_2 {4.8 3.78}} [file join $cases results] {kb_c3_1 kb_cdly_1}
} -returnCodes error -result {the LEF has no MACRO kb_c3_1}

test liberty-of-an-unknown-cell-fails {
    a cell with no description fails before any result is read
} -body {
    char::liberty kb_central_typ typ_1p20V_25C {kb_none_1 {4.32 3.78}} [file join $cases results] kb_none_1
} -returnCodes error -result {no characterisation description of kb_none_1}

# flop description
set detff [char::cell kb_detff_1]
set flop [dict get $detff flop]

proc flop_description {changes} {
    set description $::detff
    dict for {key value} $changes {dict set description flop $key $value}
    return $description
}

test flop-without-settle-fails {
    a flop description without its settling time is refused
} -body {
    set description $detff
    dict unset description flop settle
    char::define kb_test_1 $description
} -returnCodes error -result {flop of kb_test_1 has no settle}

test flop-clock-not-an-input-fails {
    a clock that is not one of the inputs is refused
} -body {
    char::define kb_test_1 [flop_description {clock CK}]
} -returnCodes error -result {flop of kb_test_1: clock CK is not an input}

test flop-output-not-a-pin-fails {
    an output that is not a pin is refused
} -body {
    char::define kb_test_1 [flop_description {outputs {Q 0 QN 1}}]
} -returnCodes error -result {flop of kb_test_1: output QN is not a pin}

test flop-settle-of-zero-fails {
    a settling time of 0 ns/pF is refused
} -body {
    char::define kb_test_1 [flop_description {settle 0}]
} -returnCodes error -result {flop of kb_test_1: settle must be a positive number}

test flop-wait-of-zero-fails {
    a settling wait of 0 ns is refused
} -body {
    char::define kb_test_1 [flop_description {wait 0}]
} -returnCodes error -result {flop of kb_test_1: wait must be a positive number}

test flop-small-settle-passes {
    a settling time just above 0 is taken
} -body {
    char::define kb_test_1 [flop_description {settle 0.001}]
    dict get [char::cell kb_test_1] flop settle
} -result 0.001

test flop-without-arcs-needs-no-arcs {
    kb_detff_1 is described by its flop, with no arcs key
} -body {
    list [dict exists $detff arcs] [dict exists $detff flop]
} -result {0 1}

test seeds-of-the-high-phase {
    with CLK high the master holds IR, F follows D and QI is the complement of IQ
} -body {
    char::flop_seeds $flop 1 0 1 0 1
} -result {M 1 MB 0 E 1 EB 0 F 0 FB 1 QI 1 K 0}

test seeds-of-the-low-phase {
    with CLK low the master follows D and F keeps its sample
} -body {
    char::flop_seeds $flop 0 1 0 1 0
} -result {M 1 MB 0 E 0 EB 1 F 0 FB 1 QI 0 K 1}

test seed-out-of-range-fails {
    a seed expression that gives 2 is refused
} -body {
    char::flop_seeds {seeds {E {$ir + 1}}} 0 0 1 0 0
} -returnCodes error -result {seed of E gives 2}

test leakage-states-of-the-detff {
    sixteen states under eight conditions of pins alone, and a low-phase state whose samples differ seeds F equal to IQ
} -body {
    set states [dict get $detff leakage]
    set whens [lsort -unique [lmap state $states {dict get $state when}]]
    set inner [lsearch -all -inline -regexp $whens {IR|IQ}]
    set state [lindex $states 6]
    list [llength $states] [llength $whens] $inner [dict get $state when] [dict get $state nodes E] [dict get $state nodes F] [dict get $state nodes Q]
} -result {16 8 {} !CLK&D&!Q 1 0 0}

# waves
test edge-is-centred {
    a 0.1 ns edge at 1 ns starts at 0.95 ns from the last level and ends at 1.05 ns
} -body {
    char::wave_edge {{0 0}} 1.0 1 0.1
} -result {{0 0} {0.95 0} {1.05 1}}

test edge-just-after-the-last-breakpoint-passes {
    an edge that starts one epsilon after the last breakpoint is taken
} -body {
    llength [char::wave_edge {{0 0} {1.0 1}} [expr {1.0 + 1e-6 + 0.05}] 0 0.1]
} -result 4

test edge-on-the-last-breakpoint-fails {
    an edge that starts on the last breakpoint is refused
} -body {
    char::wave_edge {{0 0} {1.0 1}} 1.05 0 0.1
} -returnCodes error -result {an edge at 1.05 ns starts before the wave's last breakpoint at 1 ns}

test pulse-wider-than-its-ramp {
    a 1 ns high pulse with 0.1 ns ramps reaches the rail for 0.9 ns
} -body {
    lmap point [char::wave_pulse {{0 0}} 1.0 1.0 0.1] {lmap value $point {format %.4f $value}}
} -result {{0.0000 0.0000} {0.9500 0.0000} {1.0500 1.0000} {1.9500 1.0000} {2.0500 0.0000}}

test pulse-of-half-its-ramp {
    a pulse as wide as half its ramp reaches half the swing, as two superposed ramps do
} -body {
    lindex [char::wave_pulse {{0 0}} 1.0 0.05 0.1] 2 1
} -result 0.5

test low-pulse-of-half-its-ramp {
    from the high level the same pulse dips to half the swing
} -body {
    lindex [char::wave_pulse {{0 1}} 1.0 0.05 0.1] 2 1
} -result 0.5

test pulse-of-no-width-is-flat {
    a negative width gives four breakpoints at the starting level, each later than the one before
} -body {
    set wave [char::wave_pulse {{0 0}} 1.0 -0.2 0.1]
    set times [lmap point $wave {lindex $point 0}]
    list [lsort -unique -real [lmap point $wave {lindex $point 1}]] [expr {$times eq [lsort -real $times] && [llength [lsort -unique $times]] == 5}]
} -result {0 1}

test pulse-as-wide-as-its-ramp {
    at a width equal to the ramp the two middle breakpoints stay one epsilon apart
} -body {
    set wave [char::wave_pulse {{0 0}} 1.0 0.1 0.1]
    format %.7f [expr {[lindex $wave 3 0] - [lindex $wave 2 0]}]
} -result 0.0000010

# plans
test clock-plan-windows {
    eight windows in order, Q rising in f_1 and falling in f_2, QB the opposite
} -body {
    set plan [char::clock_plan $flop 0.0186 0.001 1.2]
    lmap window [dict get $plan windows] {list [lindex $window 0] [lindex $window 1] [lindex $window 2] [lindex $window 5]}
} -result {{d_r D rise {Q 0 QB 1}} {r_1 CLK rise {Q 0 QB 1}} {f_1 CLK fall {Q 1 QB 0}} {d_f D fall {Q 1 QB 0}} {r_2 CLK rise {Q 1 QB 0}} {f_2 CLK fall {Q 0 QB 1}} {r_3 CLK rise {Q 0 QB 1}} {f_3 CLK fall {Q 0 QB 1}}}

test clock-plan-keeps-its-state {
    the fastest and the slowest grid point seed the same stored state, and the slowest runs longer
} -body {
    set fast [char::clock_plan $flop 0.0186 0.001 1.2]
    set slow [char::clock_plan $flop 2.5074 0.3 1.2]
    char::same_state $slow $fast
    list [llength [dict get $fast waves CLK]] [llength [dict get $fast waves D]] [expr {[dict get $slow stop] > [dict get $fast stop]}]
} -result {13 5 1}

test trial-of-another-state-fails {
    a trial that starts from another stored state than the deck's seeds is refused
} -body {
    set sample [char::constraint_plan $flop setup rise 0.0186 0.0186 0.1 {} 1.2]
    set other [char::constraint_plan $flop setup fall 0.0186 0.0186 0.1 {} 1.2]
    char::same_state $other $sample
} -returnCodes error -result {the trial's stored state differs from the deck's seeds}

test clock-plan-measures-delays-of-moving-outputs {
    delays and slews are measured only where an output moves, from the clock's 50% time
} -body {
    set plan [char::clock_plan $flop 0.0186 0.001 1.2]
    set names [lmap measure [dict get $plan measures] {lindex $measure 0}]
    list [lsearch -all -inline -regexp $names {^dq}] [lindex [dict get $plan measures] [lsearch $names dq_f_1] 1]
} -result {{dq_f_1 dqb_f_1 dq_f_2 dqb_f_2} {trig at=4.2775n targ v(q) val=0.6 td=4.262n rise=1}}

test clock-plan-windows-where-outputs-move {
    at 2.5074 ns and 0.3 pF a window where the outputs move lasts the 4.179 ns ramp, the 3 ns wait and 60 ns/pF, one where none moves its ramp and half a gap
} -body {
    set plan [char::clock_plan $flop 2.5074 0.3 1.2]
    lmap window [dict get $plan windows] {list [lindex $window 0] [format %.3f [lindex $window 4]]}
} -result {{d_r 0.531} {r_1 4.679} {f_1 25.179} {d_f 0.531} {r_2 4.679} {f_2 25.179} {r_3 4.679} {f_3 4.679}}

# the 50% time of the edge of PIN whose breakpoints start at index K
proc middle {plan pin k} {
    set wave [dict get $plan waves $pin]
    expr {([lindex $wave $k 0] + [lindex $wave [expr {$k + 1}] 0]) / 2.0}
}

test setup-plan-puts-d-before-the-rise {
    D's 50% time is the setup value before CLK's, for a positive and a negative value
} -body {
    set result {}
    foreach value {0.1 -0.2} {
        set plan [char::constraint_plan $flop setup rise 0.0186 0.51636 $value {s 0.4} 1.2]
        lappend result [format %.6f [expr {[middle $plan CLK 1] - [middle $plan D 1]}]]
    }
    set result
} -result {0.100000 -0.200000}

test hold-plan-puts-d-after-the-fall {
    in the first cycle D's 50% time is the hold value after CLK falls, and the second cycle's D returns after its own fall
} -body {
    set plan [char::constraint_plan $flop hold fall 0.0186 0.0186 0.05 {a 0.4} 1.2]
    list [format %.6f [expr {[middle $plan D 1] - [middle $plan CLK 3]}]] [format %.6f [expr {[middle $plan D 5] - [middle $plan CLK 7]}]]
} -result {0.050000 0.050000}

test hold-plan-at-a-far-negative-value {
    at -5 ns the second cycle's D return still follows its away edge, so the waves stay in order
} -body {
    set plan [char::constraint_plan $flop hold rise 0.0186 2.5074 -5 {a 0.4} 1.2]
    set times [lmap point [dict get $plan waves D] {lindex $point 0}]
    expr {$times eq [lsort -real $times]}
} -result 1

test pulse-plan-width {
    the high pulse's 50% points are its width apart, and the nominal run lasts a ramp and the wait
} -body {
    set plan [char::constraint_plan $flop high rise 0.0186 0.0186 0.3 {u 0.4 n 0.7} 1.2]
    set wave [dict get $plan waves CLK]
    set nominal [char::constraint_plan $flop high rise 0.0186 0.0186 0 {} 1.2]
    list [format %.6f [expr {([lindex $wave 3 0] + [lindex $wave 4 0]) / 2.0 - ([lindex $wave 1 0] + [lindex $wave 2 0]) / 2.0}]] \
        [lsearch -all -inline -glob [lmap m [dict get $nominal measures] {lindex $m 0}] n_*]
} -result {0.300000 {n_u n_n}}

test trial-uses-the-search-step {
    constraint trials run at the search's largest step, delay trials at the characteriser's
} -body {
    list [dict get [char::constraint_plan $flop low fall 0.0186 0.0186 0.3 {u 0.4 n 0.7} 1.2] step] \
        [dict get [char::clock_plan $flop 0.0186 0.001 1.2] step]
} -result {0.05 0.01}

test unknown-constraint-fails {
    a constraint kind the characteriser does not know is refused
} -body {
    char::constraint_plan $flop recovery rise 0.0186 0.0186 0.1 {} 1.2
} -returnCodes error -result {unknown constraint recovery}

# criteria
proc setup_plan {} {
    char::constraint_plan $::flop setup rise 0.0186 0.0186 0.1 {s 0.4} 1.2
}

test setup-passes-at-half-vdd {
    Q exactly at 50% at 1.1 times its nominal delay, and settled, passes
} -body {
    char::judge [setup_plan] {b_s 0.6 e_s 1.2} 1.2 0
} -result 1

test setup-fails-just-under-half-vdd {
    Q a hair under 50% at 1.1 times its nominal delay fails
} -body {
    char::judge [setup_plan] {b_s 0.5999 e_s 1.2} 1.2 0
} -result 0

test setup-settled-at-the-limit {
    Q exactly 10% of VDD short of its rail at the end passes, a hair further fails
} -body {
    list [char::judge [setup_plan] {b_s 1.0 e_s 1.08} 1.2 0] [char::judge [setup_plan] {b_s 1.0 e_s 1.0799} 1.2 0]
} -result {1 0}

test hold-first-cycle-needs-no-delay {
    in the hold trial the first cycle is judged on its end alone, and the second on its peak
} -body {
    set plan [char::constraint_plan $flop hold rise 0.0186 0.0186 0.1 {a 0.4} 1.2]
    list [lmap check [dict get $plan checks] {lindex $check 0}] \
        [char::judge $plan {e_a 0 p_b 0.12 e_b 0} 1.2 0] [char::judge $plan {e_a 0 p_b 0.1201 e_b 0} 1.2 0]
} -result {{ends stands} 1 0}

test nominal-run-gives-delays {
    a nominal run returns each move's delay in ns
} -body {
    set plan [char::constraint_plan $flop high rise 0.0186 0.0186 0 {} 1.2]
    char::judge $plan {n_u 4e-10 e_u 1.2 n_n 7e-10 e_n 0} 1.2 1
} -result {u 0.4 n 0.7}

test nominal-run-that-fails-is-an-error {
    a nominal run whose Q ends on the wrong rail is an error, not a verdict
} -body {
    set plan [char::constraint_plan $flop high rise 0.0186 0.0186 0 {} 1.2]
    char::judge $plan {n_u 4e-10 e_u 0 n_n 7e-10 e_n 0} 1.2 1
} -returnCodes error -result {with D held far from the clock edges the cell fails check u}

test judge-missing-value-fails {
    a trial without the value of one check fails
} -body {
    char::judge [setup_plan] {e_s 1.2} 1.2 0
} -returnCodes error -result {no value of b_s}

test judge-garbled-value-fails {
    a NaN value fails
} -body {
    char::judge [setup_plan] {b_s nan e_s 1.2} 1.2 0
} -returnCodes error -result {b_s is not a number: nan}

# commands of a trial
test trial-commands {
    each source and load is altered in place with no reset, the measured vectors alone are saved, and the echo names every measure
} -body {
    set lines [char::plan_commands [setup_plan] trial]
    list [lsearch -all -inline $lines alter*] [lsearch -all $lines reset] [lsearch -inline $lines save*] \
        [lindex [lsearch -inline $lines tran*] end] [lsearch -inline $lines echo*]
} -result {{{alter @vin_clk[pwl] = [ 0 0 1.3e-09 0 1.331e-09 1.2 2.331e-09 1.2 2.362e-09 0 ]} {alter @vin_d[pwl] = [ 0 0 1.2e-09 0 1.231e-09 1.2 ]} {alter cload_q = 1e-15} {alter cload_qb = 1e-15}} {} {save v(q)} 0.05n {echo "kbchar trial b_s=$&b_s e_s=$&e_s"}}

test trial-commands-at-the-slow-corner {
    the source levels follow the plan's supply
} -body {
    set plan [char::constraint_plan $flop setup rise 0.0186 0.0186 0.1 {s 0.4} 1.08]
    lindex [char::plan_commands $plan trial] 1
} -result {alter @vin_d[pwl] = [ 0 0 1.2e-09 0 1.231e-09 1.08 ]}

# retries on a stopped transient
proc fake_trial {stops session lines fields} {
    set step [lindex [lsearch -inline $lines tran*] end]
    lappend ::tried $step
    if {[llength $::tried] <= $stops} {
        return -code error -errorcode {CHAR TIMESTEP} "trial stopped: Timestep too small"
    }
    return {b_s 1 e_s 1.2}
}

proc with_fake_trial {stops script} {
    set ::tried {}
    rename char::session_trial real_session_trial
    proc char::session_trial {session lines fields} "fake_trial $stops \$session \$lines \$fields"
    set code [catch {uplevel 1 $script} result options]
    rename char::session_trial {}
    rename real_session_trial char::session_trial
    return -options $options $result
}

test retry-after-a-stopped-trial {
    a trial stopped once runs again at 0.7 times its largest step
} -body {
    with_fake_trial 1 {char::session_plan fake [setup_plan]}
    set ::tried
} -result {0.05n 0.035n}

test retry-twice-is-the-limit {
    three stopped runs fail with the factors tried
} -body {
    with_fake_trial 3 {char::session_plan fake [setup_plan]}
} -returnCodes error -result {trial stopped: Timestep too small, also at 0.7 and 0.5 times the largest step}

test other-errors-are-not-retried {
    an error that is not a stopped transient comes out at once
} -body {
    set ::tried {}
    rename char::session_trial real_session_trial
    proc char::session_trial {args} {lappend ::tried x; error "ngspice ended"}
    set code [catch {char::session_plan fake [setup_plan]} result]
    rename char::session_trial {}
    rename real_session_trial char::session_trial
    list $code $result $::tried
} -result {1 {ngspice ended} x}

# figures of the delay trials
proc clock_points {overrides} {
    set points {}
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            set plan [char::clock_plan $::flop [lindex $char::slews $i] [lindex $char::loads $j] 1.2]
            set values {}
            foreach window [dict get $plan windows] {
                lassign $window tag pin edge start length levels
                dict set values q_$tag -1.0e-14
                dict set values c_$tag [expr {$edge eq "rise" ? -6e-15 : 6e-15}]
                dict set values l_$tag 0
                dict for {out level} $levels {
                    dict set values v[char::net $out]_$tag [expr {$level * 1.2}]
                    dict set values d[char::net $out]_$tag 3e-10
                    dict set values s[char::net $out]_$tag 1e-10
                }
            }
            dict set points "$i $j" [dict merge $values $overrides]
        }
    }
    return $points
}

# values of one delay trial whose transitions grow with the load index
proc fake_clock_values {plan} {
    set j [lsearch -exact -real $char::loads [dict get $plan load]]
    set values {}
    foreach window [dict get $plan windows] {
        lassign $window tag pin edge start length levels
        dict set values q_$tag -1.0e-14
        dict set values c_$tag [expr {$edge eq "rise" ? -6e-15 : 6e-15}]
        dict set values l_$tag 0
        dict for {out level} $levels {
            dict set values v[char::net $out]_$tag [expr {$level * 1.2}]
            dict set values d[char::net $out]_$tag 3e-10
            dict set values s[char::net $out]_$tag [expr {0.4e-9 * ($j + 1) + ($out eq "Q" ? 0.1e-9 : 0)}]
        }
    }
    return $values
}

test clock-job-steps-from-the-lighter-load {
    the first load of each slew runs at 10 ps and each heavier one at a fortieth of the least transition before it
} -body {
    set ::steps {}
    foreach name {session_open session_plan session_close} {rename char::$name real_$name}
    proc char::session_open {folder text} {return fake}
    proc char::session_plan {session plan} {
        lappend ::steps [format %.3f [dict get $plan step]]
        fake_clock_values $plan
    }
    proc char::session_close {session} {return {1.5 2.5 49}}
    set code [catch {char::clock_job kb_detff_1 typ_1p20V_25C /nowhere.spice /nowhere} result]
    foreach name {session_open session_plan session_close} {
        rename char::$name {}
        rename real_$name char::$name
    }
    list $code [lrange $::steps 0 6] [lrange $::steps 42 48] [llength $::steps] [dict get $result transients]
} -result {0 {0.010 0.010 0.020 0.030 0.040 0.050 0.060} {0.010 0.010 0.020 0.030 0.040 0.050 0.060} 49 49}

proc reduce_clock {overrides} {
    char::reduce_clock deck.sp $::flop {vdd 1.2} [clock_points $overrides]
}

test clock-tables-land-on-their-edges {
    Q rises and QB falls in f_1, Q falls and QB rises in f_2, each table in ns
} -body {
    set tables [dict get [reduce_clock {dq_f_1 4e-10 dqb_f_1 5e-10 dq_f_2 6e-10 dqb_f_2 7e-10}] tables]
    lmap name {{Q delay_rise} {QB delay_fall} {Q delay_fall} {QB delay_rise}} {format %.3f [lindex [dict get $tables {*}$name] 0]}
} -result {0.400 0.500 0.600 0.700}

test clock-energy-is-shared {
    the energy of f_1 less that of f_3 is shared by the two outputs, with the rising output's CV2 taken out
} -body {
    set tables [dict get [reduce_clock {q_f_1 -3e-14 q_f_3 -1e-14}] tables]
    list [format %.6f [lindex [dict get $tables Q energy_rise] 0]] [format %.6f [lindex [dict get $tables QB energy_fall] 0]]
} -result [lrepeat 2 [format %.6f [expr {(3e-14 * 1.2 - 0.001e-12 * 1.44 - 1e-14 * 1.2) / 2 * 1e12}]]]

test clock-capacitance-is-the-greatest {
    of two clock rises with different charge the greater is kept, in either order
} -body {
    set one [dict get [reduce_clock {c_r_1 -6e-15 c_r_2 -7.2e-15}] capacitance CLK rise]
    set two [dict get [reduce_clock {c_r_1 -7.2e-15 c_r_2 -6e-15}] capacitance CLK rise]
    list [format %.4f $one] [format %.4f $two]
} -result {0.0060 0.0060}

test clock-power-is-the-greatest-rise {
    the clock's rise energy at each slew is the greatest of its three rises, in either order
} -body {
    set one [lindex [dict get [reduce_clock {q_r_1 -2e-14 q_r_3 -1e-14}] power CLK rise] 0]
    set two [lindex [dict get [reduce_clock {q_r_1 -1e-14 q_r_3 -2e-14}] power CLK rise] 0]
    list [format %.4f $one] [format %.4f $two]
} -result {0.0240 0.0240}

test clock-output-settled-at-1-percent {
    Q exactly 1% short of VDD after f_1 has settled, a hair further has not
} -body {
    list [llength [dict get [reduce_clock {vq_f_1 1.188}] tables Q delay_rise]] \
        [catch {reduce_clock {vq_f_1 1.1879}} message] $message
} -result {49 1 {deck.sp: Q did not settle at 1 in window f_1 at slew 0.0186 ns, load 0.001 pF (1.1879 V at its end)}}

test clock-wrong-charge-sign-fails {
    a clock that gives back charge while rising fails
} -body {
    reduce_clock {c_r_2 6e-15}
} -returnCodes error -match glob -result {deck.sp: input charge of window r_2 has the wrong sign *}

test clock-zero-delay-fails {
    a delay of zero fails
} -body {
    reduce_clock {dqb_f_2 0}
} -returnCodes error -match glob -result {deck.sp: delay 0 s of QB in window f_2 *}

# leakage of a flop
test flop-leakage-deck-holds-each-state {
    one .ic line holds every seeded net, and every state gets its own transient
} -body {
    set text [char::flop_leakage_deck kb_detff_1 typ_1p20V_25C /nowhere/kb_detff_1.spice]
    list [regexp -all -line {^\.ic } $text] [regexp -all -line {^tran } $text] [regexp -line {^\.ic .*v\(xdut\.qi\)=\{seed_qi\*vdd\}} $text] \
        [llength [char::flop_leakage_fields $detff]]
} -result {1 16 1 10}

proc leakage_points {override} {
    set points {}
    set k 0
    foreach state [dict get $::detff leakage] {
        set values {}
        dict for {node level} [dict get $state nodes] {dict set values node_[string tolower $node] [expr {$level * 1.2}]}
        dict set points $k $values
        incr k
    }
    dict set points 3 [dict merge [dict get $points 3] $override]
    return $points
}

test leakage-node-at-the-limit {
    a net 10% of VDD from its seed holds the state, a hair further loses it
} -body {
    set state [lindex [dict get $detff leakage] 3]
    set e [dict get $state nodes E]
    set near [expr {$e ? 1.08 : 0.12}]
    set far [expr {$e ? 1.0799 : 0.1201}]
    char::check_leakage_nodes deck.sp $detff {vdd 1.2} [leakage_points [list node_e $near]]
    catch {char::check_leakage_nodes deck.sp $detff {vdd 1.2} [leakage_points [list node_e $far]]} message
    set message
} -result {deck.sp: state !CLK&!D&Q lost E, seeded at 1 and ended at 1.0799 V}

# searches
test search-visits-neighbours {
    a setup search walks the grid so that each point follows a neighbour
} -body {
    char::search_points setup
} -result {{0 0} {0 1} {0 2} {1 2} {1 1} {1 0} {2 0} {2 1} {2 2}}

test pulse-search-walks-the-clock-slews {
    a pulse search visits the three clock slews
} -body {
    char::search_points high
} -result {{0 0} {1 0} {2 0}}

test unknown-search-job-fails {
    a job that is no constraint is refused
} -body {
    char::job_kind removal_rise
} -returnCodes error -result {unknown constraint job removal_rise}

# Liberty of a flop
proc grid {first count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {lappend values [format %.3f [expr {$first + 0.001 * $k}]]}
    return $values
}

# a results folder of kb_detff_1 with distinct figures in each table
proc flop_results {folder} {
    set tables {}
    set base 1
    foreach out {Q QB} {
        foreach name {delay_rise delay_fall transition_rise transition_fall energy_rise energy_fall} {
            dict set tables $out $name [grid $base 49]
            incr base
        }
    }
    set clock [dict create tables $tables capacitance {CLK {rise 0.004 fall 0.006} D {rise 0.007 fall 0.005}} \
        power [dict create CLK [dict create rise [grid 20 7] fall [grid 21 7]] D {rise -0.002 fall 0.006}]]
    char::write_text [file join $folder kb_detff_1 CLK result.tcl] $clock
    set base 30
    foreach job {setup_rise setup_fall hold_rise hold_fall} {
        char::write_text [file join $folder kb_detff_1 $job result.tcl] [list table [grid $base 9]]
        incr base
    }
    char::write_text [file join $folder kb_detff_1 pulse_high result.tcl] [list table [grid 40 3]]
    char::write_text [file join $folder kb_detff_1 pulse_low result.tcl] [list table [grid 41 3]]
    set states {}
    set k 0
    foreach state [dict get $::detff leakage] {lappend states [list [dict get $state when] [expr {100 + 10 * ($k % 2) + $k}]]; incr k}
    char::write_text [file join $folder kb_detff_1 leakage result.tcl] [list states $states]
}

set flop_folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] char_test_[pid]]
flop_results $flop_folder
set flop_lines [char::liberty_cell kb_detff_1 65.3 $flop_folder]

test flop-leakage-shares-a-condition {
    two states under one condition give their mean: 100 and 102 give 101, and the cell's figure is the mean of all sixteen
} -body {
    set text [join $flop_lines \n]
    regexp {cell_leakage_power : ([0-9.]+);} $text -> cell
    regexp {value : ([0-9.]+);\s+when : "!CLK&!D&!Q";} $text -> first
    list [regexp -all {leakage_power \(\)} $text] $first $cell
} -result {8 101 112.5}

test flop-state-read-through-an-internal-pin {
    the statetable keeps its rows and nodes, IQ is an internal pin and IR is not, and Q and QB read IQ through state_function alone
} -body {
    set text [join $flop_lines \n]
    list [regexp {statetable \("CLK D", "IR IQ"\)} $text] [regexp {F H : L - : N N} $text] \
        [regexp {pin \(IQ\) \{\s+direction : internal;\s+internal_node : "IQ";\s+\}} $text] [regexp {pin \(IR\)} $text] \
        [regexp -all -inline {(?:state_function|function) : "[^"]*"} $text] [regexp -all {internal_node} $text]
} -result {1 1 1 0 {{state_function : "IQ"} {state_function : "!IQ"}} 1}

test flop-statetable-read-back {
    the Liberty reader returns the written statetable's arguments and eight rows
} -body {
    set nodes [char::lib::parse "library (x) \{\n[join $flop_lines \n]\n\}\n"]
    set cell [lindex [char::lib::children [lindex $nodes 0] group cell] 0]
    set table [lindex [char::lib::children $cell group statetable] 0]
    list [dict get $table args] [llength [split [char::lib::attribute $table table] ,]]
} -result {{{CLK D} {IR IQ}} 8}

# the first value of the table NAME inside the group that starts with HEAD
proc flop_entry {head name} {
    set at [lsearch -glob $::flop_lines "*$head*"]
    set at [lsearch -start $at -glob $::flop_lines "*$name (*"]
    set row [lsearch -start $at -glob $::flop_lines "*values (*"]
    if {![regexp {"(-?[0-9.]+)} [lindex $::flop_lines $row] -> value]} {
        regexp {"(-?[0-9.]+)} [lindex $::flop_lines [incr row]] -> value
    }
    return $value
}

test flop-tables-land-on-their-pins {
    each table of Q, QB, CLK and D comes from its own result
} -body {
    list [flop_entry {pin (Q)} cell_rise] [flop_entry {pin (QB)} fall_power] [flop_entry {pin (CLK)} rise_power] \
        [flop_entry {pin (CLK)} fall_constraint] [flop_entry setup_rising fall_constraint] [flop_entry hold_falling rise_constraint]
} -result {1 12 20 41 31 32}

test flop-timing-types {
    the outputs are falling_edge and non_unate, CLK has its pulse widths and D its setup and hold
} -body {
    set text [join $flop_lines \n]
    list [regexp -all {timing_type : falling_edge;} $text] [regexp -all {timing_sense : non_unate;} $text] \
        [regexp -all {timing_type : (min_pulse_width|setup_rising|hold_falling);} $text] [regexp {clock : true;} $text]
} -result {2 2 3 1}

test grid-of-one-index {
    a table of one index writes its index and its values on one line each
} -body {
    set lines [char::grid_lines 2 rise_constraint WIDTH_3 {{0.1 0.2 0.3}} {1 2 3}]
    list [llength $lines] [lindex $lines 1] [lindex $lines 2]
} -result {4 {    index_1 ("0.1, 0.2, 0.3");} {    values ("1, 2, 3");}}

test grid-of-two-indices {
    a 2 by 3 table writes one row for each value of its first index
} -body {
    set lines [char::grid_lines 0 t C {{1 2} {3 4 5}} {1 2 3 4 5 6}]
    list [string trimright [lindex $lines 4] { ,\\}] [string trimright [lindex $lines 5] { ,\\}] [lindex $lines 6]
} -result {{    "1, 2, 3"} {    "4, 5, 6"} {  );}}

test grid-short-of-a-value-fails {
    five values for a 2 by 3 table fail
} -body {
    char::grid_lines 0 t C {{1 2} {3 4 5}} {1 2 3 4 5}
} -returnCodes error -result {table t has 5 values, 6 expected}

test header-templates-only-with-flops {
    the constraint and pin power templates appear only in a library that holds a flop
} -body {
    list [llength [lsearch -all [char::liberty_header x typ_1p20V_25C 0] *CONSTRAINT_3x3*]] \
        [llength [lsearch -all [char::liberty_header x typ_1p20V_25C 1] *CONSTRAINT_3x3*]]
} -result {0 1}

# the flop's Liberty as a whole library, read back by the Verilog writer and by Yosys
source [file join $root char verilog.tcl]
set flop_library [file join $flop_folder kb_central_typ.lib]
char::write_text $flop_library [char::liberty kb_central_typ typ_1p20V_25C {kb_detff_1 {17.28 3.78}} $flop_folder kb_detff_1]

# Yosys's read of a Liberty file as the flow's synth_stdcells.tcl makes it
proc flow_read {path} {
    exec yosys -q -p "read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses $path" 2>@1
}

test flop-liberty-gives-its-verilog-drivers {
    the Verilog writer reads the written form back into the same nodes and drivers
} -body {
    set text [char::verilog::verilog_text [char::lib::parse [char::read_text $flop_library]] kb_central_typ.lib]
    regexp -all -inline -line {^  (?:reg|buf|not) .*$} $text
} -result {{  reg IR, IQ;} {  buf (Q, IQ);} {  not (QB, IQ);}}

test flop-liberty-reads-in-yosys-the-flows-way {
    Yosys reads the written flop with the flow's options and prints nothing
} -body {
    flow_read $flop_library
} -result {}

test flop-function-on-a-node-stops-yosys {
    the same library with function in place of state_function and no internal pin, the earlier form, stops Yosys on the node
} -body {
    set path [file join $flop_folder old_form.lib]
    set text [char::read_text $flop_library]
    regsub {\n    pin \(IQ\) \{[^\}]*\}} $text {} text
    char::write_text $path [string map {state_function function} $text]
    list [catch {flow_read $path} message] [regexp {Can't resolve wire name IQ in kb_detff_1} $message]
} -result {1 1}

file delete -force $flop_folder

# Liberty of the C-element, from a results folder with distinct figures in each table
proc c3_results {folder} {
    set base 1
    foreach arc {A B C} {
        set tables {}
        foreach name {delay_rise delay_fall transition_rise transition_fall energy_rise energy_fall} {
            dict set tables $name [grid $base 49]
            incr base
        }
        char::write_text [file join $folder kb_c3_1 $arc result.tcl] \
            [dict create tables $tables capacitance {rise 0.002 fall 0.003}]
    }
    set states {}
    foreach state [dict get [char::cell kb_c3_1] leakage] {lappend states [list [dict get $state when] 100]}
    char::write_text [file join $folder kb_c3_1 leakage result.tcl] [list states $states]
}

set c3_folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] char_c3_[pid]]
c3_results $c3_folder
set c3_library [file join $c3_folder kb_central_typ.lib]
char::write_text $c3_library [char::liberty kb_central_typ typ_1p20V_25C {kb_c3_1 {5.76 3.78}} $c3_folder kb_c3_1]

test c3-state-read-through-an-internal-pin {
    IY is an internal pin after the statetable and Y reads it through state_function alone
} -body {
    set text [char::read_text $c3_library]
    list [regexp {\}\s+pin \(IY\) \{\s+direction : internal;\s+internal_node : "IY";\s+\}\s+pin \(Y\)} $text] \
        [regexp -all -inline {(?:state_function|function) : "[^"]*"} $text] [regexp -all {internal_node} $text]
} -result {1 {{state_function : "IY"}} 1}

test c3-liberty-gives-its-verilog-driver {
    the Verilog writer reads the C-element back into its node and a buf
} -body {
    set text [char::verilog::verilog_text [char::lib::parse [char::read_text $c3_library]] kb_central_typ.lib]
    regexp -all -inline -line {^  (?:reg|buf|not|assign) .*$} $text
} -result {{  reg IY;} {  buf (Y, IY);}}

test c3-liberty-reads-in-yosys-the-flows-way {
    Yosys reads the written C-element with the flow's options and prints nothing
} -body {
    flow_read $c3_library
} -result {}

file delete -force $c3_folder

test committed-liberty-reads-in-yosys-the-flows-way {
    every committed Liberty file of the group reads in Yosys with the flow's options
} -body {
    set paths [lsort [glob -nocomplain [file join $root lib kb_*.lib]]]
    if {[llength $paths] == 0} {error "no committed Liberty file"}
    set read {}
    foreach path $paths {lappend read [file tail $path] [flow_read $path]}
    set read
} -result {kb_central_slow_1p08V_125C.lib {} kb_central_typ_1p20V_25C.lib {}}

# an ngspice session in pipe mode, on a resistor
set session_folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] char_session_[pid]]

proc open_resistor {} {
    char::session_open $::session_folder "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.end\n"
}

test session-runs-trials {
    two trials in one session read their echoed values, and closing it counts them
} -body {
    set session [open_resistor]
    set first [char::session_trial $session {{tran 1n 10n} {meas tran x find v(b) at=5n} {echo "kbchar trial x=$&x"} {destroy all}} x]
    set second [char::session_trial $session {{tran 1n 10n} {meas tran x find v(a) at=5n} {echo "kbchar trial x=$&x"}} x]
    lassign [char::session_close $session] cpu wall trials
    list [format %.3f [dict get $first x]] [format %.3f [dict get $second x]] $trials [expr {$cpu >= 0 && $wall > 0}]
} -result {0.500 1.000 2 1}

test session-missing-vector-fails {
    a trial that echoes a vector no measure made fails with the session's file and the trial
} -body {
    set session [open_resistor]
    set code [catch {char::session_trial $session {{tran 1n 10n} {echo "kbchar trial x=$&nothing"}} x} message]
    catch {char::session_close $session}
    list $code $message
} -match glob -result {1 {*session.sp, trial 1: ngspice reported on line *nothing*}}

test session-missing-field-fails {
    a trial whose echo lacks a field that was asked for fails
} -body {
    set session [open_resistor]
    set code [catch {char::session_trial $session {{tran 1n 10n} {meas tran x find v(b) at=5n} {echo "kbchar trial x=$&x"}} {x y}} message]
    catch {char::session_close $session}
    list $code $message
} -match glob -result {1 {*trial 1: line * has no value for y: *}}

file delete -force $session_folder

cleanupTests
