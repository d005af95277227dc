Kibrel SG13G2 cells
===================

The library holds row cells for IHP SG13G2 built from sg13_lv_nmos and sg13_lv_pmos at 1.2 V. Every cell abuts sg13g2_stdcell on the kit's 3.78 um row and 0.48 um CoreSite, and has the supply ports VDD and VSS on Metal1 rails. Port order in the schematics follows the kit, outputs first.

Built cells
-----------

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - function
     - transistors
     - size (um)
   * - kb_c3_1
     - Y A B C
     - three-input Muller C-element: Y rises when A, B and C are 1, falls when all are 0, and holds otherwise
     - 12
     - 3.84 x 3.78
   * - kb_cdly_1
     - X A
     - non-inverting delay stage, drive 1
     - 8
     - 4.32 x 3.78
   * - kb_cdly_2
     - X A
     - non-inverting delay stage, drive 2
     - 10
     - 4.80 x 3.78
   * - kb_detff_1
     - Q QB CLK D
     - dual edge triggered flip-flop: Q takes D at the falling edge of CLK when D at the rising edge agrees, and holds otherwise
     - 52
     - 18.24 x 3.78
   * - kb_detffw_1
     - Q QB W CLK D
     - kb_detff_1 with the warning W, 1 in the low phase after the two samples of D differ
     - 72
     - 26.40 x 3.78
   * - kb_ddc_1
     - Q QB QC W CLK D
     - kb_detffw_1 with the corrected output QC, which takes the complement of its last value on a warning and Q otherwise
     - 114
     - 45.12 x 3.78

kb_c3_1
~~~~~~~

Two series stacks of three devices (PMOS 1.12 um, NMOS 0.74 um) drive the inner node yb, and an inverter of the kit's inv_1 sizes drives Y. A keeper inverter from Y back to yb holds the state when the inputs disagree. Each side of the keeper is two 0.15 um devices in series, because one 0.15 um NMOS against the three-high PMOS stack slowed the fall of Y at the slow corner to about 1 ns in a first schematic run. The stack width was set with benches/sizing/c3_stack.sp (``make sizing``), the schematic at the slow corner (ss, 1.08 V, 125 C) with a 10 fF load:

.. list-table::
   :header-rows: 1

   * - PMOS stack width (um)
     - Y rise (ps)
     - Y fall (ps)
   * - 0.74
     - 211
     - 712
   * - 0.84
     - 213
     - 538
   * - 1.00
     - 215
     - 418
   * - 1.12
     - 217
     - 370

1.12 um is the widest PMOS that the row template's PMOS row holds, and was drawn.

kb_cdly_1 and kb_cdly_2
~~~~~~~~~~~~~~~~~~~~~~~

Four inverters in a chain. The first (0.42 um both) and the last (0.74 um NMOS, 1.12 um PMOS) have 0.13 um gates. The two inner stages (0.42 um NMOS, 1.0 um PMOS) have 0.30 um gates and set the delay. kb_cdly_2 repeats the output inverter, so the two cells differ only in drive. The target is 1.5 times the delay of sg13g2_dlygate4sd1_1 at the same slew and load.

The schematic run benches/sizing/cdly_length.sp (``make sizing``, slow corner, 10 fF, 0.1 ns input ramp) gave the ratio to sg13g2_dlygate4sd1_1 against the inner gate length:

.. list-table::
   :header-rows: 1

   * - inner length (um)
     - 0.13
     - 0.25
     - 0.28
     - 0.30
     - 0.32
   * - delay ratio, schematic
     - 1.00
     - 1.41
     - 1.53
     - 1.61
     - 1.70

``signoff sim signoff/kb_central.toml cdly`` on layouts drawn at 0.28 um and at 0.32 um gave 1.39 and 1.54 after extraction at the slow corner, so 0.30 um was drawn. The bench benches/cdly.sp, run by ``signoff run signoff/kb_central.toml`` on the extracted netlists of both cells and of the kit cell (slope 0.1 ns, load 10 fF, delays averaged over both edges), measured:

.. list-table::
   :header-rows: 1

   * - corner
     - sg13g2_dlygate4sd1_1 (ns)
     - kb_cdly_1 (ns)
     - kb_cdly_2 (ns)
     - ratio 1
     - ratio 2
     - slew ratio at 100 fF, drive 2 over drive 1
   * - typ_1p20V_25C
     - 0.168
     - 0.246
     - 0.254
     - 1.47
     - 1.51
     - 0.52
   * - slow_1p08V_125C
     - 0.258
     - 0.379
     - 0.390
     - 1.47
     - 1.51
     - 0.52

kb_detff_1
~~~~~~~~~~

CLK is buffered into CB (one inverter) and C (two inverters), both at the kit flip-flop's clock widths as far as the row allows. Three transmission-gate latches hold the samples, each a gate pair into an inverter with a weak feedback inverter. The feedback inverters of M and F are 0.15/0.13 um and clocked. Each has a 0.15/0.13 um device in series on either side that turns it off while its latch's gate is open, so D, which is driven by a kit cell, only charges the node and never fights a keeper. The feedback inverter of EB is 0.15 um wide and 0.30 um long and stays static, because EB is written by MB, an inverter of the cell itself:

.. list-table::
   :header-rows: 1

   * - node
     - latch
     - holds during the low phase
   * - M, MB
     - open while CLK is low (PMOS on C, NMOS on CB), 0.44/0.13 um PMOS and 0.38 um NMOS gate, keeper on while CLK is high
     - master of the rising sample
   * - EB, E
     - open while CLK is high (PMOS on CB, NMOS on C), 0.74/0.38 um gate fed from MB
     - D at the rising edge
   * - F, FB
     - open while CLK is high, 0.74/0.38 um gate fed from D, keeper on while CLK is low
     - D at the falling edge

The output stage is a clocked three-input C-element on the node QI (the complement of Q). Its pull-up has PMOS gates on E, F and C and its pull-down NMOS gates on E, F and CE, where CE = NOR(CLK, C). Each stack has two fingers of 1.00/0.64 um devices. The pull-up is enabled once C has fallen and the pull-down once CE has risen, both after F's latch has closed and settled, and both are cut off at the rising edge (C rising, CE falling) before the slave latch moves E. A feedback inverter of 0.15 um by 0.30 um holds QI otherwise, driven through K. Q is driven from QI by an inverter of two fingers (inv_2's size) and QB from K by one finger, so a disturbance on an output pin does not reach the stored node.

The row holds three Metal1 tracks between the diffusions (y = 1.34, 1.71 and 2.08 um), so the widest devices are PMOS 1.00 um and NMOS 0.64 um against the kit flip-flop's 1.12/0.74 um. The layout (layout/cells/kb_detff_1.tcl) places the F latch, the master and slave latches, the CB inverter and the NOR, then the C inverter, the C-element and the output inverters, 52 devices in 28 poly columns of 38 sites. The transmission gates are contacted outside the diffusions: every gate on CB has its contact above the PMOS row and every gate on C below the NMOS row. The master latch's gate and the clocked devices of F's keeper take their phases the other way round, so each of their PMOS and NMOS stands in a column of its own, and each gate crosses the empty row to the clock phase's side. The clocked devices of M's keeper share one column, and its NMOS gate on C reaches C's Metal2 at y = 1.34 um, because contact pads of M and of the keeper's inner node lie on either side of it below the NMOS row. M runs on the middle track (y = 1.71 um) to the MB inverter. CB then runs in Metal2 along the top of the cell at y = 3.26 um and C along the bottom at y = 0.52 um, with no crossing between them. C's Metal1 on that track runs 1.34 um beside the VSS rail, so its lower edge keeps 0.22 um from the rail (M1.e), and only the pads of its Via1 come closer, each over 0.29 um. The narrow transmission gates leave that room by the rails. E, F and CE reach the C-element in Metal3 (y = 2.87, 0.82 and 1.23 um), and QI reaches the output inverters and its keeper in Metal2 at y = 0.865 um. Metal2 and Metal3 keep clear of the rails' via stacks as before. The nodes E, EB, F, FB, C, CB and CE are labelled in the top cell for the benches.

kb_detffw_1
~~~~~~~~~~~

kb_detffw_1 is kb_detff_1 with the warning W, which is asserted in the low phase when the two samples of D differ (the noise-block paper's Section 4). Its ports are those of kb_detff_1 and W:

.. list-table::
   :header-rows: 1

   * - signal
     - function
   * - XB
     - NOT(E·FB + EB·F), a static AOI gate with 0.74/0.44 um devices
   * - X
     - E·FB + EB·F, an inverter of XB, labelled for the benches
   * - Cd
     - NOT CE, so it falls one gate after CE rises at the falling edge, and rises as soon as CLK rises; its NMOS is 0.64 um, so that QC's enable follows the falling edge closely (row tpqc_ns)
   * - W
     - NOR(XB, CLK, Cd), one static gate with 1.00 um PMOS in series and 0.42 um NMOS

W is therefore X while CLK is low and Cd has fallen. It opens after F has settled, because CE rises only after F's latch has closed, and it closes at CLK rising through the NMOS on CLK, before CB falls and so before any latch moves E, EB, F or FB. Taking the enable from CLK rather than from CB gains one inverter delay in the race at the rising edge (row w_close_margin_ps). Cd taken from CE needs one inverter where a delay chain from C would need two. The gate's FB input is a copy of FB made beside it from F (fbw), because the latch's own FB lies at the other end of the cell.

The layout (layout/cells/kb_detffw_1.tcl) is the layout of kb_detff_1 with the warning logic between the slave latch and the CB inverter: the AOI gate, the fbw and X inverters, and the Cd inverter with the NOR gate. E and F reach the AOI gate in Metal3 on the lanes that already run to the C-element, EB and XB in Metal2, and CLK reaches the NOR gate in Metal2 from the CLK pin. The cell is 26.40 by 3.78 um (55 sites, 99.79 um2), 17 sites more than kb_detff_1, and misses its area row (signoff/pending). E, EB, F, FB, X, Cd, C, CB and CE are labelled in the top cell.

``signoff sim signoff/kb_central.toml detff_timing detff_warn`` and ``signoff sim signoff/kb_central.toml detff_race`` at each corner on 2026-12-24 measured kb_detffw_1 on its extracted netlist. The row of sg13g2_dfrbp_1 is from kit_flop in ``signoff sim signoff/kb_central.toml`` on the same day:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - row
   * - CLK falling to W (ns)
     - 0.369
     - 0.568
     - tpw_ns, at most 0.6
   * - CLK falling to Q of kb_detff_1 (ns)
     - 0.306
     - 0.471
     - tpq_ns, at most 0.6
   * - CLK rising to Q of sg13g2_dfrbp_1 (ns)
     - 0.205
     - 0.310
     - kit_tpq_ns, stretch
   * - tpW over tpQ of kb_detff_1
     - 1.20
     - 1.20
     - tpw_le_tpq, at most 1 (missed)
   * - warning closed before E, EB, F or FB moves (ps)
     - 62.5
     - 121.6
     - w_close_margin_ps, least of 30 samples
   * - F settled before the warning opens (ps)
     - 240.6
     - 385.3
     - w_open_margin_ps, least of 30 samples
   * - cases of 42 where Q moves while W = 1
     - 0
     - 0
     - q_steady_under_w

In benches/detff_race.sp, Q and W carry 7.7 fF, about one D input. Both corners' margins are the least of the 30 mismatch samples that ``signoff sim signoff/kb_central.toml detff_race`` ran at each corner on 2026-12-24. The function table rows of kb_detffw_1 (table_wq1 to table_wq7 and table_w1 to table_w7) pass at both corners in ``signoff sim signoff/kb_central.toml detff_drive_setup detff_table`` on 2026-12-24. With Cd cut inside the cell (tests/faults/cd_cut.patch), the gate's floating input holds W at 0, so the faults check sees w_open_margin_ps fail. W rises later than Q because it waits for Cd, which falls one gate after CE, and then rises through three PMOS in series.

kb_ddc_1
~~~~~~~~

kb_ddc_1 is kb_detffw_1 with the corrected output QC (the noise-block paper's Section 4). Its ports are those of kb_detffw_1 and QC. At each falling-edge evaluation QC takes the complement of its previous value on a warning and Q otherwise, so over a late transition it gives D at the falling edge. Over two late transitions in a row it gives each new value, where the paper's Q XOR WH repeats the stale one in the second cycle, because Q never took the first. The added signals are:

.. list-table::
   :header-rows: 1

   * - signal
     - function
   * - EN
     - NOR(CLK, Cd), the enable of W, in two parallel gates of 1.00/0.80 um PMOS in series and 0.42 um NMOS
   * - ENB
     - NOT EN, 1.00/0.64 um
   * - WH
     - X held from one warning window to the next: a transmission gate open while EN is high, the inverter WHB and a keeper that EN turns off while the gate is open, labelled for the benches
   * - S, SS
     - S is QC taken through a transmission gate of the least width (0.15/0.13 um) while EN is low and held by a keeper that the enable turns off while the gate is open, SS = NOT S
   * - xbc
     - NOT X beside QC's mux
   * - QM
     - X ? SS : E, two transmission gates
   * - A, QC
     - A = NOT QM through a clocked inverter open while EN is high, held by a keeper on QC that the enable turns off, and QC = NOT A at 1.00/0.64 um

QC changes only while EN is high, from Cd falling to CLK rising, and S then holds QC's last value. On a warning X is 1 and QM is SS, so QC becomes the complement of its last value. Otherwise QM is E, which equals F and so the value that Q takes at the same falling edge. The mux reads X and E rather than WH and Q because both have settled when EN rises, and X equals WH whenever the QC latch is open, so QC moves once. At the rising edge EN falls one gate after CLK and closes the QC latch before E, F or X move. S opens at the same time, and a change of S reaches A only through S's inverter, the mux and the clocked inverter, which is longer than the inverter by which ENB lags EN. The keepers of WH, S and A are turned off by the enable while their gate is open. A plain 0.15/0.30 um keeper held WH and A against their transmission gates for about 0.3 ns at tt in the first schematic runs, so that QC settled after the next rising edge. On S it fought QC's driver through the open gate for the whole high phase: at ss S stayed at 0.61 V, 26.6 uA of QC's 35 uA went into the keeper, and QC read 0.915 to 0.919 V (85% of VDD) just before the next falling edge, on a copy of benches/detff_warn.sp with current probes on 2026-12-23. The cell has 114 devices.

tests/cases/sim/ddc_sequence.sp, run by tests/ddc_sequence.test (``tclsh tests/all.tcl``), checks the function on 21 cycles of 1.6 ns with CLK high for 0.8 ns. D changes on time 0.4 ns before a rising edge, late 0.3 ns after a rising edge or 0.2 ns before a falling edge, and in two and three late transitions in a row in both directions, and each output drives the D input of another kb_ddc_1. Every cycle is checked for Q, W and QC just before the next rising edge and for QC just before the next falling edge, and QC's settling time is its last crossing of 50% after the falling edge. On 2026-12-23, with the keepers of M and F still static (on 2026-12-24 the test passed in ``tclsh tests/all.tcl`` on the schematic with a 0.15/0.30 um PMOS in the master gate and 0.15/0.30 um keepers of M and F, and its settling times were not read again):

.. list-table::
   :header-rows: 1

   * - netlist
     - tt: cycles wrong, QC settled (ns)
     - ss: cycles wrong, QC settled (ns)
   * - schematic
     - 0 of 19, 0.42
     - 0 of 19, 0.64
   * - schematic with QC = Q XOR WH on a warning
     - cycles 9, 13 and 16, the second of two or three late transitions in a row
     - not run
   * - extracted by ``signoff extract``, 89-site layout with S's keeper not gated
     - 0 of 19, 0.57
     - 14 of 19, QC settles after the next rising edge

With the low phase stretched to 1.6 ns the extracted cell at ss gets every cycle right, and QC settles 0.89 ns after the falling edge, within row tpqc_ns but after the end of a 0.8 ns low phase. EN rises 0.59 to 0.61 ns after the falling edge, ENB 0.68 to 0.70 ns, A 0.71 to 0.79 ns and QC 0.81 to 0.89 ns, so the two stages after the enable take about 0.28 ns. QC then settles in the next high phase, where its keeper completes the move, and stays correct to the next falling edge. The row is measured by benches/detff_warn.sp on the block's clock (QC of kb_ddc_1 beside the flip-flops, below).

The layout (layout/cells/kb_ddc_1.tcl) is that of kb_detffw_1 with the two halves of the EN gate beside the W gate, 6 sites, and the latches, QC's mux and the ENB and xbc inverters, 34 devices in 33 sites, at the right end. EN reaches them in Metal3 at y = 2.80 um, X at y = 3.28 um and E at y = 1.23 um, and E's Metal3 lane from the AOI gate to the C-element runs at y = 2.17 um, so that X and EN pass above it. In the latches every gate on EN has its contact above the PMOS row and every gate on ENB below the NMOS row, so EN runs in Metal2 along the top of the latches and ENB along the bottom, as CB and C do in kb_detff_1. A clocked device whose column partner would need the other phase stands in a column of its own, and its gate crosses the empty row. The cell is 45.12 by 3.78 um (94 sites, 170.55 um2), 39 sites more than kb_detffw_1, and misses its area row (signoff/pending). E, EB, F, FB, X, Cd, WH, C, CB and CE are labelled in the top cell. The drc, lvs, pex, lef, abutment and original checks of ``signoff run signoff/kb_central.toml`` pass kb_ddc_1 on 2026-12-24.

Sizing of the DET-FF
~~~~~~~~~~~~~~~~~~~~

The revised kb_detff_1 enables the C-element's pull-up by C and its pull-down by CE = NOR(CLK, C), and has 52 devices in 27 poly columns. Its widths were set with benches/sizing/detff_stage.sp (``make sizing``), the schematic at the slow corner (ss, 1.08 V, 125 C). CLK and D are ramps of 0.0966 ns from 20% to 80%, and Q drives the D input of a second cell of the same variant. Every variant but drawn has the clock chain, the NOR, each stack finger and QB's inverter at 1.12/0.74 um. Every variant has the clocked keepers of M and F at 0.15/0.13 um and the static keepers of EB and QI at 0.15/0.30 um. The drawn variant has the widths of spice/kb_detff_1.spice. Its row holds three Metal1 tracks between the diffusions, which limits the PMOS to 1.00 um and the NMOS to 0.64 um, and the transmission gates are contacted above and below the diffusions, which limits them to 0.74/0.38 um. ``make sizing`` first compares the drawn column with that netlist device by device (benches/sizing/variant.tcl) and stops on any difference in nodes, model, width, length or fingers:

.. list-table::
   :header-rows: 1

   * - variant
     - widths (PMOS/NMOS, um)
   * - e1
     - one finger in each stack and in Q's inverter, 0.42/0.42 master, slave and F gates, 0.50/0.42 master, E and FB inverters, 0.42/0.42 K inverter
   * - e24
     - as e1 with two fingers in each stack, 0.84/0.74 slave and F gates and 1.12/0.74 master and E inverters
   * - revised
     - as e24 with two fingers in Q's inverter (inv_2's size)
   * - fb_wider
     - revised with a 1.12/0.74 FB inverter
   * - k_narrower
     - revised with a 0.30/0.30 K inverter
   * - master_wider
     - revised with a 0.84/0.74 master gate
   * - nor_narrower
     - revised with a 0.42 um NMOS on C in the NOR
   * - f_gate_narrower
     - revised with a 0.42/0.42 F gate
   * - slave_p_narrower
     - revised with a 0.60 um PMOS in the slave gate
   * - drawn
     - two fingers in each stack and in Q's inverter, 1.00/0.64 clock chain, NOR, E inverter, stacks and output inverters, 0.44/0.38 master gate, 0.74/0.38 slave and F gates and MB inverter, 0.50/0.42 FB inverter, 0.42/0.64 K inverter

CLK to Q runs from CLK falling to Q, at 50%. The least CLK high time is found by halving a bracket of 512 ps 8 times, and a step passes when Q takes the new value within 1.1 times its delay and still holds it 1.6 ns after the falling edge. For the falling-edge margins D changes in the high phase at F's own setup point, and F counts as settled 1.1 times the open latch's delay from D to FB after that change. The pull-up margin runs from there to C falling and the pull-down margin to CE rising. The cut-off margin runs from the later of C rising and CE falling to the first move of E or EB at the rising edge, and the next column to E alone. The stacks see E and not EB, so the margin to E alone is the one that the specification's row ce_cut_margin_ps holds. EB moves about 100 ps before E, through the slave gate's PMOS once CB falls. CLK to QB is the slower of its two edges. Every figure is in ps, from ``make sizing`` on 2026-12-24. The drawn variant takes 28 columns, because the master gate's PMOS and NMOS stand in columns of their own. The search for the least high time storing 1 did not close in its bracket for e24, revised, k_narrower, master_wider and nor_narrower:

.. list-table::
   :header-rows: 1

   * - variant
     - columns
     - CLK to Q rise
     - CLK to Q fall
     - least high, storing 1
     - least high, storing 0
     - pull-up margin
     - pull-down margin
     - cut-off to E or EB
     - cut-off to E
     - CLK to QB
   * - e1
     - 23
     - 392
     - 473
     - 166
     - 394
     - 56
     - 53
     - 46
     - 135
     - 559
   * - e24
     - 26
     - 391
     - 350
     - not closed
     - 180
     - 75
     - 79
     - 9
     - 108
     - 476
   * - revised
     - 27
     - 400
     - 372
     - not closed
     - 178
     - 75
     - 79
     - 8
     - 108
     - 509
   * - fb_wider
     - 27
     - 399
     - 372
     - 170
     - 180
     - 75
     - 81
     - 9
     - 108
     - 508
   * - k_narrower
     - 27
     - 397
     - 368
     - not closed
     - 178
     - 75
     - 79
     - 8
     - 108
     - 536
   * - master_wider
     - 27
     - 413
     - 386
     - not closed
     - 182
     - 82
     - 81
     - 7
     - 107
     - 514
   * - nor_narrower
     - 27
     - 390
     - 368
     - not closed
     - 180
     - 73
     - 71
     - 11
     - 111
     - 499
   * - f_gate_narrower
     - 27
     - 389
     - 363
     - 224
     - 182
     - 58
     - 64
     - 10
     - 112
     - 501
   * - slave_p_narrower
     - 27
     - 398
     - 369
     - 174
     - 210
     - 74
     - 77
     - 26
     - 118
     - 507
   * - drawn
     - 28
     - 403
     - 381
     - 182
     - 222
     - 74
     - 69
     - 33
     - 152
     - 517

The revised widths were chosen because no change gains in CLK to Q or the least high time without losing in another column. The drawn variant is what the three-track row allows. Against the 1.12/0.74 um revised variant it is 3 ps slower to a rising Q and 9 ps slower to a falling Q, needs 44 ps more high time to store 0 and has 1 ps less pull-up and 10 ps less pull-down margin, while its cut-off margins are 25 ps (to E or EB) and 44 ps (to E alone) longer. Its search for the least high time storing 1 closes at 182 ps, where that of the revised variant does not close. The second finger of Q's inverter is slower than one finger under this light load (400/372 against 391/350 ps), and is kept for its drive at heavier loads, which this deck does not set.

Area beside the kit
~~~~~~~~~~~~~~~~~~~

Sizes are the LEF outlines written by ``make lef`` and reported as CELL.area_um2 by the lvs check of ``signoff run signoff/kb_central.toml``, both on 2026-12-24. The kit has no C-element, so kb_c3_1 is set beside the kit cells of the same transistor count.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - kit cell
     - kit area (um2)
     - ratio
   * - kb_c3_1
     - 14.52
     - sg13g2_mux2_1 (12 transistors)
     - 18.14
     - 0.80
   * - kb_c3_1
     - 14.52
     - sg13g2_xor2_1 (10 transistors)
     - 14.52
     - 1.00
   * - kb_cdly_1
     - 16.33
     - sg13g2_dlygate4sd1_1
     - 14.52
     - 1.13
   * - kb_cdly_2
     - 18.14
     - sg13g2_dlygate4sd1_1
     - 14.52
     - 1.25
   * - kb_detff_1
     - 68.95
     - sg13g2_dfrbp_1
     - 52.62
     - 1.31
   * - kb_detffw_1
     - 99.79
     - sg13g2_dfrbp_1
     - 52.62
     - 1.90
   * - kb_ddc_1
     - 170.55
     - sg13g2_dfrbp_1
     - 52.62
     - 3.24

kb_cdly_1 has the outline of sg13g2_dlygate4sd3_1, the kit's own long-channel delay gate. Its extra width over sg13g2_dlygate4sd1_1 is the diffusion break between the second and third stages, which the layout needs because each inner node must reach the next gate without crossing another output's Metal1.

kb_detff_1 beside the kit flip-flop and the ET-FF combination
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

kb_detff_1 is compared with sg13g2_dfrbp_1, the nearest kit flip-flop, and with the "combination of ET-FF" of the noise-block paper (Section 3, Table 2), which gives the function of kb_detff_1 with kit cells. The combination is a bench-level netlist of extracted kit cells, not a cell of the library. A rising-edge sg13g2_dfrbp_1 takes D as r, sg13g2_xor2_1 compares r with D, and sg13g2_mux2_1 passes D where the two agree and Q where they differ. A second sg13g2_dfrbp_1 stores the mux output at the falling edge. The kit has no flip-flop on the falling edge, so that flip-flop is clocked through sg13g2_inv_1. Both resets are tied to VDD. The comparator selects in the mux because a mux that chose between the two samples by CLK would make a double-edge flip-flop, which the paper sets apart from the DET-FF (Section 2) and which samples a pulse in place of blocking it. benches/etff_table.sp, benches/detff_table.sp with the combination in place of kb_detff_1, gives the Q of kb_detff_1 in all seven rows of Table 1 at both corners, and char/detff_compare.tcl fails if any row differs by more than a tenth of VDD.

Setup, hold, least high time and CLK to Q come from benches/detff_timing.sp for kb_detff_1, from benches/etff_timing.sp for the combination and from benches/kit_flop.sp for sg13g2_dfrbp_1 at its rising edge, all with 0.0966 ns edges and one kb_detff_1 D input as load. benches/etff_timing.sp is benches/detff_timing.sp with the devices under test changed and the high-time bracket widened to 1024 ps in 4 ps steps, because the combination's high time spans the rising flip-flop's CLK to Q, the XOR, the mux and the falling flip-flop's setup. tests/detff_compare.test fails if the two decks differ anywhere but in comments, devices and the pass ends of the search brackets, and holds benches/etff_table.sp to benches/detff_table.sp in the same way. The least high time of sg13g2_dfrbp_1 comes from benches/kit_flop_width.sp, which is kit_flop.sp with a third search, for the CLK high time of both events, by the same criterion. char/detff_compare.tcl fails unless it prints the same setup, hold and CLK to Q as kit_flop.sp.

Energy and leakage come from char/flop_energy.tcl, which runs the three designs in one deck at each corner, each with its own supply, CLK and D sources and its own load (a kb_detff_1 D input clocked from a separate source). The cycle is 3.5 ns with CLK high for 1 ns, and D changes 1.3 ns before each rising edge, inside every design's setup and hold. After two cycles that store 0, eight cycles store 1 1 0 0 1 0 0 0, so Q changes four times, and the helper fails unless every design holds each value. The energy a cycle is the supply energy of those eight cycles over eight, leakage included (under 0.03 fJ). The input energy is the charge that the ideal CLK and D sources drive into the design's pins, times VDD. Leakage is the mean power that every source of the design delivers over the last 200 ns of a 1 us hold of each stored state, with CLK low and D equal to Q. Both runs integrate by Gear's method, because the trapezoidal rule rings by about 2 uA once the circuit is quiet, which leaves nanowatts in a 200 ns average. The energy-delay product is the energy a cycle times CLK to Q.

The least period of kb_detff_1 and of the combination is the formula tcw + tsu + max(th, tpQ) of their own figures, because the high phase must carry the rising sample into the stored value and the low phase must carry Q to the next stage's setup. That of sg13g2_dfrbp_1 is tsu + tpQ. The shift chain of benches/detff_period.sp measures the least period of kb_detff_1 by simulation, at the high time that it finds itself (``signoff sim signoff/kb_central.toml detff_period`` at each corner on 2026-12-24, Shift-chain period below).

The setup, hold, least high time and CLK to Q of kb_detff_1 and its last row are from ``signoff sim signoff/kb_central.toml detff_timing detff_warn`` at each corner on 2026-12-24, and its least period by formula is made of them. The figures of sg13g2_dfrbp_1 and of the combination but their last row, and the energy, energy-delay and leakage rows of kb_detff_1, are from ``make detff_compare`` on 2026-12-24, on the kb_detff_1 with a 0.15/0.30 um PMOS in the master gate and 0.15/0.30 um keepers of M and F. That target runs ``signoff sim signoff/kb_central.toml detff_timing kit_flop kit_flop_width etff_timing detff_table etff_table`` and then ``tclsh char/detff_compare.tcl``, which reads the six benches' run logs and runs the decks of char/flop_energy.tcl. The last row of the two other designs is from kit_flop and etff_timing in ``signoff sim signoff/kb_central.toml`` at each corner on the same day, which gave the same setup, hold, least high time and CLK to Q. The area of kb_detff_1 is its LEF outline and that of the kit cells the kit's LEF, summed over the five cells of the combination. CLK to Q is the slower of Q's two edges.

.. list-table::
   :header-rows: 1

   * - figure
     - kb_detff_1 tt
     - sg13g2_dfrbp_1 tt
     - combination tt
     - kb_detff_1 ss
     - sg13g2_dfrbp_1 ss
     - combination ss
   * - area (um2)
     - 68.95
     - 52.62
     - 143.34
     - 68.95
     - 52.62
     - 143.34
   * - setup (ns)
     - 0.020
     - 0.164
     - 0.124
     - 0.022
     - 0.276
     - 0.212
   * - hold (ns)
     - 0.050
     - -0.022
     - -0.072
     - 0.076
     - -0.012
     - -0.096
   * - least high time (ns)
     - 0.176
     - 0.128
     - 0.504
     - 0.244
     - 0.182
     - 0.824
   * - CLK to Q (ns)
     - 0.306
     - 0.205
     - 0.235
     - 0.471
     - 0.310
     - 0.357
   * - least period by formula (ns)
     - 0.502
     - 0.369
     - 0.863
     - 0.737
     - 0.586
     - 1.393
   * - least period of the shift chain, benches/detff_period.sp (ns)
     - 0.5185
     - 
     - 
     - 0.8115
     - 
     - 
   * - energy a cycle (fJ)
     - 69.4
     - 43.3
     - 117.0
     - 55.5
     - 35.1
     - 94.4
   * - energy-delay product (fJ ns)
     - 21.3
     - 8.88
     - 27.5
     - 26.2
     - 10.9
     - 33.7
   * - CLK and D input energy a cycle (fJ)
     - 15.5
     - 5.65
     - 14.0
     - 12.2
     - 4.42
     - 10.9
   * - leakage holding 1 (nW)
     - 0.746
     - 0.599
     - 1.716
     - 3.219
     - 2.895
     - 8.136
   * - leakage holding 0 (nW)
     - 0.828
     - 0.468
     - 1.394
     - 3.195
     - 2.350
     - 6.149
   * - energy of a cycle in which Q toggles, timing benches (fJ)
     - 95.0
     - 64.4
     - 182.0
     - 75.5
     - 52.0
     - 146.7

The last row is the timing benches' own figure, the supply energy of a 3.5 ns cycle in which Q toggles, mean of up and down, less leakage. Against the combination, kb_detff_1 takes 0.58 times the period at tt (0.53 at ss) and 0.48 times the area, and in the rows of ``make detff_compare`` 0.59 times the energy a cycle, 0.77 times the energy-delay product and about half the leakage. Its CLK to Q is 0.07 ns (tt) and 0.11 ns (ss) longer than the combination's, whose Q comes from a kit flip-flop one inverter after CLK falls. Against sg13g2_dfrbp_1, which does not block a pulse, kb_detff_1 takes 1.60 times the energy a cycle at tt and 2.7 times the input energy. The paper's Table 2, at 0.18 um, has the redesigned DET-FF at 0.76 times the energy-delay product of its combination.

The same bench on the schematic (``signoff sim signoff/kb_central.toml detff_timing --schematic`` on 2026-12-24) gives CLK to Q of 0.265 ns at tt and 0.403 ns at ss, so extraction adds 16% at tt and 17% at ss to the drawn cell's CLK to Q. How the added delay divides among the nets was not measured. C and CB run along the latches in Metal2, and CE runs to the C-element in Metal3 across the C inverter. The first drawn cell, with 1.370 ns at ss, was slowed by three 0.50 um PMOS in series against a 0.60 um keeper and by a CEB-gated pull-up behind a chain of minimum-size clock stages. The setup to the rising edge is short, because only the master latch must have taken D when CLK rises, and the cell's noise blocking needs D stable through the high phase as well (the least high time plus the hold).

tests/sim/detff_compare.test (``make crosscheck``) compares two of these figures with figures found another way. Its run on 2026-12-24 printed:

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - char/flop_energy.tcl
     - found another way
     - bound
   * - combination energy a cycle (fJ)
     - tt
     - 117.024
     - 117.005, a plain deck with a PULSE clock, the trapezoidal rule and ngspice's own integral over the same eight cycles
     - 5%
   * - combination leakage holding 1 and 0 (nW)
     - tt
     - 1.716, 1.394
     - 1.754, 1.501, the sum of the kit Liberty's leakage_power of the five cells, each in the state it holds
     - 15%

The two leakage states lie 23% apart, so swapped states fail. The least periods are formulas of the measured figures and have no second simulation.

Pulse sweep of kb_detffw_1
~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/detff_pulse.sp drives the extracted kb_detffw_1 with rectangular pulses on D and with D changes early in the high phase, and gives the rows pulse_misclassified, pulse_high_misclassified, early_return_w and early_held_w. It searches tsu, th and tcw on kb_detffw_1 itself, by the criteria of the timing figures, because the sum that divides blocked from sampled pulses must be that of the cell under test. A fourth search finds how far ahead of the falling edge D must return for F to take the return with W low (the return lead). The hold does not give that point, because a rising D that comes back after the return lead but ahead of the hold still leaves F halfway when CLK falls, and W rises. CLK and D have 0.0186 ns edges (20% to 80%), so that the narrowest pulse is flat at VDD, and Q and W each carry 8 fF.

Each pulse starts tsu ahead of the rising edge of a CLK pulse that is high for tcw, and its width steps from 0.5 to 1.5 times tsu + th + tcw in 41 widths, high pulses from Q = 0 and low pulses from Q = 1. A pulse is blocked where W is high late in the next low phase and Q keeps its value, and sampled where W stays low and Q takes the pulse's value. Widths 0 to 17, counted from the narrowest, must be blocked and widths 23 to 40 sampled, and widths 18 to 22, within two steps of the sum, are not judged. Every misclassified width is printed in the bench's log. The early changes start 0, 1/4, 1/2, 3/4 and 1 times tcw after the rising edge of a CLK pulse high for 3 tcw, in both directions. In a return case D comes back three steps ahead of the earlier of the falling edge and the return lead, and in a held case it stays until 0.4 ns after the falling edge. early_return_w is the highest W of any return case over the next low phase, and early_held_w the lowest settled W of any held case, taken as 0 where Q moved. Both are fractions of VDD.

Each corner is one ngspice process of 88 transients and takes about 3 minutes of CPU. ``signoff sim signoff/kb_central.toml detff_pulse`` on 2026-12-24 gave:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - row
   * - tsu, kb_detffw_1 (ns)
     - 0.006
     - 0.012
     - 
   * - th, kb_detffw_1 (ns)
     - 0.026
     - 0.040
     - 
   * - tcw, kb_detffw_1 (ns)
     - 0.228
     - 0.331
     - 
   * - tsu + th + tcw (ns)
     - 0.260
     - 0.383
     - 
   * - return lead (ns)
     - 0.033
     - 0.056
     - 
   * - misclassified widths
     - 33
     - 34
     - pulse_misclassified, at most 0 (missed)
   * - misclassified high pulses
     - 0
     - 0
     - pulse_high_misclassified, at most 0
   * - early_return_w
     - 1.001
     - 1.000
     - at most 0.1 (missed)
   * - early_held_w
     - 0
     - 0
     - at least 0.9 (missed)

Every high pulse is classified as it must be at both corners, and every misclassified width is a low pulse. The low pulses of widths 0 to 14 at tt and 0 to 15 at ss pass with W = 0 and Q unchanged, so they are neither blocked nor sampled, and those of widths 23 to 40 are blocked where they must be sampled. The setup search runs with CLK high for 1 ns and the high time search with D 0.6 ns early, and for a falling D the two limits do not add up.

Both early rows are missed at both corners by one case, a rising D that crosses 50% together with CLK. That change lies inside the rising edge's setup window, because the bench's own search puts the setup of a rising D at -0.035 ns at tt and -0.057 ns at ss, so E takes it. Where D returns before the falling edge, W then peaks at 1.0009 of VDD at tt and 0.9996 at ss, and where D stays, Q moves and W stays at 0. Every later offset meets both rows, with W under 0.0096 of VDD after a return and above 0.98 of VDD after a held change, Q kept.

The same bench on the schematic with a 0.15/0.30 um PMOS in the master gate and 0.15/0.30 um keepers of M and F (``signoff sim signoff/kb_central.toml detff_pulse --schematic`` on 2026-12-24) misclassified 41 widths at each corner, every high pulse outside the guard band and the low pulses of widths 13 to 17, and met both early rows at both corners (early_return_w below 0.007, early_held_w at least 0.996). On that schematic the narrow low pulses were blocked as they must be, and those of widths 13 and 14 were sampled.

QC of kb_ddc_1 beside the flip-flops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/detff_warn.sp runs kb_ddc_1 in the transient of kb_detffw_1's warning sweep, on a clock and a D of its own. The clock is that of block/central, high for 0.6 ns and low for 1.5 ns with 0.0966 ns edges, so a QC within row tpqc_ns settles ahead of the next rising edge. QC drives one kb_detff_1 D input, the load of detff_timing and kit_flop. From cycle 2, fifteen cycles of D give the cases below, each change placed against CLK at 50%.

.. list-table::
   :header-rows: 1

   * - sequence cycles
     - change of D
     - intended value
   * - 0 and 1
     - late, 0.2 ns after the rising edge, up then down
     - D at the falling edge
   * - 2
     - on time, 0.4 ns ahead of the rising edge, up
     - D at the rising edge
   * - 3 and 4, then 5 to 7
     - late, down then up 0.2 ns after the rising edge, then down, up and down 0.2 ns ahead of the falling edge
     - D at the falling edge
   * - 9 and 11
     - early, 0.2 ns after the rising edge, up in 9 and down in 11, with D at the rising edge equal to the value before
     - D at the rising edge
   * - 13
     - on time up, then early down 0.2 ns after the rising edge
     - D at the rising edge, a new value

In every cycle from cycle 1 to the end of the sequence, QC must take the complement of its value at the falling edge where W rose above 50% in the low phase, and Q otherwise, and it may cross 50% only ahead of the next rising edge. Q and QC are read 0.1 ns ahead of the next edge, before the clock's ramp starts, and a level more than 10% of VDD from both rails fails the cycle.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - tpqc_ns
     - the latest last 50% crossing of QC after a falling edge, over all cycles
   * - qc_hold
     - 1 where every cycle keeps the rule above, else 0
   * - qc_consecutive
     - 1 where QC is decided, equal to the intended value and steady through the next high phase after every late change of the sequence, else 0
   * - qc_early_same_misses
     - the early changes of cycles 9 and 11 after which QC is not the intended value, printed only where W and Q follow the function table in every cycle of the sequence
   * - qc_early_differs_misses
     - the same for cycle 13

``signoff sim signoff/kb_central.toml detff_timing detff_warn`` at each corner on 2026-12-24 measured the extracted kb_ddc_1 of 94 sites (45.12 by 3.78 um) and kb_detff_1. The row of sg13g2_dfrbp_1 is from kit_flop in ``signoff sim signoff/kb_central.toml`` on the same day:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - row
   * - CLK falling to QC settled, kb_ddc_1 (ns)
     - 0.562
     - 0.881
     - tpqc_ns, at most 0.9
   * - CLK falling to Q, kb_detff_1 (ns)
     - 0.306
     - 0.471
     - tpq_ns, at most 0.6
   * - CLK rising to Q, sg13g2_dfrbp_1 (ns)
     - 0.205
     - 0.310
     - kit_tpq_ns, stretch
   * - tpQC over tpQ of kb_detff_1
     - 1.84
     - 1.87
     - 
   * - QC kept through the next high phase
     - 1
     - 1
     - qc_hold, at least 1
   * - QC over late changes in a row
     - 1
     - 1
     - qc_consecutive, at least 1
   * - early changes to the value before, QC wrong
     - 2 of 2
     - 2 of 2
     - listed miss
   * - early change to a new value, QC wrong
     - 0 of 1
     - 0 of 1
     - 

QC takes the intended value after every late change at both corners, and at ss it crosses 50% for the last time 0.79 to 0.88 ns after the falling edge. On the 91-site cell at ss on 2026-12-23, EN rose 0.59 to 0.61 ns, ENB fell 0.69 to 0.71 ns and A crossed 0.71 to 0.81 ns after the falling edge. 0.1 ns ahead of the next falling edge QC's 1 reads 1.044 to 1.046 V (97% of VDD) at ss and 1.197 to 1.199 V at tt, and VDD where it takes 1 a second time. The 3% left at ss is the dip that the load's D input causes after the rising edge, from which QC recovers. The 89-site cell, whose S keeper was not gated, read 0.915 to 0.919 V (85%) at ss and missed qc_hold and qc_consecutive there. Gating the keeper added two devices and two sites, and the load of the new clocked devices on EN and ENB added 6 ps to tpqc_ns at ss, which the S pass gate at the least width partly took back. On the schematic with a 0.15/0.30 um PMOS in the master gate and 0.15/0.30 um keepers of M and F (``--schematic``, 2026-12-24), tpqc_ns at ss was 0.594 ns and QC's 1 read 1.069 to 1.072 V.

An early change whose intended value (D at the rising edge) equals the value before leaves E and F as a late change does, so W rises and QC takes the complement, which is wrong. E and F cannot tell the two apart, so this is a listed miss of the circuit's principle. The bench prints each such cycle as a "kb_ddc_1 miss" line and counts them in qc_early_same_misses, which no row binds, and signoff/pending lists it as miss:qc_early_same. An early change to a new value is corrected, because the complement of the value before is the new value.

The changes of the sequence lie clear of F's aperture at the falling edge. A trial with kb_ddc_1 on the sweep's D, on the schematic at ss, found a change 0.09 ns ahead of the falling edge that left F near half VDD for about 0.7 ns, and QC then settled 0.895 ns after the edge. With the sweep's own clock (0.8 ns low), QC of the extracted cell at ss settled up to 0.883 ns after the falling edge, after the next rising edge in every cycle where it changed, which is why kb_ddc_1 runs on the block's clock. The bench takes 4 min 7 s at tt and 4 min 25 s at ss on one core with kb_ddc_1 and its load, against 1 min 48 s at tt without them.

Shift-chain period
~~~~~~~~~~~~~~~~~~

benches/detff_period.sp clocks five extracted kb_detff_1 in a shift chain, each Q loaded by the next stage's D and the last by a sixth cell. CLK is high for the least high time, which the deck finds by detff_timing's search on a pair of cells of its own that stays still while the chain runs. Six pulses of 0.6 ns with D at 0 first set every stage to 0 from any power-up state. D of the first stage then takes the pattern 1 0 0 0 1 0 0 1 1 0 1 0, one bit a cycle, in the middle of each low phase. A run passes when CLK ran at the period and high time asked for, D held each bit at both edges of its cycle, and each stage k held 0 at rising edges 0 to k - 1 and bit n at rising edge n + k, all read at VDD/2. The low phase is bisected from 0.2 to 1.48 ns in nine steps (2.5 ps). Both ends are run first, and the deck prints no period where the short end passes, the long end fails, the result lies at an end or a transient stops short. tests/period.test runs the deck on a stand-in cell of switches and delay lines. The high time must follow whichever stored value needs the longer pulse, and the low phase must grow with the stand-in's CLK to Q. A limit just inside either end of the bracket must be found, and one just past either end must print no period. So must each stage checked a cycle early or a cycle late, a sixth cell inserted after stage 2, a wrong bit on D, a missing D source or stage, a CLK 10 ps wider than asked for and a transient that stops short.

The formula's period is tcw + tsu + max(th, tpQ, tpW), with tcw, tsu, th and tpQ of kb_detff_1 (detff_timing) and tpW of kb_detffw_1 (detff_warn). The chain's least period from ``signoff sim signoff/kb_central.toml detff_period`` at each corner on 2026-12-24 is set against the formula, whose figures come from ``signoff sim signoff/kb_central.toml detff_timing detff_warn`` at each corner on the same day:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - high time found by the deck (ns)
     - 0.176
     - 0.244
   * - least low phase of the chain (ns)
     - 0.3425
     - 0.5675
   * - least period of the chain (ns)
     - 0.5185
     - 0.8115
   * - tcw, tsu, th, tpQ, tpW (ns)
     - 0.176, 0.020, 0.050, 0.306, 0.369
     - 0.244, 0.022, 0.076, 0.471, 0.568
   * - tcw + tsu + tpQ (ns)
     - 0.502
     - 0.737
   * - tcw + tsu + max(th, tpQ, tpW) (ns)
     - 0.565
     - 0.834
   * - chain over formula (goal period_agreement, 0.95 to 1.05)
     - 0.918 (missed)
     - 0.973

At both corners the deck's high time equals detff_timing's tcw. The chain's low phase exceeds tpQ + tsu by 16 ps at tt and 74 ps at ss. Held at its least high time, a stage gives Q up to 10% later than its nominal delay, and a stage whose D arrives near its setup time gives it later still, so each stage hands the next a later D. In the runs of 2026-12-23 just under the limit a later stage was the first to lose a bit (the third at tt, the fifth at ss) while the first two still passed. The first stage, whose D changes half a low phase ahead of the edge, shows no such delay.

The period is steep in the high time near tcw, and less so in the time step. The deck that ``signoff sim`` wrote on 2026-12-23, when the keepers of M and F were still static, run again under ngspice that day with one setting changed, gave (over the formula of that day, 0.601 ns at tt and 0.874 ns at ss):

.. list-table::
   :header-rows: 1

   * - run
     - high time (ns)
     - least period (ns)
     - over the formula
   * - tt, as the bench
     - 0.172
     - 0.567
     - 0.943
   * - tt, high time set to detff_timing's 0.174 ns
     - 0.174
     - 0.5315
     - 0.884
   * - tt, chain runs stepping at most 10 ps in place of 20 ps
     - 0.172
     - 0.5595
     - 0.930
   * - tt, chain runs stepping at most 5 ps
     - 0.172
     - 0.562
     - 0.934
   * - tt, every run stepping at most 5 ps
     - 0.174
     - 0.5315
     - 0.884
   * - ss, chain runs stepping at most 10 ps
     - 0.242
     - 0.8795
     - 1.006

In those runs two more picoseconds of high time shortened the period at tt by 35.5 ps, where a finer step moved it by 5 ps, and the chain lay 6% to 12% under the formula at tt. The chain lies between tcw + tsu + tpQ and the formula, which tpW sets although the chain has no W. On 2026-12-24 it lies 3% above tcw + tsu + tpQ and 8% under the formula at tt, which misses the goal, and 10% above the one and 3% under the other at ss. The deck took 5 min 39 s of wall time at tt and 7 min 58 s at ss on 2026-12-23, one core each.

tests/sim/period.test (``make crosscheck``) runs the bench at tt and then a chain deck of its own (tests/cases/sim/detff_chain.sp) with the same time steps and its own check, which must pass at the bench's period and fail 2% under it. Its run in ``make crosscheck`` on 2026-12-24, on the kb_detff_1 with a 0.15/0.30 um PMOS in the master gate and 0.15/0.30 um keepers of M and F, found 0.5385 ns, which passed the second deck, and 0.5277 ns failed it.


Timing and power views
----------------------

The Liberty files lib/kb_central_typ_1p20V_25C.lib (tt, 1.2 V, 25 C) and lib/kb_central_slow_1p08V_125C.lib (ss, 1.08 V, 125 C) hold the cells of the central group that are built, and verilog/kb_central.v is generated from the typical file. All three are written by ``make liberty`` and ``make verilog`` from ngspice runs on the netlists that ``signoff extract`` writes, and the sign-off command compares each committed file with the rebuilt one. The units, thresholds and table indices are the kit's: ns, pF, pW and pJ, 50% delay, 20% to 80% slew, and the 7 by 7 grid of input slew (0.0186 to 2.5074 ns) and load (1 to 300 fF).

Method
~~~~~~

Each arc is one deck at each corner, which loops over the 49 grid points inside one ngspice process with ``alterparam`` and ``reset``. The input is a straight ramp whose 20% to 80% time is the index slew. One transient at each point gives both output edges: the side inputs are set (with the fastest slew, 1 ns before the measured edge), the input rises, the side inputs change, and the input falls. A window after each edge lasts 1 ns plus two ramps plus 100 ns for each pF of load, and a run fails if the output is not within 1% of its rail at the window's end.

From each window the deck takes the delay and the transition, the charge drawn from VDD, the charge through the input source, and the supply current over the 0.5 ns before the edge. The internal energy is the supply energy less that current over the window and, on a rising output, less the load's C V\ :sup:`2`. The input capacitance is the charge through the input source over the swing, at the first grid point. Leakage is an operating point of every input state, with the held states of kb_c3_1 seeded by ``.nodeset``, and it counts every source, because the gate current that an input at VDD draws from its driver is leakage of the cell too. Where an arc has several side states, each figure takes the slowest.

The largest time step is 10 ps. One run of the kb_c3_1 deck for C at tt with a 4 ps step, on 2026-12-22, moved no delay by more than 0.8 ps and no transition by more than 1.2 ps. A step of a fiftieth of the ramp, tried first, made the 57 ps rise of Y under a 1.263 ns input ramp 10 ps too slow.

kb_c3_1 is a ``statetable`` cell with the node IY. The node is written as an internal pin and Y as ``state_function : "IY"``, the form of the kit's sg13g2_lgcp_1, because Yosys's ``read_liberty`` with the options of the flow's synthesis stops on a ``function`` that names a statetable node ("Can't resolve wire name IY in kb_c3_1"). Yosys takes both statetable cells as black boxes, as it takes sg13g2_lgcp_1. kb_detff_1 is written the same way, with IQ as its internal pin and the state functions IQ and !IQ on Q and QB. char/verilog.tcl refuses a ``function`` that names a node and an ``internal_node`` on an output pin. Y rises from A, B or C only while the other two are high and falls only while they are low, so each input has a rise arc with ``when`` B&C (for A) and a fall arc with ``when`` !B&!C, and leakage is given for all 14 input and held states. Its Verilog model starts in state 0, which is the state that the sign-off logic check assumes for a cell without a reset. The specify delay of each path is the table entry at 0.0966 ns and 23.4 fF.

kb_detffw_1 and kb_ddc_1 carry the statetable of kb_detff_1 with the two samples as nodes IR (the rising-edge sample E) and IF (the falling-edge sample F), and W is the state function (IR ^ IF) & !CLK. kb_ddc_1 adds the node IC, QC's own stored value, with QC as ``state_function : "IC"``. At a falling edge IC takes D where D equals IR, and the complement of its previous value where the two differ, as in the table below. Each delay trial of a flop with a warning ends with a warning cycle after Q's two samples, in which W rises after the falling edge and falls after the next rising edge. In that cycle QC of kb_ddc_1 rises on its own complement, in a second warning cycle it falls on it, and in Q's two samples it follows Q.

.. list-table::
   :header-rows: 1

   * - CLK, D
     - IR, IC before
     - IR, IF, IQ, IC after
   * - rising, any
     - any
     - D, held, held, held
   * - falling, D = IR
     - any
     - held, D, D, D
   * - falling, D differs from IR
     - any, IC
     - held, D, held, not IC

QC's delay is its settling time, the last crossing of 50% in its own direction inside the window less CLK's 50% time, and its transition runs from the last crossing of 20% to the last of 80%. QC moves in two steps, because Q and WH change at different times, so a first crossing would give a delay too short. Each QC edge takes the slower of the trials that hold it. A rising edge after a falling edge that moved QC waits as long as a window where the outputs move, because the latch that copies QC (S) opens there, and on the 89-site cell, whose S keeper was not gated, it pulled QC about 9% of VDD from its rail for up to 0.5 ns at ss. QC's fall on its own complement is run in a second warning cycle, because on that cell at tt it came out 2% slower than the fall after Q's sample (the second simulation below).

Second simulations
~~~~~~~~~~~~~~~~~~

``make crosscheck`` (tests/sim/crosscheck.test) compares one figure of each kind in the built Liberty with a plain ngspice deck written apart from the characteriser's (tests/cases/sim), under the same models. Its run on 2026-12-22 printed:

.. list-table::
   :header-rows: 1

   * - figure
     - corner and point
     - Liberty
     - second run
     - bound
   * - kb_cdly_1 cell_rise, cell_fall (ns)
     - tt, 18.6 ps, 300 fF
     - 1.0209, 0.8846
     - 1.0212, 0.8849
     - 2%
   * - kb_c3_1 cell_rise from A when B&C (ns)
     - ss, 329 ps, 39 fF
     - 0.4452
     - 0.4455
     - 2%
   * - kb_cdly_1 rise_power, fall_power (fJ)
     - tt, 96.6 ps, 23.4 fF
     - 13.89, 16.75
     - 13.91, 16.74
     - 5%
   * - kb_cdly_1 rise_capacitance of A (fF)
     - tt, 1 uA into A
     - 1.803
     - 1.822
     - 10%
   * - kb_cdly_1 leakage with A low and high (pW)
     - ss
     - 1508.8, 1273.9
     - 1508.8, 1273.9
     - 2%

The delay and energy points were chosen where rise and fall differ by more than twice the bound, so a swapped edge fails. The second energy run integrates the supply over each half period of a pulse and subtracts the load's C V\ :sup:`2` itself, and the capacitance run charges A with a constant current. The leakage run is an operating point like the characteriser's, so it checks the states, the sum over sources and the units rather than the solver.

The setup_rising tables of the three DET-FF cells are compared at typ_1p20V_25C with bisections inside ngspice (tests/cases/sim/detff_setup.sp, detffw_setup.sp and ddc_setup.sp, each with a parameter that turns the rising D into a falling one) that ask only whether the cell stores the new D 2.5 ns after the falling edge, within 10 ps or 5%. CLK has the fastest slew, 18.6 ps. At the middle D slew the two tables lie within 11 ps of each other, so a rising and a falling D are both bisected there. At the slowest D slew they lie 0.11 to 0.13 ns apart, and a rising D is bisected there as well, so a table with its edges swapped fails. The run of ``make crosscheck`` on 2026-12-24 printed (ns):

.. list-table::
   :header-rows: 1

   * - cell
     - D slew (ns)
     - D edge
     - Liberty
     - second run
   * - kb_detff_1
     - 0.516
     - rise, fall
     - 0.1349, 0.1245
     - 0.1311, 0.1252
   * - kb_detff_1
     - 2.507
     - rise
     - 0.3994
     - 0.3986
   * - kb_detffw_1
     - 0.516
     - rise, fall
     - 0.1354, 0.1281
     - 0.1330, 0.1252
   * - kb_detffw_1
     - 2.507
     - rise
     - 0.4154
     - 0.4143
   * - kb_ddc_1
     - 0.516
     - rise, fall
     - 0.1365, 0.1265
     - 0.1340, 0.1242
   * - kb_ddc_1
     - 2.507
     - rise
     - 0.4165
     - 0.4172

Delay cells beside the kit
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make compare`` runs the characteriser's deck for sg13g2_dlygate4sd1_1, extracted by ``signoff extract`` like the library's cells, and prints the three cells at two grid points. Its run on 2026-12-22 gave (energy is rise plus fall internal energy):

.. list-table::
   :header-rows: 1

   * - corner
     - load (fF)
     - cell
     - rise (ns)
     - fall (ns)
     - energy (fJ)
     - delay ratio
     - energy ratio
   * - typ_1p20V_25C
     - 23.4
     - sg13g2_dlygate4sd1_1
     - 0.212
     - 0.223
     - 25.4
     - 1.00
     - 1.00
   * - typ_1p20V_25C
     - 23.4
     - kb_cdly_1
     - 0.289
     - 0.306
     - 30.6
     - 1.37
     - 1.20
   * - typ_1p20V_25C
     - 23.4
     - kb_cdly_2
     - 0.277
     - 0.305
     - 37.1
     - 1.34
     - 1.46
   * - typ_1p20V_25C
     - 180
     - sg13g2_dlygate4sd1_1
     - 0.643
     - 0.566
     - 25.6
     - 1.00
     - 1.00
   * - typ_1p20V_25C
     - 180
     - kb_cdly_1
     - 0.723
     - 0.654
     - 30.9
     - 1.14
     - 1.21
   * - typ_1p20V_25C
     - 180
     - kb_cdly_2
     - 0.497
     - 0.487
     - 38.0
     - 0.81
     - 1.48
   * - slow_1p08V_125C
     - 23.4
     - sg13g2_dlygate4sd1_1
     - 0.320
     - 0.339
     - 20.7
     - 1.00
     - 1.00
   * - slow_1p08V_125C
     - 23.4
     - kb_cdly_1
     - 0.438
     - 0.467
     - 24.4
     - 1.37
     - 1.18
   * - slow_1p08V_125C
     - 23.4
     - kb_cdly_2
     - 0.421
     - 0.462
     - 29.4
     - 1.34
     - 1.42
   * - slow_1p08V_125C
     - 180
     - sg13g2_dlygate4sd1_1
     - 0.996
     - 0.914
     - 20.8
     - 1.00
     - 1.00
   * - slow_1p08V_125C
     - 180
     - kb_cdly_1
     - 1.117
     - 1.046
     - 24.5
     - 1.13
     - 1.18
   * - slow_1p08V_125C
     - 180
     - kb_cdly_2
     - 0.766
     - 0.762
     - 30.1
     - 0.80
     - 1.45

The input slew is 0.0966 ns throughout. The delay ratio of 1.5 holds at the light load of the cdly bench (1.47 at 10 fF). It falls with load, because kb_cdly_1 has the kit cell's output stage (0.74 and 1.12 um), so its long-channel inner stages add a nearly fixed 0.08 ns that becomes a smaller share of the total. kb_cdly_2, with two output stages, is faster than the kit cell at 180 fF. kb_cdly_1 takes about 1.2 times the kit cell's energy, from the gate area of its 0.30 um inner stages, and kb_cdly_2 about 1.45 times.

Routed block
------------

block/central holds every drawn cell of the central group among kit cells, wired as a user would wire them, and is placed and routed by the installed OpenROAD-flow-scripts on its ihp-sg13g2 platform (``make block``, run folder build/block/central). The sign-off's routed check runs the kit's DRC and LVS on its GDS.

.. list-table::
   :header-rows: 1

   * - part
     - instances
     - cells
   * - shift chain
     - u_chain0 to u_chain4
     - kb_detff_1, each D from the Q before it
   * - hand-over from a rising-edge flip-flop
     - u_kit_ff, u_kit_latch, u_sync
     - sg13g2_dfrbp_1, sg13g2_dllrq_1 with GATE_N on CLK, kb_detff_1
   * - warning taken at the rising edge
     - u_warn, u_warn_ff
     - kb_detffw_1 on the chain's third stage, sg13g2_dfrbp_1 on its W
   * - corrected output and its warning taken at the rising edge
     - u_corr, u_corr_ff
     - kb_ddc_1 on the chain's fourth stage, its QC an output of the block, sg13g2_dfrbp_1 on its W
   * - delay line and edge pulse
     - u_line0 to u_line3, u_pulse
     - kb_cdly_1, kb_cdly_2, kb_cdly_1, kb_cdly_2, sg13g2_xor2_1 of the line's ends
   * - joins of three paths
     - u_join0, u_join1
     - kb_c3_1 on two chain taps and u_sync's Q, and on the line's input and two taps

The group's LEF, both Liberty files and the built GDS go in through ADDITIONAL_LEFS, ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_GDS, and the platform's SC_LEF and LIB_FILES are left alone. kb_* is in DONT_USE_CELLS. The flow's own synthesis reads central.v and the group's typical Liberty, which the platform appends to LIB_FILES. Yosys keeps every instance of a library cell under its own name, and ABC, which maps only the kit's logic, is kept off the kb\_ cells by DONT_USE_CELLS. Four hook scripts of block/central step into the flow:

- dont_touch.tcl (before floorplan) joins the supply pins and then puts dont_touch on every kb\_ instance, because the flow's later global_connect skips a dont_touch instance.
- cts_release.tcl and cts_hold.tcl (around clock tree synthesis) lift dont_touch from the kb\_ cells with a CLK pin and set it again, because the tree must move each sink's CLK pin, which a dont_touch instance refuses. Repair in that stage removes buffers, never flip-flops, and the delay cells stay held.
- clock_restore.tcl (after global route) reads central.sdc again, because the flow's global route step defines the clock again by its period alone and would drop the 0.6 ns high phase.

central.sdc's period was set for the first drawn kb_detff_1 at the slow corner. The high phase (0.6 ns) covered its least high time (0.51 ns) and the low phase (1.5 ns) its CLK to Q plus setup (1.370 and 0.046 ns), each rounded up to 0.1 ns from ``make test`` on 2026-12-22. The period is kept for the drawn cell, whose figures at that corner are 0.244, 0.471 and 0.022 ns (``signoff sim signoff/kb_central.toml detff_timing detff_warn`` on 2026-12-24). D of the first chain stage is launched after the falling edge by an outside flip-flop (-clock_fall), and the delay line has two cycles from its input to the logic outputs.

Three checks of block/lib follow the flow in ``make block``. instances.tcl finds every kb\_ instance of central.v in the routed netlist under its name and cell (finding R2). launch.tcl asks OpenSTA for every path into the D pin of each DET-FF and fails any that a rising clock edge launches, because hold_falling is taken against the previous falling edge and would hide it (second review, case 1). slack.tcl reports the worst setup and hold slack at each corner from OpenSTA, with the group's and the kit's Liberty and the flow's parasitics, and fails a negative slack that is not on signoff/pending, or a pending row whose slack is met.

``make block`` in the sign-off run of ``make test`` on 2026-12-23, with the redrawn kb_detff_1 and with kb_detffw_1, through the flow's synthesis and with the 2.1 ns period above, gave (the flow's 6_report.json and 5_2_route.json, and build/block/central/slack.rpt):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - kb\_ cells
     - 13 (6 kb_detff_1, 1 kb_detffw_1, 2 kb_c3_1, 2 kb_cdly_1, 2 kb_cdly_2)
   * - kit logic
     - 4 (2 sg13g2_dfrbp_1, sg13g2_dllrq_1, sg13g2_xor2_1)
   * - cells the flow added
     - 4 clock buffers, 4 buffers and 4 timing repair buffers
   * - fill and decap cells
     - 880
   * - cell area, core area, utilisation
     - 809.2 um2, 11583 um2, 7.0%
   * - routed wirelength, vias
     - 876 um, 145
   * - setup and hold slack, typ_1p20V_25C
     - 0.367 ns (u_kit_latch D), 0.075 ns (u_warn_ff D)
   * - setup and hold slack, slow_1p08V_125C
     - 0.225 ns (u_kit_latch D), 0.045 ns (u_kit_latch RESET_B)

u_warn (kb_detffw_1) takes D from the chain and its W is captured by u_warn_ff (sg13g2_dfrbp_1) at the rising edge, where W falls, so the Liberty's CLK rising to W falling arc is timed for hold (second review, case 3). That path holds the least hold slack at the typical corner. Every path is met at both corners. With the first drawn cell the slow corner missed setup at four outputs by up to 0.272 ns, because its CLK to Q took most of the low phase.

With kb_ddc_1 in the block (u_corr, u_corr_ff) and the three DET-FF cells at 38, 55 and 94 sites, ``make block JOBS=2`` on 2026-12-24 gave a worst setup and hold slack of 0.359 and 0.075 ns at the typical corner (u_kit_latch D, u_warn_ff D) and 0.213 and 0.053 ns at the slow corner (u_kit_latch D, u_kit_ff D). OpenSTA times u_corr_ff's hold through the CLK rising to W falling arc of kb_ddc_1. Detailed routing of that run ended with two Metal2 shorts inside u_corr, one on the block's clock and one on W (warn_corr), each where the router left the pin downwards across the cell's C lane along the bottom, and the routed check fails LVS on them (``signoff run signoff/kb_central.toml --only routed`` on 2026-12-24, signoff/pending). The same block with ``JOBS=6`` ended its detailed routing with the same two shorts. CLK and W of kb_ddc_1 lie between the cell's Metal2 lanes along the top and bottom, and every Metal3 track over them is blocked by the F, CE, E, EN and X lanes, so their access depends on the placement.

Row template
------------

.. list-table::
   :header-rows: 1

   * - item
     - value (um)
   * - height
     - 3.78
   * - width
     - a multiple of 0.48
   * - VSS and VDD rails, Metal1
     - y from -0.22 to 0.22 and from 3.56 to 4.00
   * - substrate and well taps
     - diffusion 0.30 high under each rail, contacts every 0.48 from x = 0.24
   * - NWell
     - y from 1.75 to 4.17, 0.24 past both sides
   * - pSD hint (MASKHINTS_PSD)
     - y from 1.76 to 3.60 and from -0.18 to 0.18, 0.07 past both sides
   * - NMOS diffusion
     - top at 1.22 (1.12 in kb_detff_1), bottom at or above 0.48 (pSD.j, 0.30 from the tap's pSD)
   * - PMOS diffusion
     - bottom at 2.08 (2.18 in the delay cells, 2.30 in kb_detff_1), top at or below 3.30
   * - tracks lo and hi
     - 0.22 inside the NMOS top and the PMOS bottom
   * - outline
     - FIXED_BBOX, written as prBoundary (189/4)

Cell descriptions
-----------------

A description in layout/cells/ lists device columns from left to right and wires by track. A column gives its gate net (or a pgate and an ngate), its PMOS and NMOS as left net, right net, width and length, and an optional extra space before it. Neighbouring devices whose facing nets agree share one contacted diffusion. The generator always contacts source and drain, so gates that share a diffusion are at least 0.51 um apart for 0.13 um gates (finding R9), and a description that places them closer is refused with the rule it breaks. A diffusion shared by devices of two heights keeps the taller diffusion 0.07 um from the shorter device's gate (Gat.d), and a broken diffusion keeps 0.21 um (Act.b).

A wire names a net, a track and its terminals: ``gK`` is a poly contact on column K's gate (``gK+D`` shifts it by D um, ``gK:L`` bridges the gates of columns K to L in poly), and ``KL.n`` or ``KR.p`` is the left or right source or drain contact of column K in the NMOS or PMOS row, reached by a vertical Metal1 strap. Power contacts go to their rail without a wire. A gate contact may also sit on a track below the NMOS or above the PMOS, where the column's device is narrow enough to leave room by the rail (``bot`` at 0.52 um and ``top`` at 3.26 um in kb_detff_1, below a 0.38 um NMOS and above a 0.74 um PMOS). A column with one device may take its gate across the empty row to such a track. The planner refuses a track that crosses a device and a gate that would have to pass the other device of its own column. A lone gate contact is a pin and grows to the 0.09 um2 Metal1 area in the direction given (``-up``, ``-down``, ``-left`` or ``-right``). A point ``pK+D`` only stretches a Metal1 wire along its track, for instance to bring a pin over a site line. A shared diffusion set further apart than its least pitch is bridged in diffusion, and its two contacts must overlap or lie at least 0.44 um apart (Cnt.b, and M1.b between their pads).

A Metal2 wire ``{NET m2 Y TERMINAL ...}`` joins terminals that Metal1 cannot reach without crossing another net. Each terminal names the Metal1 track of its Via1 (``g7.n@t2`` puts a poly contact and a via on track t2, ``5L.p@t5`` runs a strap from the contact to t5, and ``p17@t1`` lands on a Metal1 wire of the same net), and a source or drain contact of at least 0.43 um takes its via directly. Metal2 runs along Y and drops to each via. A gate pad that carries only a via is widened to the 0.09 um2 Metal1 area, and a drop is as wide as the via pads so that no notch forms between two pads of one net. Metal2 in a cell is an obstruction in the LEF, except on a pin's own net. A Metal3 wire ``{NET m3 Y TERMINAL ...}`` is read the same way and stacks a Via2 on each Via1. The Metal2 under such a stack carries nothing else, so it is drawn upright at 0.29 by 0.50 um to meet the 0.144 um2 Metal2 area (M2.d), and grown away from a rail where it would come within 0.355 um of it.

The planner refuses a net left in pieces, a gate net that nothing drives, a port without a Metal1 pin, and Metal1, Metal2 or Metal3 of two nets that touch. Before drawing, the build also refuses Metal1 shapes of two nets closer than 0.18 um (M1.b), Metal2 or Metal3 closer than 0.21 um (M2.b, M3.b) and drawn poly closer than 0.18 um, corner to corner included. Beside a part of a line wider than 0.30 um, such as a rail, Metal1 of another net must keep 0.22 um over a run of more than 1.0 um (M1.e), and Metal2 or Metal3 0.24 um beside a part wider than 0.39 um (M2.e, M3.e). The wide parts are those that a square of that width fits in, and the run of a net is the union of its shapes' spans along the side, so a line drawn in pieces counts in full. Shapes of the wide line's own net are not compared. It refuses Metal2 within 0.355 um of either rail and Metal3 within 0.31 um, because the platform's power grid drops a via stack on the rails wherever a stripe crosses a row. That stack holds Metal2 0.145 um and Metal3 0.10 um either side of the rail, and a cell cannot know where the stripes will fall. Spacing to the generator's own shapes, and a poly contact that reaches past the outline, are left to the kit's DRC in sign-off.

Known traps of the kit's generator and the remedy in layout/lib/draw.tcl:

- gencell places an instance by its bounding box, so each device is moved afterwards until its gate centre lands on its column.
- viasrc, viadrn and viagate default to 100 and doports to 1, which would add Metal2 and ports, so all four are set to 0.
- A device narrower than 0.30 um gets dogbone contacts 0.03 um further from its gate, which the planner includes in its pitches.
- ``save`` with a path renames the cell, so the cell is saved, written to GDS and written as LEF from inside each output folder.
- FIXED_BBOX and MASKHINTS_PSD are read in the current units, microns.
- ``lef write -nomaster`` is used, because plain ``lef write`` puts gate poly into input pins.

The drawn cell is flattened before it is written, so no generated subcell name can clash when GDS files are merged.

Cells not built yet
-------------------

The rules below come from the design review and from a second reading of the plan (doc/design_review.rst) and bind the cells when they are built.

kb_detff_1
  D must be stable from tsu before the rising edge to th after the falling edge of the same pulse. Liberty's hold_falling check of a path launched at a rising edge is taken against the previous falling edge and shows about half a period of slack, so a rising-edge launch into D inside the high phase would pass timing and fail on silicon. Data reaching a DET-FF must therefore be launched after the falling edge (a falling-edge flip-flop or a latch transparent while CLK is low behind a rising-edge flip-flop), and block/lib/launch.tcl fails any path into D of a routed block that a rising clock edge launches. tests/cases/block/launch_flop.v, sg13g2_dfrbp_1 straight into D, is a case that the check must fail.

kb_detff_1 output stage
  At the falling edge D may change just early enough for F to latch a new value while F still shows the old one, so E, F and CB can all match for a moment and flip QB, which the keeper then holds. The C-element is enabled only after F has settled and is still closed at the rising edge. The row ce_match_margin_ps holds that margin at every corner with mismatch (benches/detff_race.sp), and q_steady_under_w fails any case where Q moves while W is 1.

kb_detffw_1 and kb_ddc_1 warning
  W falls one gate after CLK rises. Their Liberty carries the arc CLK rising to W falling at every corner, fast included, so a flip-flop that captures W at the rising edge is timed for hold. The early-pulse rows require W = 0 through the next low phase only when D returns to its rising-edge value before F samples, and W = 1 when D still differs at the falling edge (rows early_return_w and early_held_w).

kb_ddc_1 correction
  On a warning QC takes the complement of the previous QC, kept in its own storage, and otherwise takes Q. QC = Q XOR WH alone is wrong on the second of two late transitions in a row, where Q still holds its old value (row qc_consecutive).

Shift rings of the test die
  A ring of DET-FFs has no reset, so it may start with any odd number of edges and keep that number. Each ring is closed through a kit NAND controlled from the scan register, which is held low for at least 32 slow clocks before each measurement, and the ring's test starts from a mixed state.
