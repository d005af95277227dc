namespace eval char::compare {
    # the three designs, the bench that times each and the figures it must
    # print; the kit flip-flop's high time comes from a second bench
    variable designs {
        detff {bench detff_timing figures {tsu_ns th_ns tcw_ns tpq_ns}}
        kit   {bench kit_flop     figures {tsu_ns th_ns tpq_ns} width kit_flop_width}
        etff  {bench etff_timing  figures {tsu_ns th_ns tcw_ns tpq_ns}}
    }
}

# The high time of the width bench added to the figures of the bench it
# extends. The width bench repeats that bench's searches, so each figure
# that both print must be the same.
proc char::compare::with_width {figures path} {
    set names [concat [dict keys $figures] tcw_ns]
    set width [bench_figures $path $names]
    dict for {name value} $figures {
        if {[dict get $width $name] != $value} {
            error "$path: $name is [dict get $width $name] where the bench it extends printed $value"
        }
    }
    return [dict merge $figures [list tcw_ns [dict get $width tcw_ns]]]
}

# The figures that a bench echoed as "name = number" in its run log. A
# wanted figure that is missing, repeated or not a number fails.
proc char::compare::bench_figures {path wanted} {
    set found [dict create]
    set number 0
    foreach line [split [char::read_text $path] \n] {
        incr number
        if {![regexp {^([a-z0-9_]+) = (.*)$} [string trim $line] -> name value]} {continue}
        if {$name ni $wanted} {continue}
        if {[dict exists $found $name]} {error "$path: line $number repeats $name"}
        if {![char::is_number $value]} {error "$path: line $number: $name is not a number ('$value')"}
        dict set found $name $value
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {error "$path: no figure $name"}
    }
    return $found
}

# The least period, ns. A DET-FF design needs its high time and, in the
# low phase, Q of one stage at the next stage's setup, unless its hold is
# longer: tcw + tsu + max(th, tpQ). An edge flip-flop needs setup and CLK
# to Q in one cycle: tsu + tpQ.
proc char::compare::period {kind figures} {
    foreach name {tsu_ns th_ns tpq_ns} {
        if {![dict exists $figures $name]} {error "the $kind period needs $name"}
    }
    set tsu [dict get $figures tsu_ns]
    set th [dict get $figures th_ns]
    set tpq [dict get $figures tpq_ns]
    switch -- $kind {
        dual {
            if {![dict exists $figures tcw_ns]} {error "the dual period needs tcw_ns"}
            return [expr {[dict get $figures tcw_ns] + $tsu + max($th, $tpq)}]
        }
        edge {return [expr {$tsu + $tpq}]}
        default {error "unknown period kind $kind (known: dual, edge)"}
    }
}

# Rows of the function table whose Q, a fraction of VDD, differs by more
# than a tenth between the reference bench's log and the derived one's. A
# missing or garbled row fails.
proc char::compare::table_misses {reference derived} {
    set rows {q1 q2 q3 q4 q5 q6 q7}
    set a [bench_figures $reference $rows]
    set b [bench_figures $derived $rows]
    set misses {}
    foreach row $rows {
        if {abs([dict get $a $row] - [dict get $b $row]) > 0.1} {
            lappend misses "$row [dict get $b $row] where the reference has [dict get $a $row]"
        }
    }
    return $misses
}

# Bench lines that the derived bench may change: the title, comments, the
# devices under test (every x line but the load) and the pass ends of the
# search brackets. All other lines must match in order.
proc char::compare::shared_lines {text} {
    set kept {}
    foreach line [lrange [split $text \n] 1 end] {
        set bare [string trim $line]
        if {$bare eq "" || [string match {\**} $bare]} {continue}
        if {[regexp -nocase {^x} $bare] && ![regexp -nocase {^xload\s} $bare]} {continue}
        if {[regexp {^let pass_a = } $bare]} {continue}
        lappend kept $bare
    }
    return $kept
}

# the first line at which a derived bench departs from its reference, or ""
proc char::compare::departure {reference derived} {
    set a [shared_lines [char::read_text $reference]]
    set b [shared_lines [char::read_text $derived]]
    foreach x $a y $b {
        if {$x ne $y} {return "'$y' where $reference has '$x'"}
    }
    return ""
}

# every figure of one corner: timing from the sign-off command's run logs
# under spec, energy and leakage from char/flop_energy.tcl
proc char::compare::corner_figures {spec corner energy} {
    variable designs
    set result [dict create]
    dict for {name design} $designs {
        set log [file join $spec [dict get $design bench] $corner run.log]
        set figures [bench_figures $log [dict get $design figures]]
        if {[dict exists $design width]} {
            set figures [with_width $figures [file join $spec [dict get $design width] $corner run.log]]
        }
        set kind [expr {$name eq "kit" ? "edge" : "dual"}]
        dict set figures period_ns [period $kind $figures]
        if {![dict exists $energy $name]} {error "no energy figures of $name at $corner"}
        set figures [dict merge $figures [dict get $energy $name]]
        dict set figures edp_fj_ns [expr {[dict get $figures energy_fj] * [dict get $figures tpq_ns]}]
        dict set result $name $figures
    }
    return $result
}

# run as a script: the table's figures at each corner given
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set here [file dirname [file normalize [info script]]]
    foreach part {corners results ngspice flop_energy} {source [file join $here $part.tcl]}
    if {[llength $argv] < 2} {
        puts stderr "detff_compare: usage: detff_compare.tcl SPEC_FOLDER CORNER ..."
        exit 1
    }
    set root [file dirname $here]
    set spec [lindex $argv 0]
    foreach {reference derived} {detff_timing etff_timing detff_table etff_table} {
        set departure [char::compare::departure [file join $root benches $reference.sp] [file join $root benches $derived.sp]]
        if {$departure ne ""} {
            puts stderr "detff_compare: benches/$derived.sp departs from benches/$reference.sp: $departure"
            exit 1
        }
    }
    set names {tsu_ns th_ns tcw_ns tpq_ns period_ns energy_fj input_fj edp_fj_ns leakage_1_nw leakage_0_nw}
    puts [format "%-16s %-6s %s" corner design [join [lmap name $names {format %14s $name}] ""]]
    foreach corner [lrange $argv 1 end] {
        if {[catch {
            set misses [char::compare::table_misses [file join $spec detff_table $corner run.log] [file join $spec etff_table $corner run.log]]
            if {[llength $misses] > 0} {error "the combination misses rows of Table 1 at $corner: [join $misses {, }]"}
            set energy [char::energy::run $corner $root]
            set figures [char::compare::corner_figures $spec $corner $energy]
        } message]} {
            puts stderr "detff_compare: $message"
            exit 1
        }
        dict for {name values} $figures {
            set cells {}
            foreach key $names {
                if {[dict exists $values $key]} {
                    lappend cells [format %14.4f [dict get $values $key]]
                } else {
                    lappend cells [format %14s -]
                }
            }
            puts [format "%-16s %-6s %s" $corner $name [join $cells ""]]
        }
        puts "$corner: the combination stores as kb_detff_1 in rows 1 to 7 of Table 1"
    }
}
