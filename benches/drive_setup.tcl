package require Tcl 8.6

set drive_setup_root [file dirname [file dirname [file normalize [info script]]]]
foreach part {results lib_reader} {
    source [file join $drive_setup_root char $part.tcl]
}

namespace eval drive_setup {
    # each search of the bench: its cell and the table of its D edge
    variable events {
        detff_rise  {cell kb_detff_1 table rise_constraint}
        detff_fall  {cell kb_detff_1 table fall_constraint}
        detffw_rise {cell kb_detffw_1 table rise_constraint}
        detffw_fall {cell kb_detffw_1 table fall_constraint}
        ddc_rise    {cell kb_ddc_1 table rise_constraint}
        ddc_fall    {cell kb_ddc_1 table fall_constraint}
    }
    variable fields {lead_ns d_slew_ns clk_slew_ns}
}

# bench output

# The figures of the bench's log as a dict: event, then kit or ideal, then
# field. Every event needs its kit figures; the ideal ones, which only the
# comparison run prints, come for every event or for none.
proc drive_setup::bench_figures {text} {
    variable events
    variable fields
    set names {}
    foreach event [dict keys $events] {
        foreach field $fields {
            dict set names ${event}_$field [list $event kit $field]
            dict set names ${event}_ideal_$field [list $event ideal $field]
        }
    }
    set figures {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*([A-Za-z0-9_]+)(.*)$} $line -> name rest]} {continue}
        if {![dict exists $names $name]} {continue}
        if {![regexp {^\s*=\s*(\S+)\s*$} $rest -> value] || ![char::is_number $value]} {
            error "line $number: garbled figure $name: [string trim $line]"
        }
        if {[dict exists $figures {*}[dict get $names $name]]} {
            error "line $number: $name is printed twice"
        }
        dict set figures {*}[dict get $names $name] $value
    }
    foreach kind {kit ideal} {
        set missing {}
        dict for {event description} $events {
            foreach field $fields {
                if {![dict exists $figures $event $kind $field]} {
                    lappend missing [expr {$kind eq "kit" ? "${event}_$field" : "${event}_ideal_$field"}]
                }
            }
        }
        set expected [expr {[dict size $events] * [llength $fields]}]
        if {$kind eq "ideal" && [llength $missing] == $expected} {continue}
        if {[llength $missing]} {error "no figure [join $missing {, }] in the bench's log"}
    }
    return $figures
}

# Liberty

# the groups of KIND named NAME in a group's body
proc drive_setup::named {node kind name} {
    set found {}
    foreach child [char::lib::children $node group $kind] {
        if {[dict get $child args] eq [list $name]} {lappend found $child}
    }
    return $found
}

proc drive_setup::only {found what} {
    if {[llength $found] != 1} {error "[llength $found] $what, 1 expected"}
    return [lindex $found 0]
}

# The setup_rising arc of a cell's D pin related to CLK as a dict of its
# two tables, each with the CLK slew index, the D slew index and the rows
# of values along the CLK index.
proc drive_setup::setup_arc {library cellname} {
    set cell [only [named $library cell $cellname] "cells $cellname"]
    set pin [only [named $cell pin D] "pins D of $cellname"]
    set arcs {}
    foreach timing [char::lib::children $pin group timing] {
        if {[char::lib::attribute $timing related_pin] eq "CLK" && [char::lib::attribute $timing timing_type] eq "setup_rising"} {
            lappend arcs $timing
        }
    }
    set timing [only $arcs "setup_rising arcs of $cellname D to CLK"]
    set arc {}
    foreach name {rise_constraint fall_constraint} {
        set group [only [char::lib::children $timing group $name] "$name tables of $cellname D"]
        dict set arc $name [constraint_table $library $group "$cellname D $name"]
    }
    return $arc
}

# A constraint table with its rows along the CLK slew index and its
# entries along the D slew index, whichever order the template names them
# in. The table's own indices stand before the template's.
proc drive_setup::constraint_table {library group where} {
    set template [only [named $library lu_table_template [lindex [dict get $group args] 0]] "templates of $where"]
    set quantities {}
    set indices {}
    foreach k {1 2} {
        lappend quantities [char::lib::attribute $template variable_$k]
        set index [lindex [char::lib::children $group complex index_$k] end]
        if {$index eq ""} {set index [lindex [char::lib::children $template complex index_$k] end]}
        if {$index eq ""} {error "$where: no index_$k"}
        set points [char::lib::numbers [dict get $index args] "$where index_$k"]
        if {[llength $points] < 2} {error "$where: index_$k has fewer than two points"}
        for {set i 1} {$i < [llength $points]} {incr i} {
            if {[lindex $points $i] <= [lindex $points $i-1]} {error "$where: index_$k does not rise"}
        }
        lappend indices $points
    }
    if {[lsort $quantities] ne {constrained_pin_transition related_pin_transition}} {
        error "$where: the template's variables are [join $quantities {, }], not the two pin transitions"
    }
    set values [lindex [char::lib::children $group complex values] end]
    if {$values eq ""} {error "$where: no values"}
    lassign [lmap points $indices {llength $points}] count1 count2
    set rows {}
    foreach text [dict get $values args] {
        set row [char::lib::numbers [list $text] "$where values"]
        if {[llength $row] != $count2} {error "$where: a row of [llength $row] values, $count2 expected"}
        lappend rows $row
    }
    if {[llength $rows] != $count1} {error "$where: [llength $rows] rows of values, $count1 expected"}
    if {[lindex $quantities 0] eq "related_pin_transition"} {
        return [dict create clk [lindex $indices 0] d [lindex $indices 1] rows $rows]
    }
    set turned {}
    for {set j 0} {$j < $count2} {incr j} {
        lappend turned [lmap row $rows {lindex $row $j}]
    }
    return [dict create clk [lindex $indices 1] d [lindex $indices 0] rows $turned]
}

# the lower point of the segment of AXIS that holds X, the end segments
# standing for every point beyond them
proc drive_setup::segment {axis x} {
    set last [expr {[llength $axis] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$x < [lindex $axis $i+1]} {return $i}
    }
    return $last
}

# Bilinear interpolation at (CLK slew, D slew), extrapolating linearly
# beyond the grid from its end segments, as OpenSTA looks a table up.
proc drive_setup::interpolate {table clk d} {
    set i [segment [dict get $table clk] $clk]
    set j [segment [dict get $table d] $d]
    lassign [lrange [dict get $table clk] $i $i+1] x0 x1
    lassign [lrange [dict get $table d] $j $j+1] y0 y1
    set rows [dict get $table rows]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i $j+1]
    set v10 [lindex $rows $i+1 $j]
    set v11 [lindex $rows $i+1 $j+1]
    set u [expr {($clk - $x0) / double($x1 - $x0)}]
    set w [expr {($d - $y0) / double($y1 - $y0)}]
    return [expr {(1 - $u) * (1 - $w) * $v00 + $u * (1 - $w) * $v10 + (1 - $u) * $w * $v01 + $u * $w * $v11}]
}

# the greatest of a dict's values, and its key
proc drive_setup::greatest {values} {
    set best {}
    dict for {key value} $values {
        if {$best eq "" || $value > [lindex $best 1]} {set best [list $key $value]}
    }
    if {$best eq ""} {error "no value to compare"}
    return $best
}

# report

# The lines that the post script prints for a bench log and a Liberty:
# one for each cell and edge, then the greatest excess of the measured
# lead over the Liberty, in ps, and with the comparison run that of its
# ideal D.
proc drive_setup::report {lib_path log_path} {
    variable events
    if {![file readable $lib_path]} {error "no Liberty $lib_path"}
    if {![file readable $log_path]} {error "no bench log $log_path"}
    set figures [bench_figures [char::read_text $log_path]]
    if {[catch {char::lib::parse [char::read_text $lib_path]} nodes]} {error "$lib_path, $nodes"}
    set libraries {}
    foreach node $nodes {
        if {[dict get $node kind] eq "group" && [dict get $node name] eq "library"} {lappend libraries $node}
    }
    set library [only $libraries "library groups in $lib_path"]
    set kinds [expr {[dict exists $figures [lindex [dict keys $events] 0] ideal] ? {kit ideal} : {kit}}]
    set lines {}
    set excess {kit {} ideal {}}
    set arcs {}
    dict for {event description} $events {
        set cell [dict get $description cell]
        set name [dict get $description table]
        if {![dict exists $arcs $cell]} {dict set arcs $cell [setup_arc $library $cell]}
        set table [dict get $arcs $cell $name]
        foreach kind $kinds {
            set lead [dict get $figures $event $kind lead_ns]
            set d [dict get $figures $event $kind d_slew_ns]
            set clk [dict get $figures $event $kind clk_slew_ns]
            set liberty [interpolate $table $clk $d]
            set ps [expr {($lead - $liberty) * 1000.0}]
            dict set excess $kind $event $ps
            lappend lines [format "%s D %s, %s D: lead %.4f ns, D slew %.4f ns, CLK slew %.4f ns, Liberty %.4f ns, excess %.1f ps" \
                $cell [expr {$name eq "rise_constraint" ? "rising" : "falling"}] [expr {$kind eq "kit" ? "sg13g2_buf_1" : "ideal ramp"}] \
                $lead $d $clk $liberty $ps]
        }
    }
    lassign [greatest [dict get $excess kit]] event value
    lappend lines [format "setup_excess_ps = %.3f" $value]
    if {"ideal" in $kinds} {
        lassign [greatest [dict get $excess ideal]] event value
        lappend lines [format "ideal_setup_excess_ps = %.3f" $value]
    }
    return $lines
}

proc drive_setup::main {} {
    global env drive_setup_root
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {error "$name is not set"}
    }
    set lib [file join $drive_setup_root lib kb_central_$env(SIGNOFF_CORNER).lib]
    puts [join [report $lib [file join $env(SIGNOFF_DIR) run.log]] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {drive_setup::main} message]} {
        puts stderr "drive_setup: $message"
        exit 1
    }
}
