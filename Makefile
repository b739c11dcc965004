# ------------------------------------------------------------------------
# Makefile    TONIC build, tests and sign-off
# ------------------------------------------------------------------------

TONIC   = tclsh tcl/run.tcl
MAGIC   = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF = signoff run
JOBS    = 2

KIT_SKY130 = designs/sky130A/vct.sizes xschem/sky130A/vct.net.tcl

.PHONY: all build test signoff report crossings clean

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

# headroom and current budget of the drawn cell
report: build
	signoff extract signoff/vct_sky130.toml vct
	tclsh benches/sizing.tcl build/extracted/vct.spice doc/sizing_sky130.rst

# extremes of the ranges outside the sign-off corners
# signoff sim exits 1 on a missed row, so its status is kept for the report
crossings: build
	rm -rf build/crossings build/signoff/vct_sky130_crossings.sim.vct
	mkdir -p build/crossings
	tclsh benches/crossings.tcl names signoff/vct_sky130_crossings.toml > build/crossings/names
	( signoff sim signoff/vct_sky130_crossings.toml vct --samples 0 \
	    --corner $$(cat build/crossings/names) -j $(JOBS); \
	  echo $$? > build/crossings/sim.status ) 2>&1 | tee build/crossings/sim.log
	tclsh benches/crossings.tcl report signoff/vct_sky130_crossings.toml \
	    build/signoff/vct_sky130_crossings.sim.vct build/crossings doc/crossings_sky130.rst

clean:
	rm -rf build
