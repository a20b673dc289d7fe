PDK ?= sky130A
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds $(PDK))
endif
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
BUILD := build
JOBS ?= 4

.PHONY: all size layout tests signoff test crossings tables wiring clean

all: size layout signoff

# cells/lna.spice is written by the sizing engine from the default spec
size:
	bin/lansize size specs/lna.tcl

layout: $(BUILD)/layout/lna.gds

$(BUILD)/layout/lna.gds: layout/lna.tcl cells/lna.spice
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna.tcl < /dev/null > magic.log 2>&1 || { tail -40 magic.log; exit 1; }
	test -s $@

tests:
	tclsh tests/all.tcl

signoff: layout
	signoff run signoff/lna.toml

# the engine's tests compare its area estimate with the drawn cell, so the layout comes first
test: layout tests signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# shortest benches at the crossings of the specification's ranges, outside CI
crossings: layout
	mkdir -p $(BUILD)/crossings
	cat signoff/lna.toml signoff/lna.crossings.toml > $(BUILD)/crossings/lna.toml
	for bench in op ac noise sp; do signoff sim $(BUILD)/crossings/lna.toml $$bench --samples 0; done | tee $(BUILD)/crossings/report.txt

# kit tables of the transistors and passives, outside CI
tables:
	tclsh tables/generate.tcl

# cost of each net's drawn wiring on the extracted cell, outside CI
wiring: layout
	bin/lansize wiring signoff/lna.toml -jobs $(JOBS)$(if $(CORNERS), -corners "$(CORNERS)")$(if $(NETS), -nets "$(NETS)")
