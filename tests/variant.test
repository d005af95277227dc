package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases variant]
set script [file join $root benches sizing variant.tcl]
set deck [file join $cases deck.sp]

# exit status and everything the script printed, stdout and stderr together
proc variant {deck name netlist} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script $deck $name $netlist 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $output]
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc case {name} {
    return [file join $::cases $name]
}

# agreement
test same-widths-match {
    variant two against its own netlist exits 0 and counts five devices
} -body {
    variant $deck two [case match.spice]
} -match glob -result {0 {variant two: 5 devices match *match.spice}}

test if-block-left-out-for-one-finger {
    variant one drops XP1 and XN1 and has wider devices, so it differs
} -body {
    lassign [variant $deck one [case match.spice]] status output
    list $status [regexp -all {is not in the trial} $output] [regexp -all { w } $output]
} -result {1 2 2}

# one device off
test netlist-width-just-wider-fails {
    XN0 0.01 um wider in the netlist exits 1 and names it
} -body {
    variant $deck two [case wide.spice]
} -match glob -result {1 {variant two: XN0 w 0.640u against 0.650u
variant two: 1 differences from *}}

test netlist-width-just-narrower-fails {
    XN0 0.01 um narrower in the netlist exits 1 and names it
} -body {
    variant $deck two [case narrow.spice]
} -match glob -result {1 {variant two: XN0 w 0.640u against 0.630u
variant two: 1 differences from *}}

test netlist-length-just-longer-fails {
    XP2 0.01 um longer in the netlist exits 1
} -body {
    variant $deck two [case length.spice]
} -match glob -result {1 {variant two: XP2 l 0.130u against 0.140u*}}

test device-missing-from-netlist-fails {
    a netlist without XN1 exits 1
} -body {
    variant $deck two [case missing.spice]
} -match glob -result {1 {variant two: XN1 is not in the netlist*}}

test node-moved-fails {
    XP2 with its gate on A exits 1
} -body {
    variant $deck two [case nodes.spice]
} -match glob -result {1 {variant two: XP2 nodes z y vdd vdd against z a vdd vdd*}}

# inputs it cannot use
test missing-netlist-fails {
    a netlist path that does not exist exits 1
} -body {
    variant $deck two [case no_such.spice]
} -match glob -result {1 {variant: cannot read *no_such.spice}}

test garbled-netlist-line-fails {
    a device line with three terminals exits 1
} -body {
    variant $deck two [case garbled.spice]
} -match glob -result {1 {variant: *garbled.spice line 6: not a four-terminal device*}}

test unknown-variant-fails {
    a variant the deck does not list exits 1
} -body {
    variant $deck three [case match.spice]
} -match glob -result {1 {variant: *deck.sp has no variant three}}

test short-compose-row-fails {
    a compose row with one value for two variants exits 1
} -body {
    variant [case deck_short.sp] two [case match.spice]
} -match glob -result {1 {variant: *deck_short.sp: v_w_n has 1 values for 2 variants}}

test parameter-without-value-fails {
    a width on a parameter the deck never sets exits 1
} -body {
    variant [case deck_undefined.sp] two [case match.spice]
} -match glob -result {1 {variant: *deck_undefined.sp line 11: parameter w_q has no value}}

test unknown-dot-line-in-trial-fails {
    an .include inside the trial subcircuit exits 1
} -body {
    variant [case deck_garbled.sp] two [case match.spice]
} -match glob -result {1 {variant: *deck_garbled.sp line 11: cannot decide .include other.sp}}

# the sizing deck and the drawn cell
test drawn-variant-is-the-drawn-cell {
    the drawn column of detff_stage.sp equals spice/kb_detff_1.spice
} -body {
    variant [file join $root benches sizing detff_stage.sp] drawn [file join $root spice kb_detff_1.spice]
} -match glob -result {0 {variant drawn: 52 devices match *kb_detff_1.spice}}

test revised-variant-is-not-the-drawn-cell {
    the revised column differs from the drawn cell
} -body {
    lindex [variant [file join $root benches sizing detff_stage.sp] revised [file join $root spice kb_detff_1.spice]] 0
} -result 1

cleanupTests
