set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib plan.tcl]
source [file join $root layout lib draw.tcl]

set cell $env(KB_CELL)
set build [file join $root build]
foreach dir {mag gds lef} {file mkdir [file join $build $dir]}
cd [file join $build mag]

if {[catch {
    source [file join $root layout cells $cell.tcl]
    set plan [kb::plan $cell]
    kb::check_spacing $plan
    kb::draw $plan
    kb::write $cell [file join $build mag] [file join $build gds] [file join $build lef]
    foreach {dir ext} {mag mag gds gds lef lef} {
        set path [file join $build $dir $cell.$ext]
        if {![file exists $path] || [file size $path] == 0} {error "Magic wrote no $path"}
    }
} message]} {
    puts stderr "layout of $cell failed: $message"
    exit 1
}
puts "layout of $cell: [format %.2f [dict get $plan width]] x [format %.2f [dict get $plan height]] um"
exit 0
