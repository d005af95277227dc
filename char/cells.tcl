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
proc char::define {name description} {
    variable cells
    foreach key {ports inputs pins arcs leakage} {
        if {![dict exists $description $key]} {error "cell $name has no $key"}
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
