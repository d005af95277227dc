package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root layout outline_area.tcl]
set lef [file join $cases outline.lef]
set limits [file join $cases outline.limits.toml]

# exit status and everything the script printed, stdout and stderr together
proc outline {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $output]
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# area bounds
test area-just-under-max-is-met {
    3.6288 um2 against a max of 3.629 um2 exits 0 and prints met
} -body {
    outline $lef $limits tiny_under
} -match glob -result {0 {tiny_under*kb_tiny*outline 0.96 x 3.78 um = 3.6288 um2 (max 3.629): met}}

test area-just-over-max-is-unmet {
    3.6288 um2 against a max of 3.628 um2 exits 1 and prints UNMET
} -body {
    outline $lef $limits tiny_over
} -match glob -result {1 {tiny_over*kb_tiny*= 3.6288 um2 (max 3.628): UNMET}}

test area-inside-min-and-max-is-met {
    3.6288 um2 between a min of 3.628 and a max of 3.629 exits 0
} -body {
    outline $lef $limits tiny_band
} -match glob -result {0 {tiny_band *(min 3.628, max 3.629): met}}

test area-below-min-of-a-band-is-unmet {
    3.6288 um2 below a min of 3.629 with the max met exits 1 and prints UNMET
} -body {
    outline $lef $limits tiny_band_low
} -match glob -result {1 {tiny_band_low*(min 3.629, max 3.7): UNMET}}

test area-above-max-of-a-band-is-unmet {
    3.6288 um2 above a max of 3.628 with the min met exits 1 and prints UNMET
} -body {
    outline $lef $limits tiny_band_high
} -match glob -result {1 {tiny_band_high*(min 3.5, max 3.628): UNMET}}

test one-unmet-row-among-several-fails-the-run {
    a met row and an unmet row together exit 1 and print both verdicts
} -body {
    lassign [outline $lef $limits tiny_under tiny_over] status output
    list $status [regexp -all {: met} $output] [regexp -all {: UNMET} $output]
} -result {1 1 1}

# inputs it cannot use
test missing-lef-fails {
    a LEF path that does not exist exits 1 and says it cannot read it
} -body {
    outline [file join $cases no_such.lef] $limits tiny_under
} -match glob -result {1 {outline_area: cannot read *no_such.lef}}

test lef-without-the-macro-fails {
    a LEF that holds only kb_other exits 1 for a row on kb_tiny
} -body {
    outline [file join $cases outline_other.lef] $limits tiny_under
} -match glob -result {1 {outline_area: row tiny_under: *outline_other.lef has no MACRO kb_tiny}}

test row-not-in-the-limits-fails {
    a row name the limits do not hold exits 1
} -body {
    outline $lef $limits tiny_absent
} -result {1 {outline_area: the limits have no row tiny_absent}}

test row-that-is-not-an-area-row-fails {
    a row whose figure is not CELL.area_um2 exits 1
} -body {
    outline $lef $limits tiny_ratio
} -result {1 {outline_area: row tiny_ratio is not an area row}}

test garbled-line-in-a-spec-block-fails {
    a line without = inside a [[spec]] block exits 1 and names its line number
} -body {
    outline $lef [file join $cases outline_garbled.limits.toml] tiny_under
} -result {1 {outline_area: line 6 of the limits is not key = value: max 3.629}}

test no-row-argument-fails {
    a LEF and limits but no row exits 1 with the usage
} -body {
    outline $lef $limits
} -result {1 {outline_area: usage: outline_area.tcl LEF LIMITS ROW ...}}

cleanupTests
