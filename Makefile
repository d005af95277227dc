PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CENTRAL := kb_c3_1 kb_cdly_1 kb_cdly_2
LAYOUT_LIB := layout/lib/plan.tcl layout/lib/draw.tcl layout/build.tcl

GDS := $(CENTRAL:%=build/gds/%.gds)
LEFS := $(CENTRAL:%=build/lef/%.lef)

.PHONY: all layout lef views signoff unit test clean

all: signoff

layout: $(GDS)

build/gds/%.gds build/lef/%.lef build/mag/%.mag: layout/cells/%.tcl $(LAYOUT_LIB)
	KB_CELL=$* $(MAGIC) layout/build.tcl > build/$*.layout.log 2>&1 || { cat build/$*.layout.log; exit 1; }
	@tail -n 1 build/$*.layout.log

$(GDS): | build
build:
	mkdir -p build

lef: build/lef/kb_central.lef

build/lef/kb_central.lef: $(GDS) layout/merge_lef.tcl
	tclsh layout/merge_lef.tcl $@ $(LEFS)

# copies the built views over the committed ones, after a change to a cell
views: lef
	cp build/lef/kb_central.lef lef/kb_central.lef

signoff: layout lef
	signoff run signoff/kb_central.toml

unit:
	tclsh tests/all.tcl

test: unit signoff

clean:
	rm -rf build
