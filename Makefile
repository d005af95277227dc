PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CENTRAL := kb_c3_1 kb_cdly_1 kb_cdly_2 kb_detff_1 kb_detffw_1 kb_ddc_1
LAYOUT_LIB := layout/lib/plan.tcl layout/lib/draw.tcl layout/build.tcl

GDS := $(CENTRAL:%=build/gds/%.gds)
LEFS := $(CENTRAL:%=build/lef/%.lef)

# characterisation: one deck a cell, arc and corner, one job a core
CORNERS := typ_1p20V_25C slow_1p08V_125C
JOBS ?= $(shell nproc)
CHAR_SIM := char/run.tcl char/corners.tcl char/cells.tcl char/deck.tcl char/results.tcl char/ngspice.tcl char/search.tcl char/flop.tcl
ARCS_kb_c3_1 := A B C
ARCS_kb_cdly_1 := A
ARCS_kb_cdly_2 := A
ARCS_kb_detff_1 := CLK setup_rise setup_fall hold_rise hold_fall pulse_high pulse_low
ARCS_kb_detffw_1 := $(ARCS_kb_detff_1)
ARCS_kb_ddc_1 := $(ARCS_kb_detff_1)
results = $(foreach cell,$(CENTRAL),$(foreach arc,$(ARCS_$(cell)) leakage,build/char/$(1)/$(cell)/$(arc)/result.tcl))
EXTRACTED := $(CENTRAL:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/kb_central_%.lib)
VERILOG := build/verilog/kb_central.v

.PHONY: all layout lef views signoff block unit outline test clean sizing extract liberty verilog crosscheck compare cost detff_compare

all: signoff

layout: $(GDS)

build/gds/%.gds build/lef/%.lef build/mag/%.mag: layout/cells/%.tcl $(LAYOUT_LIB)
	KB_CELL=$* $(MAGIC) layout/build.tcl > build/$*.layout.log 2>&1 || { cat build/$*.layout.log; exit 1; }
	@tail -n 1 build/$*.layout.log

$(GDS): | build
build:
	mkdir -p build

lef: build/lef/kb_central.lef

build/lef/kb_central.lef: $(GDS) $(LEFS) layout/merge_lef.tcl
	tclsh layout/merge_lef.tcl $@ $(LEFS)

extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(CENTRAL:%=spice/%.spice)
	signoff extract signoff/kb_central.toml $(CENTRAL)

# kit cells, for comparison and for the cost of a flop transient
build/extracted/sg13g2_%.spice:
	signoff extract signoff/kb_central.toml sg13g2_$*

.SECONDEXPANSION:
build/char/%/result.tcl: build/extracted/$$(word 2,$$(subst /, ,$$*)).spice $(CHAR_SIM)
	tclsh char/run.tcl result $*

# A flop's delay job runs as seven jobs, one a clock slew, which its
# result then reduces; the rows of the heaviest decks go first.
FLOPS := kb_detff_1 kb_detffw_1 kb_ddc_1
ROWS := 6 5 4 3 2 1 0
define clock_rules
build/char/$(1)/$(2)/CLK/result.tcl: $(foreach row,$(ROWS),build/char/$(1)/$(2)/CLK/row_$(row)/part.tcl) $(CHAR_SIM)
	tclsh char/run.tcl result $(1)/$(2)/CLK
build/char/$(1)/$(2)/CLK/row_%/part.tcl: build/extracted/$(2).spice $(CHAR_SIM)
	tclsh char/run.tcl row $(1)/$(2)/CLK $$*
endef
$(foreach corner,$(CORNERS),$(foreach flop,$(FLOPS),$(eval $(call clock_rules,$(corner),$(flop)))))
rows = $(foreach corner,$(CORNERS),$(foreach row,$(ROWS),build/char/$(corner)/$(1)/CLK/row_$(row)/part.tcl))
LONG_FIRST := $(call rows,kb_ddc_1) \
  $(foreach corner,$(CORNERS),$(foreach arc,hold_fall hold_rise,build/char/$(corner)/kb_ddc_1/$(arc)/result.tcl)) \
  $(call rows,kb_detffw_1) \
  $(foreach corner,$(CORNERS),$(foreach arc,setup_fall setup_rise,build/char/$(corner)/kb_ddc_1/$(arc)/result.tcl)) \
  $(call rows,kb_detff_1)

build/lib/kb_central_%.lib: $$(call results,$$*) build/lef/kb_central.lef char/liberty.tcl char/results.tcl char/flop.tcl layout/lib/lef.tcl
	tclsh char/run.tcl liberty $* build/lef/kb_central.lef $@ $(CENTRAL)

liberty: $(LONG_FIRST) $(LIBS)

$(VERILOG): build/lib/kb_central_typ_1p20V_25C.lib char/verilog.tcl char/lib_reader.tcl char/results.tcl
	mkdir -p $(dir $@)
	tclsh char/verilog.tcl $@ $<

verilog: liberty $(VERILOG)

# copies the built views over the committed ones, after a change to a cell
views: lef verilog
	cp build/lef/kb_central.lef lef/kb_central.lef
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/kb_central.v

# the kit cells of the DET-FF comparison's ET-FF combination
ETFF_CELLS := sg13g2_dfrbp_1 sg13g2_xor2_1 sg13g2_mux2_1 sg13g2_inv_1

# the committed Liberty's and the comparison's figures against second
# simulations, one job a test file
SIM_TESTS := period.test $(filter-out period.test,$(notdir $(wildcard tests/sim/*.test)))
crosscheck: $(SIM_TESTS:%=crosscheck/%)
$(SIM_TESTS:%=crosscheck/%): crosscheck/%: $(EXTRACTED) $(ETFF_CELLS:%=build/extracted/%.spice)
	tclsh tests/all.tcl -testdir tests/sim -file $*

# kb_cdly_1 and kb_cdly_2 beside the kit's delay gate, through the same decks
compare: liberty build/extracted/sg13g2_dlygate4sd1_1.spice
	$(MAKE) -j$(JOBS) $(foreach corner,$(CORNERS),build/char/$(corner)/sg13g2_dlygate4sd1_1/A/result.tcl)
	tclsh char/compare.tcl $(CORNERS)

# kb_detff_1 beside sg13g2_dfrbp_1 and the ET-FF combination: timing by the
# sign-off command's benches, energy and leakage by char/flop_energy.tcl
COMPARE_SPEC := build/signoff/kb_central.sim.detff_timing+kit_flop+kit_flop_width+etff_timing+detff_table+etff_table/spec
detff_compare: layout build/extracted/kb_detff_1.spice $(ETFF_CELLS:%=build/extracted/%.spice)
	signoff sim signoff/kb_central.toml detff_timing kit_flop kit_flop_width etff_timing detff_table etff_table
	tclsh char/detff_compare.tcl $(COMPARE_SPEC) $(CORNERS)

# transients and CPU of each cell and corner, and one flop transient
cost: build/extracted/sg13g2_dfrbp_1.spice
	tclsh char/cost.tcl "$(CENTRAL)" $(CORNERS)

signoff: layout lef verilog block
	signoff run signoff/kb_central.toml

# the central group placed and routed beside kit cells by the installed flow,
# in a run folder of its own, then its kb_ instances, launch edges and slack;
# the flow's steps run one after another (-j1), whatever jobs the make above
# it has, since they are not written to run side by side
FLOW_HOME ?= /opt/orfs/flow
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
BLOCK := build/block/central
ROUTED := $(BLOCK)/results/ihp-sg13g2/central/base
TYP_LIBS := $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib lib/kb_central_typ_1p20V_25C.lib

block: layout
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	$(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=block/central/config.mk WORK_HOME=$(BLOCK) NUM_CORES=$(JOBS) \
	  > $(BLOCK)/flow.log 2>&1 || { tail -n 40 $(BLOCK)/flow.log; exit 1; }
	tclsh block/lib/instances.tcl block/central/central.v $(ROUTED)/6_final.v central $(TYP_LIBS)
	tclsh block/lib/launch.tcl $(ROUTED)/6_final.v central block/central/central.sdc $(TYP_LIBS)
	status=0; for corner in $(CORNERS); do \
	  tclsh block/lib/slack.tcl $(ROUTED)/6_final.v central block/central/central.sdc $(ROUTED)/6_final.spef \
	    $$corner signoff/pending $(KIT_LIB)/sg13g2_stdcell_$$corner.lib lib/kb_central_$$corner.lib || status=1; \
	done > $(BLOCK)/slack.rpt; cat $(BLOCK)/slack.rpt; exit $$status

# the own tests, one job a test file
UNIT_TESTS := ddc_sequence.test $(filter-out ddc_sequence.test,$(notdir $(wildcard tests/*.test)))
unit: $(UNIT_TESTS:%=unit/%)
$(UNIT_TESTS:%=unit/%): unit/%:
	tclsh tests/all.tcl -file $*
.PHONY: $(UNIT_TESTS:%=unit/%) $(SIM_TESTS:%=crosscheck/%)

# stands in for the area rows that the sign-off command takes from the bounding box
outline: lef
	tclsh layout/outline_area.tcl build/lef/kb_central.lef signoff/kb_central.limits.toml cdly1_area cdly2_area

# The tests, the characterisation and the block share the cores, and make
# starts jobs in the order of its goals: the longest single jobs first (the
# shift-chain period's second simulations, the flow, the own tests), then
# the characterisation's heaviest decks. The sign-off then runs alone,
# since its benches run against time-outs.
test:
	$(MAKE) --no-print-directory --output-sync=target -j$(JOBS) crosscheck block unit liberty verilog outline
	signoff run signoff/kb_central.toml

clean:
	rm -rf build

# schematic runs that set the widths and lengths, at the slow corner
sizing: | build
	mkdir -p build/sizing
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/
	tclsh benches/sizing/variant.tcl benches/sizing/detff_stage.sp drawn spice/kb_detff_1.spice
	cd build/sizing && for deck in c3_stack cdly_length detff_stage; do \
	  PDK=ihp-sg13g2 ngspice -b ../../benches/sizing/$$deck.sp > $$deck.log 2>&1 || { cat $$deck.log; exit 1; }; \
	  if grep -E '^Error' $$deck.log; then echo "$$deck: ngspice reported an error"; exit 1; fi; \
	  grep -E '^(wp|length|ratio|rise_ps|fall_ps|variant) ' $$deck.log | sed "s/^/$$deck: /"; done
