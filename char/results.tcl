namespace eval char {}

# a plain decimal number; Tcl's own test also takes nan, inf and hex
proc char::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc char::write_text {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc char::read_text {path} {
    if {![file readable $path]} {error "cannot read $path"}
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# the figures that char/run.tcl wrote for one deck
proc char::read_result {path} {
    if {![file readable $path]} {error "no characterisation result $path"}
    set text [read_text $path]
    if {[catch {dict size $text}]} {error "$path is not a result dict"}
    return $text
}

# The lines "kbchar KIND KEY... name=value ..." that a deck echoes, as a dict
# from the key (for example "3 5") to a dict of values. Any ngspice error,
# a missing or repeated key, a missing field and a value that is not a
# number fail with the deck's name.
proc char::parse_output {deck text kind keys fields} {
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp -nocase {^error\y|\yerror:|failed!$} $line]} {
            error "$deck: ngspice reported on line $number: $line"
        }
        if {![string match "kbchar $kind *" $line]} {continue}
        set words [lrange [split [regsub -all {\s+} $line " "]] 2 end]
        set size [llength [lindex $keys 0]]
        set key [lrange $words 0 [expr {$size - 1}]]
        if {$key ni $keys} {error "$deck: line $number has an unexpected key: $line"}
        if {[dict exists $found $key]} {error "$deck: line $number repeats $kind $key"}
        set values [dict create]
        foreach word [lrange $words $size end] {
            if {![regexp {^([A-Za-z0-9_]+)=(.*)$} $word -> name value]} {
                error "$deck: line $number has a garbled field '$word': $line"
            }
            if {![is_number $value]} {
                error "$deck: line $number: $name is not a number ('$value')"
            }
            dict set values $name $value
        }
        foreach name $fields {
            if {![dict exists $values $name]} {
                error "$deck: line $number has no value for $name: $line"
            }
        }
        dict set found $key $values
    }
    foreach key $keys {
        if {![dict exists $found $key]} {error "$deck: no result for $kind $key"}
    }
    return $found
}

# the slowest of several side states: each candidate is a dict of figures,
# and every figure takes its greatest value over the candidates
proc char::pick_worst {candidates} {
    if {[llength $candidates] == 0} {error "no side state to pick from"}
    set worst [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        dict for {name value} $candidate {
            if {![dict exists $worst $name]} {error "side states differ in their figures ($name)"}
            if {$value > [dict get $worst $name]} {dict set worst $name $value}
        }
    }
    return $worst
}

# figures of one delay deck: tables of delay, transition and internal energy
# for each output edge (ns and pJ), and the input capacitance (pF) of each
# input edge, taken at the first grid point
proc char::reduce_arc {deck spec corner points} {
    variable slews
    variable loads
    set vdd [dict get $corner vdd]
    set tables [dict create]
    set capacitance [dict create]
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            set slew [lindex $slews $i]
            set load [lindex $loads $j]
            set plan [arc_events $spec $slew $load]
            set win [expr {[dict get $plan window] * 1e-9}]
            set values [dict get $points "$i $j"]
            set candidates {rise {} fall {}}
            set charges {rise {} fall {}}
            foreach window [dict get $plan windows] {
                lassign $window t0 who edge oedge
                set tag [window_tag $window]
                foreach quantity $char::measures {
                    set $quantity [dict get $values ${quantity}_$tag]
                }
                set settled [expr {$oedge eq "rise" ? $v >= 0.99 * $vdd : $v <= 0.01 * $vdd}]
                if {!$settled} {
                    error "$deck: the output did not settle at slew $slew ns, load $load pF ($v V at the window's end)"
                }
                if {$s <= 0} {error "$deck: transition $s s at slew $slew ns, load $load pF"}
                set supply [expr {-$q * $vdd}]
                set leakage [expr {-$l * $vdd * $win}]
                set charged [expr {$oedge eq "rise" ? $load * 1e-12 * $vdd * $vdd : 0.0}]
                set energy [expr {($supply - $leakage - $charged) * 1e12}]
                set charge [expr {$edge eq "rise" ? -$c : $c}]
                if {$charge <= 0} {
                    error "$deck: input charge has the wrong sign at slew $slew ns, load $load pF ($c C)"
                }
                dict lappend candidates $oedge [dict create delay [expr {$d * 1e9}] \
                    transition [expr {$s * 1e9}] energy $energy]
                dict lappend charges $edge [dict create capacitance [expr {$charge / $vdd * 1e12}]]
            }
            foreach oedge {rise fall} {
                set worst [pick_worst [dict get $candidates $oedge]]
                foreach name {delay transition energy} {
                    dict lappend tables ${name}_$oedge [dict get $worst $name]
                }
            }
            if {$i == 0 && $j == 0} {
                foreach edge {rise fall} {
                    dict set capacitance $edge [dict get [pick_worst [dict get $charges $edge]] capacitance]
                }
            }
        }
    }
    return [dict create tables $tables capacitance $capacitance]
}

# leakage of each listed state, pW, from every source, after checking that the operating point
# landed on the state it was seeded with
proc char::reduce_leakage {deck cell corner points} {
    set vdd [dict get $corner vdd]
    set result {}
    set k 0
    foreach state [dict get $cell leakage] {
        set values [dict get $points $k]
        dict for {pin spec} [dict get $cell pins] {
            set want [expected_level $cell $state $pin]
            set level [dict get $values [string tolower $pin]]
            if {abs($level - $want * $vdd) > 0.1 * $vdd} {
                error "$deck: state [dict get $state when] settled with $pin at $level V"
            }
        }
        set power [expr {[dict get $values supply] * $vdd}]
        foreach input [dict get $cell inputs] {
            set level [expr {[dict get $state inputs $input] * $vdd}]
            set power [expr {$power + [dict get $values in_[net $input]] * $level}]
        }
        lappend result [list [dict get $state when] [expr {$power * 1e12}]]
        incr k
    }
    return $result
}

# the level an output takes in a leakage state: a seeded node of that name,
# or else the output's function of the inputs
proc char::expected_level {cell state pin} {
    if {[dict exists $state nodes $pin]} {return [dict get $state nodes $pin]}
    set function [dict get $cell pins $pin function]
    if {[dict exists $state inputs $function]} {return [dict get $state inputs $function]}
    error "no expected level of $pin in state [dict get $state when]"
}
