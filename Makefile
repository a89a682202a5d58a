# zuiver-rows: `make` builds the library and signs it off, `make test` adds the unit tests

SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds sky130A)
endif
TEMPLATE := tech/zr_template.tcl qa/tap_rule.tcl
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PHYSICAL := zr_fill_1 zr_fill_2 zr_decap_4 zr_decap_8 zr_diode_2
CELLS := zr_tap_1 $(PHYSICAL) zr_tiehi_1 zr_tielo_1 zr_base zr_inv_2 zr_buf_1 zr_nand2_1 zr_nor2_1 zr_aoi21_1
CONFIGURATIONS := zr_inv_2 zr_buf_1 zr_nand2_1 zr_nor2_1 zr_aoi21_1
# cells with a function, which the characteriser writes Liberty for (char/cells.tcl)
CHARACTERISED := $(CONFIGURATIONS) zr_tiehi_1 zr_tielo_1
# every cell with devices, which signoff extract writes for the characteriser, the benches and the tests
EXTRACTED := $(CHARACTERISED) zr_base $(PHYSICAL)
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
CHAR_SOURCES := char/char.tcl char/ngspice.tcl char/cells.tcl char/arcs.tcl char/decks.tcl char/liberty.tcl $(TEMPLATE)
PYTHON_EXE ?= python3
export PYTHON_EXE
LAYOUT_SOURCES := layout/zr.tcl layout/tie.tcl layout/base.tcl layout/physical.tcl layout/build.tcl $(TEMPLATE) fabric/zr_base.tcl fabric/viamap.tcl
FABRIC_SOURCES := fabric/main.tcl fabric/viamap.tcl fabric/family.tcl fabric/bases.tcl $(TEMPLATE) \
  $(patsubst %,cells/%.spice,zr_inv_2 zr_buf_1 zr_nand2_1 zr_nor2_1 zr_aoi21_1) $(wildcard fabric/functions/*.spice)

.PHONY: all views extracted lib verilog datasheets bench update-views unit-tests xor signoff test study fabric qa qa-zr qa-hd update-qa clean
.DELETE_ON_ERROR:

all: views signoff

views: $(CELLS:%=build/gds/%.gds) build/lef/zr_site.lef

# one Magic run a cell, in its own run folder
build/gds/%.gds: layout/cells/%.tcl $(LAYOUT_SOURCES)
	@mkdir -p build/run/$*
	cd build/run/$* && ZR_CELL=$* $(MAGIC) ../../../layout/build.tcl </dev/null >magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }

build/lef/zr_site.lef: tech/site_lef.tcl $(TEMPLATE)
	@mkdir -p build/lef
	tclsh tech/site_lef.tcl $@

# the netlists that the characteriser, the benches and signoff simulate
extracted: build/extracted/stamp

build/extracted/stamp: $(EXTRACTED:%=build/gds/%.gds) $(EXTRACTED:%=cells/%.spice)
	signoff extract signoff/zr.toml $(EXTRACTED)
	touch $@

# Liberty of every characterised cell at every corner, one ngspice process and thread a deck
lib: build/lib/stamp

build/lib/stamp: build/extracted/stamp $(CHAR_SOURCES) $(CHARACTERISED:%=build/lef/%.lef)
	tclsh char/char.tcl
	touch $@

# Verilog models from the typical Liberty
verilog: build/verilog/stamp

build/verilog/stamp: build/lib/stamp char/verilog.tcl char/liberty_read.tcl
	tclsh char/verilog.tcl
	touch $@

# The leakage and decap benches at every corner, through signoff. signoff sim exits non-zero while a row misses,
# so the datasheet generators judge the figures that they read.
bench: build/bench/stamp

build/bench/stamp: build/extracted/stamp benches/leakage.sp benches/decap.sp benches/decap_post.tcl benches/decap.tcl benches/deck.tcl \
  char/lef_read.tcl qa/lef.tcl
	-signoff sim signoff/zr.toml leakage
	-signoff sim signoff/zr.toml decap
	@mkdir -p build/bench
	touch $@

# one page a characterised cell, from its Liberty and the leakage bench, and one a cell with no logic, from its LEF
# and both benches
datasheets: build/datasheets/stamp build/datasheets/physical.stamp

PHYSICAL_PAGES := zr_base zr_tap_1 $(PHYSICAL)
HD_LEFS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

build/datasheets/physical.stamp: build/bench/stamp char/datasheet_physical.tcl char/datasheet.tcl char/liberty_read.tcl \
  char/cells.tcl char/lef_read.tcl qa/lef.tcl benches/leakage.tcl benches/decap.tcl benches/deck.tcl $(PHYSICAL_PAGES:%=lef/%.lef) lef/zr_site.lef \
  $(HD_LEFS)
	tclsh char/datasheet_physical.tcl
	touch $@

HD_LIBS := $(CORNERS:%=$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%.lib)

build/datasheets/stamp: build/lib/stamp build/bench/stamp char/datasheet.tcl char/liberty_read.tcl benches/deck.tcl $(HD_LIBS)
	tclsh char/datasheet.tcl build/signoff/zr.sim.leakage/spec/leakage
	touch $@

# the length study's report; one ngspice process and thread a deck
study: build/studies/length/length.md

build/studies/length/length.md: studies/length/length.tcl char/ngspice.tcl $(TEMPLATE)
	tclsh studies/length/length.tcl report

# the via-map study: the frozen base description and its report (needs z3)
fabric: build/fabric/zr_base.tcl

build/fabric/zr_base.tcl: $(FABRIC_SOURCES)
	tclsh fabric/main.tcl build/fabric

# each configuration against the base on every mask but poly licon and mcon
xor: views
	$(PYTHON_EXE) fabric/xor.py build/gds/zr_base.gds $(CONFIGURATIONS:%=build/gds/%.gds)

# The QA kit on our library, which must pass, and on sky130_fd_sc_hd, whose findings it reports
QA_SOURCES := $(wildcard qa/*.tcl qa/magic/*.tcl qa/openroad/*.tcl qa/klayout/*.py)
# Magic runs of the kit's DRC that go on side by side
QA_JOBS ?= $(shell nproc)
HD_REF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
# the technology LEF of the OpenROAD platform, which the routed block reads too
PLATFORM_TLEF := $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
qa: qa-zr qa-hd build/qa/regularity.md

# the two libraries' regularity side by side, reported and never gated
build/qa/regularity.md: build/qa/zr.stamp build/qa/sky130_fd_sc_hd.stamp qa/regularity_table.tcl
	tclsh qa/regularity_table.tcl build/qa/zr/regularity/regularity.txt build/qa/sky130_fd_sc_hd/regularity/regularity.txt > $@

# Each run leaves its report in build/qa/<library>/report.txt, and a stamp only when it passes.
qa-zr: build/qa/zr.stamp

build/qa/zr.stamp: $(CELLS:%=build/gds/%.gds) build/lef/zr_site.lef $(QA_SOURCES) $(TEMPLATE)
	tclsh qa/qa.tcl --template tech/zr_template.tcl --out build/qa/zr --jobs $(QA_JOBS) \
	  --lef $(PLATFORM_TLEF) $(CELLS:%=--lef build/lef/%.lef) --lef build/lef/zr_site.lef $(CELLS:%=--gds build/gds/%.gds)
	touch $@

qa-hd: build/qa/sky130_fd_sc_hd.stamp

build/qa/sky130_fd_sc_hd.stamp: $(QA_SOURCES) qa/templates/sky130_fd_sc_hd.tcl
	tclsh qa/qa.tcl --template qa/templates/sky130_fd_sc_hd.tcl --out build/qa/sky130_fd_sc_hd --report-only --jobs $(QA_JOBS) \
	  --lef $(HD_REF)/techlef/sky130_fd_sc_hd__nom.tlef --lef $(HD_REF)/lef/sky130_fd_sc_hd.lef \
	  --gds $(HD_REF)/gds/sky130_fd_sc_hd.gds
	touch $@

# refresh the committed regularity table from the kit's last runs
update-qa: build/qa/regularity.md
	cp build/qa/regularity.md doc/qa/regularity.md

# refresh the committed views and reports from the built ones
update-views: views study fabric lib verilog datasheets
	cp build/lef/*.lef lef/
	for corner in $(CORNERS); do mkdir -p lib/$$corner && cp build/lib/$$corner/*.lib lib/$$corner/; done
	cp build/verilog/*.v cells/
	mkdir -p doc/datasheets && cp build/datasheets/*.md doc/datasheets/
	cp build/fabric/zr_base.tcl fabric/zr_base.tcl
	cp build/fabric/viamap.md doc/studies/viamap.md
	cp build/studies/length/length.md doc/studies/length.md

unit-tests: views lib bench
	tclsh tests/run.tcl

signoff: views study fabric lib verilog datasheets
	signoff run signoff/zr.toml

test: unit-tests xor qa study fabric lib verilog datasheets
	signoff run signoff/zr.toml

clean:
	rm -rf build
