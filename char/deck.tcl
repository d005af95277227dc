namespace eval char {
    # quiet time before each measured edge, and the lead-in, ns
    variable gap 1.0
    variable lead 0.2

    # Largest time step, ns. A fast output under a slow input ramp needs it:
    # steps of a fiftieth of the ramp put a 57 ps transition 10 ps too slow.
    variable max_step 0.01

    # what a delay deck measures in each window: delay, output slew, supply
    # charge, input charge, leakage current before the edge, final level
    variable measures {d s q c l v}
}

proc char::net {pin} {
    if {$pin eq "VSS"} {return 0}
    return [string tolower $pin]
}

# settling window after a measured edge, ns: long enough for the slowest
# output of the group to come within 1% of its rail at the heaviest load
proc char::window {slew load} {
    return [expr {1.0 + 2.0 * [ramp $slew] + 100.0 * $load}]
}

# Events of one delay transient: a list of {time pin from to duration}, and
# the measured windows as {start pin input_edge output_edge side}. Every
# side state of the arc gets an input rise and an input fall.
proc char::arc_events {spec slew load} {
    variable gap
    variable lead
    set pin [dict get $spec pin]
    set positive [expr {[dict get $spec sense] eq "positive_unate"}]
    set level [dict get $spec init]
    if {[dict get $level $pin] != 0} {error "arc from $pin must start with $pin at 0"}
    set rises [dict get $spec rise]
    set falls [dict get $spec fall]
    set fast [ramp [lindex $char::slews 0]]
    set ramp [ramp $slew]
    set win [window $slew $load]

    set events {}
    set windows {}
    set t $lead
    set count [expr {max([llength $rises], [llength $falls])}]
    for {set k 0} {$k < $count} {incr k} {
        set rise_side [lindex $rises [expr {$k % [llength $rises]}]]
        set fall_side [lindex $falls [expr {$k % [llength $falls]}]]
        foreach edge {rise fall} {
            set out [expr {$positive == ($edge eq "rise") ? "rise" : "fall"}]
            set side [expr {$out eq "rise" ? $rise_side : $fall_side}]
            set moved 0
            dict for {other value} $side {
                if {$other eq $pin} {error "side state of $pin names $pin itself"}
                if {![dict exists $level $other]} {error "side pin $other has no initial level"}
                if {[dict get $level $other] != $value} {
                    lappend events [list $t $other [dict get $level $other] $value $fast]
                    dict set level $other $value
                    set moved 1
                }
            }
            if {$moved} {set t [expr {$t + $fast}]}
            set t [expr {$t + $gap}]
            set to [expr {$edge eq "rise" ? 1 : 0}]
            lappend events [list $t $pin [dict get $level $pin] $to $ramp]
            dict set level $pin $to
            lappend windows [list $t $pin $edge $out $k]
            set t [expr {$t + $win}]
        }
    }
    return [dict create events $events windows $windows stop [expr {$t + $gap}] window $win]
}

# PWL breakpoints of one input, as {time level} pairs
proc char::breakpoints {events pin initial} {
    set points [list [list 0 $initial]]
    foreach event $events {
        lassign $event t who from to duration
        if {$who ne $pin} {continue}
        lappend points [list $t $from] [list [expr {$t + $duration}] $to]
    }
    return $points
}

# the suffix of a window's measures: input edge and side state, as r_0
proc char::window_tag {window} {
    lassign $window t0 who edge oedge k
    return [string index $edge 0]_$k
}

# the figures a delay deck echoes at each point, one set a measured window
proc char::arc_fields {spec} {
    variable measures
    set fields {}
    foreach window [dict get [arc_events $spec [lindex $char::slews 0] [lindex $char::loads 0]] windows] {
        foreach quantity $measures {lappend fields ${quantity}_[window_tag $window]}
    }
    return $fields
}

proc char::format_time {ns} {
    return [format %.6gn $ns]
}

# One deck for one arc of one cell at one corner: the grid is looped inside a
# single ngspice process with alterparam and reset, because loading the
# PSP103 models costs far more than a small transient.
proc char::arc_deck {cellname arcname cornername netlist} {
    variable slews
    variable loads
    variable slew_low
    variable slew_high
    variable delay_level
    check_index slew $slews 7
    check_index load $loads 7
    set cell [cell $cellname]
    set spec [dict get $cell arcs $arcname]
    set corner [corner $cornername]
    set vdd [dict get $corner vdd]
    set pin [dict get $spec pin]
    set out [dict get $spec output]
    set inputs [dict get $cell inputs]

    # same breakpoint count at every point, so the netlist holds parameters
    set sample [arc_events $spec [lindex $slews 0] [lindex $loads 0]]
    set lines [list "* $cellname $arcname at $cornername"]
    lappend lines {*}[model_lines $cornername]
    lappend lines ".include $netlist"
    set params [list "vdd=$vdd" "cload=[lindex $loads 0]p"]
    foreach input $inputs {
        set points [breakpoints [dict get $sample events] $input [dict get $spec init $input]]
        set pwl {}
        set n 0
        foreach point $points {
            lassign $point t level
            set name t_[string tolower $input]_$n
            lappend params "$name=[format_time $t]"
            lappend pwl "{$name}" [expr {$level ? "{vdd}" : 0}]
            incr n
        }
        lappend lines "vin_[net $input] [net $input] 0 pwl([join $pwl])"
    }
    lappend lines ".param [join $params]"
    lappend lines "vsupply vdd 0 {vdd}"
    set nodes {}
    foreach port [dict get $cell ports] {lappend nodes [net $port]}
    lappend lines "xdut [join $nodes] $cellname"
    lappend lines "cload [net $out] 0 {cload}"

    lappend lines ".control" "set num_threads=1"
    set mid [expr {$delay_level * $vdd}]
    set low [expr {$slew_low * $vdd}]
    set high [expr {$slew_high * $vdd}]
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            set slew [lindex $slews $i]
            set load [lindex $loads $j]
            set plan [arc_events $spec $slew $load]
            foreach input $inputs {
                set n 0
                foreach point [breakpoints [dict get $plan events] $input [dict get $spec init $input]] {
                    lappend lines "alterparam t_[string tolower $input]_$n=[format_time [lindex $point 0]]"
                    incr n
                }
            }
            lappend lines "alterparam cload=${load}p" "reset"
            set stop [dict get $plan stop]
            lappend lines "tran [format_time [expr {$stop / 1000.0}]] [format_time $stop] 0 [format_time $char::max_step]"
            set echo "kbchar point $i $j"
            set win [dict get $plan window]
            foreach window [dict get $plan windows] {
                lassign $window t0 who edge oedge
                set tag [window_tag $window]
                set start [format_time $t0]
                set end [format_time [expr {$t0 + $win}]]
                set quiet [format_time [expr {$t0 - 0.5 * $char::gap}]]
                set first [expr {$oedge eq "rise" ? $low : $high}]
                set second [expr {$oedge eq "rise" ? $high : $low}]
                set o [net $out]
                lappend lines \
                    "meas tran d_$tag trig v([net $who]) val=$mid td=$start $edge=1 targ v($o) val=$mid td=$start $oedge=1" \
                    "meas tran s_$tag trig v($o) val=$first td=$start $oedge=1 targ v($o) val=$second td=$start $oedge=1" \
                    "meas tran q_$tag integ i(vsupply) from=$start to=$end" \
                    "meas tran c_$tag integ i(vin_[net $who]) from=$start to=$end" \
                    "meas tran l_$tag avg i(vsupply) from=$quiet to=$start" \
                    "meas tran v_$tag find v($o) at=$end"
                foreach quantity $char::measures {
                    append echo " ${quantity}_$tag=\$&${quantity}_$tag"
                }
            }
            lappend lines "echo \"$echo\""
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# title, models, netlist and input sources of a leakage deck, with the
# parameters and node seeds of its first state
proc char::leakage_opening {cellname cornername netlist} {
    set cell [cell $cellname]
    set vdd [dict get [corner $cornername] vdd]
    set states [dict get $cell leakage]
    if {[llength $states] == 0} {error "cell $cellname lists no leakage state"}
    set first [lindex $states 0]
    foreach state $states {
        if {[lsort [dict keys [dict get $state nodes]]] ne [lsort [dict keys [dict get $first nodes]]]} {
            error "leakage states of $cellname seed different nodes"
        }
    }

    set lines [list "* $cellname leakage at $cornername"]
    lappend lines {*}[model_lines $cornername]
    lappend lines ".include $netlist"
    set params [list "vdd=$vdd"]
    foreach input [dict get $cell inputs] {
        lappend params "level_[net $input]=[dict get $first inputs $input]"
        lappend lines "vin_[net $input] [net $input] 0 {level_[net $input]*vdd}"
    }
    set seeds {}
    dict for {node level} [dict get $first nodes] {
        set name seed_[string tolower $node]
        lappend params "$name=$level"
        lappend seeds "v([probe $cell $node])={$name*vdd}"
    }
    return [list $cell $states $lines $params $seeds]
}

# One deck for the leakage of every listed state, each an operating point
# whose stored nodes are seeded by .nodeset. Every source is read, because
# the gate current that an input at VDD draws from its driver is leakage of
# the cell too.
proc char::leakage_deck {cellname cornername netlist} {
    lassign [leakage_opening $cellname $cornername $netlist] cell states lines params seeds
    lappend lines ".param [join $params]"
    if {[llength $seeds] > 0} {lappend lines ".nodeset [join $seeds]"}
    lappend lines "vsupply vdd 0 {vdd}"
    set nodes {}
    foreach port [dict get $cell ports] {lappend nodes [net $port]}
    lappend lines "xdut [join $nodes] $cellname"

    lappend lines ".control" "set num_threads=1"
    set k 0
    foreach state $states {
        lappend lines {*}[state_lines $cell $state]
        lappend lines "reset" "op" "let supply_$k = -i(vsupply)"
        set echo "kbchar leakage $k supply=\$&supply_$k"
        foreach input [dict get $cell inputs] {
            set name input_[net $input]_$k
            lappend lines "let $name = -i(vin_[net $input])"
            append echo " in_[net $input]=\$&$name"
        }
        dict for {pin spec} [dict get $cell pins] {
            set name out_[string tolower $pin]_$k
            lappend lines "let $name = v([net $pin])"
            append echo " [string tolower $pin]=\$&$name"
        }
        lappend lines "echo \"$echo\""
        incr k
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# a net of the cell as the deck names it: ports are top nets, others inner
proc char::probe {cell node} {
    if {$node in [dict get $cell ports]} {return [net $node]}
    return xdut.[string tolower $node]
}

# the input levels and node seeds of one leakage state, as alterparam lines
proc char::state_lines {cell state} {
    set lines {}
    foreach input [dict get $cell inputs] {
        lappend lines "alterparam level_[net $input]=[dict get $state inputs $input]"
    }
    dict for {node level} [dict get $state nodes] {
        lappend lines "alterparam seed_[string tolower $node]=$level"
    }
    return $lines
}
