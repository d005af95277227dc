namespace eval char {
    variable cells [dict create]
}

# name: the cell, as the extracted netlist's subcircuit
# description keys:
#   ports     subcircuit port order
#   inputs    input pins
#   pins      output pin -> {function F} (F may name a statetable node)
#   statetable  {inputs "A B C" node IY rows {...}}, for cells that hold state
#   arcs      arc name -> {pin P output O sense S init {pin level ...}
#                          rise {side state ...} fall {side state ...}}
#             rise and fall are the output's edges; each side state is a
#             dict of the other inputs' levels, and the worst one is kept
#   leakage   list of {when W inputs {pin level ...} nodes {net level ...}}
#             where nodes seed the stored state of the operating point
#   flop      in place of arcs, for a cell whose outputs move at the falling
#             clock edge: {clock C data D outputs {pin inverted ...}
#             seeds {net expression ...} wait W settle S}, where each seed
#             is a Tcl expression of clk, d, ir (the sample of the rising
#             edge), iq (the stored output) and f (the sample of the falling
#             edge), and the outputs settle within W ns and S ns/pF of load
#             after the clock's ramp; an optional {warning P
#             warning_settle S} names an output that is 1 while the clock
#             is low and the two samples differ, and its rise settles
#             within W ns and S ns/pF; an optional {correction P} names an
#             output with its own stored value ic, which after a falling
#             edge takes the complement of ic where the two samples differ
#             and the new stored value otherwise, so seeds may also name ic
proc char::define {name description} {
    variable cells
    set required [expr {[dict exists $description flop] ? {ports inputs pins flop leakage} : {ports inputs pins arcs leakage}}]
    foreach key $required {
        if {![dict exists $description $key]} {error "cell $name has no $key"}
    }
    if {[dict exists $description flop]} {
        check_flop $name $description
        dict set cells $name $description
        return
    }
    dict for {arc spec} [dict get $description arcs] {
        foreach key {pin output sense init rise fall} {
            if {![dict exists $spec $key]} {error "arc $arc of $name has no $key"}
        }
        if {[dict get $spec sense] ni {positive_unate negative_unate}} {
            error "arc $arc of $name: unknown sense [dict get $spec sense]"
        }
        foreach edge {rise fall} {
            if {[llength [dict get $spec $edge]] == 0} {
                error "arc $arc of $name has no side state for the $edge edge"
            }
        }
    }
    dict set cells $name $description
}

proc char::check_flop {name description} {
    set flop [dict get $description flop]
    foreach key {clock data outputs seeds wait settle} {
        if {![dict exists $flop $key]} {error "flop of $name has no $key"}
    }
    foreach key {clock data} {
        if {[dict get $flop $key] ni [dict get $description inputs]} {
            error "flop of $name: $key [dict get $flop $key] is not an input"
        }
    }
    dict for {pin inverted} [dict get $flop outputs] {
        if {![dict exists $description pins $pin]} {error "flop of $name: output $pin is not a pin"}
        if {$inverted ni {0 1}} {error "flop of $name: output $pin must be inverted 0 or 1"}
    }
    foreach key {wait settle} {
        if {![string is double -strict [dict get $flop $key]] || !([dict get $flop $key] > 0)} {
            error "flop of $name: $key must be a positive number"
        }
    }
    if {[dict exists $flop warning]} {
        set pin [dict get $flop warning]
        if {![dict exists $description pins $pin]} {error "flop of $name: warning $pin is not a pin"}
        if {[dict exists $flop outputs $pin]} {error "flop of $name: warning $pin is also a stored output"}
        if {![dict exists $flop warning_settle]} {error "flop of $name has no warning_settle"}
        set settle [dict get $flop warning_settle]
        if {![string is double -strict $settle] || !($settle > 0)} {
            error "flop of $name: warning_settle must be a positive number"
        }
    }
    if {[dict exists $flop correction]} {
        set pin [dict get $flop correction]
        if {![dict exists $flop warning]} {error "flop of $name: a correction needs a warning"}
        if {![dict exists $description pins $pin]} {error "flop of $name: correction $pin is not a pin"}
        if {[dict exists $flop outputs $pin] || $pin eq [dict get $flop warning]} {
            error "flop of $name: correction $pin is also a stored output or the warning"
        }
    }
}

proc char::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "no characterisation description of $name"
    }
    return [dict get $cells $name]
}

# every input and held state of a three-input C-element
proc char::c_element_leakage {inputs output inner} {
    set states {}
    foreach levels {{0 0 0} {0 0 1} {0 1 0} {0 1 1} {1 0 0} {1 0 1} {1 1 0} {1 1 1}} {
        set sum [expr [join $levels +]]
        set held [expr {$sum == 0 ? {0} : ($sum == 3 ? {1} : {0 1})}]
        foreach y $held {
            set terms {}
            set vector {}
            foreach pin $inputs level $levels {
                lappend terms [expr {$level ? $pin : "!$pin"}]
                lappend vector $pin $level
            }
            lappend terms [expr {$y ? $output : "!$output"}]
            lappend states [list when [join $terms &] inputs $vector \
                nodes [list $output $y $inner [expr {1 - $y}]]]
        }
    }
    return $states
}

# buffers
foreach name {kb_cdly_1 kb_cdly_2 sg13g2_dlygate4sd1_1} {
    char::define $name {
        ports {X A VDD VSS}
        inputs {A}
        pins {X {function A}}
        arcs {
            A {pin A output X sense positive_unate init {A 0}
               rise {{}} fall {{}}}
        }
        leakage {
            {when !A&!X inputs {A 0} nodes {}}
            {when A&X inputs {A 1} nodes {}}
        }
    }
}

# three-input C-element
char::define kb_c3_1 [dict create \
    ports {Y A B C VDD VSS} \
    inputs {A B C} \
    pins {Y {function IY}} \
    statetable {
        inputs "A B C" node IY
        rows {
            "H H H : - : H" "L L L : - : L"
            "L L H : - : N" "L H L : - : N" "H L L : - : N"
            "H H L : - : N" "H L H : - : N" "L H H : - : N"
        }
    } \
    arcs {
        A {pin A output Y sense positive_unate init {A 0 B 0 C 0}
           rise {{B 1 C 1}} fall {{B 0 C 0}}}
        B {pin B output Y sense positive_unate init {A 0 B 0 C 0}
           rise {{A 1 C 1}} fall {{A 0 C 0}}}
        C {pin C output Y sense positive_unate init {A 0 B 0 C 0}
           rise {{A 1 B 1}} fall {{A 0 B 0}}}
    } \
    leakage [char::c_element_leakage {A B C} Y yb]]

# internal levels of a flop from its inputs and stored values; the
# corrected value ic is iq unless given
proc char::flop_seeds {flop clk d ir iq f {ic ""}} {
    if {$ic eq ""} {set ic $iq}
    set levels {}
    dict for {net expression} [dict get $flop seeds] {
        set level [expr $expression]
        if {$level ni {0 1}} {error "seed of $net gives $level"}
        dict set levels $net $level
    }
    return $levels
}

# Every input level and stored state of a flop whose samples are ir and iq:
# the when names only pins, since OpenSTA refuses internal nodes there, so
# both levels of ir fall under one condition unless a warning output tells
# them apart. While the clock is low the sample f is seeded equal to iq,
# which every stored state allows. A corrected value ic that differs from
# iq is left only by a warning, so in the low phase such a state seeds f
# apart from ir, and in the high phase the warning window before it held a
# warning.
proc char::flop_leakage {flop} {
    set states {}
    set clock [dict get $flop clock]
    set data [dict get $flop data]
    set corrected [dict exists $flop correction]
    foreach clk {0 1} {
        foreach d {0 1} {
            foreach ir {0 1} {
                foreach iq {0 1} {
                    foreach ic [expr {$corrected ? [list $iq [expr {1 - $iq}]] : [list $iq]}] {
                        set f [expr {$clk ? $d : ($ic == $iq ? $iq : 1 - $ir)}]
                        set nodes [flop_seeds $flop $clk $d $ir $iq $f $ic]
                        set terms [list [expr {$clk ? $clock : "!$clock"}] [expr {$d ? $data : "!$data"}]]
                        dict for {pin inverted} [dict get $flop outputs] {
                            set level [expr {$iq ^ $inverted}]
                            dict set nodes $pin $level
                            if {!$inverted} {lappend terms [expr {$level ? $pin : "!$pin"}]}
                        }
                        if {[dict exists $flop warning]} {
                            set pin [dict get $flop warning]
                            set level [expr {($ir ^ $f) && !$clk}]
                            dict set nodes $pin $level
                            lappend terms [expr {$level ? $pin : "!$pin"}]
                        }
                        if {$corrected} {
                            set pin [dict get $flop correction]
                            dict set nodes $pin $ic
                            lappend terms [expr {$ic ? $pin : "!$pin"}]
                        }
                        lappend states [list when [join $terms &] inputs [list $clock $clk $data $d] nodes $nodes]
                    }
                }
            }
        }
    }
    return $states
}

# dual edge triggered flip-flop: IR samples D at the rising edge, and IQ
# takes D at the falling edge where it equals IR
set char::detff_flop {
    clock CLK data D
    outputs {Q 0 QB 1}
    seeds {
        M {$clk ? $ir : $d} MB {$clk ? !$ir : !$d}
        E {$ir} EB {!$ir}
        F {$clk ? $d : $f} FB {$clk ? !$d : !$f}
        QI {!$iq} K {$iq}
    }
    wait 3.0 settle 60
}
char::define kb_detff_1 [dict create \
    ports {Q QB CLK D VDD VSS} \
    inputs {CLK D} \
    pins {Q {function IQ} QB {function !IQ}} \
    statetable {
        inputs "CLK D" node "IR IQ"
        rows {
            "R L : - - : L N" "R H : - - : H N"
            "F L : L - : N L" "F H : H - : N H"
            "F L : H - : N N" "F H : L - : N N"
            "L - : - - : N N" "H - : - - : N N"
        }
    } \
    flop $char::detff_flop \
    leakage [char::flop_leakage $char::detff_flop]]

# The DET-FF with the warning W, which reads the falling edge's sample IF.
# W rises through three PMOS in series. At 300 fF its 20% to 80% rise is
# three times QB's at both corners, and a window of Q's length left it 4%
# short of VDD at the typical corner, so its rise waits four times as long.
set char::detffw_flop [dict merge $char::detff_flop {warning W warning_settle 240}]
char::define kb_detffw_1 [dict create \
    ports {Q QB W CLK D VDD VSS} \
    inputs {CLK D} \
    pins {Q {function IQ} QB {function !IQ} W {function {(IR ^ IF) & !CLK}}} \
    statetable {
        inputs "CLK D" node "IR IF IQ"
        rows {
            "R L : - - - : L N N" "R H : - - - : H N N"
            "F L : L - - : N L L" "F H : H - - : N H H"
            "F L : H - - : N L N" "F H : L - - : N H N"
            "L - : - - - : N N N" "H - : - - - : N N N"
        }
    } \
    flop $char::detffw_flop \
    leakage [char::flop_leakage $char::detffw_flop]]

# The DET-FF with delay correction: QC holds its own value IC, which a
# falling edge sets to the complement of IC where the two samples differ
# and to D otherwise. QC's latch is open from Cd falling to CLK rising and
# holds on A; S is QC's value from before the window, and WH the window's
# X. In the high phase WH holds the last window's warning, which a QC apart
# from Q needs.
set char::ddc_flop [dict merge $char::detffw_flop {
    correction QC
    seeds {
        M {$clk ? $ir : $d} MB {$clk ? !$ir : !$d}
        E {$ir} EB {!$ir}
        F {$clk ? $d : $f} FB {$clk ? !$d : !$f}
        QI {!$iq} K {$iq}
        WH {$clk ? $ic != $iq : $ir ^ $f} WHB {$clk ? $ic == $iq : !($ir ^ $f)}
        S {$clk || !($ir ^ $f) ? $ic : !$ic} SS {$clk || !($ir ^ $f) ? !$ic : $ic}
        A {!$ic}
    }
}]
char::define kb_ddc_1 [dict create \
    ports {Q QB QC W CLK D VDD VSS} \
    inputs {CLK D} \
    pins {Q {function IQ} QB {function !IQ} QC {function IC} W {function {(IR ^ IF) & !CLK}}} \
    statetable {
        inputs "CLK D" node "IR IF IQ IC"
        rows {
            "R L : - - - - : L N N N" "R H : - - - - : H N N N"
            "F L : L - - - : N L L L" "F H : H - - - : N H H H"
            "F L : H - - L : N L N H" "F L : H - - H : N L N L"
            "F H : L - - L : N H N H" "F H : L - - H : N H N L"
            "L - : - - - - : N N N N" "H - : - - - - : N N N N"
        }
    } \
    flop $char::ddc_flop \
    leakage [char::flop_leakage $char::ddc_flop]]
