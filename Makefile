PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

# XSCHEM NETLISTS
# xschem comments out the top cell's .subckt line; it is restored so that the
# netlist can be included as a subcircuit.
$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D)/xschem.$* $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o $(@D)/xschem.$* $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    $(@D)/xschem.$*/$*.spice > $@
	rm -rf $(@D)/xschem.$*

clean:
	rm -rf $(BUILD)
