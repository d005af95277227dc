Design review findings
======================

Each finding of the design review of the library plan, and each case of the second reading of the plan, is answered by a test or a run. A finding stays open until that test or run exists and passes. The runs named here are ``make test``, which runs tests/all.tcl, the characteriser's second simulations (``make crosscheck``), layout/outline_area.tcl and ``signoff run signoff/kb_central.toml``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 40 22

   * - finding
     - failing case
     - answered by
     - state
   * - R1
     - one Liberty file and one routed block for two configurations
     - ``signoff run signoff/kb_central.toml`` passing liberty and routed with only the central views built; lef/kb_central.lef is per group and passes rebuilt
     - open on the routed block: the LEF, both Liberty files and the Verilog are written per group and pass rebuilt, and liberty passes for all six central cells (``signoff run signoff/kb_central.toml`` with the physical, model and routed checks on 2026-12-24). block/central holds all six, and the routed check passes its DRC and the use of every central cell but fails LVS on two Metal2 shorts at kb_ddc_1's CLK and W pins (reference manual, Routed block; signoff/pending)
   * - R2
     - ORFS removes the delay cells and ignores appended library files
     - a check in the block's make target that the routed netlist holds every kb\_ instance, with a test that a netlist missing one fails
     - met: ``make block`` runs block/lib/instances.tcl on the routed block/central after every flow run, and tests/block.test holds a routed netlist without one kb\_ instance and one with a changed cell, both of which fail. The group's views go in through ADDITIONAL_LEFS, ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_GDS, kb\_* is in DONT_USE_CELLS, and every kb\_ instance is dont_touch except the DET-FFs during clock tree synthesis (reference manual, Routed block). The flow's own synthesis reads the group's Liberty, so ``make block`` fails if Yosys cannot read it
   * - R3
     - the die's sign-off is a whole block run
     - ``signoff run signoff/kb_die.toml``
     - open: the die is not built
   * - R4
     - the warning is live across the rising edge, and QC loses its correction
     - detff_warn rows ce_cut_margin_ps, w_close_margin_ps, w_open_margin_ps, qc_hold and the early-pulse rows of detff_pulse
     - met: ce_cut_margin_ps is met on kb_detff_1 (least 93.8 ps over 30 mismatch samples at the typical corner and 132.5 ps at the slow corner), and w_close_margin_ps and w_open_margin_ps are met on kb_detffw_1 with W loaded by 7.7 fF (least 62.5 and 240.6 ps at the typical corner, 121.6 and 385.3 ps at the slow corner), all from ``signoff sim signoff/kb_central.toml detff_race`` at each corner on 2026-12-24, benches/detff_race.sp. W's enable closes at CLK rising and opens one gate after CE. qc_hold is measured on kb_ddc_1 by benches/detff_warn.sp, whose cycles fail where QC crosses 50% after the next rising edge or does not keep the complement of its value on a warning and Q otherwise (tests/warn.test holds a stand-in with WH open while Cd is low, which fails it). It is met on the extracted cell at both corners (``signoff sim signoff/kb_central.toml detff_warn`` at both corners on 2026-12-24). The early-pulse rows of benches/detff_pulse.sp are met at both corners (early_return_w 0.0098 at tt and 0.0094 at ss, early_held_w 1.000 and 0.985, ``signoff sim signoff/kb_central.toml detff_pulse`` on 2026-12-24), because the master gate's 0.30 um PMOS keeps a rising D that crosses 50% together with CLK out of E (reference manual, kb_detff_1)
   * - R5
     - the Cd cut does not change the rows that the fault was aimed at
     - the [[fault]] entry for the Cd cut passing in ``signoff run``
     - met: tests/faults/cd_cut.patch cuts Cd between its inverter and the warning gate in kb_detffw_1's layout source, and the [[fault]] entry cd_cut is caught by spec:w_open_margin_ps in ``signoff run signoff/kb_central.toml --only faults`` on 2026-12-23. On the extracted cut cell the gate's input does not sit at 0 V as the finding expects but between 0.67 and 0.91 V over the first 12 ns of a typical run, so W never opens, detff_race prints no open margin, and the row fails with no value in all 30 samples. The margin is taken from W's rise and F's settling, never from the Cd net, whose label stays on the inverter's side of the cut. With the gate's Cd input tied to VSS on the schematic (tests/cases/sim/kb_detffw_1_cd_cut.spice) the margin is -59.7 ps at tt and -81.9 ps at ss, and tests/race.test holds both cases on a stand-in cell (race-w-cd-cut, race-w-never-opens)
   * - R6
     - the period formula is set by tpW, but the chain has no W
     - detff_timing, detff_warn and detff_period at both corners, and the goals period_agreement and tpw_le_tpq
     - open: tsu, th, tcw and tpQ are measured on kb_detff_1 and tpW on kb_detffw_1 at both corners. tpW exceeds tpQ (0.369 against 0.306 ns at tt, 0.568 against 0.471 ns at ss, ``signoff sim signoff/kb_central.toml detff_timing detff_warn`` at each corner on 2026-12-24), so tpw_le_tpq is missed. benches/detff_period.sp finds the least period of a five-stage kb_detff_1 chain at the high time that it measures itself, 0.5185 ns at tt (``signoff sim signoff/kb_central.toml detff_period`` on 2026-12-24), 0.918 times the formula's period of 0.565 ns, so period_agreement is missed at tt (reference manual, Shift-chain period). tests/period.test holds the deck's search and pattern check on a stand-in cell, and tests/sim/period.test passes the bench's period and fails 2% under it in a second simulation
   * - R7
     - a fixed bisection bracket cannot hold the constraints
     - characteriser tests with a value just outside the first bracket on each side, and one that never brackets
     - met: the search (char/search.tcl) passes tests/search.test, which holds those cases, eight doublings against one more, and a result at a bracket end, and char/flop.tcl searches every setup, hold and pulse width of kb_detff_1 with it at both corners. Each point now starts from a bracket predicted from the points already searched, and a result at an end of that first bracket is searched once more around the end; a result at an end of the second bracket is an error, and tests/search.test holds both
   * - R8
     - characterisation runs about twice its budget
     - the characteriser's printed transient count and core-minutes in doc/, and CI's wall time on two cores
     - missed so far: kb_detff_1 took 8.6 core minutes for both corners (``make liberty JOBS=5`` from an empty build/char, then ``make cost``, on 2026-12-23), under the 10 allowed a DET-FF cell, but kb_detffw_1 took 23.0 (``make liberty JOBS=6`` and ``make cost`` on the same day), and the five characterised cells 35.5. doc/budget.rst gives each deck's count and CPU time. .ci/run on two cores took 18 min 35 s of wall time on a clean clone before kb_detffw_1 was drawn (CI budget)
   * - R9
     - a 0.48 um contacted poly pitch breaks Cnt.f
     - drc of every cell in ``signoff run``, and tests/plan.test, where two contacted gates 0.48 um (and 0.505 um) apart are refused and 0.51 um passes
     - met for kb_c3_1, kb_cdly_1 and kb_cdly_2; later cells are held by the same run
   * - R10
     - the warning window cannot hold 100 to 200 ps at the fast corner
     - the kb_wwin_1 bench at every corner
     - open: kb_wwin_1 is not built
   * - kit_flop rows
     - a binding row on a bench of kit cells alone gets no value
     - kit_tsu_ns, kit_th_ns and kit_tpq_ns are stretch rows in the limits
     - met: kit_tsu_ns, kit_th_ns and kit_tpq_ns are measured by benches/kit_flop.sp at both corners in ``signoff run`` and gate nothing
   * - table on kb_detff_1
     - the C and CB swap patches kb_detff_1, so detff_table must run on it
     - rows table_q1 to table_q7 bind detff_table on kb_detff_1, beside the rows of kb_detffw_1
     - met for kb_detff_1: the seven rows pass at both corners, and the C and CB swap (tests/faults/c_cb_swap.patch, which now clocks the revised pull-up by CB) is caught by table_q4 and by lvs in the faults check of ``signoff run``; the kb_detffw_1 rows wait for that cell
   * - kit driver on D
     - static keepers of M and F fight a kit cell on D, so sg13g2_buf_1 into three D inputs stores nothing
     - rows drive_wrong_q_detff, drive_wrong_q_detffw, drive_wrong_q_ddc and drive_setup_excess_ps
     - the three drive_wrong_q rows met since the keepers are clocked; drive_setup_excess_ps open (signoff/pending)
   * - high pulses on D
     - E misses a rising D when CLK is high only for tcw
     - row pulse_high_misclassified
     - met at both corners with a 0.44/0.13 um master PMOS and 0.15/0.13 um keepers of M and F
   * - Liberty against transients
     - setup, hold and W's fall entries miss a plain transient or a kit driver
     - rows plain_outside_ps_*, drive_setup_excess_ps, w_fall_outside_pct
     - plain rows met (hold trials at a 25 ps step); drive_setup_excess_ps and w_fall_outside_pct open (signoff/pending)

Cases of the second reading
---------------------------

The six cases were found by reading the plan. None of the parts they concern is built yet, so each rule is written into the part's description in doc/cells.rst (or into a specification row) and each case stands in signoff/pending under its case key.

.. list-table::
   :header-rows: 1
   :widths: 6 44 30 20

   * - case
     - what holds for the plan
     - answered by
     - state
   * - 1
     - A rising-edge kit flip-flop that launches into D during the high phase passes setup and hold in timing analysis, because hold_falling is taken against the previous falling edge, yet the DET-FF never stores the data.
     - the launch rule in doc/cells.rst, the constraint on rising-launched paths in block/central and a failing routed path
     - met: block/lib/launch.tcl asks OpenSTA for every path into the D pin of each DET-FF and fails any that a rising clock edge launches. It runs on the routed block/central in ``make block``, where all six DET-FF inputs are launched at the falling edge (by a DET-FF, by sg13g2_dllrq_1 behind sg13g2_dfrbp_1, and by an input constrained with -clock_fall). tests/block.test holds sg13g2_dfrbp_1 straight into D, which fails, and the same path through sg13g2_dllrq_1, which passes
   * - 2
     - With QC = Q XOR WH, the second of two late transitions in a row gives the wrong QC, because Q still holds its old value. A behavioural model of the plan shows it: tests/cases/review/ddc_plan.v under Icarus Verilog (``iverilog tests/cases/review/ddc_plan.v && vvp a.out``) prints QC = 1 in cycle 2, where D at the falling edge is 0.
     - row qc_consecutive on kb_ddc_1
     - met: kb_ddc_1 keeps QC in its own latch and is drawn. tests/ddc_sequence.test runs two and three late transitions in a row, in both directions, on its schematic at tt and ss and gets every cycle right, and the same deck with QC = Q XOR WH on a warning gets the second of each run wrong (``tclsh tests/all.tcl`` on 2026-12-24). benches/detff_warn.sp runs late changes in a row in both directions on the extracted cell, the sequence of the Verilog model among them, and QC takes the intended value after each of them at both corners. qc_consecutive is 1 at both corners (``signoff sim signoff/kb_central.toml detff_warn`` at both corners on 2026-12-24, on the 94-site cell). tests/warn.test holds stand-ins with the plan's formula after late rises alone and after late falls alone, each of which fails the row
   * - 3
     - W falls shortly after CLK rises, but the plan's explicit arcs give W only a CLK falling arc, so a hold failure on a flip-flop that captures W at the rising edge is not seen by timing analysis or by the Verilog delays.
     - the arc CLK rising to W falling in the Liberty of kb_detffw_1 and kb_ddc_1 at every corner, and a routed path that captures W at the rising edge
     - met: kb_detffw_1 and kb_ddc_1 have the arc at both corners, and the sign-off's arcs check passes its delay and slew for both (``signoff run signoff/kb_central.toml --only routed,logic,liberty,arcs`` on 2026-12-23). block/central captures W of u_warn in sg13g2_dfrbp_1 (u_warn_ff) and W of u_corr in u_corr_ff at the rising edge. OpenSTA times the hold of u_corr_ff through the CLK rising to W falling arc of kb_ddc_1, with 0.08 ns of slack at the typical corner and 0.12 ns at the slow corner (``report_checks -path_delay min -to u_corr_ff/D`` on the routed netlist and SPEF of ``make block`` on 2026-12-23, with the 89-site kb_ddc_1; the block with the 91-site cell gives 0.078 ns at the typical corner on the same path), and the block's worst hold at the typical corner is on u_warn_ff (0.078 ns)
   * - 4
     - At the falling edge E, F and CB can match for a moment while F still shows its old value, so QB is discharged and the keeper holds the wrong value. The plan's argument covers only a momentary mismatch.
     - rows ce_match_margin_ps and q_steady_under_w
     - met for kb_detff_1 and kb_detffw_1: ce_match_margin_ps is met on kb_detff_1 (least 46.9 ps over 30 mismatch samples at the typical corner and 75.4 ps at the slow corner, ``signoff sim signoff/kb_central.toml detff_race`` at each corner on 2026-12-24, benches/detff_race.sp); q_steady_under_w is met on kb_detffw_1, no case of 42 in benches/detff_warn.sp with Q moving while W = 1 at either corner (``signoff sim signoff/kb_central.toml detff_warn`` at each corner on 2026-12-24)
   * - 5
     - A ring of 32 DET-FFs closed by an inverter has no defined start state and keeps any odd number of edges, so its pad frequency cannot be turned into a clock rate.
     - the gated ring of doc/cells.rst and a test from a mixed start state
     - not built yet, listed as case:ring_start
   * - 6
     - Requiring W = 0 for every D change in the first tcw contradicts the warning when D still differs at the falling edge.
     - rows early_return_w and early_held_w, which replace the single early-pulse row
     - open at one case: benches/detff_pulse.sp measures both rows on the extracted kb_detffw_1, and every D change from the first offset after the rising edge to tcw meets them at both corners (``signoff sim signoff/kb_central.toml detff_pulse`` at each corner on 2026-12-24). A rising D that crosses 50% together with CLK is taken by E as the rising sample, since it lies inside that edge's setup window, and both rows stand on signoff/pending for it

Findings of the third reading
-----------------------------

The third reading reviewed the revised DET-FF output stage, the wider row, the Liberty form of statetable outputs, the block synthesis and the characterisation budget.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - finding
     - failing case
     - answered by
     - state
   * - T1
     - no studied variant was shown to meet CLK to Q and the area row together
     - detff_area, tpq_ns and tcw_ns on the drawn cell, and the sizing deck's table of variants
     - open: the drawn kb_detff_1 meets tpq_ns (0.471 ns at ss, 0.306 ns at tt) and tcw_ns (0.244 and 0.176 ns, ``signoff sim signoff/kb_central.toml detff_timing`` on 2026-12-24) but not detff_area. With the keepers of M and F clocked, so that a kit cell can write D, it has 52 devices in 28 columns on 38 sites (18.24 by 3.78 um, 68.95 um2 against the row's 65.772), listed on signoff/pending. The drawn widths are a variant of benches/sizing/detff_stage.sp (``make sizing``), checked against the netlist device by device
   * - T2
     - the first cap of 6 core minutes a DET-FF cell lay below the grid's own floor
     - ``make cost``, and .ci/run timed on two cores
     - met for kb_detff_1 at 8.6 core minutes for both corners, under the cap of 10, and missed for kb_detffw_1 at 23.0 (R8) and kb_ddc_1; .ci/run took 104 min on eight cores on a clean clone of 5e53a7e, far over the 57 min on two cores (CI budget)
   * - T3
     - the race margins shrink at the faster corners, so the slow corner alone misses the binding case
     - rows ce_cut_margin_ps, ce_match_margin_ps, w_close_margin_ps and w_open_margin_ps at every corner with 30 mismatch samples, in benches/detff_race.sp
     - partly met: benches/detff_race.sp is one fixed transient with no search, in which kb_detff_1 and kb_detffw_1 run together. ``signoff run`` draws the 30 mismatch samples of a row with samples at the typical corner only and runs no slow-corner figure for it, so it judges the four rows at tt. ``signoff sim signoff/kb_central.toml detff_race`` runs the 30 samples at each corner; on 2026-12-24 the least were 93.8, 46.9, 62.5 and 240.6 ps at tt and 132.5, 75.4, 121.6 and 385.3 ps at ss, and no check in ``make test`` repeats the slow corner. The fast corner, where the margins are smallest, is not characterised yet (corner:fast_1p32V_m40C)
   * - T4
     - the 30% that extraction adds to CLK to Q was an estimate
     - the extracted revised cell in ``signoff run``
     - measured: extraction adds 16% at tt and 17% at ss to the drawn cell's CLK to Q (0.306 against 0.265 ns and 0.471 against 0.403 ns, detff_timing on the extracted netlist and with --schematic, 2026-12-24); no row was tightened on it
