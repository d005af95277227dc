namespace eval char {
    # the kit's own table indices, ns and pF
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # 20% to 80% slew, 50% delay
    variable slew_low 0.2
    variable slew_high 0.8
    variable delay_level 0.5

    variable corners {
        typ_1p20V_25C   {process tt vdd 1.2  temp 25}
        slow_1p08V_125C {process ss vdd 1.08 temp 125}
    }

    # the options of the sign-off simulations, so both see the same solver
    variable spice_options "reltol=1e-4"
}

proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

proc char::pdk_root {} {
    global env
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {return $env(PDK_ROOT)}
    return /opt/pdk
}

proc char::model_lines {name} {
    set corner [corner $name]
    set models [file join [pdk_root] ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    return [list \
        ".lib $models mos_[dict get $corner process]" \
        ".option $char::spice_options" \
        ".temp [dict get $corner temp]"]
}

# full 0 to 100% time of a straight ramp with the given 20% to 80% slew
proc char::ramp {slew} {
    variable slew_low
    variable slew_high
    return [expr {$slew / ($slew_high - $slew_low)}]
}

# checks that an index list is a rising list of positive numbers of the given length
proc char::check_index {name values count} {
    if {[llength $values] != $count} {
        error "$name index has [llength $values] values, $count expected"
    }
    set previous 0
    foreach value $values {
        if {![is_number $value] || $value <= $previous} {
            error "$name index is not a rising list of positive numbers: $values"
        }
        set previous $value
    }
}
