# LIFSHA make targets; the recipes are Tcl scripts in scripts/

TCLSH ?= tclsh

.PHONY: all sim test unit layout layout-png ctrl amp-mdac flow plots clean

all: test

sim: layout ctrl amp-mdac
	$(TCLSH) scripts/sim.tcl

unit:
	$(TCLSH) tests/run.tcl

layout:
	$(TCLSH) scripts/layout.tcl

ctrl:
	$(TCLSH) scripts/ctrl_netlist.tcl

# The MDAC's amplifier, written from the SHA's
amp-mdac:
	$(TCLSH) scripts/amp_mdac.tcl

flow:
	$(TCLSH) flow/run.tcl

layout-png: layout
	$(TCLSH) scripts/layout_png.tcl

# The datasheet's curves from the last signoff run; the corners are the worst ones
# that the datasheet names
SPEC_DIR ?= build/signoff/lifsha/spec
SETTLE_CORNER ?= ss_cold
SFDR_CORNER ?= ss_cold
WAKE_CORNER ?= ss_hot
MDAC_SPEC_DIR ?= build/signoff/lifsha_mdac/spec
RESIDUE_CORNER ?= ss_hot

plots:
	$(TCLSH) scripts/plots.tcl $(SPEC_DIR) $(SETTLE_CORNER) $(SFDR_CORNER) $(WAKE_CORNER) \
		$(MDAC_SPEC_DIR) $(RESIDUE_CORNER)

test:
	$(TCLSH) scripts/test.tcl

clean:
	rm -rf build
