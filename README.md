# Kibrel SG13G2 resilient flip-flop library

Row cells for the IHP SG13G2 process (sg13_lv devices, 1.2 V) that block glitches on a flip-flop's data input and flag late or early data. The central circuit is the dual edge triggered flip-flop (DET-FF) of "Dependable Techniques for Noise Block and Delay Variation Detection/Correction", which samples D on both edges of one clock pulse and updates Q only when the two samples agree. The cells abut sg13g2_stdcell on its 3.78 um row and 0.48 um CoreSite.

| cell | function | state |
|---|---|---|
| kb_c3_1 | three-input Muller C-element | drawn, DRC and LVS clean, characterised at tt and ss |
| kb_cdly_1, kb_cdly_2 | delay stage, 1.5 times sg13g2_dlygate4sd1_1, drive 1 and 2 | drawn, DRC and LVS clean, characterised at tt and ss |
| kb_detff_1 | DET-FF | drawn, DRC and LVS clean, characterised at tt and ss; its area misses, and its setup with D from sg13g2_buf_1 exceeds the Liberty's (signoff/pending) |
| kb_detffw_1 | DET-FF with warning | drawn, DRC and LVS clean, characterised at tt and ss; its area, tpW against tpQ, the early rows at a D change that crosses 50% together with CLK, and its setup with D from sg13g2_buf_1 miss (signoff/pending) |
| kb_ddc_1 | DET-FF with delay correction | drawn, DRC and LVS clean, characterised at tt and ss; its area and its setup with D from sg13g2_buf_1 miss, and the routed block shorts at its CLK and W pins (signoff/pending) |

The views of the central group are lef/kb_central.lef, lib/kb_central_typ_1p20V_25C.lib, lib/kb_central_slow_1p08V_125C.lib and verilog/kb_central.v. doc/cells.rst is the reference manual of the cells, doc/design_review.rst tracks the findings of the design review, and signoff/pending lists every open item with its reason.

## Commands

Build the layouts, LEF, Liberty and Verilog of the central group, place and route block/central, and run the group's sign-off:

    make

Run the project's own tests, the second simulations of the committed Liberty's figures and of the shift-chain period, the characterisation and the block, all side by side (`JOBS=N` jobs, default one a core), then the whole sign-off of the central group alone (this is what CI runs):

    make test

`make unit` runs the own tests alone, and `make crosscheck` the second simulations.

`make liberty` characterises the group (one ngspice job a core; `JOBS=N` sets the count) and `make verilog` writes its Verilog from the typical Liberty. `make views` copies the rebuilt LEF, Liberty and Verilog over the committed files after a cell changes. `make compare` sets kb_cdly_1 and kb_cdly_2 beside sg13g2_dlygate4sd1_1 through the same decks, `make detff_compare` sets kb_detff_1 beside sg13g2_dfrbp_1 and the noise-block paper's combination of kit flip-flops through the same timing benches and char/flop_energy.tcl, `make cost` prints the characteriser's transients and CPU time, and `make sizing` repeats the schematic runs that set the device sizes. `make block` places and routes block/central alone and runs its own checks.

## Tools

- `signoff`, the sign-off command, which runs the kit's DRC, Magic and Netgen LVS, extraction, the LEF, abutment and originality checks, the Liberty checks and the benches of the specification. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.
- OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow) with its ihp-sg13g2 platform, OpenROAD and OpenSTA (`sta`), which place, route and time block/central, and tcllib's json package.
- Magic 8.3 with the kit's magicrc, whose device generator draws every transistor.
- ngspice 45 with the kit's PSP103 models, KLayout and Netgen, which signoff calls.
- tclsh 8.6 with tcltest, bash, GNU make, and Icarus Verilog for the tests of the generated Verilog.
- The IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk).

## Characterisation

char/ holds the characteriser. For each cell, arc and corner it writes one ngspice deck that loops over the 7 by 7 slew and load grid inside one process, runs it in its own folder under build/char, and reads the printed measures. The Liberty writer collects the results of a corner into one file of the group, and char/verilog.tcl turns the typical Liberty, read by char/lib_reader.tcl, into the group's Verilog. The cells and their arcs are described in char/cells.tcl. char/flop.tcl characterises the DET-FF cells. The delay job of a cell and corner runs in seven ngspice sessions, one a clock slew with its seven loads, which make runs as jobs of their own before one step reduces them. The lightest load of each slew adds a third, quiet clock pulse for the clock's own energy. Setup, hold and pulse-width searches (char/search.tcl) drive one ngspice session a search through its pipe mode. Each point starts from a bracket predicted from the points already searched and stops at 0.5 ps or 1% of the value. A result at an end of its first bracket is searched once more around that end, and a result at an end of the second bracket is an error. For kb_detffw_1 the same trial then runs a warning cycle, in which D rises in the low phase and falls in the high phase, so that W rises after the falling edge (CLK falling to W) and falls after the next rising edge (CLK rising to W falling). W is written as a state_function of the two samples IR and IF and of CLK, and the Verilog gives it a negedge and a posedge path. In the trial of kb_ddc_1 QC follows Q at the first two falling edges, rises on its own complement in the warning cycle and falls on it in a second warning cycle. Each edge of QC takes the slower of its windows, and its delay is its settling time, the last 50% crossing in its own direction within the window. QC is written as a state_function of its own statetable node IC, which a falling edge sets to its complement where the samples differ and to D otherwise. The low pulse search of kb_ddc_1 also waits for QC, whose latch is open only from Cd falling to CLK rising.

## Layout

layout/lib/plan.tcl turns a cell description (an ordered list of device columns and a list of wires by track, in layout/cells/) into device placements and shapes, and refuses a description that breaks a spacing rule it knows or leaves a net in pieces. layout/lib/draw.tcl draws the plan in Magic: transistors from `magic::gencell sg13g2::sg13_lv_nmos` and `sg13g2::sg13_lv_pmos`, then poly, contacts, Metal1, Metal2 with Via1 and Metal3 with Via2 where Metal1 cannot cross, rails, taps, NWell and the pSD hint, and writes a flat cell to build/mag, build/gds and build/lef. Gate contacts sit on tracks between the two rows, or above a PMOS and below an NMOS where the device is narrow enough to leave room by the rail, and the gate of a column with one device may cross the empty row to such a track. The build refuses Metal1, Metal2, Metal3 and poly of two nets closer than the kit's spacing, also beside a rail or another wide line (M1.e, M2.e, M3.e), and Metal2 or Metal3 where the power grid's rail vias land, before it draws.

## Routed block

block/central holds a structural netlist (central.v) of every central cell among kit cells, its constraints (central.sdc) and the configuration of the installed OpenROAD-flow-scripts (config.mk), which reads the group's LEF, Liberty and built GDS as additional views. `make block` runs the flow in build/block/central from its synthesis step, in which Yosys reads the committed Liberty of the group as it would for any other design, then three checks of block/lib: instances.tcl (every kb_ instance of central.v is in the routed netlist under its name and cell), launch.tcl (every path into a DET-FF's D is launched at a falling clock edge) and slack.tcl (the worst setup and hold slack at each corner from OpenSTA with the flow's parasitics, written to build/block/central/slack.rpt; a negative slack must stand on signoff/pending). The sign-off's routed check then runs DRC and LVS on the routed GDS.

## Use in an ORFS design

The central group is used in another design on the ihp-sg13g2 platform as block/central uses it. The cells are instantiated by name in the design's Verilog, and its config.mk adds the group's views and holds the cells:

    KB := /path/to/this/repository
    export ADDITIONAL_LEFS += $(KB)/lef/kb_central.lef
    export ADDITIONAL_TYP_LIBS += $(KB)/lib/kb_central_typ_1p20V_25C.lib
    export ADDITIONAL_SLOW_LIBS += $(KB)/lib/kb_central_slow_1p08V_125C.lib
    export ADDITIONAL_GDS += $(wildcard $(KB)/build/gds/kb_*.gds)
    export DONT_USE_CELLS += kb_*
    export PRE_FLOORPLAN_TCL = $(KB)/block/central/dont_touch.tcl

| variable | effect |
|---|---|
| ADDITIONAL_LEFS | the cells' abstracts, beside the platform's SC_LEF |
| ADDITIONAL_TYP_LIBS | appended by the platform to LIB_FILES, which Yosys reads in synthesis and OpenROAD in every later step |
| ADDITIONAL_SLOW_LIBS | the slow corner's timing, beside the platform's slow Liberty |
| ADDITIONAL_GDS | the cells' layouts for the final GDS, built by `make layout` (GDS is not committed) |
| DONT_USE_CELLS | kb_* keeps ABC from mapping logic onto the group's cells and keeps repair from inserting them |
| PRE_FLOORPLAN_TCL | dont_touch.tcl, which joins the supply pins and then sets dont_touch on every kb_ instance |

SC_LEF and LIB_FILES are left to the platform, which sets them with `?=`. ADDITIONAL_LIBS is not needed, because the flow's default Verilog reader keeps an instance of any Liberty cell in LIB_FILES. The dont_touch hook is needed because kb_cdly_1 and kb_cdly_2 have the function X = A, so the flow's buffer removal would otherwise take them out. A design whose kb_detff_1 cells are clock sinks also needs cts_release.tcl and cts_hold.tcl as PRE_CTS_TCL and POST_CTS_TCL, because clock tree synthesis must move the CLK pin of a held instance. The statetable cells (kb_c3_1, kb_detff_1) give their outputs by state_function and an internal pin, as the kit writes sg13g2_lgcp_1, so that Yosys reads them with the flow's options and keeps them as black boxes.
