# gyre-shift: the Miller amplifier in both kits, from its sizes files to sign-off

KITS := sky130 ihp-sg13g2
DESIGN := designs/miller_opamp
SIZES_sky130 := $(DESIGN)/sky130.sizes
SIZES_ihp-sg13g2 := $(DESIGN)/ihp.sizes
BENCHES := op ac offset psrr noise slew
SCHEMATICS := $(KITS:%=$(DESIGN)/%/miller_opamp.sch)
NETLISTS := $(KITS:%=build/netlist/%/miller_opamp.spice)
DECKS := $(foreach kit,$(KITS),$(BENCHES:%=build/benches/$(kit)/%.spice))
LAYOUT := build/layout/sky130/miller_opamp.gds
MIGRATED := $(DESIGN)/sky130.migrated.sizes
MIGRATED_SCHEMATIC := build/schematic/sky130.migrated/miller_opamp.sch
MIGRATED_NETLIST := build/netlist/sky130.migrated/miller_opamp.spice
CONFIGS := signoff/miller_sky130.toml signoff/miller_ihp.toml
GYRE := tclsh bin/gyre
TOOL_FILES := $(wildcard gyre/*.tcl) $(DESIGN)/topology.tcl

.PHONY: all schematic netlists layout figures regions tables proof sizing migrate region-proof test tests signoff pending pictures clean

all: layout figures regions

schematic: $(SCHEMATICS)

.SECONDEXPANSION:

$(SCHEMATICS): $(DESIGN)/%/miller_opamp.sch: $$(SIZES_$$*) kits/%.tcl $(TOOL_FILES)
	$(GYRE) schematic $* $(SIZES_$*)

netlists: $(NETLISTS) $(DECKS) $(MIGRATED_NETLIST)

$(NETLISTS): build/netlist/%/miller_opamp.spice: $(DESIGN)/%/miller_opamp.sch $(DESIGN)/miller_opamp.sym scripts/xschem-netlist
	scripts/xschem-netlist --subckt $* $< $@

# One deck a kit and bench, as build/benches/ihp-sg13g2/ac.spice
$(DECKS): build/benches/%.spice: benches/$$(notdir $$*).sch $(DESIGN)/miller_opamp.sym scripts/xschem-netlist
	scripts/xschem-netlist $(patsubst %/,%,$(dir $*)) $< $@

# The migrated design is typed out and netlisted under build/ only; its sizes file is committed
$(MIGRATED_SCHEMATIC): $(MIGRATED) kits/sky130.tcl $(TOOL_FILES)
	$(GYRE) schematic sky130 $(MIGRATED) -out $@

$(MIGRATED_NETLIST): $(MIGRATED_SCHEMATIC) $(DESIGN)/miller_opamp.sym scripts/xschem-netlist
	scripts/xschem-netlist --subckt sky130 $< $@

layout: $(LAYOUT)

$(LAYOUT): $(SIZES_sky130) $(DESIGN)/topology.tcl layout/miller_opamp.tcl $(TOOL_FILES) kits/sky130.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/miller_opamp.tcl

figures: $(NETLISTS) $(DECKS) $(MIGRATED_NETLIST)
	$(foreach kit,$(KITS),$(GYRE) figures $(kit) -corner tt_27 &&) true
	$(GYRE) figures sky130 $(MIGRATED) -corner tt_27

regions: $(NETLISTS) $(MIGRATED_NETLIST)
	$(foreach kit,$(KITS),$(GYRE) regions $(kit) -corner tt_27 &&) true

# The IHP source's sizes come from its gm/ID script on the IHP tables
sizing:
	tclsh $(DESIGN)/size_ihp.tcl

# The IHP source carried to SKY130 by the unit-transistor method, and its region proof
migrate:
	$(GYRE) migrate ihp-sg13g2 sky130 $(SIZES_ihp-sg13g2)

region-proof: $(NETLISTS) $(MIGRATED_NETLIST)
	$(GYRE) regions sky130 $(MIGRATED) -against ihp-sg13g2

# Unit-transistor tables of both kits at every L the designs use; make test checks them against fresh sweeps
tables:
	$(GYRE) tables

proof:
	$(GYRE) proof

signoff: netlists layout
	$(foreach config,$(CONFIGS),signoff run $(config) &&) true

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

tests:
	tclsh tests/run.tcl

# Sign-off runs whole for each kit; its verdicts and the tests all decide, and the test count is printed last
test: all
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; \
	tclsh tests/run.tcl || status=1; \
	exit $$status

pictures: doc/gm_id_L2.svg doc/id_L2.svg

doc/gm_id_L2.svg doc/id_L2.svg &: doc/pictures.gp tables/sky130/nfet_2.csv tables/sky130/pfet_2.csv \
		tables/ihp-sg13g2/sg13_hv_nmos_2.csv tables/ihp-sg13g2/sg13_hv_pmos_2.csv
	gnuplot doc/pictures.gp

clean:
	rm -rf build runs
