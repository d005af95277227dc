package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {corners results ngspice lib_reader} {
    source [file join $root char $part.tcl]
}

# a second simulation: the case deck under the corner's models, in its own
# folder, and the "name = value" lines that its .meas statements print
proc simulate {name cell corner {replace {}}} {
    set text [char::read_text [file join $::root tests cases sim $name.sp]]
    foreach {from to} $replace {
        if {[string first $from $text] < 0} {error "$name: no $from in the deck"}
    }
    set text [string map $replace $text]
    set body [lrange [split $text \n] 1 end]
    set lines [list "* crosscheck $name at $corner"]
    lappend lines {*}[char::model_lines $corner]
    lappend lines ".param vdd=[dict get [char::corner $corner] vdd]"
    lappend lines ".include [file join $::root build extracted $cell.spice]"
    lappend lines {*}$body
    set output [lindex [char::simulate [file join $::root build crosscheck $corner $name] [join $lines \n]\n] 0]
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp -nocase {^error|failed!$} [string trim $line]]} {error "$name: $line"}
        if {[regexp {^([a-z_]+)\s+=\s+(\S+)} $line -> key value] && [char::is_number $value]} {
            dict set values $key $value
        }
    }
    return $values
}

# the group of one cell in the committed Liberty of a corner, which the
# sign-off's rebuilt check holds to the characteriser's output
proc cell_group {corner cell} {
    set path [file join $::root lib kb_central_$corner.lib]
    set library [lindex [char::lib::parse [char::read_text $path]] 0]
    foreach group [char::lib::children $library group cell] {
        if {[dict get $group args] eq $cell} {return $group}
    }
    error "no cell $cell in $path"
}

proc pin_group {corner cell pin} {
    foreach group [char::lib::children [cell_group $corner $cell] group pin] {
        if {[dict get $group args] eq $pin} {return $group}
    }
    error "no pin $pin of $cell at $corner"
}

# one table: output pin, related pin, the group's when (or "" for none), table name
proc table {corner cell pin related when name} {
    foreach kind {timing internal_power} {
        foreach timing [char::lib::children [pin_group $corner $cell $pin] group $kind] {
            if {[char::lib::attribute $timing related_pin] ne $related} {continue}
            if {[char::lib::attribute $timing when] ne $when} {continue}
            foreach found [char::lib::children $timing group $name] {
                set values [lindex [char::lib::children $found complex values] 0]
                return [char::lib::numbers [dict get $values args] $name]
            }
        }
    }
    error "no $name of $cell $pin from $related when '$when' at $corner"
}

proc entry {values i j} {
    return [lindex $values [expr {7 * $i + $j}]]
}

proc pin_attribute {corner cell pin name} {
    return [char::lib::attribute [pin_group $corner $cell $pin] $name]
}

proc leakage {corner cell when} {
    foreach state [char::lib::children [cell_group $corner $cell] group leakage_power] {
        if {[char::lib::attribute $state when] eq $when} {return [char::lib::attribute $state value]}
    }
    error "no leakage of $cell when $when at $corner"
}

# relative difference, and whether it lies within a tolerance; the pair is
# printed for the reference manual
proc agrees {label measured table tolerance} {
    set error [expr {abs($table - $measured) / abs($measured)}]
    puts [format "  %-52s Liberty %-10s second run %-10.6g %+.2f%%" $label $table $measured [expr {100 * ($table - $measured) / $measured}]]
    return [expr {$error <= $tolerance ? "agrees" : "differs by [format %.1f [expr {100 * $error}]]%: table $table, second run $measured"}]
}

# delay
test delay-of-kb_cdly_1-at-both-edges {
    at 18.6 ps and 300 fF, typical corner, cell_rise and cell_fall within 2% of a
    plain transient, and the two edges more than 4% apart so a swap cannot pass
} -body {
    set corner typ_1p20V_25C
    set run [simulate buffer_delay kb_cdly_1 $corner]
    set rise [entry [table $corner kb_cdly_1 X A "" cell_rise] 0 6]
    set fall [entry [table $corner kb_cdly_1 X A "" cell_fall] 0 6]
    set measured_rise [expr {[dict get $run delay_rise] * 1e9}]
    set measured_fall [expr {[dict get $run delay_fall] * 1e9}]
    list [agrees "kb_cdly_1 cell_rise, ns" $measured_rise $rise 0.02] [agrees "kb_cdly_1 cell_fall, ns" $measured_fall $fall 0.02] \
        [expr {abs($measured_rise - $measured_fall) / $measured_fall > 0.04}]
} -result {agrees agrees 1}

test delay-of-kb_c3_1-under-its-condition {
    A to Y with B and C high at 329 ps and 39 fF, slow corner, within 2%
} -body {
    set corner slow_1p08V_125C
    set run [simulate c_element_rise kb_c3_1 $corner]
    set rise [entry [table $corner kb_c3_1 Y A "B&C" cell_rise] 3 2]
    agrees "kb_c3_1 cell_rise from A when B&C, ns" [expr {[dict get $run delay_rise] * 1e9}] $rise 0.02
} -result agrees

# energy
test energy-of-kb_cdly_1-at-both-edges {
    at 96.6 ps and 23.4 fF, typical corner, the supply's charge over each half
    period less the load's CV2 on the rising edge, within 5%, the edges 10% apart
} -body {
    set corner typ_1p20V_25C
    set vdd [dict get [char::corner $corner] vdd]
    set run [simulate buffer_energy kb_cdly_1 $corner]
    set rise [entry [table $corner kb_cdly_1 X A "" rise_power] 1 1]
    set fall [entry [table $corner kb_cdly_1 X A "" fall_power] 1 1]
    set measured_rise [expr {(-[dict get $run charge_rise] * $vdd - 23.4e-15 * $vdd * $vdd) * 1e12}]
    set measured_fall [expr {-[dict get $run charge_fall] * $vdd * 1e12}]
    list [agrees "kb_cdly_1 rise_power, pJ" $measured_rise $rise 0.05] [agrees "kb_cdly_1 fall_power, pJ" $measured_fall $fall 0.05] \
        [expr {abs($measured_rise - $measured_fall) / $measured_fall > 0.1}]
} -result {agrees agrees 1}

# capacitance
test capacitance-of-kb_cdly_1-by-constant-current {
    1 uA into A from 2% to 98% of VDD gives C = I t / (0.96 VDD), within 10%
    of the Liberty's rise_capacitance
} -body {
    set corner typ_1p20V_25C
    set vdd [dict get [char::corner $corner] vdd]
    set run [simulate buffer_charge kb_cdly_1 $corner]
    set measured [expr {1e-6 * [dict get $run charge_time] / (0.96 * $vdd) * 1e12}]
    agrees "kb_cdly_1 A rise_capacitance, pF" $measured [pin_attribute $corner kb_cdly_1 A rise_capacitance] 0.1
} -result agrees

# leakage
test leakage-of-kb_cdly_1-in-both-states {
    operating points with A low and high, every source counted, within 2%
    at the slow corner, where the two states lie more than 10% apart
} -body {
    set corner slow_1p08V_125C
    set vdd [dict get [char::corner $corner] vdd]
    set run [simulate buffer_leakage kb_cdly_1 $corner]
    set low [expr {-[dict get $run supply_low] * $vdd * 1e12}]
    set high [expr {(-[dict get $run supply_high] - [dict get $run input_high]) * $vdd * 1e12}]
    list [agrees "kb_cdly_1 leakage when !A&!X, pW" $low [leakage $corner kb_cdly_1 !A&!X] 0.02] [agrees "kb_cdly_1 leakage when A&X, pW" $high [leakage $corner kb_cdly_1 A&X] 0.02] \
        [expr {abs($low - $high) / $high > 0.1}]
} -result {agrees agrees 1}

# the DET-FF

test delay-of-kb_detffw_1-warning-from-the-falling-edge {
    at 96.6 ps and 23.4 fF, typical corner, W's cell_rise from CLK falling
    within 2% of a plain transient whose samples are 0 and 1, the other
    order from the characteriser's warning cycle, and W's cell_fall from CLK
    rising in the same run more than 4% from it so that a swapped edge
    cannot pass
} -body {
    set corner typ_1p20V_25C
    set run [simulate detffw_clock_w kb_detffw_1 $corner]
    set rise [entry [table $corner kb_detffw_1 W CLK "" cell_rise] 1 1]
    set fall [entry [table $corner kb_detffw_1 W CLK "" cell_fall] 1 1]
    set measured_rise [expr {[dict get $run delay_rise] * 1e9}]
    set measured_fall [expr {[dict get $run delay_fall] * 1e9}]
    list [agrees "kb_detffw_1 cell_rise of W from CLK falling, ns" $measured_rise $rise 0.02] \
        [expr {abs($fall - $measured_rise) / $measured_rise > 0.04}]
} -result {agrees 1}

test delay-of-kb_ddc_1-corrected-output-from-the-falling-edge {
    at 96.6 ps and 23.4 fF, typical corner, QC's cell_rise and cell_fall from
    CLK falling within 2% of its last 50% crossing in each low phase of a
    plain transient that starts from power-up, the rise after Q's sample and
    the fall on QC's own complement, the slower window of each edge in the
    characteriser, and the two edges more than 4% apart so that a swapped
    edge cannot pass
} -body {
    set corner typ_1p20V_25C
    set run [simulate ddc_clock_qc kb_ddc_1 $corner]
    set rise [entry [table $corner kb_ddc_1 QC CLK "" cell_rise] 1 1]
    set fall [entry [table $corner kb_ddc_1 QC CLK "" cell_fall] 1 1]
    set measured_rise [expr {([dict get $run settle_rise] - [dict get $run fall_before_rise]) * 1e9}]
    set measured_fall [expr {([dict get $run settle_fall] - [dict get $run fall_before_fall]) * 1e9}]
    list [agrees "kb_ddc_1 cell_rise of QC from CLK falling, ns" $measured_rise $rise 0.02] \
        [agrees "kb_ddc_1 cell_fall of QC from CLK falling, ns" $measured_fall $fall 0.02] \
        [expr {abs($measured_rise - $measured_fall) / $measured_fall > 0.04}]
} -result {agrees agrees 1}

# one constraint table: input pin, timing_type, table name
proc constraint {corner cell pin type name} {
    foreach timing [char::lib::children [pin_group $corner $cell $pin] group timing] {
        if {[char::lib::attribute $timing timing_type] ne $type} {continue}
        foreach found [char::lib::children $timing group $name] {
            set values [lindex [char::lib::children $found complex values] 0]
            return [char::lib::numbers [dict get $values args] $name]
        }
    }
    error "no $name of $cell $pin in its $type group at $corner"
}

test delay-of-kb_detff_1-from-the-falling-edge {
    at 96.6 ps and 23.4 fF, typical corner, Q's cell_rise and cell_fall from CLK
    falling within 2% of a plain transient that starts from power-up, and the
    two edges more than 4% apart so a swap cannot pass
} -body {
    set corner typ_1p20V_25C
    set run [simulate detff_clock_q kb_detff_1 $corner]
    set rise [entry [table $corner kb_detff_1 Q CLK "" cell_rise] 1 1]
    set fall [entry [table $corner kb_detff_1 Q CLK "" cell_fall] 1 1]
    set measured_rise [expr {[dict get $run delay_rise] * 1e9}]
    set measured_fall [expr {[dict get $run delay_fall] * 1e9}]
    list [agrees "kb_detff_1 cell_rise of Q from CLK, ns" $measured_rise $rise 0.02] \
        [agrees "kb_detff_1 cell_fall of Q from CLK, ns" $measured_fall $fall 0.02] \
        [expr {abs($measured_rise - $measured_fall) / $measured_fall > 0.04}]
} -result {agrees agrees 1}

# The setup of a rising and of a falling D, bisected by one deck each cell,
# against the setup_rising tables within 10 ps or 5%. At the fastest CLK and
# the middle D slew both edges are compared; there the rise_constraint and
# fall_constraint of kb_detff_1 lie within 11 ps of each other, so a swap of
# the two edges cannot show. At the fastest CLK and the slowest D slew they
# lie about 0.11 ns apart: a rising D is bisected there too, and the
# fall_constraint must lie further than the allowance from it.
proc bisect {case cell corner {replace {}}} {
    set run [simulate $case $cell $corner $replace]
    set low [dict get $run setup_low]
    set high [dict get $run setup]
    if {$high - $low > 2e-12 || $low < -0.199e-9 || $high > 0.799e-9} {
        error "$case: the bisection did not close inside its bracket: $low to $high s"
    }
    return [expr {$high * 1e9}]
}

proc tolerance {measured} {
    return [expr {max(0.010, 0.05 * abs($measured))}]
}

proc compared {label entry measured} {
    puts [format "  %-52s Liberty %-10s second run %-10.6g %+.1f ps" $label $entry $measured [expr {1000 * ($entry - $measured)}]]
    if {abs($entry - $measured) <= [tolerance $measured]} {return agrees}
    return "differs by [format %.1f [expr {1000 * abs($entry - $measured)}]] ps"
}

proc setup_agrees {case cell} {
    set corner typ_1p20V_25C
    set rise [constraint $corner $cell D setup_rising rise_constraint]
    set fall [constraint $corner $cell D setup_rising fall_constraint]
    set result {}
    # the middle D slew, index 1 of the row of the fastest CLK
    lappend result [compared "$cell setup_rising rise_constraint, ns" [lindex $rise 1] [bisect $case $cell $corner]]
    lappend result [compared "$cell setup_rising fall_constraint, ns" [lindex $fall 1] [bisect $case $cell $corner {rising=1 rising=0}]]
    # the slowest D slew, index 2
    set slow [bisect $case $cell $corner {dslew=0.51636n dslew=2.5074n}]
    lappend result [compared "$cell setup_rising rise_constraint, ns, D 2.5074 ns" [lindex $rise 2] $slow]
    lappend result [expr {abs([lindex $fall 2] - $slow) > [tolerance $slow]}]
    return $result
}

test simulate-refuses-a-replacement-missing-from-the-deck {
    a string to replace that the deck does not hold stops the run, even
    beside one that it holds
} -body {
    simulate detff_setup kb_detff_1 typ_1p20V_25C {rising=1 rising=0 dslew=9n dslew=1n}
} -returnCodes error -result {detff_setup: no dslew=9n in the deck}

test setup-of-kb_detff_1 {
    at 18.6 ps on CLK, typical corner, the setup_rising rise_constraint and
    fall_constraint at 516 ps on D and the rise_constraint at 2507 ps on D,
    each within 10 ps or 5% of a bisection inside ngspice that asks only for
    the stored level 2.5 ns after the falling edge, and at 2507 ps the
    fall_constraint further than that from the rising D's bisection
} -body {
    setup_agrees detff_setup kb_detff_1
} -result {agrees agrees agrees 1}

test setup-of-kb_detffw_1 {
    the same bisections on kb_detffw_1, with W loaded as Q and QB
} -body {
    setup_agrees detffw_setup kb_detffw_1
} -result {agrees agrees agrees 1}

test setup-of-kb_ddc_1 {
    the same bisections on kb_ddc_1, with QC and W loaded as Q and QB
} -body {
    setup_agrees ddc_setup kb_ddc_1
} -result {agrees agrees agrees 1}

cleanupTests
