# SIZE of every MACRO in a LEF, in um
proc lef_sizes {text} {
    set sizes [dict create]
    set macro ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^MACRO\s+(\S+)$} $line -> name]} {
            set macro $name
        } elseif {[regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $line -> w h]} {
            if {$macro eq ""} {error "SIZE outside a MACRO: $line"}
            if {![string is double -strict $w] || ![string is double -strict $h]} {error "unreadable SIZE: $line"}
            dict set sizes $macro [list $w $h]
        } elseif {[regexp {^END\s+(\S+)$} $line -> name] && $name eq $macro} {
            set macro ""
        }
    }
    return $sizes
}
