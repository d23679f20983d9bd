# Layout of darlington_amp, included by the top Makefile

PDK_ROOT ?= /opt/pdk
LAYOUT_BUILD := build/layout
LAYOUT_NETLIST := design/darlington_amp/darlington_amp.spice
KLAYOUT_TECH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
MAGIC_RC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
# The kit's KLayout cell library writes its preprocessed modules under one
# fixed name in the temporary folder and deletes them after loading, so two
# builds at once (signoff builds its faults side by side) race on that file.
# Each build gives KLayout a temporary folder of its own. Its path is built on $(CURDIR)
# rather than $(abspath), which splits a path at its spaces, and the recipes quote it.
LAYOUT_TMP := $(CURDIR)/$(LAYOUT_BUILD)/tmp

# The tail form, whose netlist has the tail sink units XMT_k, has a floorplan of its own
LAYOUT_SCRIPT := $(if $(shell grep -l '^XMT_' $(LAYOUT_NETLIST) 2>/dev/null),layout/darlington_amp_tail.tcl,layout/darlington_amp.tcl)

.PHONY: layout
layout: $(LAYOUT_BUILD)/darlington_amp.gds

$(LAYOUT_BUILD)/npn13g2_counts.txt: layout/emitter_counts.tcl lib/lewtrim/spice.tcl $(LAYOUT_NETLIST)
	mkdir -p $(LAYOUT_BUILD)
	tclsh layout/emitter_counts.tcl $(LAYOUT_NETLIST) > $@.new
	mv $@.new $@

$(LAYOUT_BUILD)/npn13g2_cells.tcl: layout/npn13g2_cells.py $(LAYOUT_BUILD)/npn13g2_counts.txt
	mkdir -p "$(LAYOUT_TMP)"
	TMPDIR="$(LAYOUT_TMP)" KLAYOUT_PATH="$(KLAYOUT_TECH)" klayout -zz -rd counts=$(LAYOUT_BUILD)/npn13g2_counts.txt -rd outdir=$(LAYOUT_BUILD) -r layout/npn13g2_cells.py

# Magic exits with 0 even when the script stops, so the GDS is removed first and looked for after.
# The path file of the density check goes too, so that a failed build leaves none from before.
$(LAYOUT_BUILD)/darlington_amp.gds: $(LAYOUT_SCRIPT) layout/cells.tcl lib/lewtrim/spice.tcl layout/add_extblock.py $(LAYOUT_BUILD)/npn13g2_cells.tcl $(LAYOUT_NETLIST)
	rm -f $@ $(LAYOUT_BUILD)/darlington_amp.paths
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile "$(MAGIC_RC)" "$(CURDIR)/$(LAYOUT_SCRIPT)" > magic.log 2>&1 < /dev/null
	@test -s $@ || { grep -iA8 "error" $(LAYOUT_BUILD)/magic.log; echo "Magic wrote no $@; see $(LAYOUT_BUILD)/magic.log"; exit 1; }
	mkdir -p "$(LAYOUT_TMP)"
	TMPDIR="$(LAYOUT_TMP)" klayout -zz -rd gds=$@ -r layout/add_extblock.py
