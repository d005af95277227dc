package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases energy]
foreach part {corners results ngspice flop_energy} {
    source [file join $root char $part.tcl]
}

proc near {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)}]
}

# integration
test integrate-constant-over-a-window {
    a constant of 2 over 1 to 3 gives 4, with both ends between points
} -body {
    near [char::energy::integrate {0 1.5 2.5 4} {2 2 2 2} 1 3] 4
} -result 1

test integrate-window-just-past-the-run-fails {
    a window that ends a little after the last point fails
} -body {
    char::energy::integrate {0 1 2} {1 1 1} 0 2.000001
} -returnCodes error -result {time 2.000001 lies outside the run, 0 to 2}

test integrate-window-just-before-the-run-fails {
    a window that starts a little before the first point fails
} -body {
    char::energy::integrate {0 1 2} {1 1 1} -0.000001 1
} -returnCodes error -match glob -result {time -0.000001 lies outside the run*}

test integrate-empty-window-fails {
    a window that ends where it starts fails
} -body {
    char::energy::integrate {0 1 2} {1 1 1} 1 1
} -returnCodes error -match glob -result {an integration window must end after it starts*}

test integrate-positive-part-cuts-at-zero {
    from -1 to 1 over one unit only the triangle above zero counts, a
    quarter, in both directions of the crossing
} -body {
    list [near [char::energy::integrate {0 1} {-1 1} 0 1 1] 0.25] \
        [near [char::energy::integrate {0 1} {1 -1} 0 1 1] 0.25] \
        [near [char::energy::integrate {0 1} {-1 -1} 0 1 1] 0] \
        [near [char::energy::integrate {0 1} {-1 1} 0 1] 0]
} -result {1 1 1 1}

# columns
test columns-read-by-name {
    a wrdata file with one time scale gives a list for each vector
} -body {
    set columns [char::energy::read_columns [file join $cases good.txt] {v(q_a) i(v_a)}]
    list [dict get $columns time] [dict get $columns i(v_a)]
} -result {{0.0000000e+00 1.0000000e-09 2.0000000e-09} {-1.0000000e-06 -3.0000000e-06 -1.0000000e-06}}

test columns-missing-vector-fails {
    a file without a wanted vector fails
} -body {
    char::energy::read_columns [file join $cases missing_column.txt] {v(q_a) i(v_a)}
} -returnCodes error -match glob -result {*missing_column.txt: columns 'time v(q_a)', expected 'time v(q_a) i(v_a)'}

test columns-garbled-number-fails {
    a nan among the values fails with its line
} -body {
    char::energy::read_columns [file join $cases garbled.txt] {v(q_a) i(v_a)}
} -returnCodes error -match glob -result {*garbled.txt: line 3: 'nan' is not a number}

test columns-short-row-fails {
    a row with a value missing fails
} -body {
    char::energy::read_columns [file join $cases short_row.txt] {v(q_a) i(v_a)}
} -returnCodes error -match glob -result {*short_row.txt: line 3 has 2 values, 3 expected}

test columns-falling-time-fails {
    a time that goes back fails
} -body {
    char::energy::read_columns [file join $cases falling_time.txt] {v(q_a) i(v_a)}
} -returnCodes error -match glob -result {*falling_time.txt: line 4: time 1.0000000e-09 does not rise}

test columns-missing-file-fails {
    a run that wrote nothing fails
} -body {
    char::energy::read_columns [file join $cases absent.txt] {v(q_a)}
} -returnCodes error -match glob -result {cannot read *absent.txt}

# stored values
test misread-just-inside-and-just-past-the-rail-share {
    at 1.2 V a 1 read at 1.081 V and a 0 at 0.119 V stand, 1.079 V and
    0.121 V are misses
} -body {
    set times {0 1 2 3 4}
    set q {1.081 0.119 1.079 0.121 1.2}
    char::energy::misread $times $q {0 1 2 3} {1 0 1 0} 1.2
} -result {{2 1.079} {3 0.121}}

# waves and windows
test wave-times-must-rise {
    a D change placed before time 0 fails instead of writing a PWL that
    goes back in time
} -body {
    char::energy::pwl {0 0 -0.4 0 0.1 1.2}
} -returnCodes error -result {a wave's times must rise: -0.4 after 0}

test window-is-eight-cycles-from-the-first-pattern-edge {
    the window starts 0.6 ns before the third rising edge, at 1 + 2 * 3.5 ns,
    and lasts eight 3.5 ns cycles
} -body {
    char::energy::window
} -result {7.4 35.4}

test holds-end-before-d-moves {
    the first quiet window ends before D starts to fall for the second
    edge, the second one hold after that edge
} -body {
    lassign [char::energy::hold_edges] up down
    lassign [char::energy::hold_ends] first second
    set ramp [char::ramp 0.0966]
    list [expr {$first < $down - 1.3 - $ramp / 2}] [expr {$second - $down}] [expr {$up - 1.3 - $ramp / 2 > 0}]
} -result {1 1000.0 1}

# devices under test
test dut-lines-rename-every-net-but-ground {
    the kit bench's flip-flop gets the design's nets, the load stays out
} -body {
    char::energy::dut_lines [file join $root benches kit_flop.sp] kit
} -result {{xdut_kit q_kit qn_kit clk_kit d_kit vdd_kit vdd_kit 0 sg13g2_dfrbp_1}}

test dut-lines-of-a-bench-without-a-device-fail {
    a bench whose only instance is the load fails
} -setup {
    set path [makeFile "* title\nxload qload qbload clk q vddload 0 kb_detff_1\n.end\n" no_dut.sp]
} -body {
    char::energy::dut_lines $path a
} -cleanup {
    removeFile no_dut.sp
} -returnCodes error -match glob -result {*no_dut.sp: no device under test}

test dut-lines-without-a-clock-fail {
    a device under test with no net clk fails
} -setup {
    set path [makeFile "* title\nxdut q qb ck d vdd 0 kb_detff_1\n.end\n" no_clk.sp]
} -body {
    char::energy::dut_lines $path a
} -cleanup {
    removeFile no_clk.sp
} -returnCodes error -match glob -result {*no_clk.sp: the device under test has no net clk}

# Figures from made-up columns: a supply drawing 1 uA throughout gives
# 1 uA * 3.5 ns * 1.2 V = 4.2 fJ a cycle, D's source driving 2 uA into its
# pin 8.4 fJ, and CLK's source taking 1 uA back nothing.
proc made_columns {kind q_of current} {
    set names [list time v(q_a) v(clk_a) v(d_a) i(v_a) i(vclk_a) i(vd_a)]
    set columns [dict create]
    foreach name $names {dict set columns $name {}}
    set stop [expr {$kind eq "pattern" ? 40.0 : [lindex [char::energy::hold_ends] end]}]
    set step [expr {$kind eq "pattern" ? 0.05 : 1.0}]
    for {set k 0} {$k * $step <= $stop + 1e-9} {incr k} {
        set t [expr {$k * $step}]
        dict lappend columns time [expr {$t * 1e-9}]
        dict lappend columns v(q_a) [{*}$q_of $t]
        dict lappend columns v(clk_a) 0
        dict lappend columns v(d_a) [expr {$kind eq "hold" ? [{*}$q_of $t] : 0}]
        dict lappend columns i(v_a) $current
        dict lappend columns i(vclk_a) 1e-6
        dict lappend columns i(vd_a) [expr {$kind eq "hold" ? -1e-10 : -2e-6}]
    }
    if {$kind eq "hold"} {
        dict set columns time [lreplace [dict get $columns time] end end [expr {$stop * 1e-9}]]
    }
    return $columns
}

# Q of the pattern, changing 0.3 ns after each edge; "bad" makes one cycle wrong
proc pattern_q {bad t} {
    set value 0
    foreach edge [char::energy::edges] stored [char::energy::values] {
        if {$t > $edge + 0.3} {set value $stored}
    }
    if {$bad ne "" && abs($t - $bad) < 0.5} {set value [expr {1 - $value}]}
    return [expr {1.2 * $value}]
}

proc hold_q {t} {
    lassign [char::energy::hold_edges] up down
    return [expr {$t > $up + 0.3 && $t < $down + 0.3 ? 1.2 : 0}]
}

test figures-of-made-up-runs {
    4.2 fJ of supply and 8.4 fJ of inputs a cycle, leakage 1.2 nW plus the
    0.12 nW that D at 1.2 V feeds into its pin while 1 is held
} -body {
    set figures [char::energy::figures a 1.2 [made_columns pattern {pattern_q ""} -1e-6] [made_columns hold hold_q -1e-9]]
    lmap name {energy_fj input_fj leakage_1_nw leakage_0_nw} {format %.4f [dict get $figures $name]}
} -result {4.2000 8.4000 1.3200 1.2000}

test figures-fail-on-a-wrong-cycle {
    Q wrong at one read of the pattern fails
} -body {
    set edges [char::energy::edges]
    set bad [expr {[lindex $edges 6] - 0.7}]
    char::energy::figures a 1.2 [made_columns pattern [list pattern_q $bad] -1e-6] [made_columns hold hold_q -1e-9]
} -returnCodes error -match glob -result {a: Q is wrong at 2.13e-08 *}

test figures-fail-on-a-lost-hold {
    a held 1 that decays to 0 fails
} -body {
    char::energy::figures a 1.2 [made_columns pattern {pattern_q ""} -1e-6] [made_columns hold {apply {t {return 0}}} -1e-9]
} -returnCodes error -match glob -result {a: the held 1 was lost*}

test figures-fail-on-a-short-run {
    a pattern run that stops before the window ends fails
} -body {
    set columns [made_columns pattern {pattern_q ""} -1e-6]
    set short [dict create]
    dict for {name values} $columns {
        dict set short $name [lrange $values 0 [expr {int(34.0 / 0.05)}]]
    }
    char::energy::figures a 1.2 $short [made_columns hold hold_q -1e-9]
} -returnCodes error -match glob -result {time * lies outside the run*}

cleanupTests
