package require Tcl 8.6

namespace eval kb {
    variable rule
    variable desc
    array set desc {}

    # row template and drawing rules, all in um
    array set rule {
        height      3.78
        site        0.48
        grid        0.005
        rail_half   0.22
        nmos_top    1.22
        pmos_bottom 2.08
        nmos_floor  0.48
        pmos_ceiling 3.30
        gate_to_cont 0.19
        dogbone_shift 0.03
        cont        0.16
        diff_enc    0.07
        m1_end      0.05
        m1_width    0.16
        diff_space  0.21
        poly_space  0.18
        poly_enc    0.07
        poly_active 0.07
        pad_area    0.09
        wmin        0.15
        lmin        0.13
        dogbone     0.30
        edge        0.15
        tap_pitch   0.48
        tap_first   0.24
        tap_half    0.15
        well_bottom 1.75
        well_top    4.17
        well_side   0.24
        psd_side    0.07
        psd_bottom  1.76
        psd_top     3.60
        psd_tap     0.18
        via         0.19
        via_m1      0.01
        via_m1_end  0.05
        via_m2_end  0.05
        m2_width    0.20
        m2_area     0.144
        via_m3_end  0.05
        m3_width    0.20
        bridge      0.44
        rail_m2     0.355
        rail_m3     0.31
    }
}

# description entry point, used by the files in layout/cells
proc kb::cell {name body} {
    variable desc
    set desc($name) $body
    return $name
}

proc kb::fail {cell message} {
    return -code error -errorcode [list KB LAYOUT $cell] "$cell: $message"
}

proc kb::snap {value} {
    variable rule
    set g $rule(grid)
    return [expr {round($value / $g) * $g}]
}

proc kb::fmt {value} {
    return [format %.3f $value]
}

# distance from a gate centre to its contact centre; the generator moves the
# contacts of a device narrower than a contact's diffusion out by 0.03 um
proc kb::cont_offset {device} {
    variable rule
    set offset [expr {[dict get $device l] / 2.0 + $rule(gate_to_cont)}]
    if {[dict get $device w] < $rule(dogbone) - 1e-9} {
        set offset [expr {$offset + $rule(dogbone_shift)}]
    }
    return $offset
}

# contacted pitch between two gates that share a diffusion (Gat.a, 2 Cnt.f and Cnt.a, finding R9)
proc kb::shared_pitch {a b} {
    return [expr {[cont_offset $a] + [cont_offset $b]}]
}

# half extent of a device's diffusion from its gate centre
proc kb::diff_half {device} {
    variable rule
    return [expr {[cont_offset $device] + $rule(cont) / 2.0 + $rule(diff_enc)}]
}

proc kb::break_pitch {a b} {
    variable rule
    return [expr {[diff_half $a] + $rule(diff_space) + [diff_half $b]}]
}

proc kb::device_spec {cell index row spec} {
    variable rule
    if {[llength $spec] < 3 || [llength $spec] > 4} {
        fail $cell "column $index: $row device needs {left right w ?l?}, got {$spec}"
    }
    lassign $spec left right w l
    if {$l eq ""} {set l $rule(lmin)}
    foreach net [list $left $right] {
        if {$net eq "" || $net eq "-"} {fail $cell "column $index: $row device has an empty diffusion net"}
    }
    foreach {what value least} [list w $w $rule(wmin) l $l $rule(lmin)] {
        if {![string is double -strict $value]} {
            fail $cell "column $index: $row $what is not a number: $value"
        }
        if {$value < $least - 1e-9} {
            fail $cell "column $index: $row $what [fmt $value] um is below the kit's least [fmt $least] um"
        }
        if {abs([snap $value] - $value) > 1e-9} {
            fail $cell "column $index: $row $what $value um is off the 0.005 um grid"
        }
    }
    return [dict create left $left right $right w [expr {double($w)}] l [expr {double($l)}]]
}

# read one column of a description and check what it names
proc kb::read_column {cell index column} {
    if {[catch {dict size $column}]} {fail $cell "column $index is not a key-value list"}
    foreach key [dict keys $column] {
        if {$key ni {gate pgate ngate p n space x}} {fail $cell "column $index: unknown key $key"}
    }
    set col [dict create index $index space 0.0]
    foreach row {p n} {
        if {[dict exists $column $row]} {
            dict set col $row [device_spec $cell $index $row [dict get $column $row]]
        }
    }
    if {![dict exists $col p] && ![dict exists $col n]} {fail $cell "column $index has no device"}
    if {[dict exists $column gate]} {
        if {[dict exists $column pgate] || [dict exists $column ngate]} {
            fail $cell "column $index gives gate and also pgate or ngate"
        }
        set g [dict get $column gate]
        foreach row {p n} {if {[dict exists $col $row]} {dict set col ${row}gate $g}}
    } else {
        foreach row {p n} {
            if {[dict exists $column ${row}gate]} {dict set col ${row}gate [dict get $column ${row}gate]}
        }
    }
    foreach row {p n} {
        if {[dict exists $col $row] && (![dict exists $col ${row}gate] || [dict get $col ${row}gate] in {"" -})} {
            fail $cell "column $index: the [expr {$row eq "p" ? "PMOS" : "NMOS"}] has no gate net"
        }
    }
    if {[dict exists $col p] && [dict exists $col n]} {
        set strap [expr {[dict get $col pgate] eq [dict get $col ngate]}]
        if {$strap && [dict get $col p l] != [dict get $col n l]} {
            fail $cell "column $index: a gate strap needs equal l in both rows"
        }
    } else {
        set strap 0
    }
    dict set col strap $strap
    foreach key {space x} {
        if {[dict exists $column $key]} {
            set value [dict get $column $key]
            if {![string is double -strict $value]} {fail $cell "column $index: $key is not a number: $value"}
            dict set col $key [expr {double($value)}]
        }
    }
    return $col
}

proc kb::gate_length {col} {
    foreach row {n p} {if {[dict exists $col $row]} {return [dict get $col $row l]}}
}

# least distance between the gate centres of two neighbouring columns
proc kb::least_pitch {cell a b} {
    variable rule
    set least 0.0
    set reason ""
    foreach row {p n} {
        if {![dict exists $a $row] || ![dict exists $b $row]} {continue}
        set da [dict get $a $row]
        set db [dict get $b $row]
        if {[dict get $da right] eq [dict get $db left]} {
            set need [shared_pitch $da $db]
            set why "share a contacted diffusion in the $row row, which needs [fmt $need] um (Gat.a, 2 Cnt.f and Cnt.a)"
            # the taller diffusion must clear the shorter device's gate poly
            set ta [expr {max([dict get $da w], $rule(dogbone))}]
            set tb [expr {max([dict get $db w], $rule(dogbone))}]
            if {abs($ta - $tb) > 1e-9} {
                if {$ta > $tb} {set tall $da; set short $db} else {set tall $db; set short $da}
                set clear [expr {[diff_half $tall] + [dict get $short l] / 2.0 + $rule(poly_active)}]
                if {$clear > $need + 1e-9} {
                    set need $clear
                    set why "share a diffusion of two heights in the $row row, which needs [fmt $need] um (Gat.d)"
                }
            }
        } else {
            set need [break_pitch $da $db]
            set why "break the diffusion in the $row row, which needs [fmt $need] um (Act.b)"
        }
        if {$need > $least} {
            set least $need
            set reason $why
        }
    }
    if {$reason eq ""} {
        set need [expr {([gate_length $a] + [gate_length $b]) / 2.0 + 0.18}]
        set least $need
        set reason "lie in different rows, which needs [fmt $need] um of poly space"
    }
    return [list $least $reason]
}

proc kb::track_y {cell tracks name} {
    if {[dict exists $tracks $name]} {
        set y [dict get $tracks $name]
        if {![string is double -strict $y]} {fail $cell "track $name is not a number: $y"}
        return [expr {double($y)}]
    }
    if {[string is double -strict $name]} {return [expr {double($name)}]}
    fail $cell "unknown track $name"
}

# gate terminal: gK, gK+D, gK-D, gK.p, gK:L
proc kb::parse_gate {cell term ncols} {
    if {![regexp {^g(\d+)(?::(\d+))?(?:\.([pn]))?([+-][0-9.]+)?$} $term -> first last row offset]} {
        return ""
    }
    if {$last eq ""} {set last $first}
    if {$offset eq ""} {set offset 0}
    if {![string is double -strict $offset]} {fail $cell "terminal $term has an offset that is not a number"}
    if {$first >= $ncols || $last >= $ncols || $last < $first} {
        fail $cell "terminal $term names a column that does not exist"
    }
    return [list $first $last $row $offset]
}

proc kb::parse_diff {cell term ncols} {
    if {![regexp {^(\d+)([LR])\.([pn])$} $term -> index side row]} {return ""}
    if {$index >= $ncols} {fail $cell "terminal $term names a column that does not exist"}
    return [list $index $side $row]
}

proc kb::rect {layer net x1 y1 x2 y2} {
    return [list $layer $net [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

# y range of the contacts of a device centred at yc
proc kb::cont_span {w yc} {
    variable rule
    set height [expr {max($w - 2 * $rule(diff_enc), $rule(cont))}]
    return [list [expr {$yc - $height / 2.0}] [expr {$yc + $height / 2.0}]]
}

proc kb::plan {name} {
    variable desc
    variable rule
    if {![info exists desc($name)]} {fail $name "no description is loaded"}
    set body $desc($name)
    if {[catch {dict size $body}]} {fail $name "the description is not a key-value list"}
    foreach key [dict keys $body] {
        if {$key ni {ports inputs columns wires nmos_top pmos_bottom tracks probes floating}} {fail $name "unknown key $key"}
    }
    foreach key {ports columns wires} {
        if {![dict exists $body $key]} {fail $name "the description has no $key"}
    }
    set ports [dict get $body ports]
    set inputs {}
    if {[dict exists $body inputs]} {
        set inputs [dict get $body inputs]
        foreach port $inputs {
            if {$port ni $ports || $port in {VDD VSS}} {fail $name "input $port is not a signal port"}
        }
    }
    foreach power {VDD VSS} {
        if {$power ni $ports} {fail $name "ports must include $power"}
    }
    set nt $rule(nmos_top)
    set pb $rule(pmos_bottom)
    foreach {key var} {nmos_top nt pmos_bottom pb} {
        if {![dict exists $body $key]} {continue}
        set value [dict get $body $key]
        if {![string is double -strict $value]} {fail $name "$key is not a number: $value"}
        set $var [expr {double($value)}]
    }
    set tracks [dict create lo [expr {$nt + 0.22}] hi [expr {$pb - 0.22}]]
    if {[dict exists $body tracks]} {set tracks [dict merge $tracks [dict get $body tracks]]}

    # columns and their gate centres
    set cols {}
    set index 0
    foreach column [dict get $body columns] {
        lappend cols [read_column $name $index $column]
        incr index
    }
    set ncols [llength $cols]
    if {$ncols == 0} {fail $name "the description has no columns"}
    set placed {}
    set explicit [dict exists [lindex $cols 0] x]
    for {set i 0} {$i < $ncols} {incr i} {
        set col [lindex $cols $i]
        if {$i == 0} {
            set x [expr {[dict exists $col x] ? [dict get $col x] : 0.0}]
        } else {
            set prev [lindex $placed end]
            lassign [least_pitch $name $prev $col] least reason
            set least [expr {$least + [dict get $col space]}]
            if {[dict exists $col x]} {
                set x [dict get $col x]
                set pitch [expr {$x - [dict get $prev x]}]
                if {$pitch < $least - 1e-6} {
                    fail $name "columns [expr {$i - 1}] and $i are [fmt $pitch] um apart; they $reason"
                }
            } else {
                set x [expr {[dict get $prev x] + $least}]
            }
        }
        dict set col x [snap $x]
        lappend placed $col
    }
    set cols $placed

    # diffusion reach of the end columns sets the outline
    set wires [dict get $body wires]
    set left_ext 0.0
    set right_ext 0.0
    foreach row {p n} {
        set col [lindex $cols 0]
        if {[dict exists $col $row]} {set left_ext [expr {max($left_ext, [diff_half [dict get $col $row]])}]}
        set col [lindex $cols end]
        if {[dict exists $col $row]} {set right_ext [expr {max($right_ext, [diff_half [dict get $col $row]])}]}
    }
    set first [dict get [lindex $cols 0] x]
    set last [dict get [lindex $cols end] x]
    set span [expr {$last - $first + $left_ext + $right_ext + 2 * $rule(edge)}]
    set width [expr {ceil($span / $rule(site) - 1e-9) * $rule(site)}]
    if {$explicit} {
        set shift 0.0
        if {$first - $left_ext < $rule(edge) - 1e-6} {
            fail $name "column 0 at x = [fmt $first] um leaves less than [fmt $rule(edge)] um of diffusion margin"
        }
        set width [expr {ceil(($last + $right_ext + $rule(edge)) / $rule(site) - 1e-9) * $rule(site)}]
    } else {
        set shift [snap [expr {($width - $span) / 2.0 + $rule(edge) + $left_ext - $first}]]
    }
    set width [snap $width]
    set moved {}
    foreach col $cols {
        dict set col x [snap [expr {[dict get $col x] + $shift}]]
        lappend moved $col
    }
    set cols $moved

    # devices, their contacts and the gate poly
    set devices {}
    set rects {}
    set contacts [dict create]
    foreach col $cols {
        set i [dict get $col index]
        set x [dict get $col x]
        foreach row {n p} {
            if {![dict exists $col $row]} {continue}
            set d [dict get $col $row]
            set w [dict get $d w]
            set l [dict get $d l]
            set tall [expr {max($w, $rule(dogbone))}]
            if {$row eq "n"} {
                set yc [snap [expr {$nt - $tall / 2.0}]]
                if {$yc - $tall / 2.0 < $rule(nmos_floor) - 1e-6} {
                    fail $name "column $i: NMOS w [fmt $w] um reaches below y = [fmt $rule(nmos_floor)] um"
                }
            } else {
                set yc [snap [expr {$pb + $tall / 2.0}]]
                if {$yc + $tall / 2.0 > $rule(pmos_ceiling) + 1e-6} {
                    fail $name "column $i: PMOS w [fmt $w] um reaches above y = [fmt $rule(pmos_ceiling)] um"
                }
            }
            set type [expr {$row eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            lappend devices [dict create type $type x $x y $yc w $w l $l column $i row $row \
                gate [dict get $col ${row}gate] left [dict get $d left] right [dict get $d right]]
            dict set col ${row}yc $yc
            lassign [cont_span $w $yc] y1 y2
            set offset [cont_offset $d]
            foreach side {L R} sign {-1 1} net [list [dict get $d left] [dict get $d right]] {
                set cx [snap [expr {$x + $sign * $offset}]]
                dict set contacts $i$side.$row [dict create net $net x $cx y1 $y1 y2 $y2 row $row]
                lappend rects [rect m1 $net [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2]
            }
        }
        if {[dict get $col strap]} {
            set l [dict get $col n l]
            set bottom [expr {[dict get $col nyc] + [dict get $col n w] / 2.0}]
            set top [expr {[dict get $col pyc] - [dict get $col p w] / 2.0}]
            lappend rects [rect poly [dict get $col ngate] [expr {$x - $l / 2.0}] $bottom [expr {$x + $l / 2.0}] $top]
        }
        lset cols $i $col
    }

    # shared junctions set apart beyond the least pitch get a diffusion bridge
    for {set i 1} {$i < $ncols} {incr i} {
        set a [lindex $cols [expr {$i - 1}]]
        set b [lindex $cols $i]
        foreach row {n p} {
            if {![dict exists $a $row] || ![dict exists $b $row]} {continue}
            if {[dict get $a $row right] ne [dict get $b $row left]} {continue}
            set ca [dict get $contacts [expr {$i - 1}]R.$row]
            set cb [dict get $contacts ${i}L.$row]
            set apart [expr {[dict get $cb x] - [dict get $ca x]}]
            # overlapping cuts merge; cuts apart need Cnt.b, and their Metal1 pads M1.b
            if {$apart > $rule(cont) + 1e-6 && $apart < $rule(bridge) - 1e-6} {
                fail $name "columns [expr {$i - 1}] and $i share a $row diffusion whose contacts are [fmt $apart] um apart; they must overlap or lie at least [fmt $rule(bridge)] um apart (Cnt.b, M1.b)"
            }
            if {$apart > 1e-6} {
                set y1 [expr {max([dict get $ca y1], [dict get $cb y1]) - $rule(diff_enc)}]
                set y2 [expr {min([dict get $ca y2], [dict get $cb y2]) + $rule(diff_enc)}]
                lappend rects [rect ${row}diff [dict get $ca net] [dict get $ca x] $y1 [dict get $cb x] $y2]
            }
        }
    }

    # power contacts go straight to their rails
    dict for {key c} $contacts {
        set net [dict get $c net]
        set row [dict get $c row]
        if {$net eq "VSS" && $row eq "n"} {
            lappend rects [rect m1 VSS [expr {[dict get $c x] - 0.13}] 0 [expr {[dict get $c x] + 0.13}] [dict get $c y1]]
        } elseif {$net eq "VDD" && $row eq "p"} {
            lappend rects [rect m1 VDD [expr {[dict get $c x] - 0.13}] [dict get $c y2] [expr {[dict get $c x] + 0.13}] $rule(height)]
        } elseif {$net in {VDD VSS}} {
            fail $name "contact $key puts $net in the [expr {$row eq "n" ? "NMOS" : "PMOS"}] row, which has no rail to reach"
        }
    }

    # wires by track
    set links {}
    set pins [dict create]
    set metal2 {}
    set spans {}
    set reached {}
    set windex 0
    foreach wire $wires {
        if {[llength $wire] < 3} {fail $name "wire $windex needs {net track terminal ...}"}
        set net [lindex $wire 0]
        if {[lindex $wire 1] in {m2 m3}} {
            lappend metal2 $wire
            incr windex
            continue
        }
        set y [track_y $name $tracks [lindex $wire 1]]
        set options {}
        set terms {}
        foreach word [lrange $wire 2 end] {
            if {[string match -* $word]} {
                if {$word ni {-up -down -left -right}} {fail $name "wire $net: unknown option $word"}
                lappend options $word
            } else {
                lappend terms $word
            }
        }
        set xs {}
        set ends {}
        set objects {}
        set gate_pads 0
        foreach term $terms {
            set g [parse_gate $name $term $ncols]
            set s [parse_diff $name $term $ncols]
            if {$g ne ""} {
                lassign [gate_pad $name $net $term $g $y $cols] pad_rects pad_objects cx
                lappend rects {*}$pad_rects
                lappend objects {*}$pad_objects
                lappend xs $cx
                lappend ends [list $cx 0.13]
                incr gate_pads
            } elseif {$s ne ""} {
                lassign [terminal_contact $name $contacts $s $term "wire $net"] key c row
                lappend reached $key
                set cx [dict get $c x]
                if {$row eq "n"} {
                    lappend rects [rect m1 $net [expr {$cx - 0.08}] [dict get $c y2] [expr {$cx + 0.08}] [expr {$y + 0.08}]]
                } else {
                    lappend rects [rect m1 $net [expr {$cx - 0.08}] [expr {$y - 0.08}] [expr {$cx + 0.08}] [dict get $c y1]]
                }
                lappend objects [contact_object $contacts $cols $key]
                lappend xs $cx
                lappend ends [list $cx 0.08]
            } elseif {[regexp {^p(\d+)([+-][0-9.]+)?$} $term -> k offset]} {
                # a point only stretches the track, for instance to put a pin on a site line
                if {$k >= $ncols} {fail $name "terminal $term names a column that does not exist"}
                if {$offset eq ""} {set offset 0}
                set cx [snap [expr {[dict get [lindex $cols $k] x] + $offset}]]
                lappend xs $cx
                lappend ends [list $cx 0.08]
            } else {
                fail $name "wire $net: cannot read terminal $term"
            }
        }
        if {[llength $terms] == 0} {fail $name "wire $net has no terminal"}
        if {[llength $objects] == 0} {fail $name "wire $net reaches no gate or contact"}
        set lo [lindex [lsort -real -index 0 $ends] 0]
        set hi [lindex [lsort -real -index 0 $ends] end]
        set x1 [expr {[lindex $lo 0] - [lindex $lo 1]}]
        set x2 [expr {[lindex $hi 0] + [lindex $hi 1]}]
        set y1 [expr {$y - 0.08}]
        set y2 [expr {$y + 0.08}]
        if {[llength $terms] == 1 && $gate_pads == 1} {
            # a lone contact is a pin: grow it to the least Metal1 area
            set along [lsearch -all -inline -regexp $options {^-(up|down|left|right)$}]
            if {[llength $along] > 1} {fail $name "wire $net: give one of -up, -down, -left and -right"}
            switch -- [lindex $along 0] {
                -left - -right {
                    set grow [expr {$rule(pad_area) / ($y2 - $y1) - ($x2 - $x1)}]
                }
                default {
                    set grow [expr {$rule(pad_area) / ($x2 - $x1) - ($y2 - $y1)}]
                }
            }
            set grow [expr {ceil($grow / $rule(grid) - 1e-9) * $rule(grid)}]
            switch -- [lindex $along 0] {
                -up {set y2 [expr {$y2 + $grow}]}
                -left {set x1 [expr {$x1 - $grow}]}
                -right {set x2 [expr {$x2 + $grow}]}
                default {set y1 [expr {$y1 - $grow}]}
            }
        }
        lappend rects [rect m1 $net $x1 $y1 $x2 $y2]
        dict lappend pins $net [list $x1 $y1 $x2 $y2]
        lappend links [list $net $objects m1]
        lappend spans [list $net $y $x1 $x2 $objects]
        incr windex
    }

    # Metal2 and Metal3 wires land on the pads, contacts and Metal1 wires above
    foreach wire $metal2 {
        set layer [lindex $wire 1]
        lassign [${layer}_wire $name $wire $tracks $cols $contacts $spans] wire_rects objects keys
        lappend rects {*}$wire_rects
        lappend reached {*}$keys
        lappend links [list [lindex $wire 0] $objects $layer]
    }

    # a contact pad on no wire and no rail is grown to the least Metal1 area, away from the middle
    dict for {key c} $contacts {
        if {[dict get $c net] in {VDD VSS} || $key in $reached} {continue}
        set object [contact_object $contacts $cols $key]
        if {$object ne $key && abs([dict get $contacts $object x] - [dict get $c x]) < 1e-6} {continue}
        set y1 [dict get $c y1]
        set y2 [dict get $c y2]
        set area [expr {0.26 * ($y2 - $y1)}]
        if {$area >= $rule(pad_area)} {continue}
        set grow [expr {ceil(($rule(pad_area) / 0.26 - ($y2 - $y1)) / $rule(grid) - 1e-9) * $rule(grid)}]
        if {[dict get $c row] eq "n"} {set y1 [expr {$y1 - $grow}]} else {set y2 [expr {$y2 + $grow}]}
        set cx [dict get $c x]
        lappend rects [rect m1 [dict get $c net] [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2]
    }

    # a net listed as floating may drive gates only, for a deliberate cut in a test bug
    set floating [expr {[dict exists $body floating] ? [dict get $body floating] : {}}]
    foreach net $floating {
        if {$net in $ports} {fail $name "floating net $net is a port"}
    }
    check_nets $name $cols $contacts $links $ports $floating
    check_shorts $name [concat $rects [rails $width]]

    # inner nets that benches probe are labelled on their first piece of Metal1
    set probes {}
    if {[dict exists $body probes]} {
        foreach net [dict get $body probes] {
            set found ""
            foreach r $rects {
                if {[lindex $r 0] eq "m1" && [lindex $r 1] eq $net} {set found [lrange $r 2 5]; break}
            }
            if {$found eq ""} {fail $name "probe $net has no Metal1"}
            lappend probes $net $found
        }
    }

    return [dict create name $name width $width height $rule(height) ports $ports inputs $inputs \
        columns $cols devices $devices rects $rects contacts $contacts tracks $tracks pins $pins probes $probes]
}

# poly pad and contact of a gate terminal on a track, with the poly that reaches it
proc kb::gate_pad {name net term parsed y cols} {
    variable rule
    lassign $parsed k last row offset
    set rects {}
    set objects {}
    for {set j $k} {$j <= $last} {incr j} {
        set col [lindex $cols $j]
        if {$row ne ""} {
            if {![dict exists $col $row]} {fail $name "terminal $term: column $j has no $row device"}
            set gnet [dict get $col ${row}gate]
        } else {
            set gnets {}
            foreach r {n p} {if {[dict exists $col ${r}gate]} {lappend gnets [dict get $col ${r}gate]}}
            if {[llength [lsort -unique $gnets]] > 1} {
                fail $name "terminal $term: column $j has two gate nets, name .p or .n"
            }
            set gnet [lindex $gnets 0]
        }
        if {$gnet ne $net} {fail $name "terminal $term of wire $net: column $j's gate is $gnet"}
        lappend objects g$j[expr {$row eq "" ? "" : ".$row"}]
    }
    set x0 [dict get [lindex $cols $k] x]
    set x1 [dict get [lindex $cols $last] x]
    set cx [snap [expr {($x0 + $x1) / 2.0 + $offset}]]
    set l [gate_length [lindex $cols $k]]
    set px1 [expr {min($x0 - $l / 2.0, $cx - $rule(cont) / 2.0 - $rule(poly_enc))}]
    set px2 [expr {max($x1 + $l / 2.0, $cx + $rule(cont) / 2.0 + $rule(poly_enc))}]
    set half [expr {$rule(cont) / 2.0 + $rule(poly_enc)}]
    lappend rects [rect poly $net $px1 [expr {$y - $half}] $px2 [expr {$y + $half}]]
    lappend rects [rect pc $net [expr {$cx - 0.08}] [expr {$y - 0.08}] [expr {$cx + 0.08}] [expr {$y + 0.08}]]

    # reach the track from each device: between the rows only where no strap
    # joins them, and from the outer edge to a track below the NMOS or above the PMOS
    for {set j $k} {$j <= $last} {incr j} {
        set col [lindex $cols $j]
        set xj [dict get $col x]
        foreach r {n p} {
            if {![dict exists $col $r]} {continue}
            if {$row ne "" && $r ne $row} {continue}
            set lj [dict get $col $r l]
            set half_w [expr {[dict get $col $r w] / 2.0}]
            set bottom [expr {[dict get $col ${r}yc] - $half_w}]
            set top [expr {[dict get $col ${r}yc] + $half_w}]
            set other [expr {$r eq "n" ? "p" : "n"}]
            if {$r eq "n" ? $y >= $top - 1e-9 : $y <= $bottom + 1e-9} {
                if {[dict get $col strap]} {continue}
                if {[dict exists $col $other]} {
                    set ob [expr {[dict get $col ${other}yc] - [dict get $col $other w] / 2.0}]
                    set ot [expr {[dict get $col ${other}yc] + [dict get $col $other w] / 2.0}]
                    if {$y > $ob - 1e-9 && $y < $ot + 1e-9 || ($r eq "n" ? $y > $ot : $y < $ob)} {
                        fail $name "terminal $term: the [expr {$r eq "n" ? "NMOS" : "PMOS"}] gate of column $j cannot reach y = [fmt $y] um past the other device"
                    }
                }
                if {$r eq "n"} {
                    lappend rects [rect poly $net [expr {$xj - $lj / 2.0}] $top [expr {$xj + $lj / 2.0}] $y]
                } else {
                    lappend rects [rect poly $net [expr {$xj - $lj / 2.0}] $y [expr {$xj + $lj / 2.0}] $bottom]
                }
            } elseif {$r eq "n" ? $y <= $bottom + 1e-9 : $y >= $top - 1e-9} {
                if {$r eq "n"} {
                    lappend rects [rect poly $net [expr {$xj - $lj / 2.0}] $y [expr {$xj + $lj / 2.0}] $bottom]
                } else {
                    lappend rects [rect poly $net [expr {$xj - $lj / 2.0}] $top [expr {$xj + $lj / 2.0}] $y]
                }
            } else {
                fail $name "terminal $term: track y = [fmt $y] um crosses the [expr {$r eq "n" ? "NMOS" : "PMOS"}] of column $j"
            }
        }
    }
    return [list $rects $objects $cx]
}

# a Metal2 wire {NET m2 Y TERMINAL@TRACK ...}: each terminal reaches its Metal1
# track, a Via1 lands there, and Metal2 drops from the trunk at Y to every via
proc kb::m2_wire {name wire tracks cols contacts spans} {
    variable rule
    lassign [wire_vias $name $wire $tracks $cols $contacts $spans] rects objects keys vias trunk
    lappend rects {*}[trunk m2 [lindex $wire 0] $trunk $vias]
    return [list $rects $objects $keys]
}

# a Metal3 wire {NET m3 Y TERMINAL@TRACK ...}: as a Metal2 wire, with a Via2
# stacked on each Via1 and the trunk and drops in Metal3
proc kb::m3_wire {name wire tracks cols contacts spans} {
    variable rule
    set net [lindex $wire 0]
    lassign [wire_vias $name $wire $tracks $cols $contacts $spans] rects objects keys vias trunk

    # The Metal2 under a stacked via carries nothing else, so it is grown
    # upright to the least Metal2 area (M2.d), and away from a rail that it
    # would come too close to.
    set v [expr {$rule(via) / 2.0}]
    set half [expr {$v + $rule(via_m2_end)}]
    set high [expr {ceil($rule(m2_area) / (4 * $half) / $rule(grid) - 1e-9) * $rule(grid)}]
    set box [expr {$v + 0.005}]
    set floor $rule(rail_m2)
    set ceiling [expr {$rule(height) - $rule(rail_m2)}]
    foreach via $vias {
        lassign $via cx y
        set y1 [expr {$y - $high}]
        set y2 [expr {$y + $high}]
        if {$y2 > $ceiling} {
            set y2 [expr {max($y + $v + $rule(via_m2_end), $ceiling)}]
            set y1 [expr {$y2 - 2 * $high}]
        } elseif {$y1 < $floor} {
            set y1 [expr {min($y - $v - $rule(via_m2_end), $floor)}]
            set y2 [expr {$y1 + 2 * $high}]
        }
        lappend rects [rect m2 $net [expr {$cx - $half}] $y1 [expr {$cx + $half}] $y2]
        lappend rects [rect via2 $net [expr {$cx - $box}] [expr {$y - $box}] [expr {$cx + $box}] [expr {$y + $box}]]
        lappend rects [rect m3 $net [expr {$cx - $v - $rule(via_m3_end)}] [expr {$y - $v - $rule(via_m3_end)}] \
            [expr {$cx + $v + $rule(via_m3_end)}] [expr {$y + $v + $rule(via_m3_end)}]]
    }
    lappend rects {*}[trunk m3 $net $trunk $vias]
    return [list $rects $objects $keys]
}

# trunk at y and a drop to every via, on Metal2 or Metal3
proc kb::trunk {layer net trunk vias} {
    variable rule
    set half [expr {$rule(${layer}_width) / 2.0}]
    set xs [lsort -real [lmap via $vias {lindex $via 0}]]
    set reach [expr {$rule(via) / 2.0 + $rule(via_${layer}_end)}]
    set rects [list [rect $layer $net [expr {[lindex $xs 0] - $reach}] [expr {$trunk - $half}] \
        [expr {[lindex $xs end] + $reach}] [expr {$trunk + $half}]]]
    foreach via $vias {
        lassign $via cx y
        if {abs($y - $trunk) < 1e-9} {continue}
        # as wide as the via pads, so two pads on one drop leave no notch (M2.b)
        lappend rects [rect $layer $net [expr {$cx - $reach}] [expr {min($y, $trunk) - $half}] \
            [expr {$cx + $reach}] [expr {max($y, $trunk) + $half}]]
    }
    return $rects
}

# the Via1 of every terminal of a Metal2 or Metal3 wire, with the Metal1 that reaches it
proc kb::wire_vias {name wire tracks cols contacts spans} {
    variable rule
    set net [lindex $wire 0]
    set layer [lindex $wire 1]
    set label [expr {$layer eq "m3" ? "Metal3" : "Metal2"}]
    if {[llength $wire] < 5} {fail $name "$label wire $net needs {net $layer y terminal@track terminal@track ...}"}
    set trunk [track_y $name $tracks [lindex $wire 2]]
    set ncols [llength $cols]
    set rects {}
    set objects {}
    set keys {}
    set vias {}
    foreach word [lrange $wire 3 end] {
        if {![regexp {^([^@]+)(?:@([^@]+))?$} $word -> term track]} {
            fail $name "$label wire $net: cannot read terminal $word"
        }
        set g [parse_gate $name $term $ncols]
        set s [parse_diff $name $term $ncols]
        set point [regexp {^p(\d+)([+-][0-9.]+)?$} $term -> k offset]
        if {$track ne ""} {
            set y [track_y $name $tracks $track]
        } elseif {$g ne "" || $point} {
            fail $name "$label wire $net: terminal $word gives no @track for its via"
        }
        if {$point} {
            # a via on a Metal1 wire of the same net, column K's x plus the offset
            if {$k >= $ncols} {fail $name "terminal $term names a column that does not exist"}
            if {$offset eq ""} {set offset 0}
            set cx [snap [expr {[dict get [lindex $cols $k] x] + $offset}]]
            set found 0
            foreach span $spans {
                lassign $span snet sy sx1 sx2 sobjects
                if {$snet eq $net && abs($sy - $y) < 1e-9 && $cx >= $sx1 - 1e-9 && $cx <= $sx2 + 1e-9} {
                    lappend objects {*}$sobjects
                    set found 1
                    break
                }
            }
            if {!$found} {fail $name "$label wire $net: via $word lands on no Metal1 wire of $net"}
        } elseif {$g ne ""} {
            lassign [gate_pad $name $net $term $g $y $cols] pad_rects pad_objects cx
            lappend rects {*}$pad_rects
            lappend objects {*}$pad_objects
        } elseif {$s ne ""} {
            lassign [terminal_contact $name $contacts $s $term "$label wire $net"] key c row
            set cx [dict get $c x]
            lappend keys $key
            if {$track eq ""} {
                # the via sits on the contact's own Metal1, which must hold its endcaps
                set y [expr {([dict get $c y1] + [dict get $c y2]) / 2.0}]
                if {[dict get $c y2] - [dict get $c y1] < $rule(via) + 2 * $rule(via_m1_end) - 1e-9} {
                    fail $name "$label wire $net: contact $term is too short for a via; give it an @track"
                }
            } elseif {$row eq "n"} {
                lappend rects [rect m1 $net [expr {$cx - 0.08}] [dict get $c y2] [expr {$cx + 0.08}] $y]
            } else {
                lappend rects [rect m1 $net [expr {$cx - 0.08}] $y [expr {$cx + 0.08}] [dict get $c y1]]
            }
            lappend objects [contact_object $contacts $cols $key]
        } else {
            fail $name "$label wire $net: cannot read terminal $term"
        }

        # Via1 with its Metal1 and Metal2 enclosures, endcaps (V1.c1 and M2.c1) to the sides;
        # a gate pad that carries only the via is widened to the least Metal1 area (M1.d)
        set v [expr {$rule(via) / 2.0}]
        set m1_half [expr {$v + $rule(via_m1_end)}]
        set m1_high [expr {$v + $rule(via_m1)}]
        if {$g ne ""} {
            set m1_half [expr {max($m1_half, ceil($rule(pad_area) / (4 * $m1_high) / $rule(grid) - 1e-9) * $rule(grid))}]
        }
        lappend rects [rect m1 $net [expr {$cx - $m1_half}] [expr {$y - $m1_high}] \
            [expr {$cx + $m1_half}] [expr {$y + $m1_high}]]
        lappend rects [rect m2 $net [expr {$cx - $v - $rule(via_m2_end)}] [expr {$y - $rule(m2_width) / 2.0}] \
            [expr {$cx + $v + $rule(via_m2_end)}] [expr {$y + $rule(m2_width) / 2.0}]]
        # Magic's via1 box carries a 5 nm border around the cut it writes
        set box [expr {$v + 0.005}]
        lappend rects [rect via1 $net [expr {$cx - $box}] [expr {$y - $box}] [expr {$cx + $box}] [expr {$y + $box}]]
        lappend vias [list $cx $y]
    }

    return [list $rects $objects $keys $vias $trunk]
}

# the contact that a terminal names, which must carry the wire's net
proc kb::terminal_contact {name contacts s term wire} {
    lassign $s k side row
    set key $k$side.$row
    set c [dict get $contacts $key]
    set net [lindex $wire end]
    if {[dict get $c net] ne $net} {
        fail $name "terminal $term of $wire: that contact is [dict get $c net]"
    }
    return [list $key $c $row]
}

# a contact and the contact it shares a diffusion with are one object
proc kb::contact_object {contacts cols key} {
    regexp {^(\d+)([LR])\.([pn])$} $key -> k side row
    if {$side eq "L" && $k > 0} {
        set a [lindex $cols [expr {$k - 1}]]
        set b [lindex $cols $k]
        if {[dict exists $a $row] && [dict exists $b $row] && [dict get $a $row right] eq [dict get $b $row left]} {
            return "[expr {$k - 1}]R.$row"
        }
    }
    return $key
}

proc kb::rails {width} {
    variable rule
    set h $rule(height)
    set r $rule(rail_half)
    return [list [rect m1 VSS 0 [expr {-$r}] $width $r] [rect m1 VDD 0 [expr {$h - $r}] $width [expr {$h + $r}]]]
}

# every net must form one piece through diffusion, straps and wires
proc kb::check_nets {name cols contacts links ports {floating {}}} {
    set parent [dict create]
    set owner [dict create]
    dict for {key c} $contacts {
        set object [contact_object $contacts $cols $key]
        dict set parent $object $object
        dict set owner $object [dict get $c net]
    }
    foreach col $cols {
        set i [dict get $col index]
        if {[dict get $col strap]} {
            dict set parent g$i g$i
            dict set owner g$i [dict get $col ngate]
        } else {
            foreach row {n p} {
                if {[dict exists $col $row]} {
                    dict set parent g$i.$row g$i.$row
                    dict set owner g$i.$row [dict get $col ${row}gate]
                }
            }
        }
    }
    foreach link $links {
        lassign $link net objects
        set fixed {}
        foreach object $objects {
            if {![dict exists $parent $object] && [regexp {^g(\d+)\.[pn]$} $object -> j]} {
                set object g$j
            }
            if {![dict exists $parent $object] && [regexp {^g(\d+)$} $object -> j]} {
                set rows [lmap r {p n} {expr {[dict exists $parent g$j.$r] ? $r : [continue]}}]
                if {[llength $rows] != 1} {
                    fail $name "wire $net names gate $j without .p or .n, but its column has two gates"
                }
                set object g$j.[lindex $rows 0]
            }
            lappend fixed $object
        }
        set root [find_root $parent [lindex $fixed 0]]
        foreach object [lrange $fixed 1 end] {
            set other [find_root $parent $object]
            if {$other ne $root} {dict set parent $other $root}
        }
    }
    set pieces [dict create]
    set driven [dict create]
    dict for {object net} $owner {
        if {$net in {VDD VSS}} {continue}
        dict set pieces $net [find_root $parent $object] [list]
        if {![string match g* $object]} {dict set driven $net 1}
    }
    dict for {object net} $owner {
        if {$net in {VDD VSS}} {continue}
        set root [find_root $parent $object]
        dict set pieces $net $root [concat [dict get $pieces $net $root] [list $object]]
    }
    dict for {net groups} $pieces {
        if {[dict size $groups] > 1} {
            set shown {}
            dict for {root members} $groups {lappend shown "{[join $members { }]}"}
            fail $name "net $net is in [dict size $groups] pieces: [join $shown { }]"
        }
        if {![dict exists $driven $net] && $net ni $ports && $net ni $floating} {
            fail $name "gate net $net is neither a port nor driven by any device"
        }
        if {[dict exists $driven $net] && $net in $floating} {
            fail $name "floating net $net is driven by a device"
        }
        if {$net in $ports} {
            set objects [lindex [dict values $groups] 0]
            set wired 0
            foreach link $links {if {[lindex $link 0] eq $net && [lindex $link 2] eq "m1"} {set wired 1}}
            if {!$wired} {fail $name "port $net has no wire, so it has no pin"}
        }
    }
    foreach port $ports {
        if {$port in {VDD VSS}} {continue}
        if {![dict exists $pieces $port]} {fail $name "port $port is not on any device"}
    }
}

proc kb::find_root {parent object} {
    while {[dict get $parent $object] ne $object} {set object [dict get $parent $object]}
    return $object
}

# the first two shapes of different nets on a layer less than LIMIT um apart,
# corner to corner, each {layer net x1 y1 x2 y2} with the gap appended
proc kb::close_pair {rects layer limit} {
    set shapes {}
    foreach r $rects {
        if {[lindex $r 0] eq $layer} {lappend shapes $r}
    }
    set n [llength $shapes]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] - na ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $shapes $j] - nb bx1 by1 bx2 by2
            if {$na eq $nb} {continue}
            set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
            set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
            set gap [expr {hypot($dx, $dy)}]
            if {$gap < $limit} {return [list [lindex $shapes $i] [lindex $shapes $j] $gap]}
        }
    }
    return {}
}

proc kb::shape_text {label r} {
    lassign $r - net x1 y1 x2 y2
    return "$label of $net ([fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2])"
}

# metal of two nets may not touch, on Metal1 or on Metal2
proc kb::check_shorts {name rects} {
    foreach {layer label} {m1 Metal1 m2 Metal2 m3 Metal3} {
        set pair [close_pair $rects $layer 1e-9]
        if {$pair ne ""} {
            lassign $pair a b
            fail $name "[shape_text $label $a] touches [shape_text $label $b]"
        }
    }
}

# drawn shapes of two nets keep the kit's least space (M1.b, M2.b, Gat.b),
# and more beside a wide line (M1.e, M2.e, M3.e); the build runs it on each
# plan before drawing
proc kb::check_spacing {plan} {
    set name [dict get $plan name]
    set rects [concat [dict get $plan rects] [rails [dict get $plan width]]]
    foreach {layer label least} {m1 Metal1 0.18 m2 Metal2 0.21 m3 Metal3 0.21 poly GatPoly 0.18} {
        set pair [close_pair $rects $layer [expr {$least - 1e-6}]]
        if {$pair ne ""} {
            lassign $pair a b gap
            fail $name "[shape_text $label $a] is [fmt $gap] um from [shape_text $label $b], less than [fmt $least] um"
        }
    }

    # The platform's power grid drops a via stack on the rails wherever a
    # stripe crosses a row, with Metal2 0.145 um and Metal3 0.10 um either side
    # of the rail, so a cell keeps its Metal2 and Metal3 clear of that by M2.b
    # and M3.b.
    variable rule
    set height [dict get $plan height]
    foreach r $rects {
        lassign $r layer net x1 y1 x2 y2
        if {$layer ni {m2 m3}} {continue}
        set keep $rule(rail_$layer)
        if {$y1 < $keep - 1e-6 || $y2 > $height - $keep + 1e-6} {
            set label [expr {$layer eq "m2" ? "Metal2" : "Metal3"}]
            fail $name "[shape_text $label $r] comes within [fmt $keep] um of a rail, where the power grid's rail vias sit"
        }
    }

    # wide lines (M1.e, M2.e, M3.e)
    foreach {layer label least wide run rule_name} {
        m1 Metal1 0.22 0.30 1.0 M1.e
        m2 Metal2 0.24 0.39 1.0 M2.e
        m3 Metal3 0.24 0.39 1.0 M3.e
    } {
        set found [wide_neighbour $rects $layer $least $wide $run]
        if {$found ne ""} {
            lassign $found line other length gap
            fail $name "[shape_text $label $other] runs [fmt $length] um beside the wide [shape_text $label $line],\
                [fmt $gap] um from it, less than [fmt $least] um ($rule_name)"
        }
    }
}

# The parts of a union of boxes that are wider than LIMIT in both directions,
# found on a grid of the boxes' own edges. They are the inscribed rectangles
# that no row of the grid can extend, and their union is the kit's opening by
# half the limit.
proc kb::wide_parts {boxes limit} {
    set xs [lsort -real -unique [concat {*}[lmap b $boxes {list [lindex $b 0] [lindex $b 2]}]]]
    set ys [lsort -real -unique [concat {*}[lmap b $boxes {list [lindex $b 1] [lindex $b 3]}]]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    for {set j 0} {$j < $ny} {incr j} {
        set ya [lindex $ys $j]
        set yb [lindex $ys [expr {$j + 1}]]
        for {set i 0} {$i < $nx} {incr i} {
            set xa [lindex $xs $i]
            set xb [lindex $xs [expr {$i + 1}]]
            set full($i,$j) 0
            foreach b $boxes {
                lassign $b x1 y1 x2 y2
                if {$x1 <= $xa + 1e-9 && $x2 >= $xb - 1e-9 && $y1 <= $ya + 1e-9 && $y2 >= $yb - 1e-9} {
                    set full($i,$j) 1
                    break
                }
            }
        }
    }

    set parts {}
    for {set j1 0} {$j1 < $ny} {incr j1} {
        for {set i 0} {$i < $nx} {incr i} {set column($i) 1}
        for {set j2 $j1} {$j2 < $ny} {incr j2} {
            for {set i 0} {$i < $nx} {incr i} {
                if {!$full($i,$j2)} {set column($i) 0}
            }
            set y1 [lindex $ys $j1]
            set y2 [lindex $ys [expr {$j2 + 1}]]
            if {$y2 - $y1 <= $limit + 1e-9} {continue}
            set start -1
            for {set i 0} {$i <= $nx} {incr i} {
                if {$i < $nx && $column($i)} {
                    if {$start < 0} {set start $i}
                    continue
                }
                if {$start < 0} {continue}
                set first $start
                set x1 [lindex $xs $first]
                set x2 [lindex $xs $i]
                set start -1
                if {$x2 - $x1 <= $limit + 1e-9} {continue}

                # kept only where neither the row below nor the row above
                # covers the whole run
                set taller 0
                foreach j [list [expr {$j1 - 1}] [expr {$j2 + 1}]] {
                    if {$j < 0 || $j >= $ny} {continue}
                    set whole 1
                    for {set k $first} {$k < $i} {incr k} {
                        if {!$full($k,$j)} {set whole 0; break}
                    }
                    if {$whole} {set taller 1}
                }
                if {!$taller} {lappend parts [list $x1 $y1 $x2 $y2]}
            }
        }
    }
    return $parts
}

# The first shape on LAYER that comes closer than LEAST um to a part wider than
# WIDE um of another net's metal, over a run of more than RUN um along that
# part's side, as {line other run gap}, or "" where there is none. The run of
# a net is the union of its shapes' spans within LEAST of the side, so a line
# cut into pieces counts in full.
proc kb::wide_neighbour {rects layer least wide run} {
    set nets [dict create]
    foreach r $rects {
        if {[lindex $r 0] eq $layer} {dict lappend nets [lindex $r 1] [lrange $r 2 5]}
    }
    dict for {net boxes} $nets {
        foreach part [wide_parts $boxes $wide] {
            lassign $part px1 py1 px2 py2
            foreach side {top bottom right left} {
                set spans [dict create]
                foreach r $rects {
                    lassign $r rlayer other x1 y1 x2 y2
                    if {$rlayer ne $layer || $other eq $net} {continue}
                    switch -- $side {
                        top {set gap [expr {$y1 - $py2}]; set a [expr {max($x1, $px1)}]; set b [expr {min($x2, $px2)}]}
                        bottom {set gap [expr {$py1 - $y2}]; set a [expr {max($x1, $px1)}]; set b [expr {min($x2, $px2)}]}
                        right {set gap [expr {$x1 - $px2}]; set a [expr {max($y1, $py1)}]; set b [expr {min($y2, $py2)}]}
                        left {set gap [expr {$px1 - $x2}]; set a [expr {max($y1, $py1)}]; set b [expr {min($y2, $py2)}]}
                    }
                    if {$gap < -1e-9 || $gap >= $least - 1e-6 || $b - $a <= 1e-9} {continue}
                    dict lappend spans $other [list $a $b $r $gap]
                }
                dict for {other list} $spans {
                    set list [lsort -real -index 0 $list]
                    lassign [lindex $list 0] a b shape gap
                    foreach span [lrange $list 1 end] {
                        lassign $span sa sb sshape sgap
                        if {$sa <= $b + 1e-9} {
                            set b [expr {max($b, $sb)}]
                            if {$sgap < $gap} {set gap $sgap; set shape $sshape}
                            continue
                        }
                        if {$b - $a > $run + 1e-6} {break}
                        lassign $span a b shape gap
                    }
                    if {$b - $a > $run + 1e-6} {
                        return [list [list $layer $net {*}$part] $shape [expr {$b - $a}] $gap]
                    }
                }
            }
        }
    }
    return ""
}

# wells, implant hints and taps of the row template
proc kb::template {width} {
    variable rule
    set h $rule(height)
    set rects [rails $width]
    lappend rects [rect nwell VDD [expr {-$rule(well_side)}] $rule(well_bottom) [expr {$width + $rule(well_side)}] $rule(well_top)]
    lappend rects [rect psd VSS 0 [expr {-$rule(tap_half)}] $width $rule(tap_half)]
    lappend rects [rect nsd VDD 0 [expr {$h - $rule(tap_half)}] $width [expr {$h + $rule(tap_half)}]]
    for {set x $rule(tap_first)} {$x + $rule(cont) / 2.0 + $rule(diff_enc) <= $width + 1e-6} {set x [expr {$x + $rule(tap_pitch)}]} {
        lappend rects [rect psc VSS [expr {$x - 0.08}] -0.08 [expr {$x + 0.08}] 0.08]
        lappend rects [rect nsc VDD [expr {$x - 0.08}] [expr {$h - 0.08}] [expr {$x + 0.08}] [expr {$h + 0.08}]]
    }
    set hints [list \
        [expr {-$rule(psd_side)}] $rule(psd_bottom) [expr {$width + $rule(psd_side)}] $rule(psd_top) \
        [expr {-$rule(psd_side)}] [expr {-$rule(psd_tap)}] [expr {$width + $rule(psd_side)}] $rule(psd_tap)]
    return [list $rects [lmap v $hints {snap $v}]]
}
