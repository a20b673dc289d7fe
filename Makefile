PDK ?= sky130A
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds $(PDK))
endif
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
BUILD := build
JOBS ?= 4

.PHONY: all size layout guard tests signoff test crossings tables wiring wiring-table clean

all: size layout signoff

# cells/lna.spice is written by the sizing engine from the default spec
size:
	bin/lansize size specs/lna.tcl

layout: $(BUILD)/layout/lna.gds

$(BUILD)/layout/lna.gds: layout/lna.tcl layout/shapes.tcl cells/lna.spice
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna.tcl < /dev/null > magic.log 2>&1 || { tail -40 magic.log; exit 1; }
	test -s $@

# the substrate ring round M1 and M2, which extraction cannot see
guard: layout
	mkdir -p $(BUILD)/guard
	cd $(BUILD)/guard && GUARD_LAYOUT=../layout/lna.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../layout/guard_check.tcl < /dev/null > magic.log 2>&1; status=$$?; tail -1 magic.log; exit $$status

tests:
	tclsh tests/all.tcl

signoff: layout
	signoff run signoff/lna.toml

# the engine's tests compare its area estimate with the drawn cell, so the layout comes first
test: layout tests guard signoff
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

# lumped wiring of drawn variants of the cell, outside CI
wiring-table:
	tclsh drawn/generate.tcl

# cost of each net's drawn wiring on the extracted cell, outside CI
wiring: layout
	bin/lansize wiring signoff/lna.toml -jobs $(JOBS)$(if $(CORNERS), -corners "$(CORNERS)")$(if $(NETS), -nets "$(NETS)")
