package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root layout lib plan.tcl]

# the message of a typed refusal, or what happened instead
proc refusal {name} {
    if {![catch {kb::plan $name} message options]} {
        return "planned"
    }
    set code [dict get $options -errorcode]
    if {$code ne [list KB LAYOUT $name]} {
        return "untyped error {$code}: $message"
    }
    return $message
}

# copy of a loaded description with one column moved; an empty x lets the plan place it
proc place {base name column x} {
    set body $kb::desc($base)
    set columns [dict get $body columns]
    set col [lindex $columns $column]
    if {$x eq ""} {
        set col [dict remove $col x]
    } else {
        dict set col x $x
    }
    lset columns $column $col
    kb::cell $name [dict replace $body columns $columns]
}

# copy of a loaded description whose first wire also carries an option
proc pin_along {base name along} {
    set body $kb::desc($base)
    set wires [dict get $body wires]
    lset wires 0 [linsert [lindex $wires 0] end $along]
    kb::cell $name [dict replace $body wires $wires]
}

proc within_tolerance {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-6} {return 0}
    }
    return 1
}
customMatch approx within_tolerance

proc gate_x {plan} {
    lmap col [dict get $plan columns] {dict get $col x}
}

# neighbouring columns that share a contacted diffusion: {cell left row pitch la lb}
proc shared_junctions {plan} {
    set found {}
    set cols [dict get $plan columns]
    for {set i 1} {$i < [llength $cols]} {incr i} {
        set a [lindex $cols [expr {$i - 1}]]
        set b [lindex $cols $i]
        foreach row {p n} {
            if {![dict exists $a $row] || ![dict exists $b $row]} {continue}
            if {[dict get $a $row right] ne [dict get $b $row left]} {continue}
            set pitch [expr {[dict get $b x] - [dict get $a x]}]
            lappend found [list [dict get $plan name] [expr {$i - 1}] $row $pitch \
                [dict get $a $row l] [dict get $b $row l]]
        }
    }
    return $found
}

# Metal1 rectangles of one net in a plan
proc metal_of {plan net} {
    set found {}
    foreach r [dict get $plan rects] {
        lassign $r layer owner x1 y1 x2 y2
        if {$layer eq "m1" && $owner eq $net} {lappend found [list $x1 $y1 $x2 $y2]}
    }
    return $found
}

proc area {box} {
    lassign $box x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1)}]
}

# nets of a description that leave the cell through one gate contact alone
proc lone_gate_pins {name} {
    set nets {}
    set ports [dict get $kb::desc($name) ports]
    foreach wire [dict get $kb::desc($name) wires] {
        if {[lindex $wire 0] ni $ports} {continue}
        set terms [lsearch -all -inline -not -glob [lrange $wire 2 end] -*]
        if {[llength $terms] == 1 && [string match g* [lindex $terms 0]]} {
            lappend nets [lindex $wire 0]
        }
    }
    return $nets
}

set real_cells {kb_c3_1 kb_cdly_1 kb_cdly_2 kb_detff_1}
foreach cell $real_cells {source [file join $root layout cells $cell.tcl]}
foreach path [glob -directory $cases *.tcl] {source $path}

# gate nets
test column-without-gate-net-is-refused-naming-the-column {
    a column with devices but no gate key names column 1 and its PMOS
} -body {
    refusal no_gate
} -result {no_gate: column 1: the PMOS has no gate net}

test column-with-pgate-only-is-refused-for-its-nmos {
    a column that gives pgate but no ngate for its NMOS is refused
} -body {
    refusal no_ngate
} -result {no_ngate: column 0: the NMOS has no gate net}

test gate-net-given-as-dash-is-refused {
    a gate net written as - counts as no gate net
} -body {
    kb::cell dash_gate [dict replace $kb::desc(inv) columns {{gate - p {VDD Y 0.5} n {VSS Y 0.5}}}]
    refusal dash_gate
} -result {dash_gate: column 0: the PMOS has no gate net}

# gate pitch over a shared contacted diffusion
test shared-junction-gates-0.48-apart-are-refused {
    two 0.13 um gates 0.48 um apart over one contacted diffusion leave no room for Gat.a, Cnt.f and Cnt.a
} -body {
    place shared_pitch shared_048 1 1.08
    refusal shared_048
} -match glob -result {shared_048: columns 0 and 1 are 0.480 um apart; they share a contacted diffusion in the * row, which needs 0.510 um *}

test shared-junction-gates-0.505-apart-are-refused {
    0.005 um short of the least contacted pitch is still refused
} -body {
    place shared_pitch shared_0505 1 1.105
    refusal shared_0505
} -match glob -result {shared_0505: columns 0 and 1 are 0.505 um apart; they share a contacted diffusion*}

test shared-junction-gates-0.51-apart-plan {
    two 0.13 um gates exactly 0.51 um apart over a contacted diffusion plan where they were put
} -body {
    gate_x [kb::plan shared_pitch]
} -match approx -result {0.6 1.11}

test shared-junction-placed-by-plan-is-0.51-apart {
    without an explicit x the second gate lands 0.51 um after the first
} -body {
    place shared_pitch shared_free 0 ""
    place shared_free shared_free 1 ""
    set x [gate_x [kb::plan shared_free]]
    expr {[lindex $x 1] - [lindex $x 0]}
} -match approx -result 0.51

test narrow-devices-on-a-shared-junction-keep-contacts-0.03-further-out {
    0.15 um devices move their contacts out, so the least contacted pitch grows to 0.57 um
} -body {
    kb::cell shared_narrow [dict replace $kb::desc(shared_pitch) columns {
        {gate A p {VDD Y 0.15} n {VSS m 0.15}}
        {gate B p {Y VDD 0.15} n {m Y 0.15}}
    }]
    set x [gate_x [kb::plan shared_narrow]]
    expr {[lindex $x 1] - [lindex $x 0]}
} -match approx -result 0.57

test two-heights-on-a-shared-junction-keep-gat.d-clear {
    a 0.74 um diffusion shared with a 0.42 um device is held 0.07 um from the short gate, 0.54 um in all
} -body {
    kb::cell shared_heights [dict replace $kb::desc(shared_pitch) columns {
        {gate A p {VDD Y 0.5} n {VSS m 0.74}}
        {gate B p {Y VDD 0.5} n {m Y 0.42}}
    }]
    set x [gate_x [kb::plan shared_heights]]
    expr {[lindex $x 1] - [lindex $x 0]}
} -match approx -result 0.54

test two-heights-0.005-short-of-gat.d-are-refused {
    the same pair placed 0.535 um apart is refused with the rule it breaks
} -body {
    kb::cell heights_close [dict replace $kb::desc(shared_pitch) columns {
        {gate A x 0.6 p {VDD Y 0.5} n {VSS m 0.74}}
        {gate B x 1.135 p {Y VDD 0.5} n {m Y 0.42}}
    }]
    refusal heights_close
} -match glob -result {heights_close: columns 0 and 1 are 0.535 um apart; they share a diffusion of two heights in the n row, which needs 0.540 um (Gat.d)}

test length-below-0.13-is-refused {
    a gate length of 0.125 um is under the kit's least
} -body {
    kb::cell short_gate [dict replace $kb::desc(inv) columns {
        {gate A p {VDD Y 0.5 0.125} n {VSS Y 0.5 0.125}}
    }]
    refusal short_gate
} -match glob -result {short_gate: column 0: p l 0.125 um is below the kit's least 0.130 um}

test nmos-reaching-the-floor-plans-and-0.005-more-is-refused {
    with its top at 1.22 um an NMOS of 0.74 um ends on the 0.48 um floor, and 0.745 um crosses it
} -body {
    kb::cell floor_exact [dict replace $kb::desc(inv) columns {{gate A p {VDD Y 0.5} n {VSS Y 0.74}}}]
    kb::cell floor_past [dict replace $kb::desc(inv) columns {{gate A p {VDD Y 0.5} n {VSS Y 0.745}}}]
    list [dict get [kb::plan floor_exact] width] [refusal floor_past]
} -match glob -result {* {floor_past: column 0: NMOS w 0.745 um reaches below y = 0.480 um}}

test pmos-reaching-the-ceiling-plans-and-0.005-more-is-refused {
    with its bottom at 2.08 um a PMOS of 1.22 um ends on the 3.30 um ceiling, and 1.225 um crosses it
} -body {
    kb::cell ceiling_exact [dict replace $kb::desc(inv) columns {{gate A p {VDD Y 1.22} n {VSS Y 0.5}}}]
    kb::cell ceiling_past [dict replace $kb::desc(inv) columns {{gate A p {VDD Y 1.225} n {VSS Y 0.5}}}]
    list [dict get [kb::plan ceiling_exact] width] [refusal ceiling_past]
} -match glob -result {* {ceiling_past: column 0: PMOS w 1.225 um reaches above y = 3.300 um}}

# Act.b, diffusion break
test diffusion-break-0.005-short-of-act.b-is-refused {
    two separate diffusions whose gates are 1.015 um apart leave less than 0.21 um of Act.b space
} -body {
    place diffusion_break break_1015 1 1.615
    refusal break_1015
} -match glob -result {break_1015: columns 0 and 1 are 1.015 um apart; they break the diffusion in the * row, which needs 1.020 um (Act.b)}

test diffusion-break-0.48-apart-is-refused {
    a diffusion break at the shared-junction pitch is refused
} -body {
    place diffusion_break break_048 1 1.08
    refusal break_048
} -match glob -result {break_048: columns 0 and 1 are 0.480 um apart; they break the diffusion*}

test diffusion-break-at-least-pitch-1.02-plans {
    two separate diffusions whose gates are exactly 1.02 um apart plan where they were put
} -body {
    gate_x [kb::plan diffusion_break]
} -match approx -result {0.6 1.62}

test diffusion-break-placed-by-plan-is-1.02-apart {
    without an explicit x the second gate lands 1.02 um after the first
} -body {
    place diffusion_break break_free 0 ""
    place break_free break_free 1 ""
    set x [gate_x [kb::plan break_free]]
    expr {[lindex $x 1] - [lindex $x 0]}
} -match approx -result 1.02

test first-column-too-near-the-cell-edge-is-refused {
    a first gate at 0.5 um leaves less than 0.15 um between its diffusion and the cell edge
} -body {
    place diffusion_break edge_05 0 0.5
    place edge_05 edge_05 1 1.52
    refusal edge_05
} -result {edge_05: column 0 at x = 0.500 um leaves less than 0.150 um of diffusion margin}

# wires and nets
test wire-naming-a-contact-of-another-net-is-refused {
    wire Y that lists the VSS contact 0L.n is refused
} -body {
    refusal wrong_contact
} -result {wrong_contact: terminal 0L.n of wire Y: that contact is VSS}

test wire-naming-a-gate-of-another-net-is-refused {
    wire Y that lists gate 0, whose net is A, is refused
} -body {
    refusal wrong_gate
} -result {wrong_gate: terminal g0 of wire Y: column 0's gate is A}

test gate-net-left-off-every-wire-is-refused {
    gate n1 of column 1 on no wire leaves net n1 in two pieces
} -body {
    refusal unwired_gate
} -match glob -result {unwired_gate: net n1 is in 2 pieces: * {g1}}

test gate-net-with-no-driver-and-no-port-is-refused {
    gate net en that no device drives and no port names is refused
} -body {
    refusal undriven_gate
} -result {undriven_gate: gate net en is neither a port nor driven by any device}

test gate-net-listed-as-floating-is-planned {
    the same description with en listed as floating plans, so a test bug can leave a gate cut
} -body {
    kb::cell undriven_listed [dict replace $kb::desc(undriven_gate) floating {en}]
    dict get [kb::plan undriven_listed] name
} -result undriven_listed

test floating-net-that-a-device-drives-is-refused {
    a net listed as floating must have no source or drain on it
} -body {
    kb::cell floating_driven [dict replace $kb::desc(undriven_gate) floating {m}]
    refusal floating_driven
} -result {floating_driven: floating net m is driven by a device}

test floating-port-is-refused {
    a port is never floating
} -body {
    kb::cell floating_port [dict replace $kb::desc(undriven_gate) floating {A}]
    refusal floating_port
} -result {floating_port: floating net A is a port}

test port-without-a-wire-is-refused {
    port A on a gate but on no wire has no pin
} -body {
    refusal unwired_port
} -result {unwired_port: port A has no wire, so it has no pin}

test overlapping-metal1-of-two-nets-is-refused {
    pin A moved 0.1 um right onto the hi track of Y is a short
} -body {
    refusal metal_short
} -match regexp -result {^metal_short: Metal1 of (A|Y) \([0-9. ]+\) touches Metal1 of (A|Y) \([0-9. ]+\)$}

test short-check-names-both-nets {
    the short message names A and Y, one each
} -body {
    set message [refusal metal_short]
    lsort [regexp -all -inline {Metal1 of \S+} $message]
} -result {{Metal1 of A} {Metal1 of Y}}

test pin-grown-into-a-neighbouring-wire-is-refused {
    pin A grown right into the Y wire beside it is a short
} -body {
    pin_along inv inv_right -right
    refusal inv_right
} -match glob -result {inv_right: Metal1 of * touches Metal1 of *}

test buffer-with-every-net-wired-plans {
    the two-column buffer, n1 wired from its drains to gate 1, plans
} -body {
    dict get [kb::plan buf] width
} -match approx -result 1.92

# missing or garbled input
test description-never-loaded-is-refused {
    a name with no description is refused
} -body {
    refusal nocell
} -result {nocell: no description is loaded}

test description-without-wires-is-refused {
    a description with no wires key is refused
} -body {
    refusal no_wires
} -result {no_wires: the description has no wires}

test description-that-is-not-a-key-value-list-is-refused {
    an odd-length description is refused
} -body {
    kb::cell odd_body {ports {Y A VDD VSS} columns}
    refusal odd_body
} -result {odd_body: the description is not a key-value list}

test unknown-description-key-is-refused {
    a top-level key height that the plan does not know is refused
} -body {
    refusal unknown_key
} -result {unknown_key: unknown key height}

test unknown-column-key-is-refused {
    a column key flip that the plan does not know is refused
} -body {
    refusal unknown_column_key
} -result {unknown_column_key: column 0: unknown key flip}

test non-numeric-width-is-refused {
    a PMOS width written as wide is refused
} -body {
    refusal width_word
} -result {width_word: column 0: p w is not a number: wide}

test width-below-0.15-is-refused {
    an NMOS 0.14 um wide is below the kit's least width
} -body {
    refusal narrow
} -result {narrow: column 0: n w 0.140 um is below the kit's least 0.150 um}

test width-of-exactly-0.15-plans {
    devices 0.15 um wide, the least width, plan
} -body {
    lmap device [dict get [kb::plan narrowest] devices] {dict get $device w}
} -match approx -result {0.15 0.15}

test width-off-the-0.005-grid-is-refused {
    a PMOS 0.502 um wide is off the grid
} -body {
    kb::cell off_grid [dict replace $kb::desc(inv) columns {{gate A p {VDD Y 0.502} n {VSS Y 0.5}}}]
    refusal off_grid
} -result {off_grid: column 0: p w 0.502 um is off the 0.005 um grid}

test unknown-track-is-refused {
    wire A on a track mid that the description does not define is refused
} -body {
    refusal unknown_track
} -result {unknown_track: unknown track mid}

test unreadable-terminal-is-refused {
    terminal gate0 fits neither the gate nor the contact form
} -body {
    refusal bad_terminal
} -result {bad_terminal: wire A: cannot read terminal gate0}

test terminal-naming-a-missing-column-is-refused {
    terminal g9 in a one-column cell is refused
} -body {
    kb::cell far_gate [dict replace $kb::desc(inv) wires {{A hi g9} {Y lo 0R.n 0R.p}}]
    refusal far_gate
} -result {far_gate: terminal g9 names a column that does not exist}

test garbled-gate-offset-is-refused-by-the-plan {
    terminal g0+0.1.2 is refused as a cell error, not a raw arithmetic error
} -body {
    refusal bad_offset
} -match glob -result {bad_offset: *g0+0.1.2*}

test non-numeric-nmos_top-is-refused-by-the-plan {
    nmos_top written as high is refused as a cell error, not a raw arithmetic error
} -body {
    refusal nmos_top_word
} -match glob -result {nmos_top_word: *nmos_top*}

test non-numeric-track-height-is-refused-by-the-plan {
    track mid defined as centre is refused as a cell error, not a raw arithmetic error
} -body {
    refusal track_word
} -match glob -result {track_word: *mid*}

# lone gate contact as a pin
test lone-gate-pin-grown-down-has-0.09-um2 {
    pin A of the inverter, grown the default way, has at least 0.09 um2 of Metal1
} -body {
    set pad [metal_of [kb::plan inv] A]
    list [llength $pad] [expr {[area [lindex $pad 0]] >= 0.09 - 1e-9}]
} -result {1 1}

test lone-gate-pin-grown-down-keeps-its-contact {
    the grown pin still covers the poly contact on the hi track
} -body {
    set plan [kb::plan inv]
    set x [lindex [gate_x $plan] 0]
    set y [dict get $plan tracks hi]
    lassign [lindex [metal_of $plan A] 0] x1 y1 x2 y2
    set e 1e-6
    expr {$x1 <= $x - 0.08 + $e && $x2 >= $x + 0.08 - $e && $y1 <= $y - 0.08 + $e && $y2 >= $y + 0.08 - $e}
} -result 1

foreach along {-up -left} {
    test lone-gate-pin-grown$along-has-0.09-um2 "
        pin A of the inverter, grown with $along, has at least 0.09 um2 of Metal1
    " -body {
        pin_along inv inv$along $along
        set pad [metal_of [kb::plan inv$along] A]
        list [llength $pad] [expr {[area [lindex $pad 0]] >= 0.09 - 1e-9}]
    } -result {1 1}
}

test lone-gate-pin-grown-right-has-0.09-um2 {
    pin A of the mirrored inverter, grown with -right, has at least 0.09 um2 of Metal1
} -body {
    pin_along inv_flipped inv_flipped_right -right
    set pad [metal_of [kb::plan inv_flipped_right] A]
    list [llength $pad] [expr {[area [lindex $pad 0]] >= 0.09 - 1e-9}]
} -result {1 1}

test lone-gate-pin-given-two-directions-is-refused {
    a lone pin with both -up and -right is refused
} -body {
    kb::cell two_ways [dict replace $kb::desc(inv) wires {{A hi g0 -up -right} {Y lo 0R.n 0R.p}}]
    refusal two_ways
} -result {two_ways: wire A: give one of -up, -down, -left and -right}

test lone-gate-pins-of-the-real-cells-have-0.09-um2 {
    every pin of the real cells made of one gate contact has at least 0.09 um2
} -body {
    set small {}
    set seen 0
    foreach cell $real_cells {
        set plan [kb::plan $cell]
        foreach net [lone_gate_pins $cell] {
            incr seen
            foreach box [metal_of $plan $net] {
                if {[area $box] < 0.09 - 1e-9} {lappend small [list $cell $net $box]}
            }
        }
    }
    list $seen $small
} -result {6 {}}

# the real cells
foreach cell $real_cells {
    test $cell-plans-without-error "the description of $cell plans" -body {
        dict get [kb::plan $cell] name
    } -result $cell

    test $cell-width-is-whole-sites "the width of $cell is a whole number of 0.48 um sites" -body {
        set sites [expr {[dict get [kb::plan $cell] width] / 0.48}]
        expr {abs($sites - round($sites)) < 1e-6 && $sites >= 1}
    } -result 1
}

test real-cells-have-the-widths-of-their-sites {
    kb_c3_1, kb_cdly_1, kb_cdly_2 and kb_detff_1 take 8, 9, 10 and 38 sites
} -body {
    lmap cell $real_cells {dict get [kb::plan $cell] width}
} -match approx -result {3.84 4.32 4.80 18.24}

test real-cells-keep-0.51-between-0.13-gates-on-shared-junctions {
    every contacted junction shared by two 0.13 um gates in the real cells has its gates at least 0.51 um apart
} -body {
    set close {}
    set seen 0
    foreach cell $real_cells {
        foreach junction [shared_junctions [kb::plan $cell]] {
            lassign $junction - - - pitch la lb
            if {abs($la - 0.13) > 1e-9 || abs($lb - 0.13) > 1e-9} {continue}
            incr seen
            if {$pitch < 0.51 - 1e-6} {lappend close $junction}
        }
    }
    list [expr {$seen > 0}] $close
} -result {1 {}}

test real-cells-keep-contact-and-gate-spacing-on-every-shared-junction {
    on every shared contacted junction the gates are at least half of each length plus 0.11, 0.16 and 0.11 um apart
} -body {
    set close {}
    foreach cell $real_cells {
        foreach junction [shared_junctions [kb::plan $cell]] {
            lassign $junction - - - pitch la lb
            if {$pitch < $la / 2.0 + $lb / 2.0 + 0.38 - 1e-6} {lappend close $junction}
        }
    }
    set close
} -result {}

test real-cells-put-a-site-track-over-every-signal-pin {
    a Metal1 track at a whole multiple of 0.48 um crosses the labelled Metal1 of every signal pin of the real cells
} -body {
    set off {}
    foreach cell $real_cells {
        set plan [kb::plan $cell]
        foreach port [dict get $plan ports] {
            if {$port in {VDD VSS}} {continue}
            set crossed 0
            foreach r [metal_of $plan $port] {
                lassign $r x1 - x2
                if {floor($x2 / 0.48) * 0.48 >= $x1 - 1e-6} {set crossed 1}
            }
            if {!$crossed} {lappend off $cell/$port}
        }
    }
    set off
} -result {}

# Metal2 wires
proc layer_of {plan layer net} {
    set found {}
    foreach r [dict get $plan rects] {
        lassign $r l owner x1 y1 x2 y2
        if {$l eq $layer && $owner eq $net} {lappend found [list $x1 $y1 $x2 $y2]}
    }
    return $found
}

# copy of m2_buf with its last wire replaced
proc m2_variant {name wire} {
    set body $kb::desc(m2_buf)
    set wires [dict get $body wires]
    lset wires end $wire
    kb::cell $name [dict replace $body wires $wires]
}

test metal2-wire-joins-a-contact-a-metal1-wire-and-a-gate {
    n1 reaches gate 1 only through Metal2, with a via on the PMOS contact, on its NMOS wire and on the gate pad
} -body {
    set plan [kb::plan m2_buf]
    list [llength [layer_of $plan via1 n1]] [expr {[llength [layer_of $plan m2 n1]] > 0}]
} -result {3 1}

test metal2-wire-without-it-leaves-n1-in-pieces {
    the same cell with the Metal2 wire taken out is refused, so the wire is what joins n1
} -body {
    set body $kb::desc(m2_buf)
    kb::cell m2_none [dict replace $body wires [lrange [dict get $body wires] 0 end-1]]
    refusal m2_none
} -result {m2_none: net n1 is in 3 pieces: {0L.n} {0L.p} {g1}}

test metal2-gate-terminal-without-a-track-is-refused {
    a gate terminal of a Metal2 wire must say on which track its via lands
} -body {
    m2_variant m2_no_track {n1 m2 2.9 0L.p p0-0.255@lo g1}
    refusal m2_no_track
} -result {m2_no_track: Metal2 wire n1: terminal g1 gives no @track for its via}

test metal2-point-via-off-every-metal1-wire-is-refused {
    a point via 0.3 um beside the NMOS wire of n1 lands on nothing of n1
} -body {
    m2_variant m2_off {n1 m2 2.9 0L.p p0+0.045@lo g1@lo}
    refusal m2_off
} -result {m2_off: Metal2 wire n1: via p0+0.045@lo lands on no Metal1 wire of n1}

test metal2-via-on-a-short-contact-is-refused {
    a 0.42 um device's contact is 0.28 um of Metal1, too short for a via and its endcaps
} -body {
    set body $kb::desc(m2_buf)
    set columns [dict get $body columns]
    lset columns 0 {gate A p {n1 VDD 0.42} n {n1 VSS 0.5}}
    kb::cell m2_short [dict replace $body columns $columns]
    refusal m2_short
} -result {m2_short: Metal2 wire n1: contact 0L.p is too short for a via; give it an @track}

test metal2-garbled-terminal-is-refused {
    a terminal with two @ signs is not read
} -body {
    m2_variant m2_garbled {n1 m2 2.9 0L.p p0-0.255@lo@hi g1@lo}
    refusal m2_garbled
} -result {m2_garbled: Metal2 wire n1: cannot read terminal p0-0.255@lo@hi}

test metal2-of-two-nets-touching-is-refused {
    a Metal2 trunk of A over the contact via of Y is a short
} -body {
    refusal m2_overlap
} -match glob -result {m2_overlap: Metal2 of * touches Metal2 of *}

test port-joined-by-metal2-alone-has-no-pin {
    a port needs a Metal1 wire for its pin, so Metal2 alone is refused
} -body {
    kb::cell m2_pinless {
        ports {X A VDD VSS}
        columns {
            {gate A p {X VDD 0.5} n {X VSS 0.5}}
        }
        wires {
            {A hi g0}
            {X m2 2.9 0L.p 0L.n@lo}
        }
    }
    refusal m2_pinless
} -result {m2_pinless: port X has no wire, so it has no pin}

test bridged-contacts-0.435-apart-are-refused {
    a shared junction set 0.435 um beyond its least pitch puts two contacts 0.005 um closer than M1.b allows
} -body {
    set body $kb::desc(buf)
    set columns [dict get $body columns]
    lset columns 1 [dict replace [lindex $columns 1] space 0.435]
    kb::cell bridge_close [dict replace $body columns $columns]
    refusal bridge_close
} -match glob -result {bridge_close: columns 0 and 1 share a * diffusion whose contacts are 0.435 um apart; they must overlap or lie at least 0.440 um apart (Cnt.b, M1.b)}

test bridged-contacts-0.44-apart-plan {
    0.44 um between the two contacts of a bridged junction is enough
} -body {
    set body $kb::desc(buf)
    set columns [dict get $body columns]
    lset columns 1 [dict replace [lindex $columns 1] space 0.44]
    kb::cell bridge_far [dict replace $body columns $columns]
    refusal bridge_far
} -result planned

test bridged-contacts-0.165-apart-are-refused {
    cuts 0.005 um further apart than their own width no longer overlap and are too close
} -body {
    set body $kb::desc(buf)
    set columns [dict get $body columns]
    lset columns 1 [dict replace [lindex $columns 1] space 0.165]
    kb::cell bridge_near [dict replace $body columns $columns]
    refusal bridge_near
} -match glob -result {bridge_near: columns 0 and 1 share a * diffusion whose contacts are 0.165 um apart*}

test metal1-wire-of-points-alone-is-refused {
    a wire whose terminals are all points reaches nothing
} -body {
    set body $kb::desc(buf)
    kb::cell points_only [dict replace $body wires [concat [dict get $body wires] {{X lo p0 p1}}]]
    refusal points_only
} -result {points_only: wire X reaches no gate or contact}

test input-that-is-no-port-is-refused {
    a port named among the inputs must be a signal port of the cell
} -body {
    kb::cell input_stray [dict replace $kb::desc(buf) inputs {B}]
    refusal input_stray
} -result {input_stray: input B is not a signal port}

test supply-named-as-input-is-refused {
    VDD is no signal and cannot be an input
} -body {
    kb::cell input_supply [dict replace $kb::desc(buf) inputs {VDD}]
    refusal input_supply
} -result {input_supply: input VDD is not a signal port}

test transmission-gate-input-is-listed {
    kb_detff_1 names D among its inputs, though D reaches only source and drain contacts
} -body {
    dict get [kb::plan kb_detff_1] inputs
} -result {D}

# spacing of the drawn shapes
proc spacing_case {layer gap} {
    set plan [dict create name gap width 4.8 height 3.78 rects [list \
        [list $layer a 1.0 1.5 1.5 1.7] [list $layer b [expr {1.5 + $gap}] 1.5 2.5 1.7]]]
    if {[catch {kb::check_spacing $plan} message]} {return $message}
    return clear
}

test metal1-0.175-apart-is-refused {
    0.005 um short of M1.b
} -body {
    spacing_case m1 0.175
} -result {gap: Metal1 of a (1.000 1.500 1.500 1.700) is 0.175 um from Metal1 of b (1.675 1.500 2.500 1.700), less than 0.180 um}

test metal1-0.18-apart-is-clear {
    exactly M1.b
} -body {
    spacing_case m1 0.18
} -result clear

test metal2-0.205-apart-is-refused {
    0.005 um short of M2.b
} -body {
    spacing_case m2 0.205
} -match glob -result {gap: Metal2 of a * is 0.205 um from Metal2 of b *, less than 0.210 um}

test metal2-0.21-apart-is-clear {
    exactly M2.b
} -body {
    spacing_case m2 0.21
} -result clear

test poly-0.175-apart-is-refused {
    0.005 um short of the poly space
} -body {
    spacing_case poly 0.175
} -match glob -result {gap: GatPoly of a * is 0.175 um from GatPoly of b *, less than 0.180 um}

test corner-to-corner-space-is-the-diagonal {
    shapes 0.12 um apart in x and in y are 0.17 um apart corner to corner, and refused
} -body {
    set plan [dict create name gap width 4.8 height 3.78 rects {{m1 a 1.0 1.0 1.5 1.5} {m1 b 1.62 1.62 2.0 2.0}}]
    catch {kb::check_spacing $plan} message
    set message
} -result {gap: Metal1 of a (1.000 1.000 1.500 1.500) is 0.170 um from Metal1 of b (1.620 1.620 2.000 2.000), less than 0.180 um}

test metal3-0.205-apart-is-refused {
    0.005 um short of M3.b
} -body {
    spacing_case m3 0.205
} -match glob -result {gap: Metal3 of a * is 0.205 um from Metal3 of b *, less than 0.210 um}

test metal3-0.21-apart-is-clear {
    exactly M3.b
} -body {
    spacing_case m3 0.21
} -result clear

# one shape of a at the given place, checked alone
proc rail_case {layer y1 y2} {
    set plan [dict create name rail width 4.8 height 3.78 rects [list [list $layer a 1.0 $y1 1.5 $y2]]]
    if {[catch {kb::check_spacing $plan} message]} {return $message}
    return clear
}

test metal2-0.350-above-the-lower-rail-is-refused {
    0.005 um inside the reach of the rail vias' Metal2 and M2.b
} -body {
    rail_case m2 0.35 0.55
} -result {rail: Metal2 of a (1.000 0.350 1.500 0.550) comes within 0.355 um of a rail, where the power grid's rail vias sit}

test metal2-0.355-above-the-lower-rail-is-clear {
    exactly the rail vias' Metal2 plus M2.b
} -body {
    rail_case m2 0.355 0.555
} -result clear

test metal2-0.350-below-the-upper-rail-is-refused {
    the same keep-out under the VDD rail
} -body {
    rail_case m2 3.0 3.43
} -match glob -result {rail: Metal2 of a * comes within 0.355 um of a rail, *}

test metal2-0.355-below-the-upper-rail-is-clear {
    exactly the keep-out under the VDD rail
} -body {
    rail_case m2 3.0 3.425
} -result clear

test metal3-0.305-above-the-lower-rail-is-refused {
    0.005 um inside the rail vias' Metal3 plus M3.b
} -body {
    rail_case m3 0.305 0.505
} -match glob -result {rail: Metal3 of a * comes within 0.310 um of a rail, *}

test metal3-0.31-above-the-lower-rail-is-clear {
    exactly the rail vias' Metal3 plus M3.b
} -body {
    rail_case m3 0.31 0.51
} -result clear

# shapes of net a beside the rails or beside a wide line of net w
proc wide_case {rects} {
    set plan [dict create name wide width 4.8 height 3.78 rects $rects]
    if {[catch {kb::check_spacing $plan} message]} {return $message}
    return clear
}

test metal1-0.215-above-the-rail-over-1.2-is-refused {
    0.005 um short of M1.e beside the 0.44 um VSS rail
} -body {
    wide_case {{m1 a 1.0 0.435 2.2 0.595}}
} -result {wide: Metal1 of a (1.000 0.435 2.200 0.595) runs 1.200 um beside the wide Metal1 of VSS (0.000 -0.220 4.800 0.220), 0.215 um from it, less than 0.220 um (M1.e)}

test metal1-0.22-above-the-rail-over-1.2-is-clear {
    exactly M1.e beside the rail
} -body {
    wide_case {{m1 a 1.0 0.44 2.2 0.60}}
} -result clear

test metal1-0.215-below-the-upper-rail-is-refused {
    the same run under the VDD rail
} -body {
    wide_case {{m1 a 1.0 3.185 2.2 3.345}}
} -match glob -result {wide: Metal1 of a * runs 1.200 um beside the wide Metal1 of VDD (0.000 3.560 4.800 4.000), 0.215 um from it, *}

test metal1-run-of-1.005-beside-the-rail-is-refused {
    0.005 um past the parallel run of M1.e
} -body {
    wide_case {{m1 a 1.0 0.435 2.005 0.595}}
} -match glob -result {wide: Metal1 of a * runs 1.005 um beside *}

test metal1-run-of-1.0-beside-the-rail-is-clear {
    exactly the parallel run of M1.e
} -body {
    wide_case {{m1 a 1.0 0.435 2.0 0.595}}
} -result clear

test metal1-line-in-two-pieces-counts-its-whole-run {
    two abutting pieces of 0.6 um, each short of the run alone
} -body {
    wide_case {{m1 a 1.0 0.435 1.6 0.595} {m1 a 1.6 0.435 2.2 0.595}}
} -match glob -result {wide: Metal1 of a * runs 1.200 um beside *}

test metal1-pieces-0.2-apart-are-two-runs {
    two pieces of 0.6 um with 0.2 um between them, each clear of the run
} -body {
    wide_case {{m1 a 1.0 0.435 1.6 0.595} {m1 a 1.8 0.435 2.4 0.595}}
} -result clear

test metal1-run-reports-the-nearer-piece-first-in-x {
    a pad 0.19 um from the rail, then a wire 0.215 um from it
} -body {
    wide_case {{m1 a 1.0 0.41 1.6 0.57} {m1 a 1.6 0.435 2.2 0.595}}
} -result {wide: Metal1 of a (1.000 0.410 1.600 0.570) runs 1.200 um beside the wide Metal1 of VSS (0.000 -0.220 4.800 0.220), 0.190 um from it, less than 0.220 um (M1.e)}

test metal1-run-reports-the-nearer-piece-last-in-x {
    a wire 0.215 um from the rail, then a pad 0.19 um from it
} -body {
    wide_case {{m1 a 1.0 0.435 1.6 0.595} {m1 a 1.6 0.41 2.2 0.57}}
} -result {wide: Metal1 of a (1.600 0.410 2.200 0.570) runs 1.200 um beside the wide Metal1 of VSS (0.000 -0.220 4.800 0.220), 0.190 um from it, less than 0.220 um (M1.e)}

test metal1-line-0.30-wide-is-not-wide {
    exactly the width of M1.e, built of two halves, with a 0.2 um neighbour over 1.2 um
} -body {
    wide_case {{m1 w 0.5 1.5 2.5 1.65} {m1 w 0.5 1.65 2.5 1.8} {m1 a 1.0 2.0 2.2 2.16}}
} -result clear

test metal1-line-0.305-wide-of-two-narrow-pieces-is-wide {
    0.005 um past the width of M1.e, built of two pieces narrower than it
} -body {
    wide_case {{m1 w 0.5 1.5 2.5 1.65} {m1 w 0.5 1.65 2.5 1.805} {m1 a 1.0 2.005 2.2 2.165}}
} -result {wide: Metal1 of a (1.000 2.005 2.200 2.165) runs 1.200 um beside the wide Metal1 of w (0.500 1.500 2.500 1.805), 0.200 um from it, less than 0.220 um (M1.e)}

test metal1-upright-wide-line-is-checked-on-its-right {
    a 0.4 um upright line with a neighbour 0.2 um to its right over 1.2 um
} -body {
    wide_case {{m1 w 1.0 0.6 1.4 2.0} {m1 a 1.6 0.7 1.76 1.9}}
} -match glob -result {wide: Metal1 of a (1.600 0.700 1.760 1.900) runs 1.200 um beside the wide Metal1 of w *}

test metal1-upright-wide-line-is-checked-on-its-left {
    the same neighbour 0.2 um to its left
} -body {
    wide_case {{m1 w 1.0 0.6 1.4 2.0} {m1 a 0.64 0.7 0.8 1.9}}
} -match glob -result {wide: Metal1 of a (0.640 0.700 0.800 1.900) runs 1.200 um beside the wide Metal1 of w *}

test metal1-wide-line-of-an-l-keeps-its-corner {
    an L of a 0.4 um foot and a 0.16 um upright: the foot alone is wide, and a neighbour over the upright's side is not beside it
} -body {
    wide_case {{m1 w 0.5 1.5 2.5 1.9} {m1 w 0.5 1.9 0.66 3.0} {m1 a 0.86 2.1 1.02 3.3}}
} -result clear

test metal2-0.235-beside-a-0.395-line-is-refused {
    0.005 um short of M2.e beside a line 0.005 um past its width
} -body {
    wide_case {{m2 w 0.5 1.5 2.5 1.895} {m2 a 1.0 2.13 2.2 2.33}}
} -match glob -result {wide: Metal2 of a * runs 1.200 um beside the wide Metal2 of w *, 0.235 um from it, less than 0.240 um (M2.e)}

test metal2-beside-a-0.39-line-is-clear {
    a line of exactly the width of M2.e is not wide
} -body {
    wide_case {{m2 w 0.5 1.5 2.5 1.89} {m2 a 1.0 2.125 2.2 2.325}}
} -result clear

test metal3-0.235-beside-a-0.395-line-is-refused {
    the same case on Metal3 (M3.e)
} -body {
    wide_case {{m3 w 0.5 1.5 2.5 1.895} {m3 a 1.0 2.13 2.2 2.33}}
} -match glob -result {wide: Metal3 of a * (M3.e)}

test wide-line-check-refuses-a-garbled-shape {
    the wide-line search itself, given a shape with a word for a coordinate, is an error, not a pass
} -body {
    catch {kb::wide_neighbour {{m1 VSS 0 -0.22 4.8 0.22} {m1 a 1.0 0.44 two 0.60}} m1 0.22 0.30 1.0}
} -result 1

test spacing-check-refuses-a-plan-without-shapes {
    a plan with no rects is an error, not a pass
} -body {
    catch {kb::check_spacing [dict create name wide width 4.8 height 3.78]}
} -result 1

test metal3-wire-stacks-via2-on-via1 {
    the Metal2 wire of m2_buf drawn in Metal3: three Via1, a Via2 on each, and Metal3 joining them
} -body {
    m2_variant m3_buf {n1 m3 2.9 0L.p p0-0.255@lo g1-0.25@lo}
    set plan [kb::plan m3_buf]
    set via1 [lsort [layer_of $plan via1 n1]]
    set via2 [lsort [layer_of $plan via2 n1]]
    list [llength $via1] [expr {$via1 eq $via2}] [expr {[llength [layer_of $plan m3 n1]] > 0}]
} -result {3 1 1}

test metal3-wire-pads-meet-the-least-metal2-area {
    the Metal2 under each stacked via holds at least 0.144 um2 (M2.d)
} -body {
    set plan [kb::plan m3_buf]
    set least 1.0
    foreach via [layer_of $plan via2 n1] {
        lassign $via vx1 vy1 vx2 vy2
        set largest 0.0
        foreach pad [layer_of $plan m2 n1] {
            lassign $pad x1 y1 x2 y2
            if {$x1 <= $vx1 && $vx2 <= $x2 && $y1 <= $vy1 && $vy2 <= $y2} {
                set largest [expr {max($largest, ($x2 - $x1) * ($y2 - $y1))}]
            }
        }
        set least [expr {min($least, $largest)}]
    }
    expr {$least >= 0.144 - 1e-9}
} -result 1

test metal3-wire-without-it-leaves-n1-in-pieces {
    without the Metal3 wire n1 is refused as in the Metal2 case, so the stack is what joins it
} -body {
    set body $kb::desc(m3_buf)
    kb::cell m3_none [dict replace $body wires [lrange [dict get $body wires] 0 end-1]]
    refusal m3_none
} -result {m3_none: net n1 is in 3 pieces: {0L.n} {0L.p} {g1}}

test metal3-garbled-terminal-is-refused {
    a terminal with two @ signs is not read, and the message names Metal3
} -body {
    m2_variant m3_garbled {n1 m3 2.9 0L.p p0-0.255@lo@hi g1@lo}
    refusal m3_garbled
} -result {m3_garbled: Metal3 wire n1: cannot read terminal p0-0.255@lo@hi}

test metal3-of-two-nets-touching-is-refused {
    two Metal3 shapes of different nets that overlap are a short
} -body {
    catch {kb::check_shorts short {{m3 a 1.0 1.0 1.5 1.2} {m3 b 1.4 1.0 2.0 1.2}}} message
    set message
} -match glob -result {short: Metal3 of a * touches Metal3 of b *}

# gate pads outside the diffusions
proc poly_span {plan net x} {
    set lo 99.0
    set hi -99.0
    foreach r [dict get $plan rects] {
        lassign $r layer owner x1 y1 x2 y2
        if {$layer ne "poly" || $owner ne $net || $x1 > $x + 1e-6 || $x2 < $x - 1e-6} {continue}
        set lo [expr {min($lo, $y1)}]
        set hi [expr {max($hi, $y2)}]
    }
    list [format %.3f $lo] [format %.3f $hi]
}

proc outer_variant {name wire} {
    set body $kb::desc(outer_pads)
    set wires [dict get $body wires]
    lset wires 1 $wire
    kb::cell $name [dict replace $body wires $wires]
}

test outer-pad-below-the-nmos-reaches-its-bottom-edge {
    the NMOS gate of column 0 reaches down from its diffusion at 0.74 um to a pad at 0.515 um
} -body {
    set plan [kb::plan outer_pads]
    poly_span $plan B [dict get [lindex [dict get $plan columns] 0] x]
} -result {0.365 0.740}

test outer-pad-above-the-pmos-reaches-its-top-edge {
    the PMOS gate of column 0 reaches up from its diffusion at 3.04 um to a pad at 3.26 um
} -body {
    set plan [kb::plan outer_pads]
    poly_span $plan A [dict get [lindex [dict get $plan columns] 0] x]
} -result {3.040 3.410}

test pmos-alone-reaches-a-pad-through-the-empty-nmos-slot {
    column 1 has no NMOS, so its PMOS gate may run down to the bottom track, and naming it g1 is enough
} -body {
    set body $kb::desc(outer_pads)
    kb::cell outer_down [dict replace $body wires [linsert [dict get $body wires] end {A bot g1 -left}]]
    set plan [kb::plan outer_down]
    poly_span $plan A [dict get [lindex [dict get $plan columns] 1] x]
} -result {0.365 2.300}

test track-through-a-device-is-refused {
    a gate pad on a track inside the NMOS diffusion would put a contact on the channel
} -body {
    outer_variant outer_inside {B 0.9 g0.n}
    refusal outer_inside
} -result {outer_inside: terminal g0.n: track y = 0.900 um crosses the NMOS of column 0}

test pmos-gate-past-its-nmos-is-refused {
    the PMOS gate of a column that also holds an NMOS cannot cross that NMOS to the bottom track
} -body {
    outer_variant outer_cross {A bot g0.p}
    refusal outer_cross
} -result {outer_cross: terminal g0.p: the PMOS gate of column 0 cannot reach y = 0.515 um past the other device}

test stacked-via-at-the-top-keeps-its-metal2-off-the-rail {
    the Metal2 under a stacked via on the top track is grown downward, so it stays 0.355 um from the rail and holds 0.144 um2
} -body {
    set plan [kb::plan outer_pads]
    kb::check_spacing $plan
    set found {}
    foreach via [layer_of $plan via2 A] {
        lassign $via vx1 vy1 vx2 vy2
        if {$vy1 < 3.0} {continue}
        foreach pad [layer_of $plan m2 A] {
            lassign $pad x1 y1 x2 y2
            if {$x1 <= $vx1 && $vx2 <= $x2 && $y1 <= $vy1 && $vy2 <= $y2 && ($x2 - $x1) * ($y2 - $y1) >= 0.144 - 1e-9} {
                lappend found [format %.3f $y2]
            }
        }
    }
    set found
} -result 3.425

test real-cells-keep-drawn-spacing {
    every real cell's plan passes the spacing check
} -body {
    foreach cell $real_cells {kb::check_spacing [kb::plan $cell]}
    set real_cells
} -result {kb_c3_1 kb_cdly_1 kb_cdly_2 kb_detff_1}

test kb_detffw_1-keeps-drawn-spacing {
    the description of kb_detffw_1 passes the spacing check, wide lines included
} -body {
    source [file join $root layout cells kb_detffw_1.tcl]
    kb::check_spacing [kb::plan kb_detffw_1]
    dict get [kb::plan kb_detffw_1] name
} -result kb_detffw_1

# kb_ddc_1, whose latches take EN along the top and ENB along the bottom
source [file join $root layout cells kb_ddc_1.tcl]

test kb_ddc_1-plans-in-94-sites-and-keeps-drawn-spacing {
    the description of kb_ddc_1 plans 94 sites wide and passes the spacing check
} -body {
    set plan [kb::plan kb_ddc_1]
    kb::check_spacing $plan
    expr {round([dict get $plan width] / 0.48)}
} -result 94

test kb_ddc_1-labels-the-probed-nodes {
    E, EB, F, FB, X, Cd and WH are labelled in the top cell, with the clock phases
} -body {
    lsort [dict keys [dict get [kb::plan kb_ddc_1] probes]]
} -result {C CB CE Cd E EB F FB WH X}

test kb_ddc_1-without-its-top-enable-wire-leaves-EN-in-pieces {
    the Metal2 wire along the top is what joins the latches' gates on EN
} -body {
    set body $kb::desc(kb_ddc_1)
    set wires [lsearch -all -inline -not -glob [dict get $body wires] {EN m2 top *}]
    kb::cell ddc_no_top [dict replace $body wires $wires]
    refusal ddc_no_top
} -match glob -result {ddc_no_top: net EN is in * pieces: *}

cleanupTests
