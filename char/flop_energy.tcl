namespace eval char::energy {
    # Each design is the device under test of its timing bench, every net
    # but ground renamed for the design, so that each has its own supply,
    # CLK, D and load.
    variable designs {
        detff benches/detff_timing.sp
        kit   benches/kit_flop.sp
        etff  benches/etff_timing.sp
    }

    # A 3.5 ns cycle with CLK high for 1 ns, as in the timing benches. D
    # changes 1.3 ns before each rising edge, inside every design's setup
    # and hold, and takes the pattern after two cycles that store 0. The
    # pattern ends on the value the priming cycles stored and starts again
    # once, so the window from 0.6 ns before its first rising edge to the
    # same point eight cycles on holds one whole period of a repeated
    # pattern, with four changes of Q in it.
    variable pattern {1 1 0 0 1 0 0 0}
    variable priming 2
    variable period 3.5
    variable high 1.0
    variable first 1.0
    variable d_lead 1.3
    variable window_lead 0.6

    # Q is read 0.7 ns before each rising edge, after every design's own
    # storing edge, and must lie within a tenth of VDD of its rail.
    variable read_lead 0.7
    variable rail_share 0.1

    # Leakage is the power that every source of a design delivers, averaged
    # over the last 200 ns of a 1 us hold of each stored state with CLK low,
    # as in the timing benches, because stack nodes settle for microseconds.
    variable hold 1000.0
    variable quiet 200.0

    variable slew 0.0966
    variable step_energy 0.01
    variable step_leakage 1.0
}

# the x lines of a bench other than its load, with every net but ground
# given the design's suffix
proc char::energy::dut_lines {path suffix} {
    set lines {}
    foreach line [split [char::read_text $path] \n] {
        if {![regexp -nocase {^x} $line] || [regexp -nocase {^xload\s} $line]} {continue}
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 3} {error "$path: garbled instance line: $line"}
        set renamed [list "[lindex $words 0]_$suffix"]
        foreach net [lrange $words 1 end-1] {
            lappend renamed [expr {$net eq "0" ? "0" : "${net}_$suffix"}]
        }
        lappend renamed [lindex $words end]
        lappend lines [join $renamed " "]
    }
    if {[llength $lines] == 0} {error "$path: no device under test"}
    foreach net {q clk d vdd} {
        if {![regexp "\\s${net}_$suffix\\s" " [join $lines " "] "]} {error "$path: the device under test has no net $net"}
    }
    return $lines
}

# the cells that a list of instance lines names
proc char::energy::cells_of {lines} {
    set cells {}
    foreach line $lines {lappend cells [lindex [regexp -all -inline {\S+} $line] end]}
    return [lsort -unique $cells]
}

# rising edges at 50%, ns: the priming cycles, then the pattern
proc char::energy::edges {} {
    variable pattern
    variable priming
    variable period
    variable first
    set edges {}
    for {set k 0} {$k < $priming + [llength $pattern]} {incr k} {
        lappend edges [expr {$first + $k * $period}]
    }
    return $edges
}

# the stored value of each cycle, priming first
proc char::energy::values {} {
    variable pattern
    variable priming
    return [concat [lrepeat $priming 0] $pattern]
}

# the energy window, ns
proc char::energy::window {} {
    variable pattern
    variable priming
    variable period
    variable window_lead
    set start [expr {[lindex [edges] $priming] - $window_lead}]
    return [list $start [expr {$start + [llength $pattern] * $period}]]
}

# a PWL source from time and value pairs, ns, whose times must rise
proc char::energy::pwl {points} {
    set words {}
    set previous -inf
    foreach {t v} $points {
        if {$t <= $previous} {error "a wave's times must rise: $t after $previous"}
        set previous $t
        lappend words [format "%.6gn %s" $t $v]
    }
    return "pwl([join $words " "])"
}

# CLK pulses at the given 50% rising edges, and D changes that lead them
proc char::energy::clock_wave {edges ramp vdd} {
    variable high
    set points {0 0}
    foreach t $edges {
        lappend points [expr {$t - $ramp / 2}] 0 [expr {$t + $ramp / 2}] $vdd
        lappend points [expr {$t + $high - $ramp / 2}] $vdd [expr {$t + $high + $ramp / 2}] 0
    }
    return [pwl $points]
}

proc char::energy::data_wave {edges values lead ramp vdd} {
    set points {0 0}
    set level 0
    foreach t $edges value $values {
        if {$value == $level} {continue}
        set start [expr {$t - $lead - $ramp / 2}]
        lappend points $start [expr {$level * $vdd}] [expr {$start + $ramp}] [expr {$value * $vdd}]
        set level $value
    }
    return [pwl $points]
}

# The deck of one corner and kind: "pattern" runs the pattern, "hold" stores
# 1 and then 0 and holds each with CLK low. Either writes its vectors out as
# plain columns.
proc char::energy::deck {corner root kind} {
    variable designs
    variable pattern
    variable period
    variable d_lead
    variable slew
    variable step_energy
    variable step_leakage
    set vdd [dict get [char::corner $corner] vdd]
    set ramp [char::ramp $slew]
    set lines [list "* DET-FF designs at $corner, $kind, written by char/flop_energy.tcl"]
    lappend lines {*}[char::model_lines $corner]
    lappend lines ".param vdd=$vdd"

    # The trapezoidal rule rings from step to step once the circuit is
    # quiet, by about 2 uA in the holds, which leaves nanowatts in a 200 ns
    # average and counts half the ringing in the inputs' charge, so both
    # runs integrate by Gear's method.
    lappend lines ".option method=gear"

    set instances {}
    foreach {name bench} $designs {
        lappend instances {*}[dut_lines [file join $root $bench] $name]
    }
    foreach cell [cells_of [concat $instances {{xload kb_detff_1}}]] {
        lappend lines ".include [file join $root build extracted $cell.spice]"
    }

    # waves
    switch -- $kind {
        pattern {
            set edges [edges]
            set clock [clock_wave $edges $ramp $vdd]
            lappend edges [expr {[lindex $edges end] + $period}]
            set data [data_wave $edges [concat [values] [lindex $pattern 0]] $d_lead $ramp $vdd]
            set stop [expr {[lindex $edges end] - 0.3}]
            set step $step_energy
            set file pattern.txt
        }
        hold {
            set edges [hold_edges]
            set clock [clock_wave $edges $ramp $vdd]
            set data [data_wave $edges {1 0} $d_lead $ramp $vdd]
            set stop [lindex [hold_ends] end]
            set step $step_leakage
            set file hold.txt
        }
        default {error "unknown run kind $kind (known: pattern, hold)"}
    }
    lappend lines "vload vddload 0 {vdd}"
    lappend lines "vclkload clkload 0 $clock"
    foreach {name bench} $designs {
        lappend lines "v_$name vdd_$name 0 {vdd}"
        lappend lines "vclk_$name clk_$name 0 $clock"
        lappend lines "vd_$name d_$name 0 $data"
        lappend lines "xload_$name qload_$name qbload_$name clkload q_$name vddload 0 kb_detff_1"
    }
    lappend lines {*}$instances

    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
    lappend lines [format "tran %s %.6gn 0 %sn" [expr {$kind eq "pattern" ? "5p" : "1n"}] $stop $step]
    lappend lines "wrdata $file [join [vectors] " "]"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# the vectors that both runs write, by design
proc char::energy::vectors {} {
    variable designs
    set names {}
    foreach {name bench} $designs {
        lappend names v(q_$name) v(clk_$name) v(d_$name) i(v_$name) i(vclk_$name) i(vd_$name)
    }
    return $names
}

# Columns written by wrdata with one time scale and vector names: a dict of
# lists by name. A missing or unexpected name, a short row, a word that is
# not a number or a time that does not rise fails.
proc char::energy::read_columns {path names} {
    set text [string trim [char::read_text $path]]
    set rows [split $text \n]
    set header [regexp -all -inline {\S+} [lindex $rows 0]]
    set expected [concat time $names]
    if {[string tolower $header] ne [string tolower $expected]} {
        error "$path: columns '$header', expected '$expected'"
    }
    set columns [dict create]
    foreach name $expected {dict set columns $name {}}
    set previous -inf
    set number 1
    foreach row [lrange $rows 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $row]
        if {[llength $words] != [llength $expected]} {error "$path: line $number has [llength $words] values, [llength $expected] expected"}
        foreach name $expected word $words {
            if {![char::is_number $word]} {error "$path: line $number: '$word' is not a number"}
            dict lappend columns $name $word
        }
        set t [lindex $words 0]
        if {$t <= $previous} {error "$path: line $number: time $t does not rise"}
        set previous $t
    }
    if {$number < 3} {error "$path: fewer than two time points"}
    return $columns
}

# a value at time t, by linear interpolation
proc char::energy::value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the run, [lindex $times 0] to [lindex $times end]"
    }
    set k [lsearch -bisect -real $times $t]
    if {$k == [llength $times] - 1} {return [lindex $values end]}
    set t0 [lindex $times $k]
    set t1 [lindex $times $k+1]
    set v0 [lindex $values $k]
    set v1 [lindex $values $k+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# The trapezoidal integral of values from t0 to t1, both inside the run. With
# positive set, only the part above zero counts, each piece cut where it
# crosses zero.
proc char::energy::integrate {times values t0 t1 {positive 0}} {
    if {!($t1 > $t0)} {error "an integration window must end after it starts ($t0 to $t1)"}
    set v0 [value_at $times $values $t0]
    set v1 [value_at $times $values $t1]
    set ts [list $t0]
    set vs [list $v0]
    foreach t $times v $values {
        if {$t > $t0 && $t < $t1} {lappend ts $t; lappend vs $v}
    }
    lappend ts $t1
    lappend vs $v1
    set sum 0.0
    foreach ta [lrange $ts 0 end-1] tb [lrange $ts 1 end] va [lrange $vs 0 end-1] vb [lrange $vs 1 end] {
        if {!$positive} {
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($tb - $ta)}]
        } elseif {$va >= 0 && $vb >= 0} {
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($tb - $ta)}]
        } elseif {$va > 0 || $vb > 0} {
            set high [expr {max($va, $vb)}]
            set share [expr {double($high) / ($high - min($va, $vb))}]
            set sum [expr {$sum + 0.5 * $high * $share * ($tb - $ta)}]
        }
    }
    return $sum
}

# the cycles whose Q did not hold the value it should, as "time value" pairs
proc char::energy::misread {times q reads expected vdd} {
    variable rail_share
    set misses {}
    foreach t $reads value $expected {
        set v [value_at $times $q $t]
        if {abs($v - $value * $vdd) > $rail_share * $vdd} {lappend misses [format "%.4g %.4g" $t $v]}
    }
    return $misses
}

# Figures of one design from the two runs' columns, times in seconds: the
# supply energy of a cycle, the energy that its CLK and D sources deliver
# into its pins, and the leakage of each stored state, in fJ and nW. A
# cycle whose Q is wrong fails.
proc char::energy::figures {name vdd pattern_columns hold_columns} {
    variable pattern
    variable priming
    variable period
    variable read_lead
    variable quiet

    # stored values, the last priming cycle and each cycle of the pattern
    set times [dict get $pattern_columns time]
    set edges [lrange [concat [edges] [expr {[lindex [edges] end] + $period}]] $priming end]
    set reads {}
    foreach t $edges {lappend reads [expr {($t - $read_lead) * 1e-9}]}
    set misses [misread $times [dict get $pattern_columns v(q_$name)] $reads [concat 0 $pattern] $vdd]
    if {[llength $misses] > 0} {error "$name: Q is wrong at [join $misses {, }] (s, V)"}

    # energy of a cycle
    lassign [window] start end
    set start [expr {$start * 1e-9}]
    set end [expr {$end * 1e-9}]
    set cycles [llength $pattern]
    set charge [integrate $times [dict get $pattern_columns i(v_$name)] $start $end]
    set supply [expr {-$charge * $vdd / $cycles * 1e15}]
    set input 0.0
    foreach source [list vclk_$name vd_$name] {
        set negative [lmap i [dict get $pattern_columns i($source)] {expr {-$i}}]
        set input [expr {$input + [integrate $times $negative $start $end 1] * $vdd / $cycles * 1e15}]
    }

    # leakage of each held state
    set times [dict get $hold_columns time]
    set power {}
    foreach v [dict get $hold_columns v(clk_$name)] d [dict get $hold_columns v(d_$name)] \
        i [dict get $hold_columns i(v_$name)] ic [dict get $hold_columns i(vclk_$name)] id [dict get $hold_columns i(vd_$name)] {
        lappend power [expr {-($vdd * $i + $v * $ic + $d * $id)}]
    }
    set ends [hold_ends]
    set leakage {}
    foreach stop $ends value {1 0} {
        set stop [expr {$stop * 1e-9}]
        set misses [misread $times [dict get $hold_columns v(q_$name)] [list $stop] [list $value] $vdd]
        if {[llength $misses] > 0} {error "$name: the held $value was lost, Q at [lindex $misses 0] (s, V)"}
        set from [expr {$stop - $quiet * 1e-9}]
        lappend leakage [expr {[integrate $times $power $from $stop] / ($quiet * 1e-9) * 1e9}]
    }
    return [dict create energy_fj $supply input_fj $input leakage_1_nw [lindex $leakage 0] leakage_0_nw [lindex $leakage 1]]
}

# the storing edges of the hold run, ns: 1, one cycle in, then 0 after one
# hold
proc char::energy::hold_edges {} {
    variable first
    variable period
    variable hold
    set up [expr {$first + $period}]
    return [list $up [expr {$up + $hold}]]
}

# Ends of the two quiet windows, ns: the first 0.2 ns before D starts to
# fall for the second edge, the second one hold after that edge.
proc char::energy::hold_ends {} {
    variable hold
    variable d_lead
    variable slew
    lassign [hold_edges] up down
    return [list [expr {$down - $d_lead - [char::ramp $slew] / 2 - 0.2}] [expr {$down + $hold}]]
}

proc char::energy::run {corner root} {
    variable designs
    set vdd [dict get [char::corner $corner] vdd]
    set columns [dict create]
    foreach {kind file} {pattern pattern.txt hold hold.txt} {
        set folder [file join $root build energy $corner $kind]
        file delete -force $folder
        char::simulate $folder [deck $corner $root $kind]
        dict set columns $kind [read_columns [file join $folder $file] [vectors]]
    }
    set result [dict create]
    foreach {name bench} $designs {
        dict set result $name [figures $name $vdd [dict get $columns pattern] [dict get $columns hold]]
    }
    return $result
}

# run as a script: the figures of every design at each corner given
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set here [file dirname [file normalize [info script]]]
    foreach part {corners results ngspice} {source [file join $here $part.tcl]}
    if {[llength $argv] == 0} {
        puts stderr "flop_energy: usage: flop_energy.tcl CORNER ..."
        exit 1
    }
    puts [format "%-16s %-6s %10s %10s %10s %10s" corner design "energy fJ" "inputs fJ" "leak 1 nW" "leak 0 nW"]
    foreach corner $argv {
        if {[catch {char::energy::run $corner [file dirname $here]} result]} {
            puts stderr "flop_energy: $result"
            exit 1
        }
        dict for {name values} $result {
            puts [format "%-16s %-6s %10.2f %10.2f %10.4f %10.4f" $corner $name \
                [dict get $values energy_fj] [dict get $values input_fj] \
                [dict get $values leakage_1_nw] [dict get $values leakage_0_nw]]
        }
    }
}
