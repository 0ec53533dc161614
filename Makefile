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

CORNERS   := tt_025C_1v80 ss_100C_1v60
LIBRARIES := $(CORNERS:%=build/lib/wolay__%.lib)

.PHONY: all cells schematics layouts extract count char $(CORNERS:%=char-%) lib verilog views wref \
	truth-deck static-deck unit signoff test clean

all: cells char lib verilog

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
	$(MAKE) -j2 $(CORNERS:%=char-%)

$(CORNERS:%=char-%):
	tclsh char/characterise.tcl -corner $(@:char-%=%)

# Liberty from the characteriser's results, one library per corner. The rule is a static
# pattern because a plain one would pass over a missing result where an old library is left.
lib: $(LIBRARIES)

$(LIBRARIES): build/lib/wolay__%.lib: build/char/%/result.tcl char/liberty.tcl char/function.tcl wolay/network.tcl wolay/templates.tcl $(CELL_FILES)
	tclsh char/liberty.tcl -result $< -out $@

# Verilog models come from the committed typical Liberty, never from a fresh run.
verilog:
	rm -rf build/verilog
	tclsh char/verilog.tcl -lib views/lib/wolay__tt_025C_1v80.lib -out build/verilog

# Committed views are refreshed on purpose only; signoff's rebuilt check compares them.
# The Verilog is made after the new Liberty is in views/lib, because it is read from there.
views: layouts lib
	cp build/lef/*.lef views/lef/
	mkdir -p views/lib views/verilog
	cp $(LIBRARIES) views/lib/
	$(MAKE) verilog
	cp build/verilog/*.v views/verilog/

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
