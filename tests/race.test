package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches detff_race.sp]
set cell [file join $root tests cases sim race_cell.sp]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] race_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The bench with the stand-in cell after its title line, run in a folder of
# its own. Delays are in ps, and close is the CLK level, as a fraction of
# VDD, at which F's latch closes. Returns the figures that it printed.
proc race {name args} {
    set values [dict create tc 60 tce 40 te1 100 te2 130 teb 150 tf 20 tfb 30 \
        close 0.7795 rise_first 1 moving 1 \
        tfb2 30 tcd 100 tw 20 fb_rise_first 1 cut 0 stuck -1]
    foreach {key value} $args {
        if {![dict exists $values $key]} {error "no parameter $key"}
        dict set values $key $value
    }
    set line ".param"
    dict for {key value} $values {
        if {$key in {close rise_first moving fb_rise_first cut stuck}} {
            append line " $key=[expr {$key eq "close" ? $value * 1.2 : $value}]"
        } else {
            append line " $key=${value}p"
        }
    }
    set lines [split [read_text $::bench] \n]
    set deck [join [list [lindex $lines 0] $line [read_text $::cell] {*}[lrange $lines 1 end]] \n]
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach {file text} [list deck.sp $deck .spiceinit "set num_threads=1\n"] {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    catch {exec bash -c "cd [list $folder] && ngspice -b deck.sp > ngspice.out 2>&1"}
    set output [read_text [file join $folder ngspice.out]]
    if {![regexp -line {^start_a\s+=} $output]} {
        error "$name: ngspice did not run the bench: [string range $output end-500 end]"
    }
    set figures [dict create]
    foreach text [split $output \n] {
        if {[regexp {^((?:ce|w)_\w+_ps) = (\S*)$} $text -> key value]} {dict set figures $key $value}
    }
    return $figures
}

# Each figure as expected, or its value, or none where it was not printed.
# The stand-in's slave switch acts at a time step, so E crosses 50% 7 ps
# after its line's delay (10 ps RC) to within 3 ps. The match margins are
# held to 1 ps. F closes 45 ps ahead of CLK's 50% point unless set, so the
# first change that it misses is 40 ps ahead of that point in both groups.
proc within {figures cut match} {
    compare $figures {ce_cut_margin_ps ce_match_margin_ps} [list $cut $match]
}

# The W figures in the same way. F's latch switch acts at a time step, so
# F moves up to 4 ps after its line's delay and the close margin is held to
# 4 ps. The open margin comes from lines alone and is held to 1 ps.
proc within_w {figures close open} {
    compare $figures {w_close_margin_ps w_open_margin_ps} [list $close $open] {4 1}
}

proc compare {figures keys values {tolerances {3 1}}} {
    set result {}
    foreach key $keys expected $values tolerance $tolerances {
        if {![dict exists $figures $key]} {
            lappend result none
            continue
        }
        set value [dict get $figures $key]
        if {$expected ne "none" && [string is double -strict $value] && abs($value - $expected) <= $tolerance} {
            lappend result $expected
        } else {
            lappend result $value
        }
    }
    return $result
}

# least of the two directions and of the two stacks
test race-base {
    E rises 100 ps and falls 130 ps after CLK, C rises 60 ps after it; CE
    opens 40 ps after the falling edge, C 60 ps, F settled 33 ps after D
} -body {
    within [race base] 47 47
} -result {47 47}

test race-other-order {
    E rises later than it falls and C opens before CE, so both least
    figures come from the other side
} -body {
    within [race other_order tc 50 tce 60 te1 110 te2 130 rise_first 0] 57 57
} -result {57 57}

test race-eb-first {
    EB moves before E, and the cut margin is still taken from E, which alone
    of the two drives the stacks
} -body {
    within [race eb_first teb 80] 47 47
} -result {47 47}

test race-cut-by-ce {
    CE falls after C rises, so the cut runs from CE
} -body {
    within [race cut_by_ce tce 70] 37 67
} -result {37 67}

# the sweep must hold the last change that F takes
test race-first-change-taken {
    F closes 55 ps ahead of CLK, just after the first change of the first group
} -body {
    within [race first_taken close [expr {0.5 + 55.0 / 161}]] 47 57
} -result {47 57}

test race-first-change-missed {
    F closes 65 ps ahead of CLK, before the first change of the first group,
    so the sweep holds no taken change and no match margin is printed
} -body {
    within [race first_missed close [expr {0.5 + 65.0 / 161}]] 47 none
} -result {47 none}

test race-last-change-missed {
    F closes 15 ps ahead of CLK, so the second group misses only its last change
} -body {
    within [race last_missed close [expr {0.5 + 15.0 / 161}]] 47 17
} -result {47 17}

test race-every-change-taken {
    F closes 5 ps ahead of CLK, after the second group's last change, so no
    match margin is printed
} -body {
    within [race every_taken close [expr {0.5 + 5.0 / 161}]] 47 none
} -result {47 none}

test race-f-not-settled {
    F lags D by 1.2 ns, so it still shows the new value of the cycle before
    when D changes, and no match margin is printed
} -body {
    within [race not_settled tf 1200] 47 none
} -result {47 none}

# a node that does not move voids the run
test race-ce-still {
    CE never moves, so its measures fail and nothing is printed
} -body {
    within [race ce_still moving 0] none none
} -result {none none}

test race-fb-still {
    FB does not follow F within the run, so the open delay fails and
    nothing is printed
} -body {
    within [race fb_still tfb 200000] none none
} -result {none none}

# W of kb_detffw_1: W falls tw after CLK rises, while F moves 45 ps after it
# plus its line's delay, E 7 ps after its line's delay and EB after teb. W
# opens tcd + tw after CLK falls, and F has settled 7 ps ahead of the edge at
# the first change that it misses, so the open margin is tcd + tw + 7 ps.
test race-w-base {
    F moves first at the rising edge, 65 ps after CLK, and W opens 120 ps
    after the falling edge
} -body {
    within_w [race w_base] 45 127
} -result {45 127}

test race-w-e-rises-first {
    E rises 37 ps and falls 47 ps after CLK, ahead of F, so the least close
    margin is the extra cycle where E rises
} -body {
    within_w [race w_e_rises te1 30 te2 40] 17 127
} -result {17 127}

test race-w-e-falls-first {
    E falls 37 ps and rises 47 ps after CLK, so the least close margin is
    the extra cycle where E falls
} -body {
    within_w [race w_e_falls te1 30 te2 40 rise_first 0] 17 127
} -result {17 127}

test race-w-eb-first {
    EB moves 27 ps after CLK, ahead of E and F, and the close margin runs to it
} -body {
    within_w [race w_eb_first teb 20] 7 127
} -result {7 127}

test race-w-fb-first {
    FB moves 145 ps after CLK, 8 ps ahead of F, and E later still, so the
    close margin runs to FB; F settles 70 ps after the edge
} -body {
    within_w [race w_fb_first tf 108 tfb 100 tfb2 100 te1 200 te2 230 teb 250] 125 50
} -result {125 50}

test race-w-close-above-zero {
    W falls 60 ps after CLK, 5 ps ahead of F
} -body {
    within_w [race w_close_above tw 60] 5 167
} -result {5 167}

test race-w-close-below-zero {
    W falls 70 ps after CLK, 5 ps after F moves
} -body {
    within_w [race w_close_below tw 70] -5 177
} -result {-5 177}

# FB lags F by 80 ps, so F settles 48 ps after the edge at the first change
# that it misses
test race-w-open-above-zero {
    W opens 53 ps after the falling edge
} -body {
    within_w [race w_open_above tfb 80 tfb2 80 tcd 33] 45 5
} -result {45 5}

test race-w-open-below-zero {
    W opens 43 ps after the falling edge
} -body {
    within_w [race w_open_below tfb 80 tfb2 80 tcd 23] 45 -5
} -result {45 -5}

test race-w-open-fb-falls-late {
    FB falls 50 ps after F, so the second group's F settles 15 ps after the
    edge and sets the open margin
} -body {
    within_w [race w_fb_falls tfb2 50] 45 105
} -result {45 105}

test race-w-open-fb-rises-late {
    FB rises 50 ps after F, so the first group sets the open margin
} -body {
    within_w [race w_fb_rises tfb2 50 fb_rise_first 0] 45 105
} -result {45 105}

test race-w-cd-cut {
    Cd held at 0 V opens W with CLK alone, 20 ps after the falling edge,
    while F settles 48 ps after it
} -body {
    within_w [race w_cd_cut tfb 80 tfb2 80 cut 1] 45 -28
} -result {45 -28}

# a W that does not move prints neither W figure
test race-w-never-opens {
    W stays at 0
} -body {
    within_w [race w_never_opens stuck 0] none none
} -result {none none}

test race-w-never-closes {
    W stays at 1
} -body {
    within_w [race w_never_closes stuck 1] none none
} -result {none none}

file delete -force $scratch
cleanupTests
