proc kb::um {value} {
    return [format %.3fum $value]
}

proc kb::box_at {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

# one transistor from the kit's generator, with its gate centre moved onto (x, y)
proc kb::place_device {parent name device} {
    set params [sg13g2::[dict get $device type]_defaults]
    dict set params w [format %.3f [dict get $device w]]
    dict set params l [format %.3f [dict get $device l]]
    dict set params nf 1
    dict set params m 1
    dict set params topc 0
    dict set params botc 0
    dict set params guard 0
    # the generator's defaults put Metal2 on every terminal and a port on each
    dict set params viasrc 0
    dict set params viadrn 0
    dict set params viagate 0
    dict set params doports 0
    box values 0 0 0 0
    magic::gencell sg13g2::[dict get $device type] $name {*}$params

    # the instance lands by its bounding box, whose centre need not be the gate's
    set master [instance list celldef $name]
    select cell $name
    lassign [box values] px1 py1
    load $master
    select top cell
    lassign [box values] lx1 ly1
    load $parent
    select cell $name
    set dx [expr {[dict get $device x] - ($px1 - $lx1)}]
    set dy [expr {[dict get $device y] - ($py1 - $ly1)}]
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    select cell $name
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}

    # Magic reports a failed command and goes on, so check where the device went
    select clear
    select cell $name
    lassign [box values] qx1 qy1
    set wx [expr {[dict get $device x] + $lx1}]
    set wy [expr {[dict get $device y] + $ly1}]
    if {abs($qx1 - $wx) > 0.001 || abs($qy1 - $wy) > 0.001} {
        error "device $name ([dict get $device type]) landed at $qx1 $qy1, not at $wx $wy"
    }
    select clear
}

proc kb::paint_rects {rects} {
    # contacts last, so the cut layers sit on their surrounds
    foreach pass {surround cut} {
        foreach r $rects {
            lassign $r layer net x1 y1 x2 y2
            set cut [expr {$layer in {pc psc nsc via1 via2}}]
            if {($pass eq "cut") != $cut} {continue}
            box_at $x1 $y1 $x2 $y2
            paint $layer
        }
    }
}

proc kb::draw {plan} {
    set name [dict get $plan name]
    set width [dict get $plan width]
    set height [dict get $plan height]
    set scratch ${name}_devices

    load $scratch -silent
    select top cell
    erase *
    set i 0
    foreach device [dict get $plan devices] {
        place_device $scratch d$i $device
        incr i
    }
    paint_rects [dict get $plan rects]
    lassign [template $width] base hints
    paint_rects $base

    # a flat cell, so no generator subcell name can clash in a merged GDS
    select top cell
    flatten -nolabels $name
    load $name
    cellname delete $scratch
    select top cell

    # pins
    set ports [dict get $plan ports]
    set pins [dict get $plan pins]
    set order 1
    foreach port $ports {
        if {$port eq "VSS"} {
            set r [list 0 -0.22 $width 0.22]
        } elseif {$port eq "VDD"} {
            set r [list 0 [expr {$height - 0.22}] $width [expr {$height + 0.22}]]
        } else {
            set r [lindex [dict get $pins $port] 0]
        }
        box_at {*}$r
        label $port c m1
        select area label
        port make $order
        switch -- $port {
            VDD {port use power; port class inout; port shape abutment}
            VSS {port use ground; port class inout; port shape abutment}
            default {port use signal; port class [pin_direction $plan $port]}
        }
        select clear
        incr order
    }

    # probe labels for named inner nets
    foreach {net r} [dict get $plan probes] {
        box_at {*}$r
        label $net c m1
    }

    # this Magic reads both properties in the current units, microns
    property FIXED_BBOX [format "0 0 %.3f %.3f" $width $height]
    property MASKHINTS_PSD [join [lmap v $hints {format %.3f $v}] " "]
    property LEFclass "CORE"
    property LEFsite "CoreSite"
    property LEFsymmetry "X Y"
    select top cell
    return $name
}

# a port that drives a gate only is an input, one on a diffusion an output,
# unless the description lists it among its inputs (a transmission-gate input)
proc kb::pin_direction {plan port} {
    if {$port in [dict get $plan inputs]} {return input}
    dict for {key c} [dict get $plan contacts] {
        if {[dict get $c net] eq $port} {return output}
    }
    return input
}

proc kb::write {name magdir gdsdir lefdir} {
    load $name
    select top cell
    # save with a path renames the cell, so write from inside each folder
    set here [pwd]
    cd $magdir
    save $name
    cd $gdsdir
    gds write $name
    cd $lefdir
    lef write $name -nomaster
    cd $here
}
