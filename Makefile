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

build: build/xschem/vct.spice build/layout/vct.mag

xschem/sky130A/vct.sch: xschem/sky130A/vct_sch.tcl $(KIT_SKY130)
	tclsh xschem/sky130A/vct_sch.tcl

build/xschem/vct.spice: xschem/sky130A/vct.sch $(KIT_SKY130) tcl/tonic/*.tcl
	$(TONIC) 'tonic::kit sky130A; tonic::emit xschem vct'

build/layout/vct.mag: layout/*.tcl $(KIT_SKY130)
	mkdir -p build/layout
	$(MAGIC) layout/vct.tcl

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
crossings: build
	signoff extract signoff/vct_sky130.toml vct
	tclsh benches/crossings.tcl -jobs $(JOBS) build/extracted/vct.spice doc/crossings_sky130.rst

clean:
	rm -rf build
