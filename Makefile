# LIFSHA make targets; the recipes are Tcl scripts in scripts/

TCLSH ?= tclsh

.PHONY: all sim test unit clean

all: test

sim:
	$(TCLSH) scripts/sim.tcl

unit:
	$(TCLSH) tests/run.tcl

test:
	$(TCLSH) scripts/test.tcl

clean:
	rm -rf build
