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
   * - characterisation of the three cells, two corners
     - 290
     - 157
     - ``make liberty JOBS=2``
   * - own tests
     - 0.7
     - 0.7
     - ``make unit``
   * - second simulations of the characteriser's figures
     - 10.6
     - 10.6
     - ``make crosscheck``, tests only
   * - signoff kb_central (drawn checks, logic, liberty and arcs of three cells, the cdly bench at two corners)
     - 58.7
     - 30.5
     - ``signoff run signoff/kb_central.toml``

Characterisation
----------------

``make cost`` prints the transients and CPU time of each cell and corner from the results of the last ``make liberty``. After the two-core run above it printed:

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
     - 97.1
     - 0.660
   * - typ_1p20V_25C
     - kb_cdly_1
     - 2
     - 49
     - 21.2
     - 0.433
   * - typ_1p20V_25C
     - kb_cdly_2
     - 2
     - 49
     - 25.8
     - 0.526
   * - slow_1p08V_125C
     - kb_c3_1
     - 4
     - 147
     - 96.8
     - 0.658
   * - slow_1p08V_125C
     - kb_cdly_1
     - 2
     - 49
     - 20.8
     - 0.425
   * - slow_1p08V_125C
     - kb_cdly_2
     - 2
     - 49
     - 27.6
     - 0.564

Each deck runs on one core, so its wall time equals its CPU time to within 0.1 s. The leakage deck of each cell is an operating point and counts no transient, and its CPU time (0.2 to 0.8 s) is included. In all, 490 transients took 4.8 core minutes, and the run took 2 min 37 s of wall time on two cores.

The same command times a transient of a flip-flop: sg13g2_dfrbp_1, extracted by ``signoff extract``, clocked for 10 ns at the slow corner with 10 fF on Q and Q_N. A deck that runs it six times is compared with one that runs it once, so that the model loading drops out. One transient took 0.73 s of CPU with the characteriser's 10 ps largest step, and 1.24 s with 5 ps.

The characterisation line of the whole central group is refilled from that cost and the transients that the DET-FF cells will need at each corner, counted from the plan:

.. list-table::
   :header-rows: 1

   * - part, each corner
     - count
     - transients
   * - delay and power tables of kb_detff_1, kb_detffw_1 and kb_ddc_1, every output and both edges in one transient a grid point
     - 3 x 49
     - 147
   * - setup_rising and hold_falling, both D edges, 3 by 3 slews, 10 transients a search (the two ends and 8 halvings of a 256 ps bracket around the neighbour's result)
     - 3 x 2 x 2 x 9 x 10
     - 1080
   * - min_pulse_width of CLK high and low, 3 clock slews
     - 3 x 2 x 3 x 10
     - 180
   * - total
     -
     - 1407

Two corners give 2,814 transients, which at 0.73 s each take 34.2 core minutes. With the 4.8 core minutes measured for the three cells built, the central group needs about 39 core minutes and, spread over two cores, about 20 minutes of wall time, against the architecture's 30 and 15. The figure is a lower bound, because the DET-FF cells have more devices than the kit's flip-flop and their constraint transients cover at least one clock pulse. The searches are 90% of the DET-FF transients, so they are where transients are shared first (both D edges in one transient, and a narrower bracket once the neighbours agree), before any grid point, corner or check is dropped.
