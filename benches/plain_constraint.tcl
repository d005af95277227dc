package require Tcl 8.6

set plain_constraint_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $plain_constraint_root benches drive_setup.tcl]

namespace eval plain_constraint {
    # the bench's flops: the deck's prefix and the cell
    variable cells {detff kb_detff_1 detffw kb_detffw_1 ddc kb_ddc_1}

    # each search of a flop, of the kind that its name begins with: the
    # Liberty arc and table of its entry
    variable searches {
        setup_rise {setup_rising rise_constraint}
        setup_fall {setup_rising fall_constraint}
        hold_rise  {hold_falling rise_constraint}
        hold_fall  {hold_falling fall_constraint}
    }

    # CLK and D slew of the entry, ns
    variable slew 0.0186

    # an entry agrees within this share of the plain figure or this many ps, whichever is more
    variable share 0.05
    variable floor_ps 2.0
}

# bench output

# the searches of KINDS, as a dict of search name and entry
proc plain_constraint::searches_of {kinds} {
    variable searches
    dict filter $searches script {search entry} {
        expr {[lindex [split $search _] 0] in $kinds}
    }
}

# The figures of the bench's log as a dict of search name and value in
# ps, for the flops of PREFIXES (each deck's prefix of a cell) and the
# searches of KINDS. Every one of those needs exactly one.
proc plain_constraint::bench_figures {text prefixes {kinds {setup hold}}} {
    set names {}
    foreach prefix $prefixes {
        foreach search [dict keys [searches_of $kinds]] {lappend names ${prefix}_${search}_ps}
    }
    set figures {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*([A-Za-z0-9_]+)(.*)$} $line -> name rest]} {continue}
        if {$name ni $names} {continue}
        if {![regexp {^\s*=\s*(\S+)\s*$} $rest -> value] || ![char::is_number $value]} {
            error "line $number: garbled figure $name: [string trim $line]"
        }
        if {[dict exists $figures $name]} {error "line $number: $name is printed twice"}
        dict set figures $name $value
    }
    set missing {}
    foreach name $names {
        if {![dict exists $figures $name]} {lappend missing $name}
    }
    if {[llength $missing]} {error "no figure [join $missing {, }] in the bench's log"}
    return $figures
}

# Liberty

# the two constraint tables of a cell's D pin in its arc of TYPE related to CLK
proc plain_constraint::arc {library cellname type} {
    set cell [drive_setup::only [drive_setup::named $library cell $cellname] "cells $cellname"]
    set pin [drive_setup::only [drive_setup::named $cell pin D] "pins D of $cellname"]
    set arcs {}
    foreach timing [char::lib::children $pin group timing] {
        if {[char::lib::attribute $timing related_pin] eq "CLK" && [char::lib::attribute $timing timing_type] eq $type} {
            lappend arcs $timing
        }
    }
    set timing [drive_setup::only $arcs "$type arcs of $cellname D to CLK"]
    set tables {}
    foreach name {rise_constraint fall_constraint} {
        set group [drive_setup::only [char::lib::children $timing group $name] "$name tables of $cellname D $type"]
        dict set tables $name [drive_setup::constraint_table $library $group "$cellname D $type $name"]
    }
    return $tables
}

# comparison

# The amount in ps by which a Liberty figure lies outside the allowance
# around the plain figure, negative where it lies inside.
proc plain_constraint::outside {plain liberty} {
    variable share
    variable floor_ps
    set allowance [expr {max($floor_ps, $share * abs($plain))}]
    return [expr {abs($liberty - $plain) - $allowance}]
}

# report

# The lines that the post script prints for a Liberty and a bench log: one
# for each cell of PREFIXES (default: all three) and search of KINDS
# (default: setup and hold) with the plain figure, the Liberty's and their
# signed difference, then the greatest amount outside the allowance.
proc plain_constraint::report {lib_path log_path {prefixes {detff detffw ddc}} {kinds {setup hold}}} {
    variable cells
    variable slew
    if {[llength $prefixes] == 0} {error "no cell given"}
    foreach prefix $prefixes {
        if {![dict exists $cells $prefix]} {error "no cell of the bench has the prefix $prefix"}
    }
    if {[llength $kinds] == 0} {error "no kind of search given"}
    foreach kind $kinds {
        if {$kind ni {setup hold}} {error "no search of the bench has the kind $kind (setup or hold)"}
    }
    if {![file readable $lib_path]} {error "no Liberty $lib_path"}
    if {![file readable $log_path]} {error "no bench log $log_path"}
    set figures [bench_figures [char::read_text $log_path] $prefixes $kinds]
    if {[catch {char::lib::parse [char::read_text $lib_path]} nodes]} {error "$lib_path, $nodes"}
    set libraries {}
    foreach node $nodes {
        if {[dict get $node kind] eq "group" && [dict get $node name] eq "library"} {lappend libraries $node}
    }
    set library [drive_setup::only $libraries "library groups in $lib_path"]
    set lines {}
    set amounts {}
    foreach prefix $prefixes {
        set cell [dict get $cells $prefix]
        dict for {search entry} [searches_of $kinds] {
            lassign $entry type name
            set table [dict get [arc $library $cell $type] $name]
            set liberty [expr {[drive_setup::interpolate $table $slew $slew] * 1000.0}]
            set plain [dict get $figures ${prefix}_${search}_ps]
            set amount [outside $plain $liberty]
            dict set amounts "$cell $type $name" $amount
            lappend lines [format "%s %s %s: plain %.1f ps, Liberty %.1f ps, Liberty less plain %.1f ps, outside %.1f ps" \
                $cell $type $name $plain $liberty [expr {$liberty - $plain}] $amount]
        }
    }
    lassign [drive_setup::greatest $amounts] entry value
    lappend lines [format "outside_ps = %.3f" $value]
    return $lines
}

# The post script of one cell's deck: the cell's prefix, then the kind of
# search where the deck holds the flops of one kind alone.
proc plain_constraint::main {arguments} {
    global env plain_constraint_root
    if {[llength $arguments] ni {1 2}} {
        error "usage: plain_constraint.tcl PREFIX ?KIND? (detff, detffw or ddc; setup or hold)"
    }
    set prefix [lindex $arguments 0]
    set kinds {setup hold}
    if {[llength $arguments] == 2} {set kinds [lrange $arguments 1 1]}
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {error "$name is not set"}
    }
    set lib [file join $plain_constraint_root lib kb_central_$env(SIGNOFF_CORNER).lib]
    puts [join [report $lib [file join $env(SIGNOFF_DIR) run.log] [list $prefix] $kinds] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plain_constraint::main $argv} message]} {
        puts stderr "plain_constraint: $message"
        exit 1
    }
}
