PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CENTRAL := kb_c3_1 kb_cdly_1 kb_cdly_2
LAYOUT_LIB := layout/lib/plan.tcl layout/lib/draw.tcl layout/build.tcl

GDS := $(CENTRAL:%=build/gds/%.gds)
LEFS := $(CENTRAL:%=build/lef/%.lef)

.PHONY: all layout lef views signoff unit outline test clean sizing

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

# copies the built views over the committed ones, after a change to a cell
views: lef
	cp build/lef/kb_central.lef lef/kb_central.lef

signoff: layout lef
	signoff run signoff/kb_central.toml

unit:
	tclsh tests/all.tcl

# stands in for the area rows that the sign-off command takes from the bounding box
outline: lef
	tclsh layout/outline_area.tcl build/lef/kb_central.lef signoff/kb_central.limits.toml cdly1_area cdly2_area

test: unit outline signoff

clean:
	rm -rf build

# schematic runs that set the widths and lengths, at the slow corner
sizing: | build
	mkdir -p build/sizing
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/
	cd build/sizing && for deck in c3_stack cdly_length; do \
	  PDK=ihp-sg13g2 ngspice -b ../../benches/sizing/$$deck.sp > $$deck.log 2>&1 || { cat $$deck.log; exit 1; }; \
	  grep -E '^(wp|length|ratio|rise_ps|fall_ps) ' $$deck.log | sed "s/^/$$deck: /"; done
