# wolay: cells from pull-down expressions, built with Magic and judged by signoff

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must hold the sky130A kit)
endif
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG   := signoff/wolay.toml

CELL_FILES := $(sort $(wildcard cells/*.tcl))
CELLS      := $(basename $(notdir $(CELL_FILES)))
SOURCES    := $(wildcard wolay/*.tcl)

TRUTH_CELLS := $(basename $(notdir $(sort $(wildcard tests/cases/truth/*.truth))))

CHAR_CORNERS := tt_025C_1v80 ss_100C_1v60

.PHONY: all cells schematics layouts extract count char $(CHAR_CORNERS:%=char-%) views wref truth-deck \
	static-deck unit signoff test clean

all: cells

cells: schematics layouts

schematics: $(CELLS:%=build/schematic/%.spice)

build/schematic/%.spice: cells/%.tcl wolay/schematic.tcl wolay/wref.tcl
	tclsh wolay/schematic.tcl -out build/schematic $<

# One Magic session builds every cell.
layouts: build/layouts.stamp

build/layouts.stamp: $(CELL_FILES) $(SOURCES)
	mkdir -p build
	WOLAY_CELLS="$(CELL_FILES)" WOLAY_OUT=build $(MAGIC) wolay/build.tcl > build/layouts.log 2>&1 \
		|| { cat build/layouts.log; exit 1; }
	grep '^wolay:' build/layouts.log
	touch $@

extract: cells
	signoff extract $(CONFIG)

# The device-count bench outside signoff
count: extract
	tclsh benches/count/count.tcl build/extracted/*.spice

# Characterisation, one single-threaded ngspice process per corner, side by side
char: extract
	$(MAKE) -j2 $(CHAR_CORNERS:%=char-%)

$(CHAR_CORNERS:%=char-%):
	tclsh char/characterise.tcl -corner $(@:char-%=%)

# Committed views are refreshed on purpose only; signoff's rebuilt check compares them.
views: layouts
	cp build/lef/*.lef views/lef/

# Generated inputs, committed with their generators
wref:
	tclsh benches/wref/sweep.tcl

truth-deck:
	tclsh benches/truth/generate.tcl $(TRUTH_CELLS)

static-deck:
	tclsh benches/static/generate.tcl $(CELL_FILES)

unit:
	tclsh tests/all.tcl

signoff: cells
	signoff run $(CONFIG)

test:
	bash tests/run

clean:
	rm -rf build
