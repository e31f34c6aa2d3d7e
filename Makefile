CELLS := INV_X1 NAND2_X1 NOR2_X1 DFFR_X1 TAP FILL1 INV_X4 BUF_X8 TIEHI TIELO DFFRH_X1 SYNC2R_X1
CHAR_CELLS := INV_X1 NAND2_X1 NOR2_X1 DFFR_X1 INV_X4 BUF_X8 TIEHI TIELO DFFRH_X1 SYNC2R_X1
CORNERS := tt_025C_1v80 ss_100C_1v60
MAGIC := magic -dnull -noconsole -rcfile tech/magicrc
LAYOUT_SOURCES := tech/template.tcl $(wildcard layout/*.tcl)
CHAR_SOURCES := char/char.tcl char/pool.tcl char/arcs.tcl char/tables.tcl char/flop.tcl char/liberty.tcl char/run.tcl

GDS := $(CELLS:%=build/gds/%.gds)
PINS := $(CELLS:%=build/pins/%.pins)
EXTRACTED := $(CHAR_CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/aglet__%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
DATASHEETS := $(CHAR_CELLS:%=build/datasheets/%.md)

.PHONY: all cells routes sizing check-views char views block signoff report test test-tcl clean

all: signoff

cells: $(GDS)

.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl $(LAYOUT_SOURCES)
	@mkdir -p build/gds build/lef build/log
	$(MAGIC) $< > build/log/$*.magic.log 2>&1 || (tail -20 build/log/$*.magic.log; exit 1)
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

# DFFR_X1's and DFFRH_X1's signal routes, committed as layout/dffr_routes.tcl
# and layout/dffrh_routes.tcl, and the nets that join them in SYNC2R_X1
# (layout/sync2r_routes.tcl); they take about 25, 45 and 6 CPU-minutes, so
# they run only when asked
routes:
	tclsh layout/route.tcl dffr
	tclsh layout/route.tcl dffrh
	tclsh layout/route.tcl sync2r

# DFFRH_X1's sizing study on DFFR_X1's schematic, about 25 CPU-minutes (8 min on 8 cores); not run in CI
sizing:
	tclsh char/sizing.tcl

build/pins/%.pins: build/gds/%.gds layout/pinlist.tcl
	@mkdir -p build/pins build/log
	$(MAGIC) layout/pinlist.tcl $* > build/log/$*.pins.log 2>&1 || (tail -20 build/log/$*.pins.log; exit 1)
	@test -s $@

check-views: $(PINS)
	tclsh layout/views.tcl $(CELLS)

# signoff's own extraction, the netlist that its checks simulate
$(EXTRACTED) &: $(CHAR_CELLS:%=build/gds/%.gds) $(foreach cell,$(CHAR_CELLS),cells/$(cell)/$(cell).cdl)
	@mkdir -p build/log
	signoff extract --out build/extract --to build/extracted signoff/aglet.toml $(CHAR_CELLS) \
		> build/log/extract.log 2>&1 || (tail -20 build/log/extract.log; exit 1)

$(LIBS) &: $(EXTRACTED) $(foreach cell,$(CHAR_CELLS),cells/$(cell)/$(cell).char) $(CHAR_CELLS:%=build/lef/%.lef) \
		$(CHAR_SOURCES) signoff/aglet.limits.toml
	tclsh char/run.tcl $(CHAR_CELLS)

build/verilog/%.v: cells/$$*/$$*.char build/lib/aglet__tt_025C_1v80.lib char/verilog.tcl char/libread.tcl char/char.tcl char/arcs.tcl char/flop.tcl
	tclsh char/verilog.tcl build/lib/aglet__tt_025C_1v80.lib $*

build/datasheets/%.md: cells/$$*/$$*.char build/lef/$$*.lef $(LIBS) reports/kit_comparison.md char/datasheet.tcl char/comparison.tcl char/mtbf.tcl \
		char/char.tcl char/verilog.tcl char/libread.tcl char/arcs.tcl char/flop.tcl
	tclsh char/datasheet.tcl $(LIBS:%=-lib %) $*

char: $(LIBS) $(VERILOG) $(DATASHEETS)

views: cells char
	@for cell in $(CELLS); do cp build/lef/$$cell.lef build/verilog/$$cell.v cells/$$cell/; done
	@for cell in $(CHAR_CELLS); do cp build/datasheets/$$cell.md cells/$$cell/; \
		if grep -q "($$cell.svg)" build/datasheets/$$cell.md; then cp build/datasheets/$$cell.svg cells/$$cell/; fi; done
	@mkdir -p lib && cp $(LIBS) lib/

# the routed block
TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK_TOP := counter
BLOCK_LIB := build/lib/aglet__tt_025C_1v80.lib
BLOCK_LEFS := $(TECH_LEF) tech/site.lef $(CELLS:%=build/lef/%.lef)

build/block/synth.v: block/rtl/$(BLOCK_TOP).v block/flow/synth.tcl $(BLOCK_LIB)
	@mkdir -p build/block
	TMPDIR=/tmp BLOCK_TOP=$(BLOCK_TOP) BLOCK_LIB=$(BLOCK_LIB) BLOCK_RTL=$< BLOCK_NETLIST=$@ \
		yosys -q -l build/block/synth.log -c block/flow/synth.tcl > /dev/null || (tail -20 build/block/synth.log; exit 1)

build/block/final.odb build/block/final.def &: build/block/synth.v block/flow/flow.tcl block/flow/plan.tcl tech/template.tcl \
		tech/site.lef $(CELLS:%=build/lef/%.lef)
	BLOCK_TOP=$(BLOCK_TOP) BLOCK_OUT=build/block BLOCK_TECH_LEF=$(TECH_LEF) BLOCK_LEFS="$(CELLS:%=build/lef/%.lef)" \
		BLOCK_LIB=$(BLOCK_LIB) BLOCK_NETLIST=$< openroad -exit -no_init block/flow/flow.tcl \
		> build/block/flow.log 2>&1 || (tail -30 build/block/flow.log; exit 1)

build/block/final.gds: build/block/final.def block/flow/stream.tcl $(GDS)
	tclsh block/flow/stream.tcl $< $(BLOCK_TOP) "$(GDS)" "$(BLOCK_LEFS)" $@ > build/block/stream.log 2>&1 \
		|| (tail -20 build/block/stream.log; exit 1)

block: build/block/final.gds

signoff: cells check-views char block
	signoff run signoff/aglet.toml

# the kit comparison from the benches of the last signoff run
report:
	tclsh char/comparison.tcl build/signoff/aglet/spec/values.csv > build/kit_comparison.md
	mkdir -p reports && mv build/kit_comparison.md reports/kit_comparison.md

test:
	tclsh tests/ci.tcl

test-tcl:
	tclsh tests/all.tcl

clean:
	rm -rf build
