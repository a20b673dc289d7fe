PDK ?= sky130A
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds $(PDK))
endif
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
BUILD := build

.PHONY: all layout tests signoff test clean

all: layout signoff

layout: $(BUILD)/layout/lna.gds

$(BUILD)/layout/lna.gds: layout/lna.tcl cells/lna.spice
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna.tcl < /dev/null > magic.log 2>&1 || { tail -40 magic.log; exit 1; }
	test -s $@

tests:
	tclsh tests/all.tcl

signoff: layout
	signoff run signoff/lna.toml

test: tests layout signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
