package require Tcl 8.6

foreach part {results lib_reader} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

namespace eval char::verilog {
    namespace path ::char::lib
}

# function translation

proc char::verilog::function_tokens {text} {
    set tokens {}
    set position 0
    while {$position < [string length $text]} {
        if {[regexp -start $position {\A\s+} $text match]} {
            # a space between operands is an and, which function_and finds without it
        } elseif {[regexp -start $position {\A[A-Za-z_][A-Za-z0-9_]*} $text match]} {
            lappend tokens [list name $match]
        } elseif {[regexp -start $position {\A[0-9]+} $text match]} {
            if {$match ni {0 1}} {error "unknown constant $match"}
            lappend tokens [list constant $match]
        } elseif {[string index $text $position] in {! ' & * | + ^ ( )}} {
            set match [string index $text $position]
            lappend tokens [list $match $match]
        } else {
            error "unknown operator [string index $text $position]"
        }
        incr position [string length $match]
    }
    return $tokens
}

# Liberty's precedence, highest first: ! and ', ^, & (or * or a space), | (or +)
proc char::verilog::function_tree {text} {
    variable function_tokens [function_tokens $text]
    variable function_next 0
    set tree [function_or]
    if {[lindex [function_peek] 0] ne "end"} {error "unbalanced )"}
    return $tree
}

proc char::verilog::function_peek {} {
    variable function_tokens
    variable function_next
    if {$function_next >= [llength $function_tokens]} {return {end end}}
    return [lindex $function_tokens $function_next]
}

proc char::verilog::function_or {} {
    variable function_next
    set tree [function_and]
    while {[lindex [function_peek] 0] in {| +}} {
        incr function_next
        set tree [list or $tree [function_and]]
    }
    return $tree
}

proc char::verilog::function_and {} {
    variable function_next
    set tree [function_xor]
    while 1 {
        set type [lindex [function_peek] 0]
        if {$type in {& *}} {
            incr function_next
        } elseif {$type ni {name constant ( !}} {
            break
        }
        set tree [list and $tree [function_xor]]
    }
    return $tree
}

proc char::verilog::function_xor {} {
    variable function_next
    set tree [function_unary]
    while {[lindex [function_peek] 0] eq "^"} {
        incr function_next
        set tree [list xor $tree [function_unary]]
    }
    return $tree
}

proc char::verilog::function_unary {} {
    variable function_next
    lassign [function_peek] type text
    incr function_next
    switch -- $type {
        ! {set tree [list not [function_unary]]}
        name {set tree [list name $text]}
        constant {set tree [list constant $text]}
        ( {
            set tree [function_or]
            if {[lindex [function_peek] 0] ne ")"} {error "unbalanced ("}
            incr function_next
        }
        end {error "an operand is missing at the end"}
        default {error "an operand is missing before $type"}
    }
    while {[lindex [function_peek] 0] eq "'"} {
        incr function_next
        set tree [list not $tree]
    }
    return $tree
}

proc char::verilog::tree_names {tree} {
    switch -- [lindex $tree 0] {
        name {return [list [lindex $tree 1]]}
        constant {return {}}
        not {return [tree_names [lindex $tree 1]]}
        default {return [concat [tree_names [lindex $tree 1]] [tree_names [lindex $tree 2]]]}
    }
}

# the tree with each name that is a key of NAMES replaced by its value
proc char::verilog::tree_rename {tree names} {
    lassign $tree kind first second
    switch -- $kind {
        name {return [list name [expr {[dict exists $names $first] ? [dict get $names $first] : $first}]]}
        constant {return $tree}
        not {return [list not [tree_rename $first $names]]}
        default {return [list $kind [tree_rename $first $names] [tree_rename $second $names]]}
    }
}

# Verilog ranks & above ^, the reverse of Liberty, so a nested operator of another kind is bracketed
proc char::verilog::tree_text {tree {outer ""}} {
    lassign $tree kind first second
    switch -- $kind {
        name {return $first}
        constant {return 1'b$first}
        not {
            set inner [tree_text $first not]
            return "~$inner"
        }
    }
    set symbol [dict get {and & or | xor ^} $kind]
    set text "[tree_text $first $kind] $symbol [tree_text $second $kind]"
    if {$outer ne "" && $outer ne $kind} {set text "($text)"}
    return $text
}

# the statement driving OUTPUT from a function tree
proc char::verilog::drive {output tree} {
    lassign $tree kind first
    if {$kind eq "name"} {return "buf ($output, $first);"}
    if {$kind eq "not" && [lindex $first 0] eq "name"} {return "not ($output, [lindex $first 1]);"}
    return "assign $output = [tree_text $tree];"
}

# tables and units

proc char::verilog::identifier {name what} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $name]} {error "$what $name is not a Verilog identifier"}
    return $name
}

# a unit such as 1ns or 100ps in ns
proc char::verilog::time_factor {text} {
    set scales {ps 0.001 ns 1 us 1000}
    if {![regexp {^(1|10|100)(ps|ns|us)$} [string trim $text] -> count unit]} {
        error "time_unit \"$text\" is not 1, 10 or 100 ps, ns or us"
    }
    return [expr {$count * [dict get $scales $unit]}]
}

# capacitive_load_unit (1,pf) in pF
proc char::verilog::load_factor {library} {
    set units [children $library complex capacitive_load_unit]
    if {[llength $units] == 0} {error "the library has no capacitive_load_unit"}
    lassign [dict get [lindex $units end] args] count unit
    set scales {ff 0.001 pf 1}
    set unit [string tolower $unit]
    if {![string is double -strict $count] || ![dict exists $scales $unit]} {
        error "capacitive_load_unit ([join [dict get [lindex $units end] args] ,]) is not in ff or pf"
    }
    return [expr {$count * [dict get $scales $unit]}]
}

# the entry at the second index_1 and second index_2 value, with those two values
proc char::verilog::table_entry {table templates where} {
    set where "$where, [dict get $table name] (line [dict get $table line])"
    set name [lindex [dict get $table args] 0]
    if {![dict exists $templates $name]} {error "$where: the library has no table template $name"}
    set template [dict get $templates $name]
    set variables [list [attribute $template variable_1] [attribute $template variable_2]]
    if {$variables ne {input_net_transition total_output_net_capacitance}} {
        error "$where: template $name has variables [join $variables {, }], not input_net_transition, total_output_net_capacitance"
    }
    foreach index {index_1 index_2} {
        set found [children $table complex $index]
        if {[llength $found] == 0} {set found [children $template complex $index]}
        if {[llength $found] == 0} {error "$where: no $index in the table or its template"}
        set values [numbers [dict get [lindex $found end] args] "$where, $index"]
        if {[llength $values] < 2} {error "$where: $index holds [llength $values] value, at least 2 needed"}
        dict set indices $index $values
    }
    set index_1 [dict get $indices index_1]
    set index_2 [dict get $indices index_2]
    set found [children $table complex values]
    if {[llength $found] == 0} {error "$where: no values"}
    set values [numbers [dict get [lindex $found end] args] "$where, values"]
    set expected [expr {[llength $index_1] * [llength $index_2]}]
    if {[llength $values] != $expected} {
        error "$where: [llength $values] values, [llength $index_1] x [llength $index_2] = $expected expected"
    }
    return [list [lindex $values [expr {[llength $index_2] + 1}]] [lindex $index_1 1] [lindex $index_2 1]]
}

# The entry of a constraint table at the second value of each index, and
# those values; the variables are the related and constrained pin's slews.
proc char::verilog::constraint_entry {table templates where} {
    set where "$where, [dict get $table name] (line [dict get $table line])"
    set name [lindex [dict get $table args] 0]
    if {![dict exists $templates $name]} {error "$where: the library has no table template $name"}
    set template [dict get $templates $name]
    set indices {}
    foreach number {1 2 3} {
        set variable [attribute $template variable_$number]
        if {$variable eq ""} {break}
        if {$variable ni {related_pin_transition constrained_pin_transition}} {
            error "$where: template $name has variable_$number $variable, not related_pin_transition or constrained_pin_transition"
        }
        set found [children $table complex index_$number]
        if {[llength $found] == 0} {set found [children $template complex index_$number]}
        if {[llength $found] == 0} {error "$where: no index_$number in the table or its template"}
        set values [numbers [dict get [lindex $found end] args] "$where, index_$number"]
        if {[llength $values] < 2} {error "$where: index_$number holds [llength $values] value, at least 2 needed"}
        lappend indices $values
    }
    if {[llength $indices] == 0} {error "$where: template $name has no variable"}
    set found [children $table complex values]
    if {[llength $found] == 0} {error "$where: no values"}
    set values [numbers [dict get [lindex $found end] args] "$where, values"]
    set expected 1
    set position 0
    set spot {}
    foreach index $indices {
        set expected [expr {$expected * [llength $index]}]
        set position [expr {$position * [llength $index] + 1}]
        lappend spot [lindex $index 1]
    }
    if {[llength $values] != $expected} {
        error "$where: [llength $values] values, [join [lmap index $indices {llength $index}] { x }] = $expected expected"
    }
    return [list [lindex $values $position] $spot]
}

# statetable

# The always blocks and initial values of a statetable group. A table
# without edges becomes one block on every input; a table with R and F
# entries becomes one edge-triggered block for each input and edge, whose
# rows keep their order, and its rows without an edge must hold every node.
proc char::verilog::statetable_lines {table inputs} {
    set where "statetable (line [dict get $table line])"
    if {[llength [dict get $table args]] != 2} {error "$where: expected two arguments, input pins and internal nodes"}
    lassign [dict get $table args] columns nodes
    foreach pin $columns {
        if {$pin ni $inputs} {error "$where: $pin is not an input pin"}
    }
    if {[llength $nodes] == 0} {error "$where: no internal node"}
    foreach node $nodes {
        identifier $node "$where: internal node"
        if {$node in $inputs} {error "$where: internal node $node is also a pin"}
    }
    set text [attribute $table table]
    if {[string trim $text] eq ""} {error "$where: no table"}

    # rows as {number text levels current following edge}
    set rows {}
    set number 0
    set edged 0
    foreach row [split $text ,] {
        incr number
        set fields [split $row :]
        set shown [string trim $row]
        if {[llength $fields] != 3} {error "$where: row $number \"$shown\" does not have three fields"}
        lassign [lmap field $fields {regexp -all -inline {\S+} $field}] levels current following
        set counts [list [llength $columns] [llength $nodes] [llength $nodes]]
        foreach field [list $levels $current $following] count $counts what {inputs {current states} {next states}} {
            if {[llength $field] != $count} {
                error "$where: row $number \"$shown\" has [llength $field] $what, $count expected"
            }
        }
        set edge {}
        foreach pin $columns level $levels {
            switch -- $level {
                H - L - - {}
                R - F {
                    if {[llength $edge]} {error "$where: row $number \"$shown\": edges on two inputs are not handled"}
                    set edge [list $pin $level]
                }
                ~R - ~F {error "$where: row $number \"$shown\": $level entries are not handled"}
                default {error "$where: row $number: input $level is not H, L, R, F or -"}
            }
        }
        foreach level $current {
            if {$level ni {H L -}} {error "$where: row $number: current state $level is not H, L or -"}
        }
        foreach level $following {
            if {$level ni {H L N X}} {error "$where: row $number: next state $level is not H, L, N or X"}
        }
        if {[llength $edge]} {set edged 1}
        lappend rows [list $number $shown $levels $current $following $edge]
    }

    set body [list "  reg [join $nodes {, }];" "" \
        "  // no reset, so each node starts at 0 as the sign-off logic check assumes"]
    foreach node $nodes {lappend body "  initial $node = 1'b0;"}

    if {!$edged} {
        set lines {}
        foreach row $rows {
            lassign $row number shown levels current following
            set condition [row_condition [concat $columns $nodes] [concat $levels $current] {}]
            set assignments {}
            foreach node $nodes level $following {
                lappend assignments "$node = [dict get {H 1'b1 L 1'b0 N {} X 1'bx} $level][expr {$level eq "N" ? $node : ""}];"
            }
            set action [expr {[llength $assignments] == 1 ? [lindex $assignments 0] : "begin [join $assignments { }] end"}]
            set keyword [expr {$number == 1 ? "if" : "else if"}]
            lappend lines "    $keyword ($condition) $action"
        }
        lappend body "" "  always @([join $columns { or }]) begin" {*}$lines "  end"
        return [list $nodes $body]
    }

    # edge-triggered blocks
    set groups {}
    foreach row $rows {
        lassign $row number shown levels current following edge
        if {[llength $edge] == 0} {
            if {[lsort -unique $following] ne "N"} {
                error "$where: row $number \"$shown\" sets a node without an edge, beside rows with edges, which is not handled"
            }
            continue
        }
        dict lappend groups $edge $row
    }
    dict for {edge group} $groups {
        lassign $edge pin level
        set lines {}
        set first 1
        foreach row $group {
            lassign $row number shown levels current following
            set condition [row_condition [concat $columns $nodes] [concat $levels $current] $pin]
            set assignments {}
            foreach node $nodes next $following {
                if {$next ne "N"} {lappend assignments "$node <= [dict get {H 1'b1 L 1'b0 X 1'bx} $next];"}
            }
            set action [expr {[llength $assignments] == 0 ? "begin end" :
                [llength $assignments] == 1 ? [lindex $assignments 0] : "begin [join $assignments { }] end"}]
            lappend lines "    [expr {$first ? "if" : "else if"}] ($condition) $action"
            set first 0
        }
        lappend body "" "  always @([dict get {R posedge F negedge} $level] $pin) begin" {*}$lines "  end"
    }
    return [list $nodes $body]
}

# the test of a row's levels, leaving out the edge's own pin
proc char::verilog::row_condition {signals levels skip} {
    set terms {}
    foreach signal $signals level $levels {
        if {$signal eq $skip} {continue}
        switch -- $level {
            H {lappend terms "$signal === 1'b1"}
            L {lappend terms "$signal === 1'b0"}
        }
    }
    return [expr {[llength $terms] ? [join $terms " && "] : "1'b1"}]
}

# modules

proc char::verilog::cell_module {cell templates time load} {
    set name [identifier [lindex [dict get $cell args] 0] cell]
    set where "cell $name"
    foreach group {ff latch ff_bank latch_bank bus bundle test_cell} {
        if {[llength [children $cell group $group]] > 0} {error "$where: $group groups are not handled"}
    }

    # pins by direction
    set limit_groups {}
    set inputs {}
    set outputs {}
    set output_groups {}
    set internal {}
    foreach group [children $cell group pin] {
        set direction [attribute $group direction]
        foreach pin [dict get $group args] {
            identifier $pin "$where: pin"
            if {$pin in $inputs || $pin in $outputs || [dict exists $internal $pin]} {error "$where: pin $pin appears twice"}
            switch -- $direction {
                input {
                    foreach timing [children $group group timing] {
                        set type [attribute $timing timing_type combinational]
                        if {$type ni {setup_rising setup_falling hold_rising hold_falling min_pulse_width}} {
                            error "$where: pin $pin: timing_type $type (line [dict get $timing line]) on an input pin is not handled"
                        }
                        lappend limit_groups [list $pin $timing]
                    }
                    lappend inputs $pin
                }
                output {
                    if {[attribute $group internal_node] ne ""} {
                        error "$where: pin $pin: internal_node on an output pin is not handled; a state goes on an internal pin, which state_function names"
                    }
                    lappend outputs $pin
                    lappend output_groups $group
                }
                internal {
                    set node [attribute $group internal_node]
                    if {$node eq ""} {error "$where: internal pin $pin has no internal_node"}
                    dict set internal $pin $node
                }
                default {error "$where: pin $pin has direction \"$direction\", not input, output or internal"}
            }
        }
    }

    set nodes {}
    set state {}
    set tables [children $cell group statetable]
    if {[llength $tables] > 1} {error "$where: more than one statetable"}
    set columns {}
    if {[llength $tables] == 1} {
        if {[catch {statetable_lines [lindex $tables 0] $inputs} result]} {error "$where: $result"}
        lassign $result nodes state
        set columns [lindex [dict get [lindex $tables 0] args] 0]
    }

    dict for {pin node} $internal {
        if {$node ni $nodes} {error "$where: internal pin $pin: internal_node $node is not a statetable node"}
    }

    # Output drivers. A function names inputs alone, and a state is read
    # through state_function and an internal pin, the kit's form for
    # sg13g2_lgcp_1, because Yosys's read_liberty stops on a function that
    # names a bare statetable node.
    set drivers {}
    foreach pin $outputs group $output_groups {
        set function [attribute $group function]
        set state_function [attribute $group state_function]
        if {$function ne "" && $state_function ne ""} {error "$where: output $pin has both a function and a state_function"}
        if {$function eq "" && $state_function eq ""} {error "$where: output $pin has no function or state_function"}
        set attribute [expr {$function eq "" ? "state_function" : "function"}]
        set text [expr {$function eq "" ? $state_function : $function}]
        if {[catch {function_tree $text} tree]} {
            error "$where: pin $pin: cannot translate $attribute \"$text\": $tree"
        }
        foreach signal [tree_names $tree] {
            if {$signal in $inputs} {continue}
            if {$attribute eq "state_function"} {
                if {[dict exists $internal $signal]} {continue}
                error "$where: pin $pin: state_function \"$text\" names $signal, which is neither an input pin nor an internal pin"
            }
            if {$signal in $nodes || [dict exists $internal $signal]} {
                error "$where: pin $pin: function \"$text\" names the internal node $signal; a state goes in state_function"
            }
            error "$where: pin $pin: function \"$text\" names $signal, which is not an input pin"
        }
        lappend drivers "  [drive $pin [tree_rename $tree $internal]]"
    }

    # Greatest delay of each path and kind. The two edges of a clock may
    # each give one of an output's edges, as a warning that rises after one
    # edge and falls after the other; a path's rise and fall must both be there.
    set timed {}
    set rise {}
    set fall {}
    set points {}
    foreach pin $outputs group $output_groups {
        foreach timing [children $group group timing] {
            set type [attribute $timing timing_type combinational]
            set kinds {combinational {} combinational_rise {} combinational_fall {} rising_edge posedge falling_edge negedge}
            if {![dict exists $kinds $type]} {
                error "$where: pin $pin: timing_type $type (line [dict get $timing line]) is not handled"
            }
            set related [attribute $timing related_pin]
            if {[llength $related] == 0} {error "$where: pin $pin: a timing group (line [dict get $timing line]) has no related_pin"}
            foreach from $related {
                if {$from ni $inputs} {error "$where: pin $pin: related_pin $from is not an input pin"}
                set path [list $from $pin]
                set kind [dict get $kinds $type]
                if {[dict exists $timed $path] && ($kind eq "") != ([lindex [dict get $timed $path] 0] eq "")} {
                    error "$where: the path $from to $pin mixes combinational and edge timing groups"
                }
                if {![dict exists $timed $path] || $kind ni [dict get $timed $path]} {dict lappend timed $path $kind}
                set key [list $from $pin $kind]
                foreach edge {rise fall} {
                    foreach table [children $timing group cell_$edge] {
                        lassign [table_entry $table $templates "$where, path $from to $pin"] value slew capacitance
                        lappend points [list $slew $capacitance]
                        if {![dict exists [set $edge] $key] || $value > [dict get [set $edge] $key]} {
                            dict set $edge $key $value
                        }
                    }
                }
            }
        }
    }
    set paths {}
    foreach pin $outputs {
        foreach from $inputs {
            if {![dict exists $timed [list $from $pin]]} {continue}
            set kinds [dict get $timed [list $from $pin]]
            set keys [lmap kind $kinds {list $from $pin $kind}]
            set has_rise [llength [lmap key $keys {if {[dict exists $rise $key]} {set key} else continue}]]
            set has_fall [llength [lmap key $keys {if {[dict exists $fall $key]} {set key} else continue}]]
            if {!$has_rise && !$has_fall} {error "$where: the path $from to $pin has timing groups but no cell_rise or cell_fall"}
            if {!$has_fall} {error "$where: the path $from to $pin has a cell_rise table but no cell_fall"}
            if {!$has_rise} {error "$where: the path $from to $pin has a cell_fall table but no cell_rise"}
            foreach kind $kinds key $keys {
                set delays {}
                foreach edge {rise fall} {
                    if {[dict exists [set $edge] $key]} {lappend delays [format %.6g [expr {[dict get [set $edge] $key] * $time}]]}
                }
                if {$kind eq ""} {
                    lappend paths "    ($from => $pin) = ([join $delays {, }]);"
                    continue
                }
                if {[llength $delays] == 0} {
                    error "$where: the $kind path $from to $pin has timing groups but no cell_rise or cell_fall"
                }
                # an edge-sensitive path names its data source: the statetable's one other input
                set sources [lsearch -all -inline -not -exact $columns $from]
                if {[llength $sources] != 1} {
                    error "$where: the edge path $from to $pin needs one statetable input besides $from as its data source, and the statetable has [expr {[llength $sources] ? [join $sources {, }] : "none"}]"
                }
                lappend paths "    ($kind $from => ($pin : [lindex $sources 0])) = ([join $delays {, }]);"
            }
        }
    }
    set points [lsort -unique $points]
    if {[llength $points] > 1} {
        error "$where: the tables differ in their second index_1 or index_2 value: [join $points {; }]"
    }

    # timing checks
    set checks {}
    set spots {}
    foreach entry $limit_groups {
        lassign $entry pin timing
        set type [attribute $timing timing_type]
        set at "$where, pin $pin, $type (line [dict get $timing line])"
        set related [attribute $timing related_pin [expr {$type eq "min_pulse_width" ? $pin : ""}]]
        if {[llength $related] != 1} {error "$at: needs one related_pin"}
        if {$related ni $inputs} {error "$at: related_pin $related is not an input pin"}
        if {$type eq "min_pulse_width" && $related ne $pin} {error "$at: a pulse width must be related to its own pin"}
        set found 0
        foreach {edge data} {rise posedge fall negedge} {
            foreach table [children $timing group ${edge}_constraint] {
                lassign [constraint_entry $table $templates $at] value spot
                lappend spots {*}$spot
                set value [format %.6g [expr {$value * $time}]]
                incr found
                switch -- $type {
                    setup_rising {lappend checks "    \$setup($data $pin, posedge $related, $value);"}
                    setup_falling {lappend checks "    \$setup($data $pin, negedge $related, $value);"}
                    hold_rising {lappend checks "    \$hold(posedge $related, $data $pin, $value);"}
                    hold_falling {lappend checks "    \$hold(negedge $related, $data $pin, $value);"}
                    min_pulse_width {lappend checks "    \$width($data $pin, $value);"}
                }
            }
        }
        if {!$found} {error "$at: no rise_constraint or fall_constraint"}
    }
    set spots [lsort -real -unique $spots]
    if {[llength $spots] > 1} {
        error "$where: the constraint tables differ in the second value of an index: [join $spots {, }]"
    }

    # module text
    set ports [concat $outputs $inputs]
    set lines [list [expr {[llength $ports] ? "module $name ([join $ports {, }]);" : "module $name;"}]]
    if {[llength $outputs]} {lappend lines "  output [join $outputs {, }];"}
    if {[llength $inputs]} {lappend lines "  input [join $inputs {, }];"}
    if {[llength $state]} {lappend lines {*}$state}
    lappend lines "" {*}$drivers
    if {[llength $paths] || [llength $checks]} {
        lappend lines ""
        if {[llength $paths]} {
            lassign [lindex $points 0] slew capacitance
            set slew [format %.6g [expr {$slew * $time}]]
            set capacitance [format %.6g [expr {$capacitance * $load}]]
            lappend lines "  // delays: the greatest cell_rise and cell_fall entry at input slew $slew ns and load $capacitance pF"
        }
        if {[llength $checks]} {
            set slew [format %.6g [expr {[lindex $spots 0] * $time}]]
            lappend lines "  // limits: the constraint entry at the second slew of each index, $slew ns"
        }
        lappend lines "  specify" {*}$paths {*}$checks "  endspecify"
    }
    lappend lines "endmodule"
    return [join $lines \n]
}

# the Verilog text of a parsed Liberty file
proc char::verilog::verilog_text {nodes source} {
    set libraries {}
    foreach node $nodes {
        if {[dict get $node kind] eq "group" && [dict get $node name] eq "library"} {lappend libraries $node}
    }
    if {[llength $libraries] != 1} {error "$source holds [llength $libraries] library groups, 1 expected"}
    set library [lindex $libraries 0]

    set time [time_factor [attribute $library time_unit 1ns]]
    set load [load_factor $library]
    set templates {}
    foreach template [children $library group lu_table_template] {
        dict set templates [lindex [dict get $template args] 0] $template
    }

    set parts [list "// Generated by char/verilog.tcl (make verilog) from $source; do not edit.\n`timescale 1ns/1ps"]
    set cells [children $library group cell]
    if {[llength $cells] == 0} {error "$source holds no cell"}
    foreach cell $cells {
        lappend parts [cell_module $cell $templates $time $load]
    }
    return "[join $parts \n\n]\n"
}

proc char::verilog::main {arguments} {
    if {[llength $arguments] != 2} {error "usage: tclsh char/verilog.tcl OUT.v IN.lib"}
    lassign $arguments out in
    if {![file isfile $in] || ![file readable $in]} {error "cannot read $in"}
    set f [open $in]
    set text [read $f]
    close $f
    if {[catch {char::lib::parse $text} nodes]} {error "$in, $nodes"}
    if {[catch {verilog_text $nodes [file tail $in]} text]} {error "$in: $text"}

    # Write a temporary file beside OUT and rename it, so that a failure leaves no partial OUT.
    set temporary "$out.[pid].tmp"
    if {[catch {
        set f [open $temporary w]
        puts -nonewline $f $text
        close $f
        file rename -force $temporary $out
    } message]} {
        catch {close $f}
        file delete $temporary
        error "cannot write $out: $message"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::verilog::main $argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
