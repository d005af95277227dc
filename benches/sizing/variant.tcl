proc fail {message} {
    puts stderr "variant: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {fail "cannot read $path"}
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# a SPICE number in metres or plain units, as a double
proc spice_number {text where} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        fail "$where: $text is not a number"
    }
    if {$suffix eq ""} {return [expr {double($mantissa)}]}
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# lines of a subcircuit with the continuation lines joined, comments dropped
proc subckt_lines {text name path} {
    set lines {}
    set inside 0
    set found 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {continue}
        if {[string match +* $line]} {
            if {$inside} {lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"}
            continue
        }
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            if {$found} {
                if {$name eq ""} {fail "$path holds more than one subcircuit"}
                continue
            }
            if {$name eq "" || [string equal -nocase [lindex $line 1] $name]} {
                set inside 1
                set found 1
                lappend lines [list $number $line]
            }
            continue
        }
        if {!$inside} {continue}
        lappend lines [list $number $line]
        if {$word eq ".ends"} {set inside 0}
    }
    if {!$found} {fail "$path has no subcircuit [expr {$name eq {} ? {} : $name}]"}
    if {$inside} {fail "$path: subcircuit [lindex $lines 0 1 1] has no .ends"}
    return $lines
}

# one device line: name, nodes, model and a dict of w, l and ng
proc device {line where values} {
    set words [regsub -all {\s*=\s*} $line =]
    set words [regexp -all -inline {\S+} $words]
    if {[llength $words] != 9 || ![regexp -nocase {^x[a-z0-9_]+$} [lindex $words 0]]} {
        fail "$where: not a four-terminal device with w, l and ng: $line"
    }
    set settings {}
    foreach word [lrange $words 6 end] {
        if {![regexp -nocase {^(w|l|ng)=(.+)$} $word -> key value]} {
            fail "$where: unknown setting $word"
        }
        set key [string tolower $key]
        if {[dict exists $settings $key]} {fail "$where: $key is set twice"}
        if {[regexp {^\{([A-Za-z_][A-Za-z0-9_]*)\}$} $value -> parameter]} {
            if {![dict exists $values $parameter]} {fail "$where: parameter $parameter has no value"}
            set value [dict get $values $parameter]
        } elseif {[string match *\{* $value]} {
            fail "$where: expression $value is not a single parameter"
        }
        dict set settings $key [spice_number $value $where]
    }
    foreach key {w l ng} {
        if {![dict exists $settings $key]} {fail "$where: $key is not set"}
    }
    return [list [string toupper [lindex $words 0]] [string tolower [lrange $words 1 4]] \
        [string tolower [lindex $words 5]] $settings]
}

# the deck's parameter defaults, then the named variant's column
proc variant_values {text variant path} {
    set values {}
    set names {}
    set columns {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> rest]} {
            foreach {- key value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $rest] {
                dict set values $key $value
            }
        } elseif {[regexp {^compose\s+v_([A-Za-z_][A-Za-z0-9_]*)\s+values\s+(.*)$} $line -> key rest]} {
            dict set columns $key [regexp -all -inline {\S+} $rest]
        } elseif {[regexp {^foreach\s+name\s+(.*)$} $line -> rest]} {
            if {[llength $names]} {fail "$path has two variant lists"}
            set names [regexp -all -inline {\S+} $rest]
        }
    }
    if {![llength $names]} {fail "$path has no variant list (foreach name ...)"}
    if {![dict size $columns]} {fail "$path has no compose rows"}
    set index [lsearch -exact $names $variant]
    if {$index < 0} {fail "$path has no variant $variant"}
    dict for {key column} $columns {
        if {[llength $column] != [llength $names]} {
            fail "$path: v_$key has [llength $column] values for [llength $names] variants"
        }
        dict set values $key [lindex $column $index]
    }
    return $values
}

# the trial subcircuit's devices under one variant, .if blocks decided
proc trial_devices {text values path} {
    set devices {}
    set keep {}
    foreach entry [lrange [subckt_lines $text trial $path] 1 end-1] {
        lassign $entry number line
        set where "$path line $number"
        if {[regexp -nocase {^\.if\s*\(\s*([A-Za-z_][A-Za-z0-9_]*)\s*==\s*([0-9]+)\s*\)$} $line -> key wanted]} {
            if {![dict exists $values $key]} {fail "$where: parameter $key has no value"}
            lappend keep [expr {[dict get $values $key] == $wanted}]
            continue
        }
        if {[string equal -nocase $line .endif]} {
            if {![llength $keep]} {fail "$where: .endif without .if"}
            set keep [lrange $keep 0 end-1]
            continue
        }
        if {[string match .* $line]} {fail "$where: cannot decide $line"}
        set device [device $line $where $values]
        if {[lsearch -exact $keep 0] < 0} {lappend devices $device}
    }
    if {[llength $keep]} {fail "$path: .if without .endif in trial"}
    return $devices
}

proc netlist_devices {text path} {
    set devices {}
    foreach entry [lrange [subckt_lines $text "" $path] 1 end-1] {
        lassign $entry number line
        lappend devices [device $line "$path line $number" {}]
    }
    return $devices
}

proc ports {text name path} {
    set line [lindex [subckt_lines $text $name $path] 0 1]
    return [string tolower [lrange $line 2 end]]
}

proc by_name {devices path} {
    set table {}
    foreach device $devices {
        set name [lindex $device 0]
        if {[dict exists $table $name]} {fail "$path has device $name twice"}
        dict set table $name [lrange $device 1 end]
    }
    return $table
}

proc micrometres {value} {
    return [format %.3fu [expr {$value * 1e6}]]
}

if {[llength $argv] != 3} {fail "usage: variant.tcl DECK VARIANT NETLIST"}
lassign $argv deck variant netlist
set deck_text [read_file $deck]
set netlist_text [read_file $netlist]

set values [variant_values $deck_text $variant $deck]
set trial [by_name [trial_devices $deck_text $values $deck] $deck]
set drawn [by_name [netlist_devices $netlist_text $netlist] $netlist]
if {![dict size $drawn]} {fail "$netlist has no device"}

# compare
set misses {}
if {[ports $deck_text trial $deck] ne [ports $netlist_text "" $netlist]} {
    lappend misses "ports [ports $deck_text trial $deck] against [ports $netlist_text {} $netlist]"
}
foreach name [lsort -dictionary [dict keys $trial]] {
    if {![dict exists $drawn $name]} {lappend misses "$name is not in the netlist"}
}
foreach name [lsort -dictionary [dict keys $drawn]] {
    if {![dict exists $trial $name]} {
        lappend misses "$name is not in the trial"
        continue
    }
    lassign [dict get $trial $name] nodes model settings
    lassign [dict get $drawn $name] drawn_nodes drawn_model drawn_settings
    if {$nodes ne $drawn_nodes} {lappend misses "$name nodes $nodes against $drawn_nodes"}
    if {$model ne $drawn_model} {lappend misses "$name model $model against $drawn_model"}
    foreach key {w l} {
        set a [dict get $settings $key]
        set b [dict get $drawn_settings $key]
        if {abs($a - $b) > 1e-6 * abs($b)} {
            lappend misses "$name $key [micrometres $a] against [micrometres $b]"
        }
    }
    if {[dict get $settings ng] != [dict get $drawn_settings ng]} {
        lappend misses "$name ng [dict get $settings ng] against [dict get $drawn_settings ng]"
    }
}

foreach miss $misses {puts "variant $variant: $miss"}
if {[llength $misses]} {
    puts "variant $variant: [llength $misses] differences from $netlist"
    exit 1
}
puts "variant $variant: [dict size $drawn] devices match $netlist"
