package require Tcl 8.6

namespace eval char {}

proc char::search_error {who message args} {
    return -code error -errorcode [list CHAR SEARCH $who {*}$args] "$who: $message"
}

# value for a message
proc char::search_ns {value} {
    return [format %.9g $value]
}

# finite double or refusal
proc char::search_number {who name text} {
    if {![string is double -strict $text] || !($text > -Inf && $text < Inf)} {
        search_error $who "$name is not a finite number: \"$text\""
    }
    return [expr {double($text)}]
}

# one transient, counted in the caller's variable
proc char::search_call {test value count_name} {
    upvar 1 $count_name count
    incr count
    set verdict [uplevel #0 [linsert $test end $value]]
    if {$verdict ne "0" && $verdict ne "1"} {
        search_error bracket_search "the test returned \"$verdict\" at [search_ns $value] ns; it must return 1 (works) or 0 (fails)"
    }
    return $verdict
}

proc char::bracket_around {centre halfwidth} {
    set centre [search_number bracket_around CENTRE $centre]
    set halfwidth [search_number bracket_around HALFWIDTH $halfwidth]
    if {!($halfwidth > 0)} {
        search_error bracket_around "HALFWIDTH must be positive, not [search_ns $halfwidth]"
    }
    return [list [expr {$centre - $halfwidth}] [expr {$centre + $halfwidth}]]
}

proc char::bracket_search {test low high args} {
    set usage "usage: char::bracket_search TEST LOW HIGH ?-passes above|below? ?-resolution NS? ?-share S? ?-doublings N?"

    # options
    if {[llength $args] % 2} {
        search_error bracket_search $usage
    }
    set passes above
    set resolution 0.001
    set share 0
    set limit 8
    foreach {option value} $args {
        switch -- $option {
            -passes {set passes $value}
            -resolution {set resolution $value}
            -share {set share $value}
            -doublings {set limit $value}
            default {search_error bracket_search "unknown option \"$option\"; $usage"}
        }
    }

    # arguments
    if {$passes ni {above below}} {
        search_error bracket_search "-passes must be above or below, not \"$passes\""
    }
    set given [list $low $high]
    set low [search_number bracket_search LOW $low]
    set high [search_number bracket_search HIGH $high]
    if {!($low < $high)} {
        search_error bracket_search "LOW [lindex $given 0] is not below HIGH [lindex $given 1]"
    }
    set resolution [search_number bracket_search -resolution $resolution]
    if {!($resolution > 0)} {
        search_error bracket_search "-resolution must be positive, not [search_ns $resolution]"
    }
    set share [search_number bracket_search -share $share]
    if {!($share >= 0 && $share < 1)} {
        search_error bracket_search "-share must be at least 0 and below 1, not [search_ns $share]"
    }
    if {![string is entier -strict $limit] || $limit < 1} {
        search_error bracket_search "-doublings must be a positive whole number, not \"$limit\""
    }

    # both ends
    set evaluations 0
    set low_passes [search_call $test $low evaluations]
    set high_passes [search_call $test $high evaluations]

    # widen until the ends differ
    set doublings 0
    while {$low_passes == $high_passes} {
        if {$doublings == $limit} {
            set verdict [expr {$low_passes ? "passes" : "fails"}]
            set noun [expr {$limit == 1 ? "doubling" : "doublings"}]
            search_error bracket_search "the bracket never closed in $limit $noun; the test $verdict at both ends of the last bracket {[search_ns $low] [search_ns $high]}"
        }
        set width [expr {$high - $low}]
        set above_boundary [expr {$low_passes == ($passes eq "above")}]
        if {$above_boundary} {
            set inner $low
            set low [expr {$low - $width}]
            set low_passes [search_call $test $low evaluations]
        } else {
            set inner $high
            set high [expr {$high + $width}]
            set high_passes [search_call $test $high evaluations]
        }
        incr doublings
    }

    # passing end on the named side
    if {$high_passes != ($passes eq "above")} {
        set verdicts [expr {$low_passes ? "passes at LOW [search_ns $low] ns and fails" : "fails at LOW [search_ns $low] ns and passes"}]
        search_error bracket_search "the test $verdicts at HIGH [search_ns $high] ns, the reverse of -passes $passes"
    }
    set outer_low $low
    set outer_high $high

    # The middle of a doubled bracket is the end that the last doubling
    # replaced, whose verdict is known, so bisection starts from that half.
    if {$doublings > 0} {
        if {$above_boundary} {
            set high $inner
        } else {
            set low $inner
        }
    }

    # bisect to the resolution, or to SHARE of the smaller end's magnitude
    # The width is allowed a part in a million over the resolution, so that a
    # bracket which halves onto it in decimal is not split once more by rounding.
    while {$high - $low > max($resolution, $share * min(abs($low), abs($high))) * (1 + 1e-6)} {
        set middle [expr {($low + $high) / 2.0}]

        # A resolution finer than the spacing of doubles here cannot be reached,
        # so the search stops once the middle no longer splits the bracket.
        if {$middle <= $low || $middle >= $high} {
            break
        }
        if {[search_call $test $middle evaluations] == $low_passes} {
            set low $middle
        } else {
            set high $middle
        }
    }

    # result at a bracket end
    if {$low == $outer_low || $high == $outer_high} {
        set end [expr {$low == $outer_low ? $outer_low : $outer_high}]
        search_error bracket_search "result at a bracket end: the boundary lies within [search_ns [expr {max($resolution, $share * min(abs($low), abs($high)))}]] ns of [search_ns $end] ns, an end of the bracket {[search_ns $outer_low] [search_ns $outer_high]}" \
            end $end $evaluations
    }

    set value [expr {$passes eq "above" ? $high : $low}]
    return [dict create value $value evaluations $evaluations low $low high $high doublings $doublings]
}
