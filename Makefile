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

.PHONY: all cells schematics layouts extract kit count char $(CORNERS:%=char-%) lib verilog views wref \
	truth-deck static-deck block unit signoff test clean

all: cells kit char lib verilog block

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

# The kit pairs of the dual-rail bench, extracted from the kit's own layouts
KIT_PAIRS := and2_1 or2_1 and2_2 or2_2 a21o_1 o21a_1 and2b_1 nor2_1 a22o_1

kit:
	signoff extract $(CONFIG) --to build/kit --out build/kit/log $(KIT_PAIRS:%=sky130_fd_sc_hd__%)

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

# keyadd through OpenROAD-flow-scripts on our own platform (blocks/platform). The kit's
# technology LEF and the flow's RC and KLayout files are copied into build/block/platform,
# and every run starts from an empty build/block.
BLOCK_WORK    := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/wolay/keyadd/base
HD_PLATFORM    = $(FLOW_HOME)/platforms/sky130hd
FLOW           = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/blocks/keyadd/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK)

block: layouts build/lib/wolay__tt_025C_1v80.lib
	@test -f "$(FLOW_HOME)/Makefile" || { echo "block: FLOW_HOME does not hold OpenROAD-flow-scripts"; exit 1; }
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)/platform
	cp $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef $(BLOCK_WORK)/platform/
	cp $(HD_PLATFORM)/setRC.tcl $(HD_PLATFORM)/rcx_patterns.rules $(HD_PLATFORM)/sky130hd.lyp $(BLOCK_WORK)/platform/
	cp $(HD_PLATFORM)/sky130hd.lyt $(BLOCK_WORK)/platform/wolay.lyt
	tclsh blocks/platform/merge_lef.tcl -out $(BLOCK_WORK)/platform/wolay.lef build/lef/wolay_site.lef $(CELLS:%=build/lef/%.lef)
	$(FLOW) finish > $(BLOCK_WORK)/flow.log 2>&1 || { tail -n 40 $(BLOCK_WORK)/flow.log; exit 1; }
	tclsh blocks/cellcount.tcl -library build/lef blocks/keyadd/keyadd.v $(BLOCK_RESULTS)/6_final.v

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
