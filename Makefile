CELLS := INV_X1 NAND2_X1 NOR2_X1 TAP
MAGIC := magic -dnull -noconsole -rcfile tech/magicrc
LAYOUT_SOURCES := tech/template.tcl $(wildcard layout/*.tcl)

GDS := $(CELLS:%=build/gds/%.gds)
PINS := $(CELLS:%=build/pins/%.pins)

.PHONY: all cells check-views views signoff test test-tcl clean

all: signoff

cells: $(GDS)

.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl $(LAYOUT_SOURCES)
	@mkdir -p build/gds build/lef build/log
	$(MAGIC) $< > build/log/$*.magic.log 2>&1 || (tail -20 build/log/$*.magic.log; exit 1)
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

build/pins/%.pins: build/gds/%.gds layout/pinlist.tcl
	@mkdir -p build/pins build/log
	$(MAGIC) layout/pinlist.tcl $* > build/log/$*.pins.log 2>&1 || (tail -20 build/log/$*.pins.log; exit 1)
	@test -s $@

check-views: $(PINS)
	tclsh layout/views.tcl $(CELLS)

views: cells
	@for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done

signoff: cells check-views
	signoff run signoff/aglet.toml

test:
	tclsh tests/ci.tcl

test-tcl:
	tclsh tests/all.tcl

clean:
	rm -rf build
