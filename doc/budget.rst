CI budget
=========

The architecture budgets CI at 57 minutes of wall time on a two-core machine. The lines below were measured on 2026-12-22 in a clean clone, each stage run alone under ``taskset`` on two cores with an empty HOME. The whole of .ci/run took 3 min 31 s of wall time there (6 min 16 s of CPU). Stages that do not exist yet keep the architecture's targets.

.. list-table::
   :header-rows: 1

   * - stage
     - core seconds
     - wall seconds
     - run
   * - layout and LEF of kb_c3_1, kb_cdly_1 and kb_cdly_2
     - 1.7
     - 1.7
     - ``make layout lef``
   * - extraction of the three cells
     - 3.3
     - 2.5
     - ``make extract``
   * - characterisation of kb_c3_1, kb_cdly_1, kb_cdly_2 and kb_detff_1, two corners
     - 761
     - not measured on two cores
     - ``make liberty JOBS=3``, see below
   * - own tests
     - 0.7
     - 0.7
     - ``make unit``
   * - second simulations of the characteriser's figures
     - 10.6
     - 10.6
     - ``make crosscheck``, tests only
   * - block/central, the flow and its instance, launch and slack checks
     - 81
     - 60
     - ``taskset -c 0,1 make JOBS=2 block`` in the work tree, with layout already built
   * - signoff kb_central (drawn checks, logic, liberty and arcs of three cells, the cdly bench at two corners)
     - 58.7
     - 30.5
     - ``signoff run signoff/kb_central.toml``

Characterisation
----------------

``make cost`` prints the transients and CPU time of each cell and corner, and of each deck, from the results of the last ``make liberty``. The figures below come from ``make liberty JOBS=3`` run on 2026-12-23 from an empty build/char in the work tree, on an eight-core AMD EPYC virtual machine that other jobs shared, on the netlists of ``signoff extract``. Each deck runs as one process on one core, so its CPU time does not depend on the number of jobs, but a busy host raised the CPU time of the same deck by up to a quarter between runs. The run took 4 min 30 s of wall time, which is not comparable with the two-core stages above. ``make cost`` then printed:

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
     - 78.4
     - 0.533
   * - typ_1p20V_25C
     - kb_cdly_1
     - 2
     - 49
     - 16.7
     - 0.341
   * - typ_1p20V_25C
     - kb_cdly_2
     - 2
     - 49
     - 21.9
     - 0.447
   * - typ_1p20V_25C
     - kb_detff_1
     - 8
     - 454
     - 274.0
     - 0.604
   * - slow_1p08V_125C
     - kb_c3_1
     - 4
     - 147
     - 69.5
     - 0.473
   * - slow_1p08V_125C
     - kb_cdly_1
     - 2
     - 49
     - 15.9
     - 0.325
   * - slow_1p08V_125C
     - kb_cdly_2
     - 2
     - 49
     - 20.4
     - 0.417
   * - slow_1p08V_125C
     - kb_detff_1
     - 8
     - 441
     - 264.4
     - 0.600

In all, 1,385 transients took 12.7 core minutes. kb_detff_1, the committed cell of 42 devices, took 538 s (9.0 core minutes) for its two corners, within the 10 core minutes that the architecture allows a DET-FF cell. The same command on the same machine earlier that day, with the characteriser of commit f6e6245, took 893 s (14.9 core minutes) for kb_detff_1 and 1,338 transients. The leakage deck of each of the other cells is a set of operating points and counts no transient, and its CPU time is included. The leakage deck of kb_detff_1 holds each of its sixteen states for 50 ns of transient, because an operating point seeded by .nodeset loses the stored state, and these sixteen short transients are counted.

The decks of kb_detff_1 divide as follows. A transient of the delay deck simulates three clock pulses in 19 to 79 ns; a search trial simulates one or two clock cycles.

.. list-table::
   :header-rows: 1

   * - deck
     - transients, typ / slow
     - CPU (s), typ / slow
     - CPU a transient (s), typ / slow
   * - CLK, delay, transition and energy tables, 49 grid points of three clock pulses
     - 49 / 49
     - 125.9 / 108.7
     - 2.57 / 2.22
   * - setup_rise and setup_fall, 3 by 3 points
     - 156 / 155
     - 34.3 / 37.4
     - 0.22 / 0.24
   * - hold_rise and hold_fall, 3 by 3 points, two clock cycles a transient
     - 172 / 160
     - 78.2 / 86.0
     - 0.45 / 0.54
   * - pulse_high and pulse_low, 3 clock slews, two pulses a transient
     - 61 / 61
     - 27.2 / 25.4
     - 0.45 / 0.42
   * - leakage, 16 states
     - 16 / 16
     - 8.5 / 6.9
     - 0.53 / 0.43

The same command also times a transient of a flip-flop: sg13g2_dfrbp_1, extracted by ``signoff extract``, clocked for 10 ns at the slow corner with 10 fF on Q and Q_N. A deck that runs it six times is compared with one that runs it once, so that the model loading drops out. In the run above one transient took 0.49 s of CPU with a 10 ps largest step, and 0.93 s with 5 ps.

Cost of a DET-FF transient
--------------------------

With the PSP103 models ngspice steps at the largest step that a transient allows for nearly all of its length: the first delay trial of kb_detff_1 printed 1,911 time points for 18.6 ns at 10 ps. The CPU time of a trial is therefore close to its simulated time over its largest step, at about 1 ms of CPU a time point for kb_detff_1, and the characteriser saves time where a step can be longer or a trial shorter without moving a figure. Every trial of a deck runs in one ngspice session, in which the sources and loads are altered in place. The reset that alterparam needs cost about 0.14 s of CPU a trial, measured over eleven trials of 20 ps, against 0.35 s for a whole setup trial with it.

The delay deck runs the lightest load of each slew at a largest step of 10 ps, which a 49 ps output transition needs, and each heavier load at a fortieth of the least output transition at the load before it. A window in which the outputs move lasts the clock's ramp, the flop's wait of 3 ns and 60 ns/pF of load. Against the previous deck, which ran every point at 10 ps and a window of two ramps, no delay moved by more than 0.05%, no transition by more than 0.01%, and no energy by more than 0.76% at either corner. The input capacitance of CLK at the slow corner rose by 2.2% on its falling edge, because the first trial of the session now integrates the same charge as every later one, where after a reset it integrated 2% less.

Each constraint search starts from a bracket that the points searched before it predict. The first point of a job starts from its kind's first bracket. A point whose row before holds both it and the neighbour just searched starts 16 ps either side of the neighbour's result moved as the row before moved (wider where four resolutions are more). Any other point starts around its neighbour's result, a tenth of the change of input ramp between the two points either side, and at least 64 ps. A bracket is doubled at most 8 times, and bisection then starts from the half that holds the boundary, since the middle of a doubled bracket is an end already simulated. A boundary within the resolution of an end of its first bracket is searched once more from a bracket of the same width centred on that end. The nominal delays, which only set the criterion and the waiting time of a trial, are taken once a clock slew.

Bisection stops at 2 ps or 1% of the constraint, whichever is more. A finer search would resolve differences below the 1% within which the rebuilt Liberty is compared, and below the 5 ps by which the trials' 50 ps largest step moves a boundary. The sign-off's arcs check needs less, because it disturbs the cell 30% short of each constraint. A search job now takes 30 to 92 transients, where it took 44 to 134. Against the previous searches, to 1 ps from a 128 ps bracket around the neighbour's result, the constraints moved by at most 15 ps (pulse_low of 2.62 ns at the slowest clock slew and the typical corner, 0.6%). They moved by more than 1% only within 70 ps of zero, where 1% is finer than the resolution of either search, so the committed Liberty and Verilog of kb_detff_1 were rebuilt. With them the sign-off's arcs check passes every kb_detff_1 item but the setup_rising items that signoff/pending holds, and tests/sim/crosscheck.test passes its seven cases.

The following changes were measured at the slow corner and not taken, because each moved a figure by more than 1%:

.. list-table::
   :header-rows: 1

   * - change
     - CPU of the deck with and without the change
     - largest change of a figure
   * - delay deck steps of a twentieth of the transition
     - 99 s against 131 s
     - energy at 300 fF by 2.4%
   * - settling time of 40 ns/pF in place of 60 ns/pF
     - 122 s against 131 s
     - energy at 300 fF by 3.8%
   * - the quiet third clock pulse only at the lightest load of each slew
     - 112 s against 131 s
     - energy at 300 fF by 1.4%
   * - a quiet time of 0.5 ns before each edge in place of 1 ns
     - 96 s against 112 s
     - clock energy by 40%
   * - search trials at a largest step of 100 ps
     - 22 s against 35 s for setup_fall
     - pulse_low by 14 ps (1.2%), setup by 7 ps
