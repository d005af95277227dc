package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases compare]
foreach part {corners results flop_energy detff_compare} {
    source [file join $root char $part.tcl]
}

# run logs
test bench-figures-from-a-run-log {
    the echoed figures are read, and measure lines with more words are not
} -body {
    char::compare::bench_figures [file join $cases good.out] {tsu_ns th_ns tcw_ns tpq_ns}
} -result {tpq_ns 0.23651 tsu_ns 0.124 th_ns -0.072 tcw_ns 0.508}

test bench-figures-missing-figure-fails {
    a log whose high-time search printed nothing fails
} -body {
    char::compare::bench_figures [file join $cases no_tcw.out] {tsu_ns th_ns tcw_ns tpq_ns}
} -returnCodes error -match glob -result {*no_tcw.out: no figure tcw_ns}

test bench-figures-garbled-figure-fails {
    a figure that is not a number fails with its line
} -body {
    char::compare::bench_figures [file join $cases garbled.out] {tsu_ns th_ns}
} -returnCodes error -match glob -result {*garbled.out: line 8: th_ns is not a number ('-0.072e')}

test bench-figures-repeated-figure-fails {
    a figure printed twice fails
} -body {
    char::compare::bench_figures [file join $cases repeated.out] {tsu_ns}
} -returnCodes error -match glob -result {*repeated.out: line 8 repeats tsu_ns}

test bench-figures-missing-log-fails {
    a bench that was not run fails
} -body {
    char::compare::bench_figures [file join $cases absent.out] {tsu_ns}
} -returnCodes error -match glob -result {cannot read *absent.out}

# the kit flip-flop's high time
test width-bench-adds-the-high-time {
    the width bench agrees with kit_flop in setup, hold and CLK to Q, and its
    high time is added
} -body {
    set figures [char::compare::bench_figures [file join $cases kit.out] {tsu_ns th_ns tpq_ns}]
    char::compare::with_width $figures [file join $cases kit_width.out]
} -result {tpq_ns 0.205296 tsu_ns 0.166 th_ns -0.022 tcw_ns 0.13}

test width-bench-that-departs-fails {
    a width bench whose hold differs by 2 ps from kit_flop's fails
} -body {
    set figures [char::compare::bench_figures [file join $cases kit.out] {tsu_ns th_ns tpq_ns}]
    char::compare::with_width $figures [file join $cases kit_width_other.out]
} -returnCodes error -match glob -result {*kit_width_other.out: th_ns is -0.020 where the bench it extends printed -0.022}

test width-bench-without-high-time-fails {
    a width bench whose search printed no high time fails
} -body {
    set figures [char::compare::bench_figures [file join $cases kit.out] {tsu_ns th_ns tpq_ns}]
    char::compare::with_width $figures [file join $cases kit_width_no_tcw.out]
} -returnCodes error -match glob -result {*kit_width_no_tcw.out: no figure tcw_ns}

# periods
test dual-period-takes-tpq-when-it-exceeds-th {
    0.2 + 0.1 + max(0.05, 0.3)
} -body {
    format %.3f [char::compare::period dual {tcw_ns 0.2 tsu_ns 0.1 th_ns 0.05 tpq_ns 0.3}]
} -result 0.600

test dual-period-takes-th-when-it-exceeds-tpq {
    0.2 + 0.1 + max(0.35, 0.3)
} -body {
    format %.3f [char::compare::period dual {tcw_ns 0.2 tsu_ns 0.1 th_ns 0.35 tpq_ns 0.3}]
} -result 0.650

test dual-period-just-past-equal-th-and-tpq {
    th 1 ps over tpq sets the period, 1 ps under leaves tpq
} -body {
    list [format %.3f [char::compare::period dual {tcw_ns 0.2 tsu_ns 0.1 th_ns 0.301 tpq_ns 0.3}]] \
        [format %.3f [char::compare::period dual {tcw_ns 0.2 tsu_ns 0.1 th_ns 0.299 tpq_ns 0.3}]]
} -result {0.601 0.600}

test edge-period-is-setup-and-clock-to-q {
    0.166 + 0.205, hold left out
} -body {
    format %.3f [char::compare::period edge {tsu_ns 0.166 th_ns -0.022 tpq_ns 0.205}]
} -result 0.371

test dual-period-without-high-time-fails {
    a DET-FF design with no tcw fails
} -body {
    char::compare::period dual {tsu_ns 0.1 th_ns 0.05 tpq_ns 0.3}
} -returnCodes error -result {the dual period needs tcw_ns}

test period-without-setup-fails {
    a design with no tsu fails
} -body {
    char::compare::period edge {th_ns 0.05 tpq_ns 0.3}
} -returnCodes error -result {the edge period needs tsu_ns}

test period-of-unknown-kind-fails {
    a kind other than dual or edge fails
} -body {
    char::compare::period pulse {tsu_ns 0.1 th_ns 0.05 tpq_ns 0.3}
} -returnCodes error -match glob -result {unknown period kind pulse*}

# the combination's bench against the kb_detff_1 bench
test etff-bench-shares-every-line-of-the-detff-bench {
    apart from title, comments, devices and bracket ends, benches/etff_timing.sp
    is benches/detff_timing.sp
} -body {
    char::compare::departure [file join $root benches detff_timing.sp] [file join $root benches etff_timing.sp]
} -result {}

test etff-bench-with-a-changed-criterion-departs {
    a derived bench whose push-out is 1.2 in place of 1.1 is found
} -setup {
    set text [char::read_text [file join $root benches etff_timing.sp]]
    set path [makeFile [string map {{1.1*tpq_a} {1.2*tpq_a}} $text] changed.sp]
} -body {
    char::compare::departure [file join $root benches detff_timing.sp] $path
} -cleanup {
    removeFile changed.sp
} -match glob -result {'let due_a = fall_a + 1.2\*tpq_a' where *}

test etff-bench-with-a-dropped-line-departs {
    a derived bench that ends early is found
} -setup {
    set text [char::read_text [file join $root benches etff_timing.sp]]
    set path [makeFile [string range $text 0 [string first ".endc" $text]-1] short.sp]
} -body {
    char::compare::departure [file join $root benches detff_timing.sp] $path
} -cleanup {
    removeFile short.sp
} -match glob -result {'' where * has '.endc'}

test etff-bench-missing-fails {
    a missing derived bench fails
} -body {
    char::compare::departure [file join $root benches detff_timing.sp] [file join $cases absent.sp]
} -returnCodes error -match glob -result {cannot read *absent.sp}

# the function table
test table-rows-of-the-combination-agree {
    the combination's Q in rows 1 to 7 lies within a tenth of VDD of kb_detff_1's
} -body {
    char::compare::table_misses [file join $cases table_reference.out] [file join $cases table_combination.out]
} -result {}

test table-row-just-past-a-tenth-misses {
    row 4 at 0.89 of VDD where kb_detff_1 reads 1 misses, row 6 at 0.91 does not
} -body {
    list [char::compare::table_misses [file join $cases table_reference.out] [file join $cases table_q4_low.out]] \
        [char::compare::table_misses [file join $cases table_reference.out] [file join $cases table_q6_high.out]]
} -result {{{q4 8.9e-01 where the reference has 1.0000000000e+00}} {}}

test table-row-missing-fails {
    a log without row 7 fails
} -body {
    char::compare::table_misses [file join $cases table_reference.out] [file join $cases table_no_q7.out]
} -returnCodes error -match glob -result {*table_no_q7.out: no figure q7}

test etff-table-bench-shares-every-line-of-the-detff-table-bench {
    benches/etff_table.sp is benches/detff_table.sp but for title, comments and devices
} -body {
    char::compare::departure [file join $root benches detff_table.sp] [file join $root benches etff_table.sp]
} -result {}

test etff-benches-hold-the-same-combination {
    the devices under test of the table bench, but for its kb_detffw_1 pair,
    are those of the timing bench
} -body {
    set table [lsearch -all -inline -not -glob [char::energy::dut_lines [file join $root benches etff_table.sp] c] {* kb_detffw_1}]
    expr {$table eq [char::energy::dut_lines [file join $root benches etff_timing.sp] c]}
} -result 1

cleanupTests
