package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set ours [file join $root lib kb_central_typ_1p20V_25C.lib]

# exit status and everything the script printed, stdout and stderr together
proc check {script args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root block lib $script] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $output]
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc instances {structural routed args} {
    set structural [file join $::cases $structural]
    set routed [file join $::cases $routed]
    if {[llength $args] == 0} {set args [list $::kit $::ours]}
    check instances.tcl $structural $routed inst_case {*}$args
}

# the launch check on NAME.v with top NAME and the SDC given
proc launch {name sdc args} {
    if {[llength $args] == 0} {set args [list $::kit $::ours]}
    check launch.tcl [file join $::cases $name.v] $name [file join $::cases $sdc] {*}$args
}

# kb_ instances kept through place and route
test routed-netlist-with-every-kb-instance-passes {
    buffers, fill, decap, a resized kit inverter and escaped names beside the five kb_ instances exit 0
} -body {
    instances inst_structural.v inst_routed.v
} -match glob -result {0 {5 kb_ instances of *inst_structural.v found in *inst_routed.v with the same name and cell}}

test routed-netlist-without-u_delay2-fails {
    the kb_cdly_2 instance u_delay2 left out of the routed netlist exits 1 and is named
} -body {
    instances inst_structural.v inst_routed_missing.v
} -match glob -result {1 {missing: u_delay2 (kb_cdly_2)
1 of 5 kb_ instances of * are missing or changed in *inst_routed_missing.v}}

test instance-that-changed-cell-fails {
    u_delay1 as kb_cdly_2 in the routed netlist exits 1 and names both cells
} -body {
    instances inst_structural.v inst_routed_changed.v
} -match glob -result {1 {changed: u_delay1 is kb_cdly_1 in *inst_structural.v and kb_cdly_2 in *inst_routed_changed.v
1 of 5 kb_ instances *}}

test structural-netlist-without-kb-instance-fails {
    a netlist of one kit inverter has nothing to check, so it exits 1
} -body {
    instances inst_no_kb.v inst_routed.v
} -match glob -result {1 {instances: *inst_no_kb.v has no kb_ instance}}

test missing-routed-netlist-fails {
    a routed netlist that does not exist exits 1 before sta runs
} -body {
    instances inst_structural.v inst_routed_absent.v
} -match glob -result {1 {instances: cannot read *inst_routed_absent.v}}

test missing-structural-netlist-fails {
    a structural netlist that does not exist exits 1
} -body {
    instances inst_structural_absent.v inst_routed.v
} -match glob -result {1 {instances: cannot read *inst_structural_absent.v}}

test garbled-routed-netlist-fails {
    a port connection without its semicolon is a syntax error in sta, and the check exits 1
} -body {
    instances inst_structural.v inst_routed_garbled.v
} -match glob -result {1 {instances: *inst_routed_garbled.v: sta: Error: * line 35, syntax error
*sta exited with status 1}}

test cell-in-no-liberty-fails {
    a cell nokit_tap_1 that no Liberty defines becomes a black box, and the warning fails the check
} -body {
    instances inst_structural.v inst_routed_unknown.v
} -match glob -result {1 {*sta: Warning 198: *module nokit_tap_1 not found*}}

test kit-liberty-alone-fails {
    without the Liberty of the kb_ cells every kb_ instance is a black box, and the check exits 1
} -body {
    instances inst_structural.v inst_routed.v $kit
} -match glob -result {1 {*module kb_c3_1 not found*}}

test instance-check-without-liberty-prints-usage {
    no Liberty argument exits 1 with the usage
} -body {
    check instances.tcl [file join $cases inst_structural.v] [file join $cases inst_routed.v] inst_case
} -result {1 {instances: usage: instances.tcl STRUCTURAL ROUTED TOP LIBERTY ...}}

# launching edge into DET-FF D pins
test rising-edge-flop-into-detff-fails {
    sg13g2_dfrbp_1 Q straight into kb_detff_1 D is launched at the rising edge
} -body {
    launch launch_flop launch_flop.sdc
} -result {1 {u_detff/D: launched at the rising edge of clk by u_flop/Q}}

test latch-open-while-clock-low-passes {
    the same flop through sg13g2_dllrq_1 with GATE_N on clk is launched at the opening, falling edge
} -body {
    launch launch_latch launch_latch.sdc
} -result {0 {u_detff/D (kb_detff_1): 2 paths, all launched at the falling edge of clk by u_latch/Q}}

test latch-that-borrows-still-launches-at-its-opening-edge {
    at a 0.3 ns period the flop's data reaches the latch after it opens, and sta starts the path at the latch
} -body {
    launch launch_latch launch_latch_borrow.sdc
} -match glob -result {0 {u_detff/D (kb_detff_1): * paths, all launched at the falling edge of clk by u_latch/Q}}

test detff-ring-passes {
    two kb_detff_1 in a ring through kb_cdly_1 launch on each other's falling edge
} -body {
    launch launch_chain launch_chain.sdc
} -result {0 {u_first/D (kb_detff_1): 2 paths, all launched at the falling edge of clk by u_second/QB
u_second/D (kb_detff_1): 2 paths, all launched at the falling edge of clk by u_first/Q}}

test input-delay-on-rising-edge-fails {
    set_input_delay on d without -clock_fall launches at the rising edge
} -body {
    launch launch_port launch_port_rise.sdc
} -result {1 {u_detff/D: launched at the rising edge of clk by d}}

test input-delay-with-clock-fall-passes {
    set_input_delay -clock_fall on d launches at the falling edge
} -body {
    launch launch_port launch_port_fall.sdc
} -result {0 {u_detff/D (kb_detff_1): 2 paths, all launched at the falling edge of clk by d}}

test input-without-delay-fails {
    with a clock but no input delay on d the D pin has no constrained path
} -body {
    launch launch_port launch_port_bare.sdc
} -result {1 {u_detff/D: no constrained path
u_detff/D: the path from input d is launched by no clock}}

test sdc-without-clock-fails {
    a ring whose SDC creates no clock leaves both D pins without a constrained path
} -body {
    launch launch_chain launch_chain_no_clock.sdc
} -result {1 {u_first/D: no constrained path
u_second/D: no constrained path}}

test unclocked-input-beside-falling-launch-fails {
    an AND of the latch output and an input without delay has one path launched by no clock
} -body {
    launch launch_mixed launch_mixed.sdc
} -result {1 {u_detff/D: the path from input e is launched by no clock}}

test rising-launch-among-falling-launches-fails {
    an AND of sg13g2_dfrbp_1 Q and kb_detff_1 Q fails on the flop alone, and the other D pin still passes
} -body {
    launch launch_both launch_both.sdc
} -result {1 {u_first/D (kb_detff_1): 2 paths, all launched at the falling edge of clk by d
u_second/D: launched at the rising edge of clk by u_flop/Q}}

test inverted-detff-clock-fails {
    a kb_detff_1 clocked through sg13g2_inv_1 captures at the falling edge of clk
} -body {
    launch launch_inverted launch_inverted.sdc
} -result {1 {u_first/D: launched at the rising edge of clk by u_second/QB
u_second/D: captured at the falling edge of clk (CLK inverted), from u_first/Q}}

test launch-by-another-clock-fails {
    a ring of two kb_detff_1 on clk_a and clk_b crosses clocks both ways
} -body {
    launch launch_two_clocks launch_two_clocks.sdc
} -result {1 {u_first/D: launched by clock clk_b but captured by clock clk_a, from u_second/QB
u_second/D: launched by clock clk_a but captured by clock clk_b, from u_first/Q}}

test ddc-among-detffs-is-checked {
    kb_ddc_1 is checked beside kb_detff_1 from the group's Liberty
} -body {
    launch launch_ddc launch_ddc.sdc
} -result {0 {u_ddc/D (kb_ddc_1): 2 paths, all launched at the falling edge of clk by u_first/Q
u_first/D (kb_detff_1): 2 paths, all launched at the falling edge of clk by u_ddc/Q}}

test 998-paths-into-d-pass {
    499 branches of an AND2 and OR tree from kb_detff_1 Q, two transitions each, stay under the 1000 path limit
} -body {
    launch launch_paths_998 launch_paths_998.sdc
} -match glob -result {0 {*u_second/D (kb_detff_1): 998 paths, all launched at the falling edge of clk by u_first/Q}}

test 1000-paths-into-d-fail {
    500 branches reach the 1000 path limit, so paths may be left unread and the check exits 1
} -body {
    launch launch_paths_1000 launch_paths_1000.sdc
} -match glob -result {1 {*u_second/D: 1000 or more paths, too many to read them all}}

test netlist-without-detff-fails {
    a netlist of one sg13g2_dfrbp_1 has no D pin to check
} -body {
    launch launch_none launch_none.sdc
} -match glob -result {1 {launch: *launch_none.v has no instance of kb_detff_1, kb_detffw_1, kb_ddc_1}}

test missing-sdc-fails {
    an SDC that does not exist exits 1 before sta runs
} -body {
    launch launch_port launch_port_absent.sdc
} -match glob -result {1 {launch: cannot read *launch_port_absent.sdc}}

test sdc-naming-an-unknown-clock-fails {
    set_input_delay on a clock that is never created is a warning in sta, and the check exits 1
} -body {
    launch launch_port launch_port_no_clock.sdc
} -match glob -result {1 {launch: sta: Warning 138: *clock arg 'clk' clock not found.}}

test garbled-sdc-fails {
    a misspelt set_input_delay stops sta, and the check exits 1
} -body {
    launch launch_port launch_port_garbled.sdc
} -match glob -result {1 {launch: sta: Error: *invalid command name "set_input_dealy"
launch: sta exited with status 1}}

test garbled-netlist-fails {
    an output declaration without its semicolon stops sta, and the check exits 1
} -body {
    launch launch_garbled launch_port_fall.sdc
} -match glob -result {1 {launch: sta: Error: * line 4, syntax error
launch: sta exited with status 1}}

test detff-without-its-liberty-fails {
    without the Liberty of kb_detff_1 the cell is a black box, and the warning fails the check
} -body {
    launch launch_port launch_port_fall.sdc $kit
} -match glob -result {1 {launch: sta: Warning 198: *module kb_detff_1 not found*}}

test wrong-top-fails {
    a top module that the netlist does not hold stops sta
} -body {
    check launch.tcl [file join $cases launch_port.v] launch_other [file join $cases launch_port_fall.sdc] $kit $ours
} -match glob -result {1 {launch: sta: Error: * launch_other is not a verilog module.
launch: sta exited with status 1}}

test launch-check-without-liberty-prints-usage {
    no Liberty argument exits 1 with the usage
} -body {
    check launch.tcl [file join $cases launch_port.v] launch_port [file join $cases launch_port_fall.sdc]
} -result {1 {launch: usage: launch.tcl NETLIST TOP SDC LIBERTY ...}}

# worst slack of the two-clock case, against a pending list
proc slack {sdc pending {spef slack_buf.spef}} {
    check slack.tcl [file join $::cases slack_buf.v] slack_buf [file join $::cases $sdc] \
        [file join $::cases $spef] tt [file join $::cases $pending] $::kit
}

test setup-slack-5ps-short-and-unlisted-fails {
    the clk_a path misses by 5 ps and no row lists it
} -body {
    slack slack_a_worse.sdc slack_none.pending
} -match glob -result {1 {tt setup -0.005 ns at u_ra/D
tt setup miss -0.005 ns at u_ra/D
negative setup slack at tt is not on */slack_none.pending as block:slack_buf:setup_slack/tt
tt hold * ns at *}}

test worst-slack-is-taken-over-both-clocks {
    the clk_b path misses instead, so the other group holds the worst
} -body {
    slack slack_b_worse.sdc slack_none.pending
} -match glob -result {1 {tt setup -0.005 ns at u_rb/D
tt setup miss -0.005 ns at u_rb/D
negative setup slack at tt is not on *}}

test every-miss-is-listed-worst-first {
    both clocks miss, clk_b by 63 ps and clk_a by 5 ps
} -body {
    slack slack_both.sdc slack_listed.pending
} -match glob -result {0 {tt setup -0.063 ns at u_rb/D
tt setup miss -0.063 ns at u_rb/D
tt setup miss -0.005 ns at u_ra/D
tt hold * ns at *}}

test setup-slack-agrees-with-the-hand-figure {
    1.0 ns period less the 0.892 ns input delay less the 0.112479 ns setup_rising
    rise entry of sg13g2_dfrbp_1 at the lowest slews is -0.0045 ns; the fall entry
    (-0.032 ns) would give +0.140 ns
} -body {
    set output [lindex [slack slack_a_worse.sdc slack_listed.pending] 1]
    regexp {^tt setup (\S+) ns at u_ra/D} $output -> reported
    set hand [expr {1.0 - 0.892 - 0.112479}]
    expr {abs($reported - $hand) <= 0.002}
} -result 1

test listed-negative-slack-passes {
    the same miss with its row on the list
} -body {
    lindex [slack slack_a_worse.sdc slack_listed.pending] 0
} -result 0

test setup-slack-5ps-to-spare-passes {
    met by 5 ps with no row
} -body {
    slack slack_met.sdc slack_none.pending
} -match glob -result {0 {tt setup 0.005 ns at u_ra/D
tt hold * ns at *}}

test row-on-a-met-slack-fails {
    a pending row whose slack is met must go
} -body {
    slack slack_met.sdc slack_listed.pending
} -match glob -result {1 {*block:slack_buf:setup_slack/tt is on */slack_listed.pending, but the setup slack at tt is met*}}

test missing-parasitics-fail {
    no SPEF file
} -body {
    slack slack_met.sdc slack_none.pending none.spef
} -match glob -result {1 {slack: cannot read */none.spef}}

test garbled-parasitics-fail {
    a SPEF whose header and capacitance sta can't read
} -body {
    slack slack_met.sdc slack_none.pending slack_garbled.spef
} -match glob -result {1 {*sta: Error*}}

test slack-without-clock-fails {
    an SDC with no clock leaves no path to time
} -body {
    slack slack_no_clock.sdc slack_none.pending
} -match glob -result {1 {*sta found no setup path*}}

test slack-check-without-liberty-prints-usage {
    the Liberty files are required
} -body {
    check slack.tcl a.v top a.sdc a.spef tt a.pending
} -result {1 {slack: usage: slack.tcl NETLIST TOP SDC SPEF CORNER PENDING LIBERTY ...}}

cleanupTests
