namespace eval char {
    # the constraint grid: three of the kit's constraint slews, ns
    variable constraint_slews {0.0186 0.51636 2.5074}

    # Q is late when it crosses 50% after this many times its nominal delay
    variable push_out 1.1

    # an output within this share of VDD of its rail has settled, or stood
    variable stand_share 0.1

    # first bracket of each search and the half width of a bracket around
    # the neighbour's result, ns
    variable first_brackets {setup {-0.1 0.3} hold {-0.1 0.3} high {0.05 0.45} low {0.05 0.45}}
    variable neighbour_halfwidth 0.064

    # A bracket around the neighbour's result is widened to this share of
    # the change of input ramp between the two points, where that is more.
    variable ramp_share 0.1

    # Half width of a bracket around a point predicted from the row before,
    # ns, and at least this many times the resolution at the prediction.
    variable planar_halfwidth 0.016
    variable planar_resolutions 4

    # Searches stop at 0.5 ps or 1% of the constraint, whichever is more.
    # A result is the passing end of its last bracket, so the stop adds up
    # to itself to every constraint.
    variable search_resolution 0.0005
    variable search_share 0.01

    # least spacing of two breakpoints of a wave, ns
    variable epsilon 1e-6

    # Largest time step of a setup or pulse width trial, ns. Against 10 ps,
    # 50 ps moved the slow corner's setup and pulse width boundaries of the
    # kb_detff_1 schematic by at most 5 ps for a third of the CPU time.
    variable search_step 0.05

    # Largest time step of a hold trial, ns. The 50 ps step left the
    # extracted kb_detff_1's hold of a falling D at the first entry 1.2 ps
    # (typical) and 2.7 ps (slow corner) above that at 25 ps, while 10 ps
    # moved it by no more than another 0.7 ps.
    variable hold_step 0.025

    # A trial that stops with "Timestep too small" runs again at these
    # fractions of its largest step; with 10 ps, one slow clock fall of
    # kb_detff_1 stopped on its first breakpoint and passed at 7 ps.
    variable retry_steps {0.7 0.5}

    # Each delay trial after the first of its slew runs at a largest step
    # of a fortieth of the least output transition at the next lighter
    # load. Against 10 ps throughout, this moved no delay, transition or
    # energy of kb_detff_1 at the slow corner by more than 0.8%, where a
    # twentieth moved the energies at 300 fF by up to 2.4%.
    variable transition_steps 40

    # Share of the flop's settling time for the load that a delay window
    # waits after the clock's ramp and the flop's wait, and share of that
    # wait away from the lightest load. The energy takes out the load's
    # charge up to the window's end, not a whole swing, so the part of the
    # output's tail that the window leaves out drops from both. At the
    # lightest load, which also gives the inputs' capacitance, the whole
    # wait stays: over 1.2 ns CLK's fall capacitance lost 1.8%.
    variable clock_settle_share 0.4

}

# settling window after the start of a clock edge, ns
proc char::flop_window {flop slew load} {
    return [expr {[dict get $flop wait] + 2.0 * [ramp $slew] + [dict get $flop settle] * $load}]
}

# waves

# A wave is a list of {time share} breakpoints, the share of VDD. An edge
# is a straight ramp centred on its 50% time; a later edge must start after
# the last breakpoint.
proc char::wave_edge {wave middle to duration} {
    variable epsilon
    set start [expr {$middle - $duration / 2.0}]
    lassign [lindex $wave end] last level
    if {$start < $last + $epsilon} {
        error "an edge at [format %.6g $middle] ns starts before the wave's last breakpoint at [format %.6g $last] ns"
    }
    lappend wave [list $start $level] [list [expr {$middle + $duration / 2.0}] $to]
    return $wave
}

# A pulse to the other level and back with 50% times middle and
# middle + width, whose two ramps are superposed as the sign-off command
# superposes input edges: narrower than its ramp, the pulse stops at
# width/ramp of the swing.
proc char::wave_pulse {wave middle width duration} {
    variable epsilon
    lassign [lindex $wave end] last level
    set start [expr {$middle - $duration / 2.0}]
    if {$start < $last + $epsilon} {
        error "a pulse at [format %.6g $middle] ns starts before the wave's last breakpoint at [format %.6g $last] ns"
    }
    set share [expr {min(1.0, max(0.0, $width) / $duration)}]
    set top [expr {$level + (1 - 2 * $level) * $share}]
    set times [list $start [expr {$start + $share * $duration}] \
        [expr {$middle + max(0.0, $width) + $duration / 2.0 - $share * $duration}] \
        [expr {$middle + max(0.0, $width) + $duration / 2.0}]]
    set previous $last
    foreach time $times share [list $level $top $top $level] {
        set time [expr {max($time, $previous + $epsilon)}]
        lappend wave [list $time $share]
        set previous $time
    }
    return $wave
}

# plans

# the pins of a flop that carry the load: its outputs, its warning and its
# corrected output
proc char::flop_loaded {flop} {
    set pins [dict keys [dict get $flop outputs]]
    foreach key {warning correction} {
        if {[dict exists $flop $key]} {lappend pins [dict get $flop $key]}
    }
    return $pins
}

# the levels of those pins with the stored value IQ, the warning WARNING
# and the corrected value IC, which is IQ unless given
proc char::flop_levels {flop iq warning {ic ""}} {
    if {$ic eq ""} {set ic $iq}
    set levels {}
    dict for {out inverted} [dict get $flop outputs] {dict set levels $out [expr {$iq ^ $inverted}]}
    if {[dict exists $flop warning]} {dict set levels [dict get $flop warning] $warning}
    if {[dict exists $flop correction]} {dict set levels [dict get $flop correction] $ic}
    return $levels
}

# An empty plan: the waves start at the given levels, and state holds the
# stored values that seed the internal nets.
proc char::new_plan {flop clk d ir iq f load vdd} {
    set clock [dict get $flop clock]
    set data [dict get $flop data]
    return [dict create \
        waves [dict create $clock [list [list 0 $clk]] $data [list [list 0 $d]]] \
        state [list $clk $d $ir $iq $f] load $load vdd $vdd \
        loaded [lmap pin [flop_loaded $flop] {net $pin}] stop 0 step $char::max_step measures {} checks {}]
}

proc char::add_measure {planvar name text} {
    upvar 1 $planvar plan
    dict lappend plan measures [list $name $text]
}

# whether PIN is the corrected output of a flop
proc char::is_correction {flop pin} {
    return [expr {[dict exists $flop correction] && [dict get $flop correction] eq $pin}]
}

# the non-inverted output of a flop, which the constraints watch
proc char::flop_output {flop} {
    dict for {pin inverted} [dict get $flop outputs] {
        if {!$inverted} {return $pin}
    }
    error "the flop has no output that is not inverted"
}

# A check that PIN moves to LEVEL after the clock's 50% time AT and has
# settled by END. With no nominal delay the plan measures that delay;
# with one, and BOUNDED, it also asks for the level at AT plus push_out
# times the delay.
proc char::check_moves {planvar name pin level at end nominal vdd {bounded 1}} {
    upvar 1 $planvar plan
    variable push_out
    set direction [expr {$level ? "rise" : "fall"}]
    set mid [expr {$char::delay_level * $vdd}]
    if {$nominal eq ""} {
        add_measure plan n_$name "trig at=[spice_time $at] targ v([net $pin]) val=$mid td=[spice_time $at] $direction=1"
    } elseif {$bounded} {
        if {![dict exists $nominal $name]} {error "no nominal delay of check $name"}
        set late [expr {$at + $push_out * [dict get $nominal $name]}]
        add_measure plan b_$name "find v([net $pin]) at=[spice_time $late]"
    }
    add_measure plan e_$name "find v([net $pin]) at=[spice_time $end]"
    dict lappend plan checks [list [expr {$bounded || $nominal eq "" ? "moves" : "ends"}] $name $pin $level]
    dict set plan stop [expr {max([dict get $plan stop], $end + 0.01)}]
}

# a check that PIN stays at LEVEL from FROM to TO
proc char::check_stands {planvar name pin level from to} {
    upvar 1 $planvar plan
    set extreme [expr {$level ? "min" : "max"}]
    add_measure plan p_$name "$extreme v([net $pin]) from=[spice_time $from] to=[spice_time $to]"
    add_measure plan e_$name "find v([net $pin]) at=[spice_time $to]"
    dict lappend plan checks [list stands $name $pin $level]
    dict set plan stop [expr {max([dict get $plan stop], $to + 0.01)}]
}

proc char::spice_time {ns} {
    return [format %.9gn $ns]
}

# whether a voltage lies within stand_share of VDD of the rail of LEVEL
proc char::near_rail {volts level vdd} {
    variable stand_share
    return [expr {$level ? $volts >= (1 - $stand_share) * $vdd : $volts <= $stand_share * $vdd}]
}

# The figures of a constraint trial from its measures: with nominal delays
# given, 1 where every check passes and 0 where one fails; without, the
# delays of its move checks, which must all pass.
proc char::judge {plan values vdd reference} {
    variable stand_share
    set delays {}
    set failed {}
    foreach check [dict get $plan checks] {
        lassign $check kind name pin level
        set fields [dict get {stands {p_ e_} ends {e_} moves {b_ e_}} $kind]
        if {$reference && $kind ne "stands"} {set fields {n_ e_}}
        foreach field [lmap prefix $fields {string cat $prefix $name}] {
            if {![dict exists $values $field]} {error "no value of $field"}
            if {![is_number [dict get $values $field]]} {error "$field is not a number: [dict get $values $field]"}
        }
        set ok [near_rail [dict get $values e_$name] $level $vdd]
        if {$kind eq "stands"} {
            set ok [expr {$ok && [near_rail [dict get $values p_$name] $level $vdd]}]
        } elseif {$reference} {
            if {$kind ne "moves"} {error "check $name of a nominal run must be a move"}
            set delay [dict get $values n_$name]
            if {$delay <= 0} {error "check $name: nominal delay $delay s is not positive"}
            dict set delays $name [expr {$delay * 1e9}]
        } elseif {$kind eq "moves"} {
            set late [dict get $values b_$name]
            set ok [expr {$ok && ($level ? $late >= $char::delay_level * $vdd : $late <= $char::delay_level * $vdd)}]
        }
        if {!$ok} {lappend failed $name}
    }
    if {$reference} {
        if {[llength $failed]} {error "with D held far from the clock edges the cell fails check [join $failed {, }]"}
        return $delays
    }
    return [expr {[llength $failed] == 0}]
}

# Delay, power and capacitance trial: three clock pulses, the first two
# storing 1 and then 0 and the third storing 0 again, with D moved in the
# low phase before the first two. Only at the LIGHTEST load of a slew does
# the third pulse run. A flop with a warning output then runs a warning
# cycle: D rises in the low phase and falls in the high phase, so the
# falling edge f_w finds the samples 1 and 0 and W rises, and the rising
# edge r_x takes E to 0 and W falls. Here XB rises only once E has
# fallen, one inverter after EB, so W's third pull-down comes late.
# A corrected output follows Q in f_1 and f_2, rises on its own
# complement in f_w and falls on it in f_v, and each of its edges takes
# the slower of its windows. For f_v, D rises in the high phase after r_x,
# so the samples are 0 and 1, the warning W rises again from the other
# pair, and r_y takes E to 1 and W falls.
# On the extracted kb_ddc_1 at the typical corner the fall on its own
# complement came out 2% slower than the fall after Q's sample, where the
# schematic had it 2% to 3% faster. Its delay is its settling time: the last
# crossing of 50% in its own direction within the window, less the
# clock's 50% time, and its transition runs from the last crossing of 20%
# to the last of 80%, so a partial move before the window opens cannot
# shorten either.
# A clock rise after a falling edge that moved the corrected output waits
# as long as a window where the outputs move. There the latch that copies
# the corrected output opens, and on kb_ddc_1 with that latch's keeper not
# gated it pulled QC about 9% of VDD from its rail at 1 fF, for up to 0.5 ns
# at the slow corner.
# Windows are {tag pin edge start length outputs} with the output levels
# at the window's end. A window where the outputs move lasts the clock's
# ramp and shares of the flop's wait and settling time for the load, as
# clock_settle_share gives, and W's rise its own settling time. A window
# where no output moves lasts its ramp and half a gap; in traces of the
# kb_detff_1 schematic its stored nets settled within 0.2 ns of the
# clock's ramp.
proc char::clock_plan {flop slew load vdd {lightest 1}} {
    variable gap
    variable lead
    set clock [dict get $flop clock]
    set data [dict get $flop data]
    set fast [lindex $char::slews 0]
    set plan [new_plan $flop 0 0 0 0 0 $load $vdd]
    set iq 0
    set t $lead
    set windows {}
    set steps {{D 1 d_r} {CLK 1 r_1} {CLK 0 f_1} {D 0 d_f} {CLK 1 r_2} {CLK 0 f_2}}
    if {$lightest} {lappend steps {CLK 1 r_3} {CLK 0 f_3}}
    if {[dict exists $flop warning]} {lappend steps {D 1 d_w} {CLK 1 r_w} {D 0 d_h} {CLK 0 f_w} {CLK 1 r_x}}
    if {[dict exists $flop correction]} {lappend steps {D 1 d_v} {CLK 0 f_v} {CLK 1 r_y}}
    set warning 0
    set ic 0
    set disturbed 0
    foreach step $steps {
        lassign $step which level tag
        set pin [expr {$which eq "D" ? $data : $clock}]
        set duration [ramp [expr {$which eq "D" ? $fast : $slew}]]
        set t [expr {$t + $gap}]
        set waves [dict get $plan waves]
        dict set waves $pin [wave_edge [dict get $waves $pin] [expr {$t + $duration / 2.0}] $level $duration]
        dict set plan waves $waves
        if {$tag in {f_1 f_2 f_w r_x f_v r_y} || ($disturbed && $pin eq $clock && $level)} {
            set wait [expr {$lightest ? [dict get $flop wait] : $char::clock_settle_share * [dict get $flop wait]}]
            set settle [dict get $flop [expr {$tag in {f_w f_v} ? "warning_settle" : "settle"}]]
            set length [expr {$wait + $duration + $char::clock_settle_share * $settle * $load}]
        } else {
            set length [expr {$duration + 0.5 * $gap}]
        }
        switch -- $tag {
            f_1 {set iq 1; set ic 1}
            f_2 {set iq 0; set ic 0}
            f_w - f_v {set warning 1; set ic [expr {1 - $ic}]}
            r_x - r_y {set warning 0}
        }
        if {$pin eq $clock} {
            set disturbed [expr {!$level && [dict exists $flop correction] && $ic != [dict get [lindex $windows end 5] [dict get $flop correction]]}]
        }
        set levels [flop_levels $flop $iq $warning $ic]
        lappend windows [list $tag $pin [expr {$level ? "rise" : "fall"}] $t $length $levels]
        set t [expr {$t + $length}]
    }
    dict set plan stop [expr {$t + 0.01}]

    set mid [expr {$char::delay_level * $vdd}]
    set low [expr {$char::slew_low * $vdd}]
    set high [expr {$char::slew_high * $vdd}]
    set before [flop_levels $flop 0 0]
    foreach window $windows {
        lassign $window tag pin edge start length levels
        set from [spice_time $start]
        set to [spice_time [expr {$start + $length}]]
        add_measure plan q_$tag "integ i(vsupply) from=$from to=$to"
        add_measure plan c_$tag "integ i(vin_[net $pin]) from=$from to=$to"
        if {$tag eq "d_r"} {
            add_measure plan l_$tag "avg i(vsupply) from=[spice_time [expr {$start - 0.5 * $gap}]] to=$from"
        }
        dict for {out level} $levels {
            set o [net $out]
            if {$level != [dict get $before $out]} {
                set oedge [expr {$level ? "rise" : "fall"}]
                set first [expr {$level ? $low : $high}]
                set second [expr {$level ? $high : $low}]
                if {[is_correction $flop $out]} {
                    add_measure plan d${o}_$tag "when v($o)=$mid $oedge=last from=$from to=$to"
                    add_measure plan a${o}_$tag "when v($o)=$first $oedge=last from=$from to=$to"
                    add_measure plan b${o}_$tag "when v($o)=$second $oedge=last from=$from to=$to"
                } else {
                    add_measure plan d${o}_$tag "trig at=[spice_time [expr {$start + [ramp $slew] / 2.0}]] targ v($o) val=$mid td=$from $oedge=1"
                    add_measure plan s${o}_$tag "trig v($o) val=$first td=$from $oedge=1 targ v($o) val=$second td=$from $oedge=1"
                }
                add_measure plan u${o}_$tag "find v($o) at=$from"
            }
            add_measure plan v${o}_$tag "find v($o) at=$to"
        }
        set before $levels
    }
    dict set plan windows $windows
    dict set plan slew $slew
    return $plan
}

# Constraint trial of KIND (setup, hold, high, low) for the data edge EDGE
# at VALUE ns, or the nominal run when NOMINAL is empty. Setup and hold are
# from D's 50% time to the clock's, and a pulse is from 50% to 50%. Every
# trial watches the flop's non-inverted output at the lightest load. A low
# pulse trial also watches the corrected output, whose latch is open only
# from Cd falling to the clock's rise, so a short low phase leaves it
# behind Q. In the other trials the corrected output ends at D's value at
# the falling edge whether the constraint is met or not, through its own
# complement where Q missed the sample, so it tells nothing there. The
# nominal run waits a whole settling window after each clock edge, and its
# pulses last a ramp and the flop's wait; a trial waits twice the nominal
# delay, past which a late Q would fail anyway.
proc char::constraint_plan {flop kind edge clock_slew data_slew value nominal vdd} {
    variable gap
    variable lead
    set clock [dict get $flop clock]
    set data [dict get $flop data]
    set out [flop_output $flop]
    set load [lindex $char::loads 0]
    set rc [ramp $clock_slew]
    set rd [ramp $data_slew]
    set high [expr {$rc + $gap}]
    set begin [expr {$lead + $gap}]
    set v [expr {$edge eq "rise" ? 1 : 0}]
    set w [expr {1 - $v}]
    set reference [expr {$nominal eq ""}]
    set settle [flop_window $flop $clock_slew $load]
    set corrected [expr {[dict exists $flop correction] ? [dict get $flop correction] : ""}]
    foreach name {s a u n} {
        if {$reference} {
            dict set wait $name [expr {$rc / 2.0 + $settle}]
        } elseif {[dict exists $nominal $name]} {
            set delay [dict get $nominal $name]
            if {[dict exists $nominal ${name}c]} {set delay [expr {max($delay, [dict get $nominal ${name}c])}]}
            dict set wait $name [expr {$rc / 2.0 + 2.0 * $delay + 0.2}]
        }
    }

    switch -- $kind {
        setup {
            # Criterion: Q takes D's new value within push_out times its
            # nominal delay after the falling edge that follows.
            # The trial opens in the high phase, and the clock falls a gap
            # before D may move. An operating point in the low phase would
            # leave the inner nets of M's clocked keeper at their leakage
            # level near VDD, not where a high phase storing 0 pulls them,
            # and they would help a rising D into M at the rising edge.
            if {$reference} {set value [expr {$rd + 2 * $gap}]}
            set plan [new_plan $flop 1 $w $w $w $w $load $vdd]
            set prime [expr {$lead + $rc / 2.0}]
            set rise [expr {$begin + $rc + max($rc / 2.0, $rd / 2.0 + $value)}]
            set fall [expr {$rise + $high}]
            set change [expr {$rise - $value}]
            dict set plan waves $data [wave_edge [dict get $plan waves $data] $change $v $rd]
            set clk [wave_edge [dict get $plan waves $clock] $prime 0 $rc]
            dict set plan waves $clock [wave_edge [wave_edge $clk $rise 1 $rc] $fall 0 $rc]
            set end [expr {max($fall + [dict get $wait s], $change + $rd / 2.0 + 0.2)}]
            check_moves plan s $out $v $fall $end $nominal $vdd
        }
        hold {
            # Criterion: the value stored at the falling edge is kept when
            # D changes VALUE after it. Two cycles test it: in the first, Q
            # must take the old D and hold it to the end of the trial,
            # twice its nominal delay after the edge; in the second, where
            # the samples differ, Q must stay.
            # The high phase also lasts a data ramp, so that a slow D edge
            # centred near the falling edge leaves the rising edge and the
            # sample of the high phase alone.
            if {$reference} {set value [expr {$rc / 2.0 + $settle}]}
            set high [expr {$high + $rd}]
            set plan [new_plan $flop 0 $w $w $v $v $load $vdd]
            set rise [expr {$begin + max($rc / 2.0, $rd / 2.0 - $value - $high)}]
            set fall [expr {$rise + $high}]
            set change [expr {$fall + $value}]
            set clk [wave_edge [wave_edge [dict get $plan waves $clock] $rise 1 $rc] $fall 0 $rc]
            set d [wave_edge [dict get $plan waves $data] $change $v $rd]
            set end [expr {max($fall + [dict get $wait a], $change + $rd / 2.0 + $gap)}]
            check_moves plan a $out $w $fall $end $nominal $vdd 0

            set rise [expr {$end + $gap + $rc / 2.0}]
            set away [expr {$rise + $rc / 2.0 + $gap / 2.0 + $rd / 2.0}]
            set fall [expr {$away + $rd / 2.0 + $gap / 2.0 + $rc / 2.0}]
            set back [expr {max($fall + $value, $away + $rd + 0.01)}]
            set fall [expr {$back - $value}]
            set clk [wave_edge [wave_edge $clk $rise 1 $rc] $fall 0 $rc]
            set d [wave_edge [wave_edge $d $away $w $rd] $back $v $rd]
            dict set plan waves $clock $clk
            dict set plan waves $data $d
            set end [expr {max($fall, $back + $rd / 2.0) + [dict get $wait a]}]
            check_stands plan b $out $w [expr {$fall - $rc / 2.0}] $end
        }
        high {
            # Criterion: after a high pulse of VALUE Q takes D within
            # push_out times its nominal delay, storing 1 and then 0.
            if {$reference} {set value [expr {$rc + [dict get $flop wait]}]}
            set plan [new_plan $flop 0 1 0 0 0 $load $vdd]
            set first [expr {$begin + $rc / 2.0}]
            set clk [wave_pulse [dict get $plan waves $clock] $first $value $rc]
            set end [expr {$first + max($value, 0) + [dict get $wait u]}]
            check_moves plan u $out 1 [expr {$first + $value}] $end $nominal $vdd
            set d [wave_edge [dict get $plan waves $data] [expr {$end + $rd / 2.0}] 0 $rd]
            set second [expr {$end + $rd + $gap + $rc / 2.0}]
            set clk [wave_pulse $clk $second $value $rc]
            dict set plan waves $clock $clk
            dict set plan waves $data $d
            set end [expr {$second + max($value, 0) + [dict get $wait n]}]
            check_moves plan n $out 0 [expr {$second + $value}] $end $nominal $vdd
        }
        low {
            # Criterion: a low pulse of VALUE lets Q take D within push_out
            # times its nominal delay, storing 1 and then 0; a wide low
            # phase between them sets the rising sample to 0.
            if {$reference} {set value [expr {$rc + [dict get $flop wait]}]}
            set plan [new_plan $flop 1 1 1 0 1 $load $vdd]
            set first [expr {$begin + $rc / 2.0}]
            set clk [wave_pulse [dict get $plan waves $clock] $first $value $rc]
            set end [expr {$first + max($value, 0) + [dict get $wait u]}]
            check_moves plan u $out 1 $first $end $nominal $vdd
            # The wide low phase after the first pulse holds a warning and
            # sets the corrected output to 0 already, so only the first
            # pulse tells whether its latch had time.
            if {$corrected ne ""} {check_moves plan uc $corrected 1 $first $end $nominal $vdd}
            set d [wave_edge [dict get $plan waves $data] [expr {$end + $rd / 2.0}] 0 $rd]
            set wide [expr {$end + $rd + $gap + $rc / 2.0}]
            set clk [wave_edge [wave_edge $clk $wide 0 $rc] [expr {$wide + $high}] 1 $rc]
            set second [expr {$wide + $high + $rc + $gap}]
            set clk [wave_pulse $clk $second $value $rc]
            dict set plan waves $clock $clk
            dict set plan waves $data $d
            set end [expr {$second + max($value, 0) + [dict get $wait n]}]
            check_moves plan n $out 0 $second $end $nominal $vdd
        }
        default {error "unknown constraint $kind"}
    }
    dict set plan step [expr {$kind eq "hold" ? $char::hold_step : $char::search_step}]
    return $plan
}

# decks

# The netlist part of a flop deck. The waves and the load are parameters
# with the breakpoint counts of the sample plan, and the stored state of
# the sample is held during the operating point. A .nodeset does not hold
# it: ngspice falls back to gmin stepping on these latches and drops it.
proc char::flop_deck_head {cellname cornername netlist sample title} {
    set cell [cell $cellname]
    set flop [dict get $cell flop]
    set vdd [dict get [corner $cornername] vdd]
    set lines [list "* $cellname $title at $cornername"]
    lappend lines {*}[model_lines $cornername]
    lappend lines ".include $netlist"
    set params [list "vdd=$vdd" "cload=[dict get $sample load]p"]
    dict for {pin wave} [dict get $sample waves] {
        set pwl {}
        set k 0
        foreach point $wave {
            lassign $point t share
            set name [string tolower $pin]_$k
            lappend params "t_$name=[spice_time $t]" "l_$name=$share"
            lappend pwl "{t_$name}" "{l_$name*vdd}"
            incr k
        }
        lappend lines "vin_[net $pin] [net $pin] 0 pwl([join $pwl])"
    }
    lappend lines ".param [join $params]"
    lappend lines "vsupply vdd 0 {vdd}"
    set nodes {}
    foreach port [dict get $cell ports] {lappend nodes [net $port]}
    lappend lines "xdut [join $nodes] $cellname"
    # Every output carries the load of the table being made, as the sign-off
    # command's arcs check loads all outputs alike.
    foreach pin [flop_loaded $flop] {
        lappend lines "cload_[net $pin] [net $pin] 0 {cload}"
    }
    set seeds {}
    dict for {node level} [flop_seeds $flop {*}[dict get $sample state]] {
        lappend seeds "v([probe $cell $node])=[expr {$level * $vdd}]"
    }
    lappend lines ".ic [join $seeds]"
    return $lines
}

# The control lines of one trial, which ends by echoing "kbchar KEY
# name=value ...". The sources and loads are altered in place rather than
# through alterparam, because the reset that alterparam needs costs about
# 0.14 s of CPU a trial, more than half of a setup trial; the .ic seeds
# stay with the circuit.
proc char::plan_commands {plan key} {
    set lines {}
    set vdd [dict get $plan vdd]
    dict for {pin wave} [dict get $plan waves] {
        set pwl {}
        foreach point $wave {
            lassign $point t share
            lappend pwl [format %.9g [expr {$t * 1e-9}]] [format %.9g [expr {$share * $vdd}]]
        }
        lappend lines "alter @vin_[net $pin]\[pwl\] = \[ [join $pwl] \]"
    }
    foreach name [dict get $plan loaded] {
        lappend lines "alter cload_$name = [format %.9g [expr {[dict get $plan load] * 1e-12}]]"
    }
    set saved {}
    foreach measure [dict get $plan measures] {
        foreach vector [regexp -all -inline {[vi]\([a-z0-9_.]+\)} [lindex $measure 1]] {
            if {$vector ni $saved} {lappend saved $vector}
        }
    }
    set stop [dict get $plan stop]
    lappend lines "save [join [lsort $saved]]" \
        "tran [spice_time [expr {$stop / 1000.0}]] [spice_time $stop] 0 [spice_time [dict get $plan step]]"
    set echo "kbchar $key"
    foreach measure [dict get $plan measures] {
        lassign $measure name text
        lappend lines "meas tran $name $text"
        append echo " $name=\$&$name"
    }
    lappend lines "echo \"$echo\"" "destroy all"
    return $lines
}

proc char::plan_fields {plan} {
    set fields {}
    foreach measure [dict get $plan measures] {lappend fields [lindex $measure 0]}
    return $fields
}

# The sources are altered whole, so a trial may have any number of
# breakpoints, but its stored state must be the one that the deck seeds.
proc char::same_state {plan sample} {
    if {[dict get $plan state] ne [dict get $sample state]} {error "the trial's stored state differs from the deck's seeds"}
}

# Runs PLAN in a session, again at a shorter largest step where ngspice
# stops with "Timestep too small", and returns its measures.
proc char::session_plan {session plan} {
    variable retry_steps
    set step [dict get $plan step]
    foreach factor [concat 1 $retry_steps] {
        dict set plan step [expr {$step * $factor}]
        set code [catch {session_trial $session [plan_commands $plan trial] [plan_fields $plan]} values options]
        if {$code == 0} {return $values}
        if {[lrange [dict get $options -errorcode] 0 1] ne {CHAR TIMESTEP}} {
            return -options $options $values
        }
    }
    return -options $options "$values, also at [join $retry_steps { and }] times the largest step"
}

# The delay, power and capacitance job of a flop: its 49 trials in one
# session. Returns the figures, the transients and the CPU and wall seconds.
proc char::clock_job {cellname cornername netlist folder} {
    set part [clock_part $cellname $cornername $netlist $folder {0 1 2 3 4 5 6}]
    return [clock_figures $cellname $cornername $folder [list $part]]
}

# The trials of the clock slews ROWS (indices into slews), each at the
# seven loads, in one session in FOLDER. Each slew's lightest load starts
# from the plan's own step and each heavier load from the trial before it,
# so a slew's trials do not depend on another slew's, and the rows may run
# in sessions of their own. Returns a dict of the points ("I J" to the
# measures), the transients and the CPU and wall seconds.
proc char::clock_part {cellname cornername netlist folder rows} {
    variable slews
    variable loads
    check_index slew $slews 7
    check_index load $loads 7
    if {[llength $rows] == 0} {error "no clock slew row given"}
    foreach i $rows {
        if {![string is integer -strict $i] || $i < 0 || $i > 6} {error "clock slew row $i is not one of 0 to 6"}
    }
    set flop [dict get [cell $cellname] flop]
    set corner [corner $cornername]
    set vdd [dict get $corner vdd]
    set sample [clock_plan $flop [lindex $slews 0] [lindex $loads 0] $vdd]
    set head [flop_deck_head $cellname $cornername $netlist $sample "[dict get $flop clock] to outputs"]
    set session [session_open $folder [join [concat $head .end] \n]\n]
    if {[catch {
        set points {}
        foreach i $rows {
            for {set j 0} {$j < 7} {incr j} {
                set plan [clock_plan $flop [lindex $slews $i] [lindex $loads $j] $vdd [expr {$j == 0}]]
                same_state $plan $sample
                if {$j > 0} {
                    dict set plan step [clock_step [dict get $points "$i [expr {$j - 1}]"] [dict get $plan step]]
                }
                dict set points "$i $j" [session_plan $session $plan]
            }
        }
    } message options]} {
        catch {session_close $session}
        return -options $options $message
    }
    lassign [session_close $session] cpu wall transients
    return [dict create points $points transients $transients cpu_s $cpu wall_s $wall]
}

# The figures of the delay job from its PARTS, the results of clock_part
# that together hold each of the 49 grid points once. FOLDER names the job
# in messages. The transients and the CPU and wall seconds are the parts'
# sums.
proc char::clock_figures {cellname cornername folder parts} {
    set flop [dict get [cell $cellname] flop]
    set corner [corner $cornername]
    set points {}
    set transients 0
    set cpu 0.0
    set wall 0.0
    foreach part $parts {
        foreach key {points transients cpu_s wall_s} {
            if {![dict exists $part $key]} {error "$folder: a part of the delay job has no $key"}
        }
        dict for {key values} [dict get $part points] {
            if {[dict exists $points $key]} {error "$folder: grid point $key is in two parts of the delay job"}
            dict set points $key $values
        }
        incr transients [dict get $part transients]
        set cpu [expr {$cpu + [dict get $part cpu_s]}]
        set wall [expr {$wall + [dict get $part wall_s]}]
    }
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            if {![dict exists $points "$i $j"]} {error "$folder: no part of the delay job holds grid point $i $j"}
        }
    }
    if {[dict size $points] != 49} {error "$folder: the parts of the delay job hold [dict size $points] grid points, not 49"}
    set figures [reduce_clock [file join $folder session.sp] $flop $corner $points]
    return [dict merge $figures [dict create transients $transients cpu_s $cpu wall_s $wall]]
}

# Largest step of a delay trial from the measures of the trial at the next
# lighter load: the least output transition there over transition_steps,
# and no less than FLOOR ns.
proc char::clock_step {values floor} {
    variable transition_steps
    set least ""
    dict for {name value} $values {
        if {![regexp {^s[a-z0-9_]+_(f_[12wv]|r_[xy])$} $name]} {continue}
        if {![is_number $value] || !($value > 0)} {error "transition $name of the lighter load is not a positive number: $value"}
        if {$least eq "" || $value < $least} {set least $value}
    }
    if {$least eq ""} {error "no output transition at the lighter load"}
    return [expr {max($floor, $least * 1e9 / $transition_steps)}]
}

# Figures of the delay deck: for each output, delay, transition and energy
# tables (ns and pJ) on its own edges; capacitance of the clock and data
# inputs at the first grid point; and the clock's energy for each slew and
# the data input's at the first slew, where no output moves. The energy of
# a clock edge that moves the outputs, less that of the quiet edge at the
# lightest load of the same slew, is shared equally by the outputs that
# move.
# A warning's rise in f_w or f_v takes out the quiet fall's energy, and its fall in
# r_x or r_y the clock's rise energy at the lightest load of the same slew. The
# warning cycle's edges give no capacitance, which comes from the edges
# before it, as for a flop without a warning.
# Every window takes out the leakage current of the seeded state, measured
# before the first edge. The half gap before a later edge still carries the
# tail of the edge before it: at the slow corner 1 ns after a clock rise the
# supply gave back 99 nA, where a gap of 10 ns left 3 nA of leakage.
proc char::reduce_clock {deck flop corner points} {
    variable slews
    variable loads
    set vdd [dict get $corner vdd]
    set clock [dict get $flop clock]
    set data [dict get $flop data]
    set tables [dict create]
    set clock_power {rise {} fall {}}
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            set slew [lindex $slews $i]
            set load [lindex $loads $j]
            set plan [clock_plan $flop $slew $load $vdd [expr {$j == 0}]]
            set values [dict get $points "$i $j"]
            set current [dict get $values l_[lindex [dict get $plan windows] 0 0]]
            set where "at slew $slew ns, load $load pF"
            set energy {}
            set charge {}
            set moves {}
            set after {}
            set before [flop_levels $flop 0 0]
            foreach window [dict get $plan windows] {
                lassign $window tag pin edge start length levels
                set moved {}
                set charged 0.0
                dict for {out level} $levels {
                    set v [dict get $values v[net $out]_$tag]
                    if {$level ? $v < 0.99 * $vdd : $v > 0.01 * $vdd} {
                        error "$deck: $out did not settle at $level in window $tag $where ($v V at its end)"
                    }
                    if {$level != [dict get $before $out]} {
                        lappend moved $out
                        if {$level} {
                            set swing [expr {$v - [dict get $values u[net $out]_$tag]}]
                            set charged [expr {$charged + $load * 1e-12 * $vdd * $swing}]
                        }
                    }
                }
                set supply [expr {-[dict get $values q_$tag] * $vdd}]
                set leakage [expr {-$current * $vdd * $length * 1e-9}]
                dict set energy $tag [expr {($supply - $leakage - $charged) * 1e12}]
                set c [dict get $values c_$tag]
                set input [expr {$edge eq "rise" ? -$c : $c}]
                if {$input <= 0} {error "$deck: input charge of window $tag has the wrong sign $where ($c C)"}
                if {$tag ni {d_w r_w d_h f_w r_x d_v f_v r_y}} {dict lappend charge "$pin $edge" [expr {$input / $vdd * 1e12}]}
                dict set moves $tag $moved
                dict set after $tag $levels
                set before $levels
            }
            if {$j == 0} {
                set quiet [dict create f [dict get $energy f_3] \
                    r [tcl::mathfunc::max {*}[lmap tag {r_1 r_2 r_3} {dict get $energy $tag}]]]
            }
            set timed {f_1 f_2}
            if {[dict exists $flop warning]} {lappend timed f_w r_x}
            if {[dict exists $flop correction]} {lappend timed f_v r_y}
            set worst {}
            foreach tag $timed {
                set moved [dict get $moves $tag]
                if {[llength $moved] == 0} {error "$deck: no output moved in window $tag $where"}
                set share [expr {([dict get $energy $tag] - [dict get $quiet [string index $tag 0]]) / [llength $moved]}]
                foreach out $moved {
                    set oedge [expr {[dict get $after $tag $out] ? "rise" : "fall"}]
                    lassign [window_delay $flop $plan $tag $out $values] d s
                    if {$d <= 0} {error "$deck: delay $d s of $out in window $tag $where"}
                    if {$s <= 0} {error "$deck: transition $s s of $out in window $tag $where"}
                    set figures [list [expr {$d * 1e9}] [expr {$s * 1e9}] $share]
                    if {![dict exists $worst "$out $oedge"] || [lindex $figures 0] > [lindex [dict get $worst "$out $oedge"] 0]} {
                        dict set worst "$out $oedge" $figures
                    }
                }
            }
            dict for {key figures} $worst {
                lassign $key out oedge
                foreach name {delay transition energy} figure $figures {
                    dict lappend tables "$out ${name}_$oedge" $figure
                }
            }
            if {$j == 0} {
                dict lappend clock_power rise [dict get $quiet r]
                dict lappend clock_power fall [dict get $quiet f]
            }
            if {$i == 0 && $j == 0} {
                set capacitance {}
                foreach pin [list $clock $data] {
                    foreach edge {rise fall} {
                        dict set capacitance $pin $edge [tcl::mathfunc::max {*}[dict get $charge "$pin $edge"]]
                    }
                }
                set data_power [dict create rise [dict get $energy d_r] fall [dict get $energy d_f]]
            }
        }
    }
    set nested {}
    dict for {key values} $tables {dict set nested {*}$key $values}
    return [dict create tables $nested capacitance $capacitance \
        power [dict create $clock $clock_power $data $data_power]]
}

# The delay and transition in seconds of OUT in window TAG. The corrected
# output's measures are the times of its last crossings, and the others'
# are the delay and transition themselves.
proc char::window_delay {flop plan tag out values} {
    set o [net $out]
    if {![is_correction $flop $out]} {
        return [list [dict get $values d${o}_$tag] [dict get $values s${o}_$tag]]
    }
    set window [lsearch -inline -index 0 [dict get $plan windows] $tag]
    set edge [expr {([lindex $window 3] + [ramp [dict get $plan slew]] / 2.0) * 1e-9}]
    set first [dict get $values a${o}_$tag]
    set second [dict get $values b${o}_$tag]
    return [list [expr {[dict get $values d${o}_$tag] - $edge}] [expr {$second - $first}]]
}

# constraint searches

# the points of a search in the order it visits them, each next to the one before
proc char::search_points {kind} {
    set points {}
    if {$kind in {high low}} {
        for {set i 0} {$i < 3} {incr i} {lappend points [list $i 0]}
        return $points
    }
    for {set i 0} {$i < 3} {incr i} {
        set order [expr {$i % 2 ? {2 1 0} : {0 1 2}}]
        foreach j $order {lappend points [list $i $j]}
    }
    return $points
}

# kind and edge of a search job such as setup_rise or pulse_high
proc char::job_kind {job} {
    switch -- $job {
        setup_rise {return {setup rise}}
        setup_fall {return {setup fall}}
        hold_rise {return {hold rise}}
        hold_fall {return {hold fall}}
        pulse_high {return {high rise}}
        pulse_low {return {low fall}}
    }
    error "unknown constraint job $job"
}

# Runs one trial in an open session: 1 or 0, or the nominal delays when
# NOMINAL is empty.
proc char::run_trial {session flop kind edge clock_slew data_slew nominal vdd sample value} {
    set plan [constraint_plan $flop $kind $edge $clock_slew $data_slew $value $nominal $vdd]
    same_state $plan $sample
    return [judge $plan [session_plan $session $plan] $vdd [expr {$nominal eq ""}]]
}

# The first bracket of a search point, from the results of the points
# searched before it: the kind's first bracket at the first point. Where
# the row before holds this point and the neighbour just searched, the
# neighbour's result is moved by the difference of those two, in a narrow
# bracket; otherwise the bracket is centred on the neighbour's result and
# widens with the change of input ramp between the two points.
proc char::search_bracket {kind values point previous} {
    variable constraint_slews
    variable first_brackets
    variable neighbour_halfwidth
    variable ramp_share
    variable planar_halfwidth
    variable planar_resolutions
    variable search_resolution
    variable search_share
    if {![dict exists $first_brackets $kind]} {error "unknown constraint $kind"}
    if {$previous eq ""} {return [dict get $first_brackets $kind]}
    if {![dict exists $values $previous]} {error "no result at the neighbour $previous"}
    lassign $point i j
    lassign $previous pi pj
    set above [list [expr {$i - 1}] $j]
    set beside [list [expr {$i - 1}] $pj]
    if {$pi == $i && [dict exists $values $above] && [dict exists $values $beside]} {
        set centre [expr {[dict get $values $previous] + [dict get $values $above] - [dict get $values $beside]}]
        set least [expr {$planar_resolutions * max($search_resolution, $search_share * abs($centre))}]
        return [bracket_around $centre [expr {max($planar_halfwidth, $least)}]]
    }
    set change 0.0
    foreach a [list $i $j] b [list $pi $pj] {
        set change [expr {$change + abs([ramp [lindex $constraint_slews $a]] - [ramp [lindex $constraint_slews $b]])}]
    }
    return [bracket_around [dict get $values $previous] [expr {max($neighbour_halfwidth, $ramp_share * $change)}]]
}

# Searches one point from BRACKET. A boundary that lies within the
# resolution of an end of the bracket is searched once more, from a bracket
# of the same width centred on that end; a second such result is an error.
# Returns the result of the last search and the evaluations of both.
proc char::search_point {test bracket} {
    variable search_resolution
    variable search_share
    set options [list -passes above -resolution $search_resolution -share $search_share]
    lassign $bracket low high
    if {![catch {bracket_search $test $low $high {*}$options} result info]} {return $result}
    set code [dict get $info -errorcode]
    if {[lrange $code 0 3] ne {CHAR SEARCH bracket_search end}} {return -options $info $result}
    lassign [lrange $code 4 5] end spent
    set half [expr {($high - $low) / 2.0}]
    set result [bracket_search $test [expr {$end - $half}] [expr {$end + $half}] {*}$options]
    dict set result evaluations [expr {[dict get $result evaluations] + $spent}]
    return $result
}

# Searches every point of one constraint job in one ngspice session, each
# from the bracket that search_bracket gives. The nominal delays are taken
# once a clock slew, at the first point of its row, because the data edge of
# a nominal run lies far from the clock edges.
proc char::constraint_search {cellname job cornername netlist folder} {
    variable constraint_slews
    variable first_brackets
    set flop [dict get [cell $cellname] flop]
    set vdd [dict get [corner $cornername] vdd]
    lassign [job_kind $job] kind edge
    set sample [constraint_plan $flop $kind $edge [lindex $constraint_slews 0] [lindex $constraint_slews 0] \
        [lindex [dict get $first_brackets $kind] 0] {} $vdd]
    set head [flop_deck_head $cellname $cornername $netlist $sample $job]
    set session [session_open $folder [join [concat $head .end] \n]\n]
    set values {}
    set evaluations {}
    set nominals {}
    set previous ""
    set row ""
    if {[catch {
        foreach point [search_points $kind] {
            lassign $point i j
            set clock_slew [lindex $constraint_slews $i]
            set data_slew [lindex $constraint_slews $j]
            set extra 0
            if {$i ne $row} {
                set nominal [run_trial $session $flop $kind $edge $clock_slew $data_slew {} $vdd $sample 0]
                set row $i
                set extra 1
            }
            set test [list char::run_trial $session $flop $kind $edge $clock_slew $data_slew $nominal $vdd $sample]
            set result [search_point $test [search_bracket $kind $values $point $previous]]
            dict set values $point [dict get $result value]
            dict set evaluations $point [expr {[dict get $result evaluations] + $extra}]
            dict set nominals $point $nominal
            set previous $point
        }
    } message options]} {
        catch {session_close $session}
        return -options $options "$kind search of $cellname at $cornername: $message"
    }
    lassign [session_close $session] cpu wall transients
    set table {}
    foreach point [lsort [dict keys $values]] {lappend table [dict get $values $point]}
    return [dict create kind $kind edge $edge table $table evaluations $evaluations nominal $nominals \
        transients $transients cpu_s $cpu wall_s $wall]
}

# leakage

# The leakage deck of a flop: each state is held by .ic through the
# operating point and then left alone for settle_leakage ns, because an
# operating point from .nodeset loses the stored state. The supply and the
# inputs are read over the last fifth of that time, and every seeded net is
# echoed so that a lost state shows. Each state is stepped at a fiftieth of
# that time: against a five-hundredth, no state's leakage of kb_detff_1
# moved by more than 0.002% at either corner, for a quarter of the CPU time.
namespace eval char {
    variable settle_leakage 50.0
    variable leakage_steps 50
}

proc char::flop_leakage_deck {cellname cornername netlist} {
    variable settle_leakage
    variable leakage_steps
    lassign [leakage_opening $cellname $cornername $netlist] cell states lines params seeds
    lappend lines ".param [join $params]" ".ic [join $seeds]" "vsupply vdd 0 {vdd}"
    set nodes {}
    foreach port [dict get $cell ports] {lappend nodes [net $port]}
    lappend lines "xdut [join $nodes] $cellname"

    set from [spice_time [expr {0.8 * $settle_leakage}]]
    set to [spice_time $settle_leakage]
    lappend lines ".control" "set num_threads=1"
    set k 0
    foreach state $states {
        lappend lines {*}[state_lines $cell $state]
        lappend lines "reset" "tran [spice_time [expr {$settle_leakage / $leakage_steps}]] $to"
        lappend lines "meas tran supply_$k avg i(vsupply) from=$from to=$to" "let supply_$k = -supply_$k"
        set echo "kbchar leakage $k supply=\$&supply_$k"
        foreach input [dict get $cell inputs] {
            set name input_[net $input]_$k
            lappend lines "meas tran $name avg i(vin_[net $input]) from=$from to=$to" "let $name = -$name"
            append echo " in_[net $input]=\$&$name"
        }
        dict for {node level} [dict get $state nodes] {
            set name node_[string tolower $node]
            lappend lines "meas tran ${name}_$k find v([probe $cell $node]) at=$to"
            append echo " $name=\$&${name}_$k"
        }
        dict for {pin spec} [dict get $cell pins] {
            set name out_[string tolower $pin]_$k
            lappend lines "meas tran $name find v([net $pin]) at=$to"
            append echo " [string tolower $pin]=\$&$name"
        }
        lappend lines "echo \"$echo\"" "destroy all"
        incr k
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# the fields that the leakage deck of a flop echoes beyond the supply, inputs and outputs
proc char::flop_leakage_fields {cell} {
    set fields {}
    dict for {node level} [dict get [lindex [dict get $cell leakage] 0] nodes] {
        lappend fields node_[string tolower $node]
    }
    return $fields
}

# fails where a seeded net of a leakage state ended more than stand_share of VDD from its seed
proc char::check_leakage_nodes {deck cell corner points} {
    variable stand_share
    set vdd [dict get $corner vdd]
    set k 0
    foreach state [dict get $cell leakage] {
        dict for {node level} [dict get $state nodes] {
            set v [dict get $points $k node_[string tolower $node]]
            if {![near_rail $v $level $vdd]} {
                error "$deck: state [dict get $state when] lost $node, seeded at $level and ended at $v V"
            }
        }
        incr k
    }
}
