# Liberty reader: the statements of a Liberty file as nested dicts, for the
# Verilog writer and for the second simulations that read the built tables.
# It needs char::is_number from results.tcl.

package require Tcl 8.6

namespace eval char::lib {
    variable tokens {}
    variable next 0
    variable last_line 1
}

# tokens of Liberty text, each {type text line}; type is word, string or the punctuation itself
proc char::lib::lex {text} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set char [string index $text $position]
        if {[regexp -start $position {\A(?:\s|\\[ \t\r]*\n)+} $text match]} {
            # whitespace and continuations
        } elseif {[string range $text $position [expr {$position + 1}]] eq "/*"} {
            set end [string first "*/" $text [expr {$position + 2}]]
            if {$end < 0} {error "line $line: comment not closed"}
            set match [string range $text $position [expr {$end + 1}]]
        } elseif {$char eq "\""} {
            if {![regexp -start $position {\A"((?:[^"\\]|\\.)*)"} $text match content]} {
                error "line $line: string not closed"
            }
            regsub -all {\\[ \t\r]*\n} $content {} content
            lappend tokens [list string [string map {\\\" \"} $content] $line]
        } elseif {$char in {( ) \{ \} : ; ,}} {
            set match $char
            lappend tokens [list $char $char $line]
        } elseif {[regexp -start $position {\A(?:[^\s(){}:;,"\\/]|/(?!\*))+} $text match]} {
            lappend tokens [list word $match $line]
        } else {
            error "line $line: unexpected character $char"
        }
        incr line [regexp -all \n $match]
        incr position [string length $match]
    }
    variable last_line $line
    return $tokens
}

proc char::lib::peek {} {
    variable tokens
    variable next
    variable last_line
    if {$next >= [llength $tokens]} {return [list end "the end of the file" $last_line]}
    return [lindex $tokens $next]
}

proc char::lib::take {} {
    variable next
    set token [peek]
    incr next
    return $token
}

# the arguments of NAME up to its closing parenthesis, the opening one taken
proc char::lib::arguments {name} {
    set values {}
    lassign [take] type text line
    if {$type eq ")"} {return $values}
    while 1 {
        if {$type ni {word string}} {error "line $line: expected a value in the arguments of $name, found $text"}
        lappend values $text
        lassign [take] type text line
        if {$type eq ")"} {return $values}
        if {$type ne ","} {error "line $line: expected , or ) in the arguments of $name, found $text"}
        lassign [take] type text line
    }
}

proc char::lib::expect_semicolon {name line} {
    lassign [peek] type
    if {$type ne ";"} {error "line $line: missing ; after $name"}
    take
}

# one attribute or group as a dict: kind (simple, complex or group), name, line,
# value for a simple attribute, args for the others, body for a group
proc char::lib::statement {} {
    lassign [take] type name line
    if {$type eq "\}"} {error "line $line: \} closes no open group"}
    if {$type ne "word"} {error "line $line: expected an attribute or group name, found $name"}
    lassign [take] type text at
    if {$type eq ":"} {
        lassign [take] type value at
        if {$type ni {word string}} {error "line $line: $name has no value"}
        expect_semicolon $name $line
        return [dict create kind simple name $name line $line value $value]
    }
    if {$type ne "("} {error "line $line: $name is followed by $text, not by : or ("}
    set values [arguments $name]
    lassign [peek] type
    if {$type ne "\{"} {
        expect_semicolon $name $line
        return [dict create kind complex name $name line $line args $values]
    }
    take
    set body {}
    while 1 {
        lassign [peek] type text at
        if {$type eq "end"} {
            error "line $line: group $name ([join $values {, }]) is not closed by the end of the file (line $at)"
        }
        if {$type eq "\}"} {
            take
            break
        }
        lappend body [statement]
    }
    return [dict create kind group name $name line $line args $values body $body]
}

# the top-level statements of Liberty text
proc char::lib::parse {text} {
    variable tokens [lex $text]
    variable next 0
    set nodes {}
    while {$next < [llength $tokens]} {
        lappend nodes [statement]
    }
    return $nodes
}

# the statements of KIND and NAME in a group's body
proc char::lib::children {node kind name} {
    set found {}
    foreach child [dict get $node body] {
        if {[dict get $child kind] eq $kind && [dict get $child name] eq $name} {
            lappend found $child
        }
    }
    return $found
}

# the value of a simple attribute, the last if repeated
proc char::lib::attribute {node name {default ""}} {
    set value $default
    foreach child [children $node simple $name] {
        set value [dict get $child value]
    }
    return $value
}

proc char::lib::numbers {texts where} {
    set values {}
    foreach text $texts {
        foreach item [split $text ,] {
            set item [string trim $item]
            if {![char::is_number $item]} {
                error "$where: \"$item\" is not a number"
            }
            lappend values $item
        }
    }
    return $values
}
