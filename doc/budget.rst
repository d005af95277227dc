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
     - 1192
     - not measured on two cores
     - ``make liberty JOBS=8``, see below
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

``make cost`` prints the transients and CPU time of each cell and corner from the results of the last ``make liberty``. The figures below come from ``make liberty JOBS=8`` run on 2026-12-22 from an empty build/char in the work tree, on an eight-core machine that other jobs shared, on the netlists of ``signoff extract``. Each deck runs as one process on one core, so its CPU time does not depend on the other jobs. The run took 3 min 59 s of wall time, which is not comparable with the two-core stages above. ``make cost`` then printed:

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
     - 77.5
     - 0.527
   * - typ_1p20V_25C
     - kb_cdly_1
     - 2
     - 49
     - 15.7
     - 0.321
   * - typ_1p20V_25C
     - kb_cdly_2
     - 2
     - 49
     - 23.1
     - 0.471
   * - typ_1p20V_25C
     - kb_detff_1
     - 8
     - 667
     - 459.3
     - 0.689
   * - slow_1p08V_125C
     - kb_c3_1
     - 4
     - 147
     - 78.1
     - 0.531
   * - slow_1p08V_125C
     - kb_cdly_1
     - 2
     - 49
     - 16.9
     - 0.344
   * - slow_1p08V_125C
     - kb_cdly_2
     - 2
     - 49
     - 19.7
     - 0.401
   * - slow_1p08V_125C
     - kb_detff_1
     - 8
     - 673
     - 501.8
     - 0.746

In all, 1,830 transients took 19.9 core minutes. The leakage deck of each of the other cells is a set of operating points and counts no transient, and its CPU time is included. The leakage deck of kb_detff_1 holds each of its sixteen states for 50 ns of transient instead, because an operating point seeded by .nodeset loses the stored state, and these sixteen short transients are counted.

The decks of kb_detff_1 divide as follows:

.. list-table::
   :header-rows: 1

   * - deck
     - transients, typ / slow
     - CPU (s), typ / slow
   * - CLK, delay, transition and energy tables, 49 grid points of three clock pulses
     - 49 / 49
     - 172.3 / 179.7
   * - setup_rise and setup_fall, 3 by 3 points
     - 258 / 260
     - 81.0 / 83.2
   * - hold_rise and hold_fall, 3 by 3 points, two clock pulses a transient
     - 256 / 260
     - 154.7 / 174.0
   * - pulse_high and pulse_low, 3 clock slews, two pulses a transient
     - 88 / 88
     - 44.3 / 57.4
   * - leakage, 16 states
     - 16 / 16
     - 6.9 / 7.5

Each constraint point costs 10 to 18 transients: a nominal run, the two ends of a 128 ps bracket around the neighbour's result, the doublings where a slew step moves the boundary further, and the halvings to 1 ps. The constraint transients run with a largest step of 50 ps, and the delay decks with 10 ps.

The same command times a transient of a flip-flop: sg13g2_dfrbp_1, extracted by ``signoff extract``, clocked for 10 ns at the slow corner with 10 fF on Q and Q_N. A deck that runs it six times is compared with one that runs it once, so that the model loading drops out. In the run above one transient took 0.62 s of CPU with the characteriser's 10 ps largest step, and 0.99 s with 5 ps.

kb_detff_1 took 16.0 core minutes at the two corners, against the 11.4 core minutes that the plan's count gave each DET-FF cell (469 transients a corner at 0.73 s). The CPU time a transient (0.69 and 0.75 s) is close to that estimate, but the cell ran 667 and 673 transients, because each constraint point takes a nominal run and more halvings and doublings than the count assumed. kb_detffw_1 and kb_ddc_1 are not built yet. If each costs what kb_detff_1 measured, the central group needs about 52 core minutes (3.9 for the three cells without a clock, 48.1 for the DET-FF cells), against the architecture's 30, so finding R8 is not met by this count. The hold searches (34% of the CPU time of kb_detff_1) and the delay decks (37%) are where time would be shared first, for example both D edges of a hold in one transient and a settling window set from the nominal delay of each grid point.
