CI budget
=========

The architecture budgets CI at 57 minutes of wall time on a two-core machine. The lines below were measured on 2026-12-22 from a clean clone, each stage run alone under ``taskset -c 0,1`` with an empty HOME. Stages that do not exist yet keep the architecture's targets.

.. list-table::
   :header-rows: 1

   * - stage
     - core seconds
     - wall seconds
     - run
   * - layout and LEF of kb_c3_1, kb_cdly_1 and kb_cdly_2
     - 1.1
     - 1.1
     - ``make layout lef``
   * - own tests and the outline area stand-in
     - 0.2
     - 0.3
     - ``make unit outline``
   * - signoff kb_central (drawn checks of three cells, the cdly bench at two corners)
     - 31.7
     - 16.6
     - ``signoff run signoff/kb_central.toml``

Extraction runs inside the sign-off command and is counted in its line.
