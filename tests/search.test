package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char search.tcl]

# fake cells that count or record their transients
set calls 0
proc works_above {threshold value} {
    incr ::calls
    expr {$value >= $threshold}
}
proc works_below {threshold value} {
    incr ::calls
    expr {$value <= $threshold}
}
proc tried_above {threshold value} {
    lappend ::tried $value
    expr {$value >= $threshold}
}
proc always {reply value} {
    incr ::calls
    return $reply
}
proc unsure {value} {
    if {$value <= 0} {return 0}
    if {$value >= 1} {return 1}
    return maybe
}
proc breaks {value} {
    error "transient did not converge at [format %.3f $value] ns"
}

# the message of a typed refusal, or what happened instead
proc refusal {args} {
    if {![catch {char::bracket_search {*}$args} message options]} {
        return "searched"
    }
    set code [dict get $options -errorcode]
    if {[lrange $code 0 2] ne {CHAR SEARCH bracket_search}} {
        return "untyped error {$code}: $message"
    }
    return $message
}

# on the passing side, within 1 ps, and the doublings it took
proc placed {result boundary passes} {
    set value [dict get $result value]
    set offset [expr {$passes eq "above" ? $value - $boundary : $boundary - $value}]
    list [expr {$offset >= 0}] [expr {$offset <= 0.001}] [dict get $result doublings]
}

# boundary inside the first bracket
test inside-the-bracket-passes-above {
    a setup-like boundary at 0.3137 ns in {0 1} is found within 1 ps at or above it, with no doubling
} -body {
    placed [char::bracket_search {works_above 0.3137} 0 1 -passes above] 0.3137 above
} -result {1 1 0}

test inside-the-bracket-passes-below {
    a hold-like boundary at 0.3137 ns in {0 1} is found within 1 ps at or below it, with no doubling
} -body {
    placed [char::bracket_search {works_below 0.3137} 0 1 -passes below] 0.3137 below
} -result {1 1 0}

test passes-above-is-the-default {
    without -passes the search takes values at or above the boundary as passing
} -body {
    placed [char::bracket_search {works_above 0.62} 0 1] 0.62 above
} -result {1 1 0}

test final-bracket-passes-above {
    the final bracket is no wider than 1 ps, holds the boundary, and its high end is the value
} -body {
    set result [char::bracket_search {works_above 0.3137} 0 1]
    dict with result {}
    list [expr {$high - $low <= 0.001}] [expr {$low < 0.3137 && 0.3137 <= $high}] [expr {$value == $high}]
} -result {1 1 1}

test final-bracket-passes-below {
    with -passes below the low end of the final bracket is the value
} -body {
    set result [char::bracket_search {works_below 0.3137} 0 1 -passes below]
    dict with result {}
    list [expr {$high - $low <= 0.001}] [expr {$low <= 0.3137 && 0.3137 < $high}] [expr {$value == $low}]
} -result {1 1 1}

# boundary just outside the first bracket
test just-below-the-bracket-passes-above {
    a boundary at -0.25 ns, below {0 1}, is found after one doubling that tests only the new LOW of -1
} -body {
    set ::tried {}
    set result [char::bracket_search {tried_above -0.25} 0 1]
    list {*}[placed $result -0.25 above] {*}[lrange $::tried 0 2]
} -result {1 1 1 0.0 1.0 -1.0}

test just-above-the-bracket-passes-above {
    a boundary at 1.25 ns, above {0 1}, is found after one doubling that tests only the new HIGH of 2
} -body {
    set ::tried {}
    set result [char::bracket_search {tried_above 1.25} 0 1]
    list {*}[placed $result 1.25 above] {*}[lrange $::tried 0 2]
} -result {1 1 1 0.0 1.0 2.0}

test just-below-the-bracket-passes-below {
    with -passes below a boundary at -0.25 ns is found after one doubling
} -body {
    placed [char::bracket_search {works_below -0.25} 0 1 -passes below] -0.25 below
} -result {1 1 1}

test just-above-the-bracket-passes-below {
    with -passes below a boundary at 1.25 ns is found after one doubling
} -body {
    placed [char::bracket_search {works_below 1.25} 0 1 -passes below] 1.25 below
} -result {1 1 1}

# doubling limit
test eight-doublings-upward-are-enough {
    a boundary at 255.5 ns is inside {0 256}, which eight doublings of {0 1} reach
} -body {
    placed [char::bracket_search {works_above 255.5} 0 1] 255.5 above
} -result {1 1 8}

test past-eight-doublings-upward-never-closes {
    a boundary at 256.5 ns is past {0 256}, the widest bracket, and fails with the last bracket
} -body {
    refusal {works_above 256.5} 0 1
} -result {bracket_search: the bracket never closed in 8 doublings; the test fails at both ends of the last bracket {0 256}}

test eight-doublings-downward-are-enough {
    with -passes below a boundary at -254.5 ns is inside {-255 1}, which eight doublings reach
} -body {
    placed [char::bracket_search {works_below -254.5} 0 1 -passes below] -254.5 below
} -result {1 1 8}

test past-eight-doublings-downward-never-closes {
    with -passes below a boundary at -255.5 ns is past {-255 1} and fails with the last bracket
} -body {
    refusal {works_below -255.5} 0 1 -passes below
} -result {bracket_search: the bracket never closed in 8 doublings; the test fails at both ends of the last bracket {-255 1}}

test one-doubling-allowed-is-enough {
    with -doublings 1 a boundary at 1.5 ns is found in {0 2}
} -body {
    placed [char::bracket_search {works_above 1.5} 0 1 -doublings 1] 1.5 above
} -result {1 1 1}

test past-one-doubling-allowed-never-closes {
    with -doublings 1 a boundary at 2.5 ns is past {0 2}
} -body {
    refusal {works_above 2.5} 0 1 -doublings 1
} -result {bracket_search: the bracket never closed in 1 doubling; the test fails at both ends of the last bracket {0 2}}

test zero-doublings-fail {
    -doublings 0 is refused
} -body {
    refusal {works_above 0.5} 0 1 -doublings 0
} -result {bracket_search: -doublings must be a positive whole number, not "0"}

test fractional-doublings-fail {
    -doublings 2.5 is refused
} -body {
    refusal {works_above 0.5} 0 1 -doublings 2.5
} -result {bracket_search: -doublings must be a positive whole number, not "2.5"}

# tests that never bracket
test always-passing-test-never-closes {
    a test that passes everywhere widens LOW down to -255 and fails
} -body {
    refusal {always 1} 0 1
} -result {bracket_search: the bracket never closed in 8 doublings; the test passes at both ends of the last bracket {-255 1}}

test always-failing-test-never-closes {
    a test that fails everywhere widens HIGH up to 256 and fails
} -body {
    refusal {always 0} 0 1
} -result {bracket_search: the bracket never closed in 8 doublings; the test fails at both ends of the last bracket {0 256}}

test reversed-test-fails {
    a test that passes at LOW and fails at HIGH contradicts -passes above
} -body {
    refusal {works_below 0.5} 0 1 -passes above
} -result {bracket_search: the test passes at LOW 0 ns and fails at HIGH 1 ns, the reverse of -passes above}

# result at a bracket end
test boundary-on-high-end-fails {
    a boundary exactly on HIGH with -passes above leaves the result at the end 1 ns
} -body {
    refusal {works_above 1.0} 0 1
} -result {bracket_search: result at a bracket end: the boundary lies within 0.001 ns of 1 ns, an end of the bracket {0 1}}

test boundary-on-low-end-passes-below-fails {
    a boundary exactly on LOW with -passes below leaves the result at the end 0 ns
} -body {
    refusal {works_below 0.0} 0 1 -passes below
} -result {bracket_search: result at a bracket end: the boundary lies within 0.001 ns of 0 ns, an end of the bracket {0 1}}

test boundary-within-a-resolution-of-low-fails {
    a boundary 0.5 ps above LOW cannot be told from the end
} -body {
    refusal {works_above 0.0005} 0 1
} -result {bracket_search: result at a bracket end: the boundary lies within 0.001 ns of 0 ns, an end of the bracket {0 1}}

test boundary-past-a-resolution-of-low-is-found {
    a boundary 1.5 ps above LOW is clear of the end and found
} -body {
    placed [char::bracket_search {works_above 0.0015} 0 1] 0.0015 above
} -result {1 1 0}

test boundary-within-a-resolution-of-a-widened-end-fails {
    a boundary 0.5 ps above -1 ns, the LOW that one doubling reached, fails at that end
} -body {
    refusal {works_above -0.9995} 0 1
} -result {bracket_search: result at a bracket end: the boundary lies within 0.001 ns of -1 ns, an end of the bracket {-1 1}}

test boundary-past-a-resolution-of-a-widened-end-is-found {
    a boundary 2 ps above -1 ns, the LOW that one doubling reached, is found
} -body {
    placed [char::bracket_search {works_above -0.998} 0 1] -0.998 above
} -result {1 1 1}

# evaluation count
test evaluations-match-the-calls {
    two ends, one doubling and ten halvings of {1 2}, the half of {0 2} that holds the boundary: the fake counts 13 calls, as returned
} -body {
    set ::calls 0
    set result [char::bracket_search {works_above 1.25} 0 1]
    list $::calls [dict get $result evaluations]
} -result {13 13}

test doubled-upward-skips-the-known-middle {
    after doubling {0 1} to {0 2} the first halving tries 1.5, not the known 1
} -body {
    set ::tried {}
    set result [char::bracket_search {tried_above 1.25} 0 1]
    list [lrange $::tried 0 3] [llength $::tried] [llength [lsort -unique -real $::tried]] {*}[placed $result 1.25 above]
} -result {{0.0 1.0 2.0 1.5} 13 13 1 1 1}

test doubled-downward-skips-the-known-middle {
    after doubling {0 1} to {-1 1} the first halving tries -0.5, not the known 0
} -body {
    set ::tried {}
    set result [char::bracket_search {tried_above -0.25} 0 1]
    list [lrange $::tried 0 3] [llength $::tried] [llength [lsort -unique -real $::tried]] {*}[placed $result -0.25 above]
} -result {{0.0 1.0 -1.0 -0.5} 13 13 1 1 1}

test doubled-twice-keeps-the-outer-ends {
    a boundary 0.5 ps above -3 ns, the LOW of the second doubling, still fails at that end
} -body {
    refusal {works_above -2.9995} 0 1
} -result {bracket_search: result at a bracket end: the boundary lies within 0.001 ns of -3 ns, an end of the bracket {-3 1}}

test boundary-next-to-the-replaced-end-is-found {
    a boundary 0.5 ps below 0 ns, the end that one doubling replaced, is found
} -body {
    placed [char::bracket_search {works_above -0.0005} 0 1] -0.0005 above
} -result {1 1 1}

test never-closed-costs-ten-calls {
    a bracket that never closes costs its two ends and eight doublings
} -body {
    set ::calls 0
    catch {char::bracket_search {always 1} 0 1}
    set ::calls
} -result 10

# what the test returns
test test-answering-a-word-fails {
    a test that returns yes is refused with the reply and the value
} -body {
    refusal {always yes} 0 1
} -result {bracket_search: the test returned "yes" at 0 ns; it must return 1 (works) or 0 (fails)}

test test-answering-two-fails {
    a test that returns 2 is refused
} -body {
    refusal {always 2} 0 1
} -result {bracket_search: the test returned "2" at 0 ns; it must return 1 (works) or 0 (fails)}

test test-answering-nothing-fails {
    a test that returns an empty string is refused
} -body {
    refusal {always {}} 0 1
} -result {bracket_search: the test returned "" at 0 ns; it must return 1 (works) or 0 (fails)}

test test-garbled-while-bisecting-fails {
    a test that answers at both ends but returns maybe at 0.5 ns is refused there
} -body {
    refusal unsure 0 1
} -result {bracket_search: the test returned "maybe" at 0.5 ns; it must return 1 (works) or 0 (fails)}

test test-error-propagates {
    an error thrown by the test comes out with its own message
} -body {
    char::bracket_search breaks 0 1
} -returnCodes error -result {transient did not converge at 0.000 ns}

# arguments
test low-equal-to-high-fails {
    LOW equal to HIGH is refused
} -body {
    refusal {works_above 0.5} 1.0 1.0
} -result {bracket_search: LOW 1.0 is not below HIGH 1.0}

test low-above-high-fails {
    LOW above HIGH is refused
} -body {
    refusal {works_above 0.5} 2 1
} -result {bracket_search: LOW 2 is not below HIGH 1}

test low-just-below-high-is-searched {
    LOW 0.1 ps below HIGH is accepted and widens down to a boundary at 0.99 ns in seven doublings
} -body {
    placed [char::bracket_search {works_above 0.99} 0.9999 1.0] 0.99 above
} -result {1 1 7}

test low-that-is-not-a-number-fails {
    a LOW of 1ns is refused
} -body {
    refusal {works_above 0.5} 1ns 2
} -result {bracket_search: LOW is not a finite number: "1ns"}

test zero-resolution-fails {
    -resolution 0 is refused
} -body {
    refusal {works_above 0.5} 0 1 -resolution 0
} -result {bracket_search: -resolution must be positive, not 0}

test negative-resolution-fails {
    -resolution -0.001 is refused
} -body {
    refusal {works_above 0.5} 0 1 -resolution -0.001
} -result {bracket_search: -resolution must be positive, not -0.001}

test fine-resolution-is-reached {
    -resolution 1e-6 brings the value within 1 fs of the boundary, on its passing side
} -body {
    set result [char::bracket_search {works_above 0.3137} 0 1 -resolution 1e-6]
    set offset [expr {[dict get $result value] - 0.3137}]
    list [expr {$offset >= 0 && $offset <= 1e-6}] [expr {[dict get $result high] - [dict get $result low] <= 1e-6}]
} -result {1 1}

# resolution as a share of the constraint
test share-stops-at-its-part-of-the-smaller-end {
    {1 1.04} halves twice to {1.01 1.02}, whose width lies within 1% of 1.01 ns
} -body {
    set result [char::bracket_search {works_above 1.015} 1 1.04 -share 0.01]
    list [dict get $result evaluations] [format %.3f [dict get $result low]] [format %.3f [dict get $result high]]
} -result {4 1.010 1.020}

test share-just-short-halves-once-more {
    with a share of 0.99% the 10 ps of {1.01 1.02} is over the limit and is halved again
} -body {
    set result [char::bracket_search {works_above 1.015} 1 1.04 -share 0.0099]
    list [dict get $result evaluations] [format %.3f [dict get $result high]]
} -result {5 1.015}

test share-of-negative-constraints {
    {-1.04 -1} halves twice to {-1.02 -1.01}, whose smaller magnitude is now the high end
} -body {
    set result [char::bracket_search {works_above -1.015} -1.04 -1 -share 0.01]
    list [dict get $result evaluations] [format %.3f [dict get $result low]] [format %.3f [dict get $result high]]
} -result {4 -1.020 -1.010}

test share-near-zero-falls-back-to-the-resolution {
    a boundary at 5 ps is found to 1 ps, since 1% of its ends is finer
} -body {
    placed [char::bracket_search {works_above 0.005} -0.1 0.3 -share 0.01] 0.005 above
} -result {1 1 0}

test share-of-one-fails {
    -share 1 is refused
} -body {
    refusal {works_above 0.5} 0 1 -share 1
} -result {bracket_search: -share must be at least 0 and below 1, not 1}

test negative-share-fails {
    -share -0.01 is refused
} -body {
    refusal {works_above 0.5} 0 1 -share -0.01
} -result {bracket_search: -share must be at least 0 and below 1, not -0.01}

test garbled-share-fails {
    -share that is not a number is refused
} -body {
    refusal {works_above 0.5} 0 1 -share 1%
} -result {bracket_search: -share is not a finite number: "1%"}

test end-result-names-its-end-and-cost {
    a result at a bracket end carries the end and the evaluations spent in its error code
} -body {
    catch {char::bracket_search {works_above 1.0} 0 1} message options
    dict get $options -errorcode
} -result {CHAR SEARCH bracket_search end 1.0 12}

test unknown-passes-fails {
    -passes sideways is refused
} -body {
    refusal {works_above 0.5} 0 1 -passes sideways
} -result {bracket_search: -passes must be above or below, not "sideways"}

test unknown-option-fails {
    an option the search does not know is refused with the usage
} -body {
    refusal {works_above 0.5} 0 1 -step 0.1
} -result {bracket_search: unknown option "-step"; usage: char::bracket_search TEST LOW HIGH ?-passes above|below? ?-resolution NS? ?-share S? ?-doublings N?}

test option-without-value-fails {
    an option without its value is refused with the usage
} -body {
    refusal {works_above 0.5} 0 1 -passes
} -result {bracket_search: usage: char::bracket_search TEST LOW HIGH ?-passes above|below? ?-resolution NS? ?-share S? ?-doublings N?}

# start from a neighbour
test bracket-around-a-centre {
    a centre of 2.5 ns and a half width of 0.5 ns give {2.0 3.0}
} -body {
    char::bracket_around 2.5 0.5
} -result {2.0 3.0}

test bracket-around-zero-half-width-fails {
    a half width of 0 is refused
} -body {
    char::bracket_around 2.5 0
} -returnCodes error -result {bracket_around: HALFWIDTH must be positive, not 0}

test neighbour-result-starts-the-next-point {
    a point whose boundary moved from 0.3137 to 0.35 ns is found inside 0.1 ns of its neighbour's result, in 10 calls
} -body {
    set neighbour [char::bracket_search {works_above 0.3137} 0 1]
    lassign [char::bracket_around [dict get $neighbour value] 0.1] low high
    set result [char::bracket_search {works_above 0.35} $low $high]
    list {*}[placed $result 0.35 above] [dict get $result evaluations]
} -result {1 1 0 10}

# a constraint job over its grid, with the session and the trials faked
foreach part {corners cells deck results ngspice flop} {
    source [file join $root char $part.tcl]
}

# boundary of each grid point, ns, by clock and data slew index
set boundaries {{0 0} 0.01 {0 1} 0.30 {0 2} 1.40 {1 2} 1.30 {1 1} 0.20 {1 0} -0.10 {2 0} -0.30 {2 1} 0.00 {2 2} 1.20}

proc fake_point {clock_slew data_slew} {
    list [lsearch $char::constraint_slews $clock_slew] [lsearch $char::constraint_slews $data_slew]
}

proc with_fake_session {script} {
    set ::first_tries {}
    foreach name {session_open session_close run_trial} {rename char::$name real_$name}
    proc char::session_open {folder text} {return fake}
    proc char::session_close {session} {return {1.5 2.5 99}}
    set ::nominal_runs 0
    proc char::run_trial {session flop kind edge clock_slew data_slew nominal vdd sample value} {
        set point [fake_point $clock_slew $data_slew]
        if {$nominal eq ""} {
            incr ::nominal_runs
            return {s 0.4}
        }
        if {[llength [dict get [dict merge [dict create $point {}] $::first_tries] $point]] < 2} {
            dict lappend ::first_tries $point $value
        }
        return [expr {$value >= [dict get $::boundaries $point]}]
    }
    set code [catch {uplevel 1 $script} result options]
    foreach name {session_open session_close run_trial} {
        rename char::$name {}
        rename real_$name char::$name
    }
    return -options $options $result
}

test grid-search-finds-every-boundary {
    each of the nine points ends at or above its boundary, within the search's 0.5 ps or 1% of its value, in the table's row order
} -body {
    set result [with_fake_session {char::constraint_search kb_detff_1 setup_rise typ_1p20V_25C /nowhere.spice /nowhere}]
    set wrong {}
    foreach point [lsort [dict keys $boundaries]] value [dict get $result table] {
        set offset [expr {$value - [dict get $boundaries $point]}]
        if {$offset < 0 || $offset > max($char::search_resolution, $char::search_share * abs($value))} {lappend wrong $point}
    }
    list [llength [dict get $result table]] $wrong [dict get $result transients] [dict get $result cpu_s]
} -result {9 {} 99 1.5}

test grid-search-starts-from-the-neighbour {
    the first point starts from the first bracket, the second from a tenth of the data ramp's change either side of the first's result
} -body {
    set result [with_fake_session {char::constraint_search kb_detff_1 setup_rise typ_1p20V_25C /nowhere.spice /nowhere}]
    set first [lindex [dict get $result table] 0]
    list [dict get $first_tries {0 0}] \
        [lmap value [dict get $first_tries {0 1}] {format %.4f [expr {$value - $first}]}]
} -result {{-0.1 0.3} {-0.0830 0.0830}}

test grid-search-predicts-from-the-row-before {
    the middle point of the second row starts 16 ps either side of its neighbour's result moved as the row before moved
} -body {
    set result [with_fake_session {char::constraint_search kb_detff_1 setup_rise typ_1p20V_25C /nowhere.spice /nowhere}]
    set table [dict get $result table]
    set centre [expr {[lindex $table 5] + [lindex $table 1] - [lindex $table 2]}]
    lmap value [dict get $first_tries {1 1}] {format %.4f [expr {$value - $centre}]}
} -result {-0.0160 0.0160}

test grid-search-counts-the-nominal-run {
    the first point of each row counts its nominal run beside the search's own, the others none
} -body {
    set result [with_fake_session {char::constraint_search kb_detff_1 setup_rise typ_1p20V_25C /nowhere.spice /nowhere}]
    set evaluations [dict get $result evaluations]
    set bare [char::bracket_search {works_above 0.01} -0.1 0.3 -resolution $char::search_resolution -share $char::search_share]
    set table [dict get $result table]
    lassign [char::bracket_around [lindex $table 0] 0.08296] low high
    set next [char::bracket_search {works_above 0.30} $low $high -resolution $char::search_resolution -share $char::search_share]
    list [expr {[dict get $evaluations {0 0}] - [dict get $bare evaluations]}] \
        [expr {[dict get $evaluations {0 1}] - [dict get $next evaluations]}] $nominal_runs
} -result {1 0 3}

test grid-search-out-of-reach-fails {
    a boundary past eight doublings of the neighbour's bracket fails the job with its kind and cell
} -body {
    dict set boundaries {1 0} 40.0
    with_fake_session {char::constraint_search kb_detff_1 setup_rise typ_1p20V_25C /nowhere.spice /nowhere}
} -cleanup {
    dict set boundaries {1 0} -0.10
} -returnCodes error -match glob -result {setup search of kb_detff_1 at typ_1p20V_25C: bracket_search: the bracket never closed in 8 doublings;*}

# first brackets of the grid's points
set known {{0 0} 0.1 {0 1} 0.4 {0 2} 1.5 {1 2} 1.3}

test first-point-takes-the-first-bracket {
    the first point of a job starts from its kind's first bracket
} -body {
    list [char::search_bracket setup {} {0 0} {}] [char::search_bracket low {} {0 0} {}]
} -result {{-0.1 0.3} {0.05 0.45}}

test point-under-a-searched-row-is-predicted {
    the middle of the second row starts from its neighbour moved as the row before moved, 16 ps either side
} -body {
    lmap value [char::search_bracket setup $known {1 1} {1 2}] {format %.4f $value}
} -result {0.1840 0.2160}

test prediction-against-the-other-order {
    the first row falling instead of rising moves the prediction the other way
} -body {
    set falling {{0 1} 0.4 {0 2} 0.1 {1 2} 0.05}
    lmap value [char::search_bracket setup $falling {1 1} {1 2}] {format %.4f $value}
} -result {0.3340 0.3660}

test prediction-at-0.4-ns-keeps-16-ps {
    at 0.4 ns four resolutions of 1% are exactly 16 ps
} -body {
    set values {{0 1} 0.4 {0 2} 1.5 {1 2} 1.5}
    lmap value [char::search_bracket setup $values {1 1} {1 2}] {format %.5f $value}
} -result {0.38400 0.41600}

test prediction-past-0.4-ns-widens {
    at 0.5 ns four resolutions of 1% are 20 ps, wider than 16 ps
} -body {
    set values {{0 1} 0.5 {0 2} 1.5 {1 2} 1.5}
    lmap value [char::search_bracket setup $values {1 1} {1 2}] {format %.5f $value}
} -result {0.48000 0.52000}

test next-row-starts-from-its-neighbour {
    the first point of a row has no prediction and starts a tenth of the clock ramp's change either side of its neighbour
} -body {
    lmap value [char::search_bracket setup $known {1 2} {0 2}] {format %.5f $value}
} -result {1.41704 1.58296}

test small-ramp-change-keeps-64-ps {
    where a tenth of the ramp's change is under 64 ps the neighbour's bracket is 64 ps either side
} -body {
    set char::ramp_share 0.05
    lmap value [char::search_bracket setup $known {0 1} {0 0}] {format %.4f $value}
} -cleanup {
    set char::ramp_share 0.1
} -result {0.0360 0.1640}

test bracket-without-its-neighbour-fails {
    a neighbour with no result is refused
} -body {
    char::search_bracket setup $known {2 2} {2 1}
} -returnCodes error -result {no result at the neighbour 2 1}

test bracket-of-an-unknown-kind-fails {
    a kind with no first bracket is refused
} -body {
    char::search_bracket recovery {} {0 0} {}
} -returnCodes error -result {unknown constraint recovery}

# a point whose boundary lies at an end of its first bracket
test point-at-a-bracket-end-is-searched-again {
    a boundary 0.5 ps above the low end is found from a bracket centred on that end, and both searches are counted
} -body {
    set ::calls 0
    set result [char::search_point {works_above 0.1005} {0.1 0.132}]
    list [format %.4f [dict get $result low]] [format %.4f [dict get $result high]] [dict get $result evaluations] $::calls
} -result {0.1000 0.1010 14 14}

test point-at-the-high-end-is-searched-again {
    a boundary just under the high end is found from a bracket centred on that end
} -body {
    set result [char::search_point {works_above 0.1315} {0.1 0.132}]
    list [format %.4f [dict get $result low]] [format %.4f [dict get $result high]]
} -result {0.1310 0.1320}

test point-at-an-end-twice-fails {
    a test whose boundary follows the bracket to its end again is an error
} -body {
    set ::calls 0
    proc follows {value} {
        incr ::calls
        expr {$value >= ($::calls <= 7 ? 0.1005 : 0.0842)}
    }
    catch {char::search_point follows {0.1 0.132}} message options
    list [lrange [dict get $options -errorcode] 0 3] [string match "*result at a bracket end*" $message]
} -result {{CHAR SEARCH bracket_search end} 1}

test point-that-never-brackets-fails-at-once {
    a search that never closes is not searched again
} -body {
    set ::calls 0
    catch {char::search_point {always 1} {0.1 0.132}} message
    list $::calls [string match "*never closed*" $message]
} -result {10 1}

# largest step of a delay trial
test step-from-the-least-transition {
    a fortieth of the least transition at the lighter load, whichever output and edge it is
} -body {
    list [char::clock_step {sq_f_1 2e-9 sqb_f_1 1.2e-9 sq_f_2 1.6e-9 sqb_f_2 1.4e-9 dq_f_1 3e-9} 0.01] \
        [char::clock_step {sq_f_1 1.2e-9 sqb_f_1 2e-9 sq_f_2 1.6e-9 sqb_f_2 1.4e-9} 0.01]
} -result {0.03 0.03}

test step-at-its-floor {
    a least transition of 0.4 ns gives exactly the 10 ps floor, 0.41 ns a step above it, and 0.2 ns the floor
} -body {
    list [char::clock_step {sq_f_1 4e-10 sqb_f_2 1e-9} 0.01] [format %.5f [char::clock_step {sq_f_1 4.1e-10 sqb_f_2 1e-9} 0.01]] \
        [char::clock_step {sq_f_1 2e-10} 0.01]
} -result {0.01 0.01025 0.01}

test step-without-transitions-fails {
    measures with no output transition are refused
} -body {
    char::clock_step {dq_f_1 3e-9 vq_f_1 1.2} 0.01
} -returnCodes error -result {no output transition at the lighter load}

test step-from-a-garbled-transition-fails {
    a transition that is not a positive number is refused
} -body {
    list [catch {char::clock_step {sq_f_1 nan sqb_f_1 1e-9} 0.01} message] $message \
        [catch {char::clock_step {sq_f_1 0 sqb_f_1 1e-9} 0.01} message] $message
} -result {1 {transition sq_f_1 of the lighter load is not a positive number: nan} 1 {transition sq_f_1 of the lighter load is not a positive number: 0}}

cleanupTests
