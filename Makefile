# lewtrim-sizer on the reference block darlington_amp

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

# The block, its benches and the tool's models are those of SG13G2
ifneq ($(PDK),ihp-sg13g2)
$(error PDK is $(PDK), but the block is built on ihp-sg13g2 only (export PDK=ihp-sg13g2))
endif

BLOCK := darlington_amp
BUILD := build

.PHONY: all setup netlist test density signoff clean

all: netlist layout

setup:
	bash .ci/install

netlist:
	bin/lewtrim write design/$(BLOCK)/sizing.tcl --out $(BUILD)/design

include layout/Makefile.inc

test:
	tclsh tests/all.tcl

# Current of every DC path of the layout against the kit's limits
density: layout
	bin/lewtrim density --paths $(BUILD)/layout/darlington_amp.paths

signoff: all
	signoff run signoff/$(BLOCK).toml

clean:
	rm -rf $(BUILD)/layout $(BUILD)/runs $(BUILD)/tests $(BUILD)/design
