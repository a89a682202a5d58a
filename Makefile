# zuiver-rows: `make` builds the library and signs it off, `make test` adds the unit tests

SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds sky130A)
endif
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := zr_tap_1 zr_tiehi_1 zr_tielo_1
LAYOUT_SOURCES := layout/zr.tcl layout/tie.tcl layout/build.tcl tech/zr_template.tcl

.PHONY: all views update-views unit-tests signoff test study clean
.DELETE_ON_ERROR:

all: views signoff

views: $(CELLS:%=build/gds/%.gds) build/lef/zr_site.lef

# one Magic run a cell, in its own run folder
build/gds/%.gds: layout/cells/%.tcl $(LAYOUT_SOURCES)
	@mkdir -p build/run/$*
	cd build/run/$* && ZR_CELL=$* $(MAGIC) ../../../layout/build.tcl </dev/null >magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }

build/lef/zr_site.lef: tech/site_lef.tcl tech/zr_template.tcl
	@mkdir -p build/lef
	tclsh tech/site_lef.tcl $@

# the length study's report; one ngspice process and thread a deck
study: build/studies/length/length.md

build/studies/length/length.md: studies/length/length.tcl tech/zr_template.tcl
	tclsh studies/length/length.tcl report

# refresh the committed views and reports from the built ones
update-views: views study
	cp build/lef/*.lef lef/
	cp build/studies/length/length.md doc/studies/length.md

unit-tests: views
	tclsh tests/run.tcl

signoff: views study
	signoff run signoff/zr.toml

test: unit-tests study
	signoff run signoff/zr.toml

clean:
	rm -rf build
