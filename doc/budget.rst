CI budget
=========

The architecture budgets CI at 57 minutes of wall time on a two-core machine, and the CI runner stops a run after 7,200 s. .ci/run is far over the first figure. On a clean clone of 5387e51 on the eight-core host, with ``make test`` running its stages one after another, it took 210 min: the own tests 14 min, the characterisation 77 min, the second simulations 37 min, the block 15 min and ``signoff run`` 65 min. The CI runner then stopped 941a0f2 in the flow.

``make test`` now runs the second simulations, the flow, the own tests (one job a file), the characterisation and the outline check in one ``make -j$(JOBS)``, with the longest single jobs first. The sign-off then runs alone, because its benches run against time-outs. The characteriser runs the delay job of each DET-FF cell and corner as seven jobs, one a clock slew. Before this, the delay jobs of kb_ddc_1 (3,122 s and 2,830 s of CPU) set the length of the whole characterisation. .ci/run on a clean clone of 5e53a7e, with CI=true, an empty HOME and no other environment than PATH, on 2026-12-25 on the eight-core host, took 104 min 0 s of wall time and 658 min of CPU, and passed:

- The ``make -j8`` part took 51.6 min.
- ``signoff run`` took 52.4 min. Its spec check took 1,856 s, and its faults check 1,287 s, most of it the Cd-cut fault's 30 race samples.
- The flow's detailed routing took 23 min 15 s of wall time and 5,617 s of CPU in that run: all 64 iterations against the two shorts at kb_ddc_1's pins (signoff/pending). It now stops after 25 iterations. On 2026-12-25, with JOBS=4, the route step then took 3 min 52 s and 842 s of CPU, and the routed check failed as before.

After that run, the spec check gained the benches detff_plain, detffw_plain, ddc_plain_setup, ddc_plain_hold and detff_wfall, which the rows plain_outside_ps_detff, plain_outside_ps_detffw, plain_outside_ps_ddc_setup, plain_outside_ps_ddc_hold and w_fall_outside_pct use. The stages were not timed on two cores. ``signoff sim -j 2 signoff/kb_central.toml ddc_plain_setup ddc_plain_hold`` took 12 min 51 s of wall time on 2026-12-25 on the eight-core host beside other jobs (a load average of about 6), with each deck and corner on one core:

.. list-table::
   :header-rows: 1

   * - bench
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - ddc_plain_setup
     - 3 min 46 s
     - 5 min 35 s
   * - ddc_plain_hold
     - 6 min 9 s
     - 7 min 12 s

A clean-clone ``.ci/run`` of commit f360a9f, with the split benches and hold trials at a 25 ps step, took 67 min 4 s of wall time and 436 min of CPU on the eight-core host on 2026-12-25. In its ``signoff run`` the spec check took 1,496 s, the faults check 741 s, the arcs check 808 s and the logic check 714 s.

With a 0.15/0.30 um PMOS in the master gate and clocked 0.15/0.30 um keepers of M and F, the three DET-FF cells were characterised on 2026-12-24 with ``make -j8`` on their result files and both Liberty files, beside other simulations under a load average of 11 to 30 on the eight-core host. ``make cost`` then printed 3,233 transients and 132.7 core minutes for the six cells: 678.4 s (11.3 core minutes) for kb_detff_1, 1,832.6 s (30.5) for kb_detffw_1 and 5,196.1 s (86.6) for kb_ddc_1, over both corners. The delay deck of kb_ddc_1 took 1,566.2 s of CPU at the typical corner. A busy host raises the CPU time of the same deck, so these figures lie above those of a quiet host, and the per-deck figures below are those of the earlier cells.

The DET-FF comparison adds tests/sim/detff_compare.test to ``make crosscheck``, which took 48 s of CPU on one core (``taskset -c 0``, 2026-12-23), and the extraction of sg13g2_xor2_1, sg13g2_mux2_1 and sg13g2_inv_1, which took under 5 s with sg13g2_dfrbp_1. ``make detff_compare`` itself is not part of CI. Its run on 2026-12-23 took 8 min 11 s of wall time and 13 min 57 s of CPU on two cores.
The shift-chain period adds two tests. tests/period.test, 19 runs of benches/detff_period.sp on a stand-in cell, took 1 min 10 s of wall time in ``tclsh tests/all.tcl -file period.test`` on 2026-12-23. tests/sim/period.test, the bench on the extracted kb_detff_1 at the typical corner and two chain decks, took 7 min 45 s of wall time and 6 min 24 s of CPU in ``tclsh tests/all.tcl -testdir tests/sim -file period.test`` on the same day, beside another ngspice job. ``signoff run`` does not run detff_period, because no row of the specification uses it.

Characterisation
----------------

``make cost`` prints the transients and CPU time of each cell and corner, and of each deck, from the results of the last ``make liberty``. The figures below come from ``make liberty JOBS=3`` run on 2026-12-23 at 04:18 from an empty build/char in the work tree, on an eight-core AMD EPYC virtual machine that other jobs shared (a load average of 3 to 4), on the netlists that ``signoff extract`` wrote of the drawn kb_detff_1 of 48 devices. Each deck runs as one process on one core, so its CPU time does not depend on the number of jobs, but a busy host raises the CPU time of the same deck by up to a fifth between runs. The run took 4 min 20 s of wall time, which is not comparable with the two-core run above. ``make cost`` then printed:

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - decks
     - transients
     - CPU (s)
     - CPU a transient (s)
   * - typ_1p20V_25C
     - kb_c3_1
     - 4
     - 147
     - 72.3
     - 0.492
   * - typ_1p20V_25C
     - kb_cdly_1
     - 2
     - 49
     - 14.2
     - 0.290
   * - typ_1p20V_25C
     - kb_cdly_2
     - 2
     - 49
     - 17.2
     - 0.350
   * - typ_1p20V_25C
     - kb_detff_1
     - 8
     - 448
     - 268.8
     - 0.600
   * - slow_1p08V_125C
     - kb_c3_1
     - 4
     - 147
     - 65.7
     - 0.447
   * - slow_1p08V_125C
     - kb_cdly_1
     - 2
     - 49
     - 14.6
     - 0.299
   * - slow_1p08V_125C
     - kb_cdly_2
     - 2
     - 49
     - 18.4
     - 0.376
   * - slow_1p08V_125C
     - kb_detff_1
     - 8
     - 448
     - 263.2
     - 0.587

In all, 1,386 transients took 12.2 core minutes. kb_detff_1 took 532.0 s (8.9 core minutes) for its two corners, within the 10 core minutes that the architecture allows a DET-FF cell. The same command on the same machine earlier that day (04:01, a load average of 2 to 9), with the characteriser of main before the changes to the delay and leakage decks below, took 723.7 s (12.1 core minutes) for kb_detff_1, of which 376.6 s were its two delay decks and 19.3 s its two leakage decks. The leakage deck of each of the other cells is a set of operating points and counts no transient, and its CPU time is included. The leakage deck of kb_detff_1 holds each of its sixteen states for 50 ns of transient, because an operating point seeded by .nodeset loses the stored state, and these sixteen short transients are counted.

The decks of kb_detff_1 divide as follows. A transient of the delay deck simulates three clock pulses in 18 to 42 ns at the lightest load of a slew and two in 12 to 42 ns at the other loads, and a search trial simulates one or two clock cycles.

.. list-table::
   :header-rows: 1

   * - deck
     - transients, typ / slow
     - CPU (s), typ / slow
     - CPU a transient (s), typ / slow
   * - CLK, delay, transition and energy tables, 49 grid points
     - 49 / 49
     - 109.1 / 105.2
     - 2.23 / 2.15
   * - setup_rise and setup_fall, 3 by 3 points
     - 157 / 159
     - 38.8 / 38.9
     - 0.25 / 0.24
   * - hold_rise and hold_fall, 3 by 3 points, two clock cycles a transient
     - 159 / 159
     - 90.9 / 88.0
     - 0.57 / 0.55
   * - pulse_high and pulse_low, 3 clock slews, two pulses a transient
     - 67 / 65
     - 27.7 / 28.7
     - 0.41 / 0.44
   * - leakage, 16 states
     - 16 / 16
     - 2.4 / 2.4
     - 0.15 / 0.15

The same command also times a transient of a flip-flop: sg13g2_dfrbp_1, extracted by ``signoff extract``, clocked for 10 ns at the slow corner with 10 fF on Q and Q_N. A deck that runs it six times is compared with one that runs it once, so that the model loading drops out. In the run above one transient took 0.49 s of CPU with a 10 ps largest step, and 0.85 s with 5 ps.

kb_detffw_1
-----------

kb_detffw_1 was characterised with ``make liberty JOBS=3`` in the work tree on 2026-12-23, on the same host under a load average of 3 to 4, and ``make cost`` printed its figures at 05:12. Its searches and leakage decks ran in a first run from an empty build/char, with the other cells, and its two delay decks in a second run after W's settling time was set (see below). The other cells' results of the first run were kept, since the change reaches only the delay deck of a flop with a warning. In the same run kb_detff_1 took 531.7 s and reproduced the committed Liberty and Verilog exactly, and the five cells took 2,285 transients and 34.5 core minutes.

.. list-table::
   :header-rows: 1

   * - deck
     - transients, typ / slow
     - CPU (s), typ / slow
     - CPU a transient (s), typ / slow
   * - CLK, delay, transition and energy tables of Q, QB and W, 49 grid points
     - 49 / 49
     - 402.3 / 345.1
     - 8.21 / 7.04
   * - setup_rise and setup_fall, 3 by 3 points
     - 164 / 161
     - 86.7 / 79.1
     - 0.53 / 0.49
   * - hold_rise and hold_fall, 3 by 3 points, two clock cycles a transient
     - 153 / 160
     - 154.8 / 154.3
     - 1.01 / 0.96
   * - pulse_high and pulse_low, 3 clock slews, two pulses a transient
     - 67 / 64
     - 55.7 / 49.8
     - 0.83 / 0.78
   * - leakage, 16 states
     - 16 / 16
     - 5.1 / 4.8
     - 0.32 / 0.30
   * - the cell
     - 449 / 450
     - 704.6 / 633.2
     - 1.57 / 1.41

kb_detffw_1 took 1,337.8 s (22.3 core minutes) for its two corners, over the 10 core minutes that the architecture allows a DET-FF cell. Its extracted netlist holds 68 devices, 285 resistors and 759 capacitors against 48, 187 and 479 for kb_detff_1, and a search trial took 1.8 to 2.0 times the CPU time of the same trial of kb_detff_1. Each delay trial ends with the warning cycle, four clock and data edges after the trial of kb_detff_1, in which W rises after the falling edge and falls after the next rising edge, so both of W's arcs share the trial of Q and QB. W rises through three PMOS in series, three times slower than QB at 300 fF, and a window of Q's length (24 ns/pF of load) left W 4.3% short of VDD at the typical corner, so W's rise window waits 0.4 of 240 ns/pF. At 300 fF that window lasts 30 ns, and a delay trial simulates two to three times the time of the same trial of kb_detff_1 (70.3 ns against 25.2 ns at 300 fF and the fastest slew), so the delay deck took 3.3 to 3.6 times the CPU time of kb_detff_1's. No grid point, corner or check was dropped.

kb_ddc_1
--------

kb_ddc_1 of 91 sites was characterised with ``make liberty JOBS=8`` in the work tree on 2026-12-23, from an empty build/char with the other five cells and no other job on the host, and char/cost.tcl, the command of ``make cost``, printed its figures after that run on the same day.

.. list-table::
   :header-rows: 1

   * - deck
     - transients, typ / slow
     - CPU (s), typ / slow
     - CPU a transient (s), typ / slow
   * - CLK, delay, transition and energy tables of Q, QB, W and QC, 49 grid points
     - 49 / 49
     - 1190.9 / 1189.2
     - 24.30 / 24.27
   * - setup_rise and setup_fall, 3 by 3 points
     - 169 / 171
     - 184.7 / 192.8
     - 1.09 / 1.13
   * - hold_rise and hold_fall, 3 by 3 points, two clock cycles a transient
     - 153 / 162
     - 309.7 / 350.0
     - 2.02 / 2.16
   * - pulse_high and pulse_low, 3 clock slews, two pulses a transient
     - 66 / 62
     - 119.3 / 121.4
     - 1.81 / 1.96
   * - leakage, 32 states
     - 32 / 32
     - 19.3 / 23.3
     - 0.60 / 0.73
   * - the cell
     - 469 / 476
     - 1823.9 / 1876.8
     - 3.89 / 3.94

kb_ddc_1 took 3,700.7 s (61.7 core minutes) for its two corners, six times the 10 core minutes that the architecture allows a DET-FF cell, and the six cells of the group took 3,234 transients and 96.7 core minutes in the same run. The delay deck is 64% of the cell's time. Each of its trials runs the warning cycle of kb_detffw_1 and then a second one, in which D rises in the high phase after the first and QC falls on its own complement, and every clock edge after a falling edge that moved QC waits a whole settling window. A delay trial therefore took 3.1 times the CPU time of the same trial of kb_detffw_1. The delay deck of each corner, about 20 minutes of wall time, is the longest job of the run, so it sets the wall time of ``make liberty`` on eight cores or more.

Cost of a DET-FF transient
--------------------------

With the PSP103 models ngspice steps at the largest step that a transient allows for nearly all of its length: the first delay trial of kb_detff_1 printed 1,911 time points for 18.6 ns at 10 ps. The CPU time of a trial is therefore close to its simulated time over its largest step, at about 1 ms of CPU a time point for kb_detff_1, and the characteriser saves time where a step can be longer or a trial shorter without moving a figure. Every trial of a deck runs in one ngspice session, in which the sources and loads are altered in place. The reset that alterparam needs cost about 0.14 s of CPU a trial, measured over eleven trials of 20 ps, against 0.35 s for a whole setup trial with it.

The delay deck runs the lightest load of each slew at a largest step of 10 ps, where the output transitions of kb_detff_1 are 22 to 40 ps, and each heavier load at a fortieth of the least output transition at the load before it. For the drawn kb_detff_1 that is 10 ps at every point, since no transition below 300 fF reaches 400 ps. The trial at the lightest load of a slew runs all three clock pulses, and a window in which the outputs move lasts the clock's ramp, the flop's wait of 3 ns and 24 ns/pF of load (0.4 of the flop's 60 ns/pF). At every heavier load the quiet third pulse is left out, its energy is taken from the lightest load of the same slew, and the window waits 1.2 ns (0.4 of the flop's wait) in place of 3 ns. Within a slew the quiet fall's supply charge differed by at most 0.3% between loads. A trial stops 10 ps after its last window, where it ran a further gap of 1 ns.

The energy of a window takes out the load's charge from the output's level at the window's start to its level at the window's end, in place of a whole swing, so the tail that a shorter window leaves out drops from the supply charge and the load's charge alike. It also takes out the leakage current of the seeded state, measured in the half gap before D's first rise, in place of the supply current in the half gap before its own edge. That current still held the tail of the clock's rise before it (99 nA flowing back into the supply 1 ns after the rise at the slow corner, where 3 nA of leakage remains once the cell has settled for 10 ns), and over the previous windows of up to 21 ns it raised Q's rise energy at 300 fF by 16%. Single trials in which every gap lasted 10 ns, so that each edge found a settled cell, give the reference below (energies of Q in pJ from ``make liberty JOBS=3`` and from the trials, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - corner, slew index, load index
     - edge of Q
     - previous deck
     - reference
     - this deck
   * - slow, 0, 0
     - rise
     - 0.007338 (+3.0%)
     - 0.007121
     - 0.007187 (+0.9%)
   * - slow, 0, 0
     - fall
     - 0.009186 (+0.8%)
     - 0.009116
     - 0.009203 (+1.0%)
   * - slow, 0, 6
     - rise
     - 0.008828 (+15.7%)
     - 0.007627
     - 0.007620 (-0.1%)
   * - slow, 6, 6
     - rise
     - 0.007929 (+1.1%)
     - 0.007844
     - 0.007795 (-0.6%)
   * - typ, 0, 6
     - rise
     - 0.009862 (+3.6%)
     - 0.009523
     - 0.009472 (-0.5%)
   * - typ, 3, 3
     - rise
     - 0.009469 (+1.0%)
     - 0.009377
     - 0.009379 (+0.0%)

Against the previous deck on the same netlists, the delay deck took 109.1 s in place of 192.4 s at the typical corner and 105.2 s in place of 184.2 s at the slow corner. No delay or transition moved by more than 0.001%. Q's rise energy and QB's fall energy moved by up to 3.9% at the typical corner and 13.7% at the slow corner, both at 300 fF and toward the reference, and Q's fall and QB's rise energy by up to 0.8%. The clock's energy moved by at most 0.3%, D's fall energy by 0.4%, the capacitance of D's fall by 0.96% at the typical corner and 0.99% at the slow corner, and the capacitance of CLK by no more than 0.001%. The committed Liberty and Verilog were rebuilt from this run. The sign-off's arcs check passes every kb_detff_1 item but the setup_rising items that signoff/pending holds, and tests/sim/crosscheck.test passes its seven cases.

The leakage deck steps each state at a fiftieth of its 50 ns, in place of a five-hundredth. No state's leakage moved by more than 0.002% at either corner, and the deck took 2.4 s in place of 8.7 s and 10.6 s.

Each constraint search starts from a bracket that the points searched before it predict. The first point of a job starts from its kind's first bracket. A point whose row before holds both it and the neighbour just searched starts 16 ps either side of the neighbour's result moved as the row before moved (wider where four resolutions are more). Any other point starts around its neighbour's result, a tenth of the change of input ramp between the two points either side, and at least 64 ps. A bracket is doubled at most 8 times, and bisection then starts from the half that holds the boundary, since the middle of a doubled bracket is an end already simulated. A boundary within the resolution of an end of its first bracket is searched once more from a bracket of the same width centred on that end. The nominal delays, which only set the criterion and the waiting time of a trial, are taken once a clock slew.

Bisection stops at 0.5 ps or 1% of the constraint, whichever is more. A result is the passing end of its last bracket, so each constraint lies up to the stop above its boundary. The largest time step of a constraint trial also moves small constraints. For kb_detff_1's hold_falling fall_constraint at the first entry, the hold jobs of the extracted cell of commit 941a0f2, run on 2026-12-25 with ``tclsh char/run.tcl`` and only the step changed, gave in ps:

.. list-table::
   :header-rows: 1

   * - corner
     - 50 ps step
     - 25 ps step
     - 10 ps step
     - plain transient (detff_plain)
   * - typical
     - 28.5
     - 27.3
     - 26.6
     - 27.0
   * - slow
     - 37.5
     - 34.8
     - 34.8
     - 34.8

The hold job took 150 s (typical) and 166 s (slow) of CPU with the 50 ps step. It took 1.6 times as long with 25 ps and 3.5 to 3.7 times with 10 ps. Hold trials therefore run at a 25 ps step. Setup and pulse width trials keep 50 ps, because 25 ps on every constraint job would add about 7 minutes to CI. The sign-off's arcs check needs less resolution, because it disturbs the cell 30% short of each constraint.

The following changes were measured at the slow corner on the previous drawing of kb_detff_1, with the energy method before the one above, and not taken, because each moved a figure by more than 1%. A settling time of 40 ns/pF in place of 60 ns/pF (122 s against 131 s, energy at 300 fF by 3.8%) and the quiet third clock pulse only at the lightest load of each slew (112 s against 131 s, energy at 300 fF by 1.4%) were tried then too. That method multiplied the supply current before each edge, taken as leakage, by the length of the edge's window. Both changes are part of the deck above.

.. list-table::
   :header-rows: 1

   * - change
     - CPU of the deck with and without the change
     - largest change of a figure
   * - delay deck steps of a twentieth of the transition
     - 99 s against 131 s
     - energy at 300 fF by 2.4%
   * - a quiet time of 0.5 ns before each edge in place of 1 ns
     - 96 s against 112 s
     - clock energy by 40%
   * - search trials at a largest step of 100 ps
     - 22 s against 35 s for setup_fall
     - pulse_low by 14 ps (1.2%), setup by 7 ps

On the drawn cell at the typical corner, a wait of 1.2 ns also at the lightest load of each slew cut the delay deck from 157 s to 142 s but lowered the capacitance of CLK's fall by 1.8%, because the clock's input charge on a fall keeps flowing for longer than 1.2 ns, so the lightest load keeps the whole wait.
