package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases plain_constraint]
source [file join $root benches plain_constraint.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc figure {log} {
    lindex [plain_constraint::report [case small.lib] [case $log]] end
}

# allowance
test hand-calculation {
    a plain 52.7 ps against a Liberty 50 ps: 5% of 52.7 is 2.635 ps, above
    the 2 ps floor, and the 2.7 ps difference lies 0.065 ps outside it
} -body {
    format %.6f [plain_constraint::outside 52.7 50.0]
} -result 0.065000

test floor-of-two-ps {
    a plain 10 ps against a Liberty 7 ps: 5% is 0.5 ps, so the 2 ps floor
    holds, and the 3 ps difference lies 1 ps outside it
} -body {
    format %.6f [plain_constraint::outside 10.0 7.0]
} -result 1.000000

test negative-figures {
    a plain -45 ps against a Liberty -40 ps: 5% of 45 is 2.25 ps, and the
    5 ps difference lies 2.75 ps outside it
} -body {
    format %.6f [plain_constraint::outside -45.0 -40.0]
} -result 2.750000

# limit on each side
test all-agree {
    every entry equal to its plain figure: the entries under 40 ps lie the
    whole 2 ps floor inside
} -body {
    figure agree.out
} -result {outside_ps = -2.000}

test liberty-above-just-past {
    kb_detff_1 setup_rising rise_constraint 50 ps against a plain 47.6 ps:
    2.4 ps apart with 2.38 ps allowed
} -body {
    figure past_above.out
} -result {outside_ps = 0.020}

test liberty-above-just-inside {
    the same entry against a plain 47.7 ps: 2.3 ps apart with 2.385 ps allowed
} -body {
    figure inside_above.out
} -result {outside_ps = -0.085}

test liberty-below-just-past {
    the same entry against a plain 52.7 ps: 2.7 ps apart with 2.635 ps allowed
} -body {
    figure past_below.out
} -result {outside_ps = 0.065}

test liberty-below-just-inside {
    the same entry against a plain 52.6 ps: 2.6 ps apart with 2.63 ps allowed
} -body {
    figure inside_below.out
} -result {outside_ps = -0.030}

test floor-just-past {
    kb_detffw_1 setup_rising fall_constraint 8 ps against a plain 10.1 ps:
    2.1 ps apart with the 2 ps floor
} -body {
    figure floor_past.out
} -result {outside_ps = 0.100}

test floor-just-inside {
    the same entry against a plain 9.9 ps: 1.9 ps apart with the 2 ps floor
} -body {
    figure floor_inside.out
} -result {outside_ps = -0.100}

# worst entry
test worst-first {
    kb_detff_1's setup of a rising D 7 ps outside and kb_ddc_1's hold of a
    falling D 3 ps outside
} -body {
    figure worst_first.out
} -result {outside_ps = 7.000}

test worst-last {
    kb_detff_1's setup of a rising D 1.3 ps outside and kb_ddc_1's hold of
    a falling D 8 ps outside
} -body {
    figure worst_last.out
} -result {outside_ps = 8.000}

test report-lines {
    one line for each cell and entry ahead of the figure, with the plain
    figure, the Liberty's and their signed difference
} -body {
    set lines [plain_constraint::report [case small.lib] [case worst_last.out]]
    list [llength $lines] [lindex $lines 0] [lindex $lines 11]
} -result {13 {kb_detff_1 setup_rising rise_constraint: plain 54.0 ps, Liberty 50.0 ps, Liberty less plain -4.0 ps, outside 1.3 ps} {kb_ddc_1 hold_falling fall_constraint: plain 25.0 ps, Liberty 15.0 ps, Liberty less plain -10.0 ps, outside 8.0 ps}}

test project-liberty-holds-every-entry {
    both corners' Liberty give each cell's four first entries
} -body {
    set found {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set library [lindex [char::lib::parse [char::read_text [file join $root lib kb_central_$corner.lib]]] 0]
        foreach cell {kb_detff_1 kb_detffw_1 kb_ddc_1} {
            foreach type {setup_rising hold_falling} {
                set tables [plain_constraint::arc $library $cell $type]
                foreach name {rise_constraint fall_constraint} {
                    set table [dict get $tables $name]
                    lappend found [list [lindex [dict get $table clk] 0] [lindex [dict get $table d] 0]]
                }
            }
        }
    }
    list [llength $found] [lsort -unique $found]
} -result {24 {{0.0186 0.0186}}}

# inputs that must fail
test missing-bench-line-fails {
    a log without kb_ddc_1's hold of a rising D fails
} -body {
    figure missing.out
} -returnCodes error -result {no figure ddc_hold_rise_ps in the bench's log}

test repeated-bench-line-fails {
    a figure printed twice fails
} -body {
    figure twice.out
} -returnCodes error -result {line 12: detffw_hold_fall_ps is printed twice}

test garbled-bench-line-fails {
    a figure with a trailing letter fails and names its line
} -body {
    figure garbled.out
} -returnCodes error -result {line 5: garbled figure detff_setup_fall_ps: detff_setup_fall_ps = 10x}

test missing-arc-fails {
    kb_ddc_1's D pin without its hold_falling arc fails
} -body {
    plain_constraint::report [case no_hold.lib] [case agree.out]
} -returnCodes error -result {0 hold_falling arcs of kb_ddc_1 D to CLK, 1 expected}

test missing-bench-log-fails {
    a run folder without run.log fails
} -body {
    plain_constraint::report [case small.lib] [case run.log]
} -returnCodes error -match glob -result {no bench log */run.log}

test script-exits-non-zero-without-figure {
    the post script at a corner without a Liberty exits 1 and prints no figure
} -body {
    set env(SIGNOFF_DIR) $cases
    set env(SIGNOFF_CORNER) nocorner
    set code [catch {exec tclsh [file join $root benches plain_constraint.tcl] detff} message options]
    unset env(SIGNOFF_DIR) env(SIGNOFF_CORNER)
    list $code [lmap k {0 2} {lindex [dict get $options -errorcode] $k}] [string match *outside_ps* $message] \
        [string match "plain_constraint: no Liberty *kb_central_nocorner.lib" $message]
} -result {1 {CHILDSTATUS 1} 0 1}

test script-needs-one-cell {
    the post script without a prefix, or with a prefix and two kinds, exits 1
    before it reads anything
} -body {
    set env(SIGNOFF_DIR) $cases
    set env(SIGNOFF_CORNER) typ_1p20V_25C
    set one [catch {exec tclsh [file join $root benches plain_constraint.tcl]} first]
    set three [catch {exec tclsh [file join $root benches plain_constraint.tcl] ddc setup hold} second]
    unset env(SIGNOFF_DIR) env(SIGNOFF_CORNER)
    list $one [string match "plain_constraint: usage:*" $first] $three [string match "plain_constraint: usage:*" $second]
} -result {1 1 1 1}

test one-cell-of-a-log-that-holds-only-it {
    the ddc deck's log gives the ddc lines and its figure alone
} -body {
    set lines [plain_constraint::report [case small.lib] [case ddc_only.out] ddc]
    list [llength $lines] [string match "kb_ddc_1 *" [lindex $lines 0]] [string match "outside_ps = *" [lindex $lines end]]
} -result {5 1 1}

test another-cell-of-that-log-fails {
    asking the ddc deck's log for kb_detff_1 names the missing figures
} -body {
    plain_constraint::report [case small.lib] [case ddc_only.out] detff
} -returnCodes error -match glob -result {no figure detff_setup_rise_ps, detff_setup_fall_ps, detff_hold_rise_ps, detff_hold_fall_ps in the bench's log}

test unknown-prefix-fails {
    a prefix that names no cell of the bench fails
} -body {
    plain_constraint::report [case small.lib] [case agree.out] nocell
} -returnCodes error -result {no cell of the bench has the prefix nocell}

# one kind of search
test kind-restricts-figures-read {
    the kind reads only its two figures of a log of all twelve: kb_ddc_1's
    setup figures equal their entries, and its hold of a falling D lies 8 ps
    outside
} -body {
    set setup [plain_constraint::report [case small.lib] [case worst_last.out] ddc setup]
    set hold [plain_constraint::report [case small.lib] [case worst_last.out] ddc hold]
    list [llength $setup] [lmap line [lrange $setup 0 1] {lrange $line 0 2}] [lindex $setup end] \
        [llength $hold] [lmap line [lrange $hold 0 1] {lrange $line 0 2}] [lindex $hold end]
} -result {3 {{kb_ddc_1 setup_rising rise_constraint:} {kb_ddc_1 setup_rising fall_constraint:}} {outside_ps = -2.000} 3 {{kb_ddc_1 hold_falling rise_constraint:} {kb_ddc_1 hold_falling fall_constraint:}} {outside_ps = 8.000}}

test setup-rise-worst {
    the setup deck's log with a rising D 4.65 ps outside (47 against 40 ps)
    and a falling D 1 ps outside (9 against 6 ps)
} -body {
    lindex [plain_constraint::report [case small.lib] [case ddc_setup_rise_worse.out] ddc setup] end
} -result {outside_ps = 4.650}

test setup-fall-worst {
    the setup deck's log with a rising D 1.05 ps inside (41 against 40 ps)
    and a falling D 3 ps outside (11 against 6 ps)
} -body {
    lindex [plain_constraint::report [case small.lib] [case ddc_setup_fall_worse.out] ddc setup] end
} -result {outside_ps = 3.000}

test hold-rise-worst {
    the hold deck's log with a rising D 4.4 ps outside (-52 against -45 ps)
    and a falling D 1 ps outside (18 against 15 ps)
} -body {
    lindex [plain_constraint::report [case small.lib] [case ddc_hold_rise_worse.out] ddc hold] end
} -result {outside_ps = 4.400}

test hold-fall-worst {
    the hold deck's log with a rising D 1.3 ps inside (-46 against -45 ps)
    and a falling D 4 ps outside (21 against 15 ps)
} -body {
    lindex [plain_constraint::report [case small.lib] [case ddc_hold_fall_worse.out] ddc hold] end
} -result {outside_ps = 4.000}

test missing-figure-of-the-kind-fails {
    a setup log without the falling D's figure fails
} -body {
    plain_constraint::report [case small.lib] [case ddc_setup_missing.out] ddc setup
} -returnCodes error -result {no figure ddc_setup_fall_ps in the bench's log}

test other-kind-of-a-log-fails {
    the setup deck's log asked for the hold figures, or for all four, names
    the hold figures as missing
} -body {
    set hold [catch {plain_constraint::report [case small.lib] [case ddc_setup_rise_worse.out] ddc hold} first]
    set all [catch {plain_constraint::report [case small.lib] [case ddc_setup_rise_worse.out] ddc} second]
    list $hold $first $all $second
} -result {1 {no figure ddc_hold_rise_ps, ddc_hold_fall_ps in the bench's log} 1 {no figure ddc_hold_rise_ps, ddc_hold_fall_ps in the bench's log}}

test unknown-kind-fails {
    a kind other than setup or hold fails
} -body {
    plain_constraint::report [case small.lib] [case agree.out] ddc clock
} -returnCodes error -result {no search of the bench has the kind clock (setup or hold)}

test script-refuses-unknown-kind {
    the post script with a kind other than setup or hold exits 1 and prints
    no figure
} -body {
    set env(SIGNOFF_DIR) $cases
    set env(SIGNOFF_CORNER) typ_1p20V_25C
    set code [catch {exec tclsh [file join $root benches plain_constraint.tcl] ddc detff} message]
    unset env(SIGNOFF_DIR) env(SIGNOFF_CORNER)
    list $code $message
} -result {1 {plain_constraint: no search of the bench has the kind detff (setup or hold)}}

test script-with-a-kind {
    the post script of the hold deck reads the hold figures of run.log
    against the project's typical Liberty
} -setup {
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plain_hold_[pid]]
    file mkdir $folder
    file copy -force [case ddc_hold_fall_worse.out] [file join $folder run.log]
} -body {
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_CORNER) typ_1p20V_25C
    set output [exec tclsh [file join $root benches plain_constraint.tcl] ddc hold]
    unset env(SIGNOFF_DIR) env(SIGNOFF_CORNER)
    set lines [split $output \n]
    list [llength $lines] [lmap line [lrange $lines 0 1] {lrange $line 0 4}] [string match "outside_ps = *" [lindex $lines end]]
} -cleanup {
    file delete -force $folder
} -result {3 {{kb_ddc_1 hold_falling rise_constraint: plain -46.0} {kb_ddc_1 hold_falling fall_constraint: plain 21.0}} 1}

cleanupTests
