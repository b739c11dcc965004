# ------------------------------------------------------------------------
# Makefile    TONIC build, tests and sign-off
# ------------------------------------------------------------------------

TONIC   = tclsh tcl/run.tcl
MAGIC   = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF = signoff run
JOBS    = $(shell nproc)

KIT_SKY130 = designs/sky130A/vct.sizes xschem/sky130A/vct.net.tcl

.PHONY: all build test signoff check report crossings clean

all: signoff

# ------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------

build: build/xschem/vct.spice build/layout/vct.mag build/pex/vct.spice

xschem/sky130A/vct.sch: xschem/sky130A/vct_sch.tcl $(KIT_SKY130)
	tclsh xschem/sky130A/vct_sch.tcl

build/xschem/vct.spice: xschem/sky130A/vct.sch $(KIT_SKY130) tcl/tonic/*.tcl
	$(TONIC) 'tonic::kit sky130A; tonic::emit xschem vct'

build/layout/vct.mag: layout/vct.tcl layout/lib.tcl layout/floorplan.tcl $(KIT_SKY130)
	mkdir -p build/layout
	$(MAGIC) layout/vct.tcl

# own RC extraction, supply nets lumped
build/pex/vct.spice: build/layout/vct.mag build/xschem/vct.spice layout/extract.tcl tcl/tonic/*.tcl
	$(MAGIC) layout/extract.tcl
	$(TONIC) 'tonic::kit sky130A; puts "pex: [tonic::pex::write vct]"'

# ------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------

test:
	tclsh tests/all.tcl

signoff: build
	$(SIGNOFF) signoff/vct_sky130.toml

# headroom, current budget and loop of the drawn cell, which CI runs
check: build
	tclsh benches/sizing.tcl -jobs $(JOBS) check build/pex/vct.spice build/sizing_check.rst

# the same with the study: trim steps over temperature, the hand window,
# the own extraction against signoff's full one and the spread budget
report: build
	rm -rf build/extracted_full
	signoff extract signoff/vct_sky130.toml vct -D extracted= --to build/extracted_full
	tclsh benches/sizing.tcl -jobs $(JOBS) study build/pex/vct.spice build/extracted_full/vct.spice doc/sizing_sky130.rst

# extremes of the ranges outside the sign-off corners, one signoff sim a crossing
# CROSSINGS="NAME ..." runs only those, CROSSINGS_REPORT=build/FILE writes elsewhere
CROSSINGS        =
CROSSINGS_REPORT = doc/crossings_sky130.rst

crossings: build
	rm -rf build/crossings
	tclsh benches/crossings.tcl run signoff/vct_sky130_crossings.toml \
	    build/crossings $(JOBS) $(CROSSINGS)
	tclsh benches/crossings.tcl report signoff/vct_sky130_crossings.toml \
	    build/crossings $(CROSSINGS_REPORT)

clean:
	rm -rf build
