package require Tcl 8.6

set w_fall_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $w_fall_root benches drive_setup.tcl]

namespace eval w_fall {
    # the DUTs of the bench by their prefix in its log
    variable cells {detffw kb_detffw_1 ddc kb_ddc_1}
    variable points {a b c}
    variable polarities {x y}
    variable fields {x_ns y_ns clk_slew_ns load_pf}

    # Liberty must re-simulate within this share of the simulated delay or
    # this many ns, whichever is more
    variable share 0.05
    variable floor 0.002
}

# bench output

# The figures of the bench's log as a dict: cell prefix, then point, then
# field. Every field of every cell and point must be printed exactly once.
proc w_fall::bench_figures {text} {
    variable cells
    variable points
    variable fields
    set names {}
    foreach prefix [dict keys $cells] {
        foreach point $points {
            foreach field $fields {dict set names ${prefix}_${point}_$field [list $prefix $point $field]}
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
        if {!($value > 0)} {error "line $number: $name is not positive: $value"}
        dict set figures {*}[dict get $names $name] $value
    }
    set missing {}
    dict for {name key} $names {
        if {![dict exists $figures {*}$key]} {lappend missing $name}
    }
    if {[llength $missing]} {error "no figure [join $missing {, }] in the bench's log"}
    return $figures
}

# Liberty

# The cell_fall table of a cell's W related to CLK's rising edge, as the
# dict that drive_setup::interpolate reads: the CLK slew index, the load
# index and the rows along the CLK slew index.
proc w_fall::fall_table {library cellname} {
    set cell [drive_setup::only [drive_setup::named $library cell $cellname] "cells $cellname"]
    set pin [drive_setup::only [drive_setup::named $cell pin W] "pins W of $cellname"]
    set arcs {}
    foreach timing [char::lib::children $pin group timing] {
        if {[char::lib::attribute $timing related_pin] eq "CLK" && [char::lib::attribute $timing timing_type] eq "rising_edge"} {
            lappend arcs $timing
        }
    }
    set timing [drive_setup::only $arcs "rising_edge arcs of $cellname W from CLK"]
    set group [drive_setup::only [char::lib::children $timing group cell_fall] "cell_fall tables of $cellname W"]
    set where "$cellname W cell_fall"
    set template [drive_setup::only [drive_setup::named $library lu_table_template [lindex [dict get $group args] 0]] "templates of $where"]
    set quantities {}
    set indices {}
    foreach k {1 2} {
        lappend quantities [char::lib::attribute $template variable_$k]
        set index [lindex [char::lib::children $group complex index_$k] end]
        if {$index eq ""} {set index [lindex [char::lib::children $template complex index_$k] end]}
        if {$index eq ""} {error "$where: no index_$k"}
        set axis [char::lib::numbers [dict get $index args] "$where index_$k"]
        if {[llength $axis] < 2} {error "$where: index_$k has fewer than two points"}
        for {set i 1} {$i < [llength $axis]} {incr i} {
            if {[lindex $axis $i] <= [lindex $axis $i-1]} {error "$where: index_$k does not rise"}
        }
        lappend indices $axis
    }
    if {[lsort $quantities] ne {input_net_transition total_output_net_capacitance}} {
        error "$where: the template's variables are [join $quantities {, }], not the input transition and the output load"
    }
    set values [lindex [char::lib::children $group complex values] end]
    if {$values eq ""} {error "$where: no values"}
    lassign [lmap axis $indices {llength $axis}] count1 count2
    set rows {}
    foreach text [dict get $values args] {
        set row [char::lib::numbers [list $text] "$where values"]
        if {[llength $row] != $count2} {error "$where: a row of [llength $row] values, $count2 expected"}
        lappend rows $row
    }
    if {[llength $rows] != $count1} {error "$where: [llength $rows] rows of values, $count1 expected"}
    if {[lindex $quantities 0] eq "input_net_transition"} {
        return [dict create clk [lindex $indices 0] d [lindex $indices 1] rows $rows]
    }
    set turned {}
    for {set j 0} {$j < $count2} {incr j} {
        lappend turned [lmap row $rows {lindex $row $j}]
    }
    return [dict create clk [lindex $indices 1] d [lindex $indices 0] rows $turned]
}

# The amount, in percent of the simulated delay, by which the Liberty's
# delay lies outside the allowed band around it. Negative inside the band.
proc w_fall::outside {simulated liberty} {
    variable share
    variable floor
    set allowed [expr {max($share * $simulated, $floor)}]
    return [expr {(abs($liberty - $simulated) - $allowed) / $simulated * 100.0}]
}

# report

# The lines that the post script prints for a bench log and a Liberty: one
# for each cell, point and polarity, then the greatest amount outside the
# band.
proc w_fall::report {lib_path log_path} {
    variable cells
    variable points
    variable polarities
    if {![file readable $lib_path]} {error "no Liberty $lib_path"}
    if {![file readable $log_path]} {error "no bench log $log_path"}
    set figures [bench_figures [char::read_text $log_path]]
    if {[catch {char::lib::parse [char::read_text $lib_path]} nodes]} {error "$lib_path, $nodes"}
    set libraries {}
    foreach node $nodes {
        if {[dict get $node kind] eq "group" && [dict get $node name] eq "library"} {lappend libraries $node}
    }
    set library [drive_setup::only $libraries "library groups in $lib_path"]
    set lines {}
    set amounts {}
    dict for {prefix cellname} $cells {
        set table [fall_table $library $cellname]
        foreach point $points {
            set slew [dict get $figures $prefix $point clk_slew_ns]
            set load [dict get $figures $prefix $point load_pf]
            set liberty [drive_setup::interpolate $table $slew $load]
            foreach polarity $polarities {
                set simulated [dict get $figures $prefix $point ${polarity}_ns]
                set amount [outside $simulated $liberty]
                dict set amounts "$cellname $point $polarity" $amount
                lappend lines [format "%s W fall, %s, CLK slew %.4f ns, load %.4f pF: simulated %.4f ns, Liberty %.4f ns, %+.1f%%, outside by %.2f%%" \
                    $cellname [expr {$polarity eq "x" ? "E 1 F 0, E falls" : "E 0 F 1, E rises"}] \
                    $slew $load $simulated $liberty [expr {($liberty - $simulated) / $simulated * 100.0}] $amount]
            }
        }
    }
    lassign [drive_setup::greatest $amounts] key value
    lappend lines [format "w_fall_outside_pct = %.3f" $value]
    return $lines
}

proc w_fall::main {} {
    global env w_fall_root
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {error "$name is not set"}
    }
    set lib [file join $w_fall_root lib kb_central_$env(SIGNOFF_CORNER).lib]
    puts [join [report $lib [file join $env(SIGNOFF_DIR) run.log]] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {w_fall::main} message]} {
        puts stderr "w_fall: $message"
        exit 1
    }
}
