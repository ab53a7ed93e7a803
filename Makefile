# LIFSHA make targets; the recipes are Tcl scripts in scripts/

TCLSH ?= tclsh

.PHONY: all sim test unit layout layout-png clean

all: test

sim: layout
	$(TCLSH) scripts/sim.tcl

unit:
	$(TCLSH) tests/run.tcl

layout:
	$(TCLSH) scripts/layout.tcl

layout-png: layout
	$(TCLSH) scripts/layout_png.tcl

test:
	$(TCLSH) scripts/test.tcl

clean:
	rm -rf build
