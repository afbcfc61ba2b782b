SHELL := /bin/bash

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

RTL      := rtl/cal_cosim.sv rtl/cal_ctrl.sv
COSIM    := $(BUILD)/cosim/cal_settle50.so $(BUILD)/cosim/cal_settle2.so

.PHONY: all netlist cosim stim clean test model

all: netlist cosim stim layout model

cosim: $(COSIM)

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

# TESTS
# The measurement and logic scripts' own tests, then the sign-off of every configuration.
# SIGNOFF OPEN passes while rows stand in signoff/pending.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	set -o pipefail; for suite in measure model plots logic; do \
	    tclsh tests/$$suite.test | tee $(BUILD)/$$suite.log || exit 1; \
	    grep -q "Failed	0" $(BUILD)/$$suite.log || exit 1; \
	done
	@echo "signoff/pending:"; cat signoff/pending
	set -o pipefail; for config in $(CONFIGS); do \
	    signoff run $$config | tee $(BUILD)/signoff.$$(basename $$config .toml).log || exit 1; \
	    tail -n 1 $(BUILD)/signoff.$$(basename $$config .toml).log | grep -q "SIGNOFF OPEN\|SIGNOFF PASS" || exit 1; \
	done

# LOOP-BREAK COPY OF RGC
# The stability bench needs the booster gate in series with its probe, so this
# copy takes the gate of MB1 out to an extra port. It also reads M1's drain
# current through a zero-volt source for the input pole pair. It is made from
# the rgc netlist and used by rgc_loop alone.
$(BUILD)/netlist/rgc_break.spice: $(BUILD)/netlist/rgc.spice
	awk '/^\.subckt rgc /{ $$2 = "rgc_break"; $$0 = $$0 " gbreak" } \
	     toupper($$1) == "XMB1" { $$3 = "gbreak" } \
	     toupper($$1) == "XM1" { print "Vm1drain " $$2 " m1drain 0"; $$2 = "m1drain" } { print }' $< > $@
	grep -q '^XMB1 [^ ]* gbreak ' $@
	grep -q '^XM1 m1drain ' $@

# THRESHOLD REPLICAS OF RGC
# rgc_dc reads each device's threshold from a copy with its drain on its source,
# so no current flows and the copy sits at the device's own gate and body bias.
# The copies take their sizes from the rgc netlist and their nodes from the
# xdut line of rgc_dc, so they follow the schematic.
$(BUILD)/netlist/rgc_replicas.spice: $(BUILD)/netlist/rgc.spice benches/rgc_dc.sp spice/core.spice
	awk 'FILENAME == ARGV[1] { if ($$1 == "xdut" && $$NF == "core") for (i = 2; i < NF; i++) bench[i - 1] = $$i; next } \
	     FILENAME == ARGV[2] { if ($$1 == ".subckt" && $$2 == "core") for (i = 3; i <= NF; i++) net[$$i] = bench[i - 2]; \
	                           if ($$1 == "xrgc") for (i = 2; i < NF; i++) arg[i - 1] = $$i; next } \
	     $$1 == ".subckt" { for (i = 3; i <= NF; i++) port[$$i] = net[arg[i - 2]]; next } \
	     function node(name) { return (name in port) ? port[name] : "xdut.xrgc." name } \
	     $$6 ~ /^sg13_lv_[np]mos$$/ { line = "xrep_" tolower(substr($$1, 2)) " " node($$4) " " node($$3) " " node($$4) " " node($$5) " " $$6; \
	         for (i = 7; i <= NF; i++) if ($$i !~ /^m=/) line = line " " $$i; print line } \
	     toupper($$1) == "XRD" { line = "xrep_rd rrep 0 0 " $$5; \
	         for (i = 6; i <= NF; i++) if ($$i ~ /^[wl]=/) line = line " " $$i; print line }' \
	    benches/rgc_dc.sp spice/core.spice $< > $@
	grep -q '^xrep_m1 ' $@
	grep -q '^xrep_rd ' $@
	! grep -q '  ' $@

# The pair's tail gets one copy of the same kind, from the s2d netlist. Its
# gate follows whatever node drives the tail, so rgc_dc reads the tail's Vgs
# from the copy rather than by name.
$(BUILD)/netlist/s2d_replicas.spice: $(BUILD)/netlist/s2d.spice benches/rgc_dc.sp spice/core.spice
	awk 'FILENAME == ARGV[1] { if ($$1 == "xdut" && $$NF == "core") for (i = 2; i < NF; i++) bench[i - 1] = $$i; next } \
	     FILENAME == ARGV[2] { if ($$1 == ".subckt" && $$2 == "core") for (i = 3; i <= NF; i++) net[$$i] = bench[i - 2]; \
	                           if ($$1 == "xs2d") for (i = 2; i < NF; i++) arg[i - 1] = $$i; next } \
	     $$1 == ".subckt" { for (i = 3; i <= NF; i++) port[$$i] = net[arg[i - 2]]; next } \
	     function node(name) { return (name in port) ? port[name] : "xdut.xs2d." name } \
	     $$6 == "sg13_lv_nmos" && $$2 == "tail" && !done { line = "xrep_tail " node($$4) " " node($$3) " " node($$4) " " node($$5) " " $$6; \
	         for (i = 7; i <= NF; i++) if ($$i !~ /^m=/) line = line " " $$i; print line; done = 1 }' \
	    benches/rgc_dc.sp spice/core.spice $< > $@
	grep -q '^xrep_tail 0 [^ ]* 0 0 sg13_lv_nmos ' $@
	! grep -q '  ' $@

# tia_ac turns vrgc into RD's share of the input current with a copy of RD,
# since an extracted core renames RD itself.
$(BUILD)/netlist/rd_replica.spice: $(BUILD)/netlist/rgc.spice
	awk 'toupper($$1) == "XRD" { line = "xrep_rd rdrep 0 0 " $$5; \
	     for (i = 6; i <= NF; i++) if ($$i ~ /^[wl]=/) line = line " " $$i; print line }' $< > $@
	grep -q '^xrep_rd rdrep 0 0 rppd w=[^ ]* l=' $@

netlist: $(BUILD)/netlist/rgc_break.spice $(BUILD)/netlist/rgc_replicas.spice $(BUILD)/netlist/s2d_replicas.spice
netlist: $(BUILD)/netlist/rd_replica.spice

# CONTROLLER FOR D_COSIM
# vlnggen names its library after the first .v file, and there is none here, so
# it writes .so in its own folder. ngspice takes every leading '-' word as its
# own option, so the settle count goes in as a define.
$(BUILD)/cosim/cal_settle%.so: $(RTL)
	rm -rf $(@D)/settle$*
	mkdir -p $(@D)/settle$*
	cd $(@D)/settle$* && ngspice vlnggen +define+SETTLE_CYCLES=$* \
	    $(addprefix $(abspath .)/,$(RTL)) > vlnggen.log 2>&1
	test -f $(@D)/settle$*/.so
	mv $(@D)/settle$*/.so $@

# VERILOG-A MODEL
model: $(BUILD)/model/florga.osdi

$(BUILD)/model/florga.osdi: model/florga.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# STIMULUS
# Light starts after both calibrations: four PRBS7 periods at 1.25 Gb/s, then
# the 127 counted bits, and the sequence runs on at 2.5 Gb/s with 80 ps edges
# for one period and 127 more counted bits.
stim: $(BUILD)/stim/whole_prbs7.spice

$(BUILD)/stim/whole_prbs7.spice: scripts/prbs7.tcl
	@mkdir -p $(@D)
	tclsh $< Iphoto vdd in 1.8e-6 800e-12 635 0 20e-6 100e-12 400e-12 254 80e-12 > $@

# DRAWN BLOCKS
# Each block with a script in layout/ is drawn by it, with the procedures of
# layout/draw.tcl. The core's LVS netlist is the core of spice/core.spice over
# copies of rgc and s2d without their estimated wire loads, which the
# extraction replaces. Each other drawn block's LVS netlist is its schematic
# netlist without them.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := $(basename $(notdir $(filter-out layout/draw.tcl layout/floorplan.tcl,$(wildcard layout/*.tcl))))

.PHONY: layout
layout: $(DRAWN:%=$(BUILD)/layout/%.gds) $(BUILD)/netlist/core.spice

# every leaf's, drawn or not, since the blocks' configuration names them all
netlist: $(filter-out $(BUILD)/lvs/rgc.spice $(BUILD)/lvs/s2d.spice,$(CELLS:%=$(BUILD)/lvs/%.spice))

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/$*.log 2>&1 < /dev/null
	test -f $@

$(BUILD)/lvs/%.spice: $(BUILD)/netlist/%.spice
	@mkdir -p $(@D)
	sed -e '/cparasitic/d' $< > $@

$(BUILD)/netlist/core.spice: spice/core.spice $(BUILD)/netlist/rgc.spice $(BUILD)/netlist/s2d.spice
	{ for cell in rgc s2d; do \
	      sed -e '/cparasitic/d' -e "s/^\.subckt $$cell /.subckt core_$$cell /" $(BUILD)/netlist/$$cell.spice; \
	  done; \
	  sed -e 's/ rgc$$/ core_rgc/' -e 's/ s2d$$/ core_s2d/' spice/core.spice; } > $@
	grep -q '^xrgc .* core_rgc$$' $@
	grep -q '^xs2d .* core_s2d$$' $@

# CORE WIRING
# The wiring on the core's nets, summed from the netlist that signoff extracts.
# Not run by CI; the figures are recorded in doc/design_notes.rst.
.PHONY: wiring
wiring: layout
	signoff extract signoff/core.toml core
	tclsh scripts/net_wiring.tcl $(BUILD)/extracted/core.spice in xrgc_g1 vrgc xrgc_gb1 \
	    xs2d_tail outp outn

# CROSSINGS
# Each block's shortest bench once at the corners that the specification's
# ranges allow beyond the sign-off four, beside slow_cold. Not run by CI; the
# results are recorded in doc/crossings.rst.
CROSSING_BENCHES := rgc_dc rgc_loop bias_loop chain_ac dac_step comp_offset tia_ac tia_noise startup eq_ac
CROSSING_CORNERS := slow_cold,fast_hot_low,slow_bcs,slow_bcs_hot,fast_wcs

.PHONY: crossings
crossings: all
	signoff sim crossings/florga_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	    --samples 5 --out $(BUILD)/crossings -j 8 | tee $(BUILD)/crossings.log
	cat $(BUILD)/crossings/spec/table.md

# FLOORPLAN
# layout/floorplan.tcl places the drawn blocks' boxes and prints each box, the
# front end's box and the length of each net between blocks, from which the
# wire loads of spice/wiring.spice are set. Not run by CI.
.PHONY: floorplan
floorplan: $(BUILD)/layout/floorplan.gds

$(BUILD)/layout/floorplan.gds: layout/floorplan.tcl $(DRAWN:%=$(BUILD)/layout/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/floorplan.log 2>&1 < /dev/null
	test -f $@
	sed -n '/^FLOORPLAN/,/^box/p' $(BUILD)/layout/floorplan.log

# LAYOUT PICTURES
# doc/core_layout.png and doc/floorplan.png are committed and written only by
# this target.
.PHONY: layout_png
layout_png: $(BUILD)/layout/core.gds $(BUILD)/layout/floorplan.gds
	$(PYTHON_EXE) layout/plot.py $< doc/core_layout.png \
	    $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/floorplan.gds doc/floorplan.png \
	    $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# DATASHEET
# The plots and results tables of doc/datasheet.rst come from one sign-off run.
# RUN is the folder that holds its florga, core and blocks results, and RUN_ID names
# that run in the tables. The plot generators stop on any missing corner,
# sample or file, and need gnuplot (Debian gnuplot-nox).
RUN ?= $(BUILD)/signoff

.PHONY: plots datasheet_tables
plots:
	tclsh scripts/plot_zt.tcl $(RUN)/florga doc/transimpedance.png
	tclsh scripts/plot_noise.tcl $(RUN)/florga doc/input_noise.png
	tclsh scripts/plot_calib.tcl $(RUN)/florga doc/calibration_residual.png
	tclsh scripts/plot_eye.tcl $(RUN)/florga doc/model_eye.png

datasheet_tables:
	test -n "$(RUN_ID)" || { echo "set RUN_ID to the run that made $(RUN)"; exit 1; }
	tclsh scripts/results_table.tcl "$(RUN_ID)" $(RUN)/florga/spec/values.csv \
	    signoff/florga.limits.toml signoff/florga.toml > $(BUILD)/results_florga.rst
	tclsh scripts/results_table.tcl "$(RUN_ID)" $(RUN)/core/spec/values.csv \
	    signoff/core.limits.toml > $(BUILD)/results_core.rst
	tclsh scripts/results_table.tcl "$(RUN_ID)" $(RUN)/blocks/spec/values.csv \
	    signoff/blocks.limits.toml > $(BUILD)/results_blocks.rst
	mv $(BUILD)/results_florga.rst doc/results_florga.rst
	mv $(BUILD)/results_core.rst doc/results_core.rst
	mv $(BUILD)/results_blocks.rst doc/results_blocks.rst

# RECORDS
# Runs too long for CI, through the Verilog-A model, recorded in doc/records.rst.
# The fault record runs the model bench on a copy of the committed tree with
# the post-amplifier's degeneration capacitor left out, beside the clean tree.
RECORD_CORNERS := tt,slow_cold,slow_hot,fast_cold
RECORDS := $(BUILD)/records

.PHONY: records record_eye record_calibration record_fault
records: record_eye record_calibration record_fault

record_eye: all
	@mkdir -p $(RECORDS)
	set -o pipefail; signoff sim records/florga_records.toml eye_record eye_record_limit \
	    --corner $(RECORD_CORNERS) --out $(RECORDS)/eye -j 8 | tee $(RECORDS)/eye.log

# Each corner runs its 520 calibrations eight at a time.
record_calibration: all
	@mkdir -p $(RECORDS)
	set -o pipefail; signoff sim records/florga_records.toml calibration_record \
	    --corner $(RECORD_CORNERS) --out $(RECORDS)/calibration -j 1 | tee $(RECORDS)/calibration.log

record_fault: all
	rm -rf $(RECORDS)/fault
	mkdir -p $(RECORDS)/fault
	git archive HEAD | tar -x -C $(RECORDS)/fault
	cd $(RECORDS)/fault && patch -p1 < $(abspath tests/faults/degeneration_cap_left_out.patch)
	$(MAKE) -C $(RECORDS)/fault netlist layout model
	set -o pipefail; signoff sim signoff/florga.toml model --corner $(RECORD_CORNERS) \
	    --out $(RECORDS)/clean -j 4 | tee $(RECORDS)/clean.log
	set -o pipefail; cd $(RECORDS)/fault && signoff sim signoff/florga.toml model \
	    --corner $(RECORD_CORNERS) --out build/record -j 4 | tee $(abspath $(RECORDS))/fault.log
