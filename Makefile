# gyre-shift: the SKY130 Miller amplifier from its sizes file to sign-off

KIT := sky130
DESIGN := designs/miller_opamp
SIZES := $(DESIGN)/$(KIT).sizes
SCHEMATIC := $(DESIGN)/$(KIT)/miller_opamp.sch
NETLIST := build/netlist/$(KIT)/miller_opamp.spice
LAYOUT := build/layout/$(KIT)/miller_opamp.gds
BENCHES := op ac offset psrr noise
DECKS := $(BENCHES:%=build/benches/$(KIT)/%.spice)
GYRE := tclsh bin/gyre
TOOL_FILES := $(wildcard gyre/*.tcl) kits/$(KIT).tcl $(DESIGN)/topology.tcl

.PHONY: all schematic netlists layout figures regions tables proof test tests signoff pending pictures clean

all: layout figures regions

schematic: $(SCHEMATIC)

$(SCHEMATIC): $(SIZES) $(TOOL_FILES)
	$(GYRE) schematic $(KIT) $(SIZES)

netlists: $(NETLIST) $(DECKS)

$(NETLIST): $(SCHEMATIC) $(DESIGN)/miller_opamp.sym scripts/xschem-netlist
	scripts/xschem-netlist --subckt $(KIT) $(SCHEMATIC) $@

build/benches/$(KIT)/%.spice: benches/%.sch $(DESIGN)/miller_opamp.sym scripts/xschem-netlist
	scripts/xschem-netlist $(KIT) $< $@

layout: $(LAYOUT)

$(LAYOUT): $(SIZES) $(DESIGN)/topology.tcl layout/miller_opamp.tcl $(TOOL_FILES)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/miller_opamp.tcl

figures: $(NETLIST) $(DECKS)
	$(GYRE) figures $(KIT) -corner tt_27

regions: $(NETLIST)
	$(GYRE) regions $(KIT) -corner tt_27

# Unit-transistor tables of both kits at every L the designs use; make test checks them against fresh sweeps
tables:
	$(GYRE) tables

proof:
	$(GYRE) proof

signoff: netlists layout
	signoff run signoff/miller_$(KIT).toml

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

tests:
	tclsh tests/run.tcl

# Sign-off runs whole; its verdict and the tests both decide, and the test count is printed last
test: all
	@status=0; \
	signoff run signoff/miller_$(KIT).toml || status=1; \
	$(MAKE) --no-print-directory pending; \
	tclsh tests/run.tcl || status=1; \
	exit $$status

pictures: doc/gm_id_L2.svg doc/id_L2.svg

doc/gm_id_L2.svg doc/id_L2.svg &: doc/pictures.gp tables/sky130/nfet_2.csv tables/sky130/pfet_2.csv \
		tables/ihp-sg13g2/sg13_hv_nmos_2.csv tables/ihp-sg13g2/sg13_hv_pmos_2.csv
	gnuplot doc/pictures.gp

clean:
	rm -rf build runs
