package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {corners results ngspice lib_reader flop_energy} {
    source [file join $root char $part.tcl]
}

# the case deck under the corner's models with the named extracted cells,
# and the "name = value" lines that its .meas statements print
proc simulate {name cells corner} {
    set body [lrange [split [char::read_text [file join $::root tests cases sim $name.sp]] \n] 1 end]
    set lines [list "* crosscheck $name at $corner"]
    lappend lines {*}[char::model_lines $corner]
    lappend lines ".param vdd=[dict get [char::corner $corner] vdd]"
    foreach cell $cells {lappend lines ".include [file join $::root build extracted $cell.spice]"}
    lappend lines {*}$body
    set output [lindex [char::simulate [file join $::root build crosscheck $corner $name] [join $lines \n]\n] 0]
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp -nocase {^error|failed!$} [string trim $line]]} {error "$name: $line"}
        if {[regexp {^([a-z_0-9]+)\s+=\s+(\S+)} $line -> key value] && [char::is_number $value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc agrees {label measured figure tolerance} {
    set error [expr {abs($figure - $measured) / abs($measured)}]
    puts [format "  %-52s helper %-10.6g second %-10.6g %+.2f%%" $label $figure $measured [expr {100 * ($figure - $measured) / $measured}]]
    return [expr {$error <= $tolerance ? "agrees" : "differs by [format %.1f [expr {100 * $error}]]%: helper $figure, second $measured"}]
}

# The helper's run at the typical corner, shared by the cases below.
set corner typ_1p20V_25C
set vdd [dict get [char::corner $corner] vdd]
set helper [char::energy::run $corner $root]

test energy-of-the-etff-combination {
    typical corner, the helper's supply energy a cycle of the ET-FF
    combination within 5% of a plain deck written apart, with a PULSE clock,
    the trapezoidal rule and ngspice's own integral over the same eight cycles
} -body {
    set run [simulate etff_energy {sg13g2_dfrbp_1 sg13g2_xor2_1 sg13g2_mux2_1 sg13g2_inv_1 kb_detff_1} $corner]
    if {[dict get $run q_before] > 0.1 * $vdd || [dict get $run q_fifth] < 0.9 * $vdd} {
        error "the second run did not hold 0 before the window and 1 after the fifth edge of the pattern"
    }
    set second [expr {-[dict get $run charge] * $vdd / 8 * 1e15}]
    agrees "ET-FF combination energy a cycle, fJ" $second [dict get $helper etff energy_fj] 0.05
} -result agrees

# Leakage of the combination from the kit's typical Liberty: each cell's
# leakage_power in the state it holds, with CLK low and D equal to Q
# (the falling flop sees its clock high through the inverter).
proc kit_leakage {cell when} {
    foreach state [char::lib::children [dict get $::kit $cell] group leakage_power] {
        if {[char::lib::attribute $state when] eq $when} {return [char::lib::attribute $state value]}
    }
    error "no leakage of $cell when $when in the kit's Liberty"
}

test leakage-of-the-etff-combination-from-the-kit-liberty {
    typical corner, the helper's leakage of each stored state within 15% of the
    sum over the five kit cells of the kit Liberty's leakage in that state,
    and the two states more than 15% apart so that swapped states fail
} -body {
    set path [file join [char::pdk_root] ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set library [lindex [char::lib::parse [char::read_text $path]] 0]
    set ::kit [dict create]
    foreach group [char::lib::children $library group cell] {
        set name [dict get $group args]
        if {$name in {sg13g2_dfrbp_1 sg13g2_xor2_1 sg13g2_mux2_1 sg13g2_inv_1}} {dict set ::kit $name $group}
    }
    set states {
        1 {{sg13g2_dfrbp_1 !CLK&D&RESET_B&Q&!Q_N} {sg13g2_dfrbp_1 CLK&D&RESET_B&Q&!Q_N}
           {sg13g2_xor2_1 A&B&!X} {sg13g2_mux2_1 A0&A1&!S} {sg13g2_inv_1 !A&Y}}
        0 {{sg13g2_dfrbp_1 !CLK&!D&RESET_B&!Q*Q_N} {sg13g2_dfrbp_1 CLK&!D&RESET_B&!Q&Q_N}
           {sg13g2_xor2_1 !A&!B&!X} {sg13g2_mux2_1 !A0&!A1&!S} {sg13g2_inv_1 !A&Y}}
    }
    set verdicts {}
    foreach {state terms} $states {
        set sum 0.0
        foreach term $terms {set sum [expr {$sum + [kit_leakage {*}$term] * 1e-3}]}
        set figure [dict get $helper etff leakage_${state}_nw]
        lappend verdicts [agrees "ET-FF combination leakage holding $state, nW" $sum $figure 0.15]
    }
    set one [dict get $helper etff leakage_1_nw]
    set zero [dict get $helper etff leakage_0_nw]
    lappend verdicts [expr {abs($one - $zero) / $zero > 0.15}]
} -result {agrees agrees 1}

cleanupTests
