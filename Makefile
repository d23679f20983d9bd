# lewtrim-sizer on the reference block darlington_amp

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

BLOCK := darlington_amp
BUILD := build
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all setup netlist layout test signoff clean

all: netlist layout

setup:
	bash .ci/install

netlist: design/$(BLOCK)/$(BLOCK).spice

layout: $(BUILD)/layout/$(BLOCK).gds

$(BUILD)/layout/$(BLOCK).gds: layout/$(BLOCK).tcl design/$(BLOCK)/$(BLOCK).spice $(wildcard layout/*.py)
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && $(CURDIR)/layout/build.sh $(CURDIR)

test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/$(BLOCK).toml

clean:
	rm -rf $(BUILD)/layout $(BUILD)/runs $(BUILD)/tests
