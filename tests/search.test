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
    if {$code ne {CHAR SEARCH bracket_search}} {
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
    two ends, one doubling and eleven halvings of {0 2}: the fake counts 14 calls, as returned
} -body {
    set ::calls 0
    set result [char::bracket_search {works_above 1.25} 0 1]
    list $::calls [dict get $result evaluations]
} -result {14 14}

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

test unknown-passes-fails {
    -passes sideways is refused
} -body {
    refusal {works_above 0.5} 0 1 -passes sideways
} -result {bracket_search: -passes must be above or below, not "sideways"}

test unknown-option-fails {
    an option the search does not know is refused with the usage
} -body {
    refusal {works_above 0.5} 0 1 -step 0.1
} -result {bracket_search: unknown option "-step"; usage: char::bracket_search TEST LOW HIGH ?-passes above|below? ?-resolution NS? ?-doublings N?}

test option-without-value-fails {
    an option without its value is refused with the usage
} -body {
    refusal {works_above 0.5} 0 1 -passes
} -result {bracket_search: usage: char::bracket_search TEST LOW HIGH ?-passes above|below? ?-resolution NS? ?-doublings N?}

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
    proc char::run_trial {session flop kind edge clock_slew data_slew nominal vdd sample value} {
        set point [fake_point $clock_slew $data_slew]
        if {$nominal eq ""} {return {s 0.4}}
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
    each of the nine points ends within 1 ps at or above its boundary, in the table's row order
} -body {
    set result [with_fake_session {char::constraint_search kb_detff_1 setup_rise typ_1p20V_25C /nowhere.spice /nowhere}]
    set wrong {}
    foreach point [lsort [dict keys $boundaries]] value [dict get $result table] {
        set offset [expr {$value - [dict get $boundaries $point]}]
        if {$offset < 0 || $offset > 0.001} {lappend wrong $point}
    }
    list [llength [dict get $result table]] $wrong [dict get $result transients] [dict get $result cpu_s]
} -result {9 {} 99 1.5}

test grid-search-starts-from-the-neighbour {
    the first point starts from the first bracket, the second from 64 ps either side of the first's result
} -body {
    set result [with_fake_session {char::constraint_search kb_detff_1 setup_rise typ_1p20V_25C /nowhere.spice /nowhere}]
    set first [lindex [dict get $result table] 0]
    list [dict get $first_tries {0 0}] \
        [lmap value [dict get $first_tries {0 1}] {format %.4f [expr {$value - $first}]}]
} -result {{-0.1 0.3} {-0.0640 0.0640}}

test grid-search-counts-the-nominal-run {
    each point's evaluations count its nominal run beside the search's own
} -body {
    set result [with_fake_session {char::constraint_search kb_detff_1 setup_rise typ_1p20V_25C /nowhere.spice /nowhere}]
    set evaluations [dict get $result evaluations]
    set bare [char::bracket_search {works_above 0.01} -0.1 0.3]
    expr {[dict get $evaluations {0 0}] - [dict get $bare evaluations]}
} -result 1

test grid-search-out-of-reach-fails {
    a boundary past eight doublings of the neighbour's bracket fails the job with its kind and cell
} -body {
    dict set boundaries {1 0} 40.0
    with_fake_session {char::constraint_search kb_detff_1 setup_rise typ_1p20V_25C /nowhere.spice /nowhere}
} -cleanup {
    dict set boundaries {1 0} -0.10
} -returnCodes error -match glob -result {setup search of kb_detff_1 at typ_1p20V_25C: bracket_search: the bracket never closed in 8 doublings;*}

cleanupTests
