# gyre-shift: the Miller amplifier in both kits, from its sizes files to sign-off

DESIGN := designs/miller_opamp
BENCHES := op ac offset psrr noise slew cmrr swing
MIGRATED := $(DESIGN)/sky130.migrated.sizes
SEARCHED := $(DESIGN)/sky130.searched.sizes
CONFIGS := signoff/miller_sky130.toml signoff/miller_ihp.toml
GYRE := tclsh bin/gyre
TOOL_FILES := $(wildcard gyre/*.tcl) $(DESIGN)/topology.tcl
# Magic with the rcfile of a design's kit, $(call kit_magic,KIT)
MAGIC_RC.sky130 := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC_RC.ihp-sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
kit_magic = magic -dnull -noconsole -rcfile $(MAGIC_RC.$(1))
VENV := build/venv
CACE := $(VENV)/bin/cace
DATASHEETS := cace/miller_sky130.yaml cace/miller_sky130_hand.yaml cace/miller_ihp.yaml cace/miller_sky130_migrated.yaml
RCX := cace/miller_sky130.yaml cace/miller_ihp.yaml
DOC :=

.PHONY: all design design-layout schematic netlists layout figures regions tables proof sizing migrate region-proof \
	test tests signoff pending pictures clean cace datasheets templates study crossings

all: layout figures regions

# A design is named by its sizes file without .sizes, and its netlist, bench decks and layout are built
# under that name: build/netlist/NAME/, build/benches/NAME/, build/layout/NAME/.
# design_files NAME,SIZES,KIT,SCHEMATIC
define design_files
build/netlist/$(1)/miller_opamp.spice: $(4) views/miller_opamp.sym scripts/xschem-netlist
	scripts/xschem-netlist --subckt $(3) $$< $$@

$(BENCHES:%=build/benches/$(1)/%.spice): build/benches/$(1)/%.spice: benches/%.sch $(2) $(TOOL_FILES) scripts/xschem-netlist
	$(GYRE) deck $(2) $$* -out $$@

build/layout/$(1)/miller_opamp.gds: $(2) layout/miller_opamp.tcl layout/draw.tcl layout/kits/gencell.tcl $(wildcard layout/kits/$(3).tcl layout/kits/$(3)-*.py) $(TOOL_FILES) kits/$(3).tcl
	GYRE_SIZES=$(2) GYRE_LAYOUT=build/layout/$(1) $(call kit_magic,$(3)) layout/miller_opamp.tcl

build/lef/$(1)/miller_opamp.lef: build/layout/$(1)/miller_opamp.gds layout/lef.tcl
	GYRE_LAYOUT=build/layout/$(1) GYRE_LEF=$$@ $(call kit_magic,$(3)) layout/lef.tcl

design-files-$(1): build/netlist/$(1)/miller_opamp.spice $(BENCHES:%=build/benches/$(1)/%.spice)
endef

# Designs of each kit, whose schematics are committed, and the migrated and searched designs, typed out
# under build/
$(DESIGN)/sky130/miller_opamp.sch: $(DESIGN)/sky130.sizes kits/sky130.tcl $(TOOL_FILES)
	$(GYRE) schematic sky130 $(DESIGN)/sky130.sizes -out $@

$(DESIGN)/ihp-sg13g2/miller_opamp.sch: $(DESIGN)/ihp.sizes kits/ihp-sg13g2.tcl $(TOOL_FILES)
	$(GYRE) schematic ihp-sg13g2 $(DESIGN)/ihp.sizes -out $@

build/schematic/sky130.migrated/miller_opamp.sch: $(MIGRATED) kits/sky130.tcl $(TOOL_FILES)
	$(GYRE) schematic sky130 $(MIGRATED) -out $@

build/schematic/sky130.searched/miller_opamp.sch: $(SEARCHED) kits/sky130.tcl $(TOOL_FILES)
	$(GYRE) schematic sky130 $(SEARCHED) -out $@

$(eval $(call design_files,sky130,$(DESIGN)/sky130.sizes,sky130,$(DESIGN)/sky130/miller_opamp.sch))
$(eval $(call design_files,ihp,$(DESIGN)/ihp.sizes,ihp-sg13g2,$(DESIGN)/ihp-sg13g2/miller_opamp.sch))
$(eval $(call design_files,sky130.migrated,$(MIGRATED),sky130,build/schematic/sky130.migrated/miller_opamp.sch))
$(eval $(call design_files,sky130.searched,$(SEARCHED),sky130,build/schematic/sky130.searched/miller_opamp.sch))
OWN_DESIGNS := sky130 ihp sky130.migrated sky130.searched
.PHONY: $(OWN_DESIGNS:%=design-files-%)

# Any other sizes file, as make design SIZES=path/amp.sizes; its schematic goes to build/schematic/amp/
ifneq ($(SIZES),)
NAME := $(basename $(notdir $(SIZES)))
ifeq ($(filter $(abspath $(SIZES)),$(abspath $(wildcard designs/*/*.sizes))),)
ifneq ($(filter $(NAME),$(basename $(notdir $(wildcard designs/*/*.sizes)))),)
$(error $(SIZES): the design name '$(NAME)' belongs to a sizes file under designs/; give the file another name)
endif
KIT := $(shell sed -n 's/^[[:space:]]*kit[[:space:]][[:space:]]*\([^[:space:]\#]*\).*/\1/p' $(SIZES) 2>/dev/null)
ifeq ($(KIT),)
$(error $(SIZES): no such sizes file, or no kit line in it)
endif
build/schematic/$(NAME)/miller_opamp.sch: $(SIZES) kits/$(KIT).tcl $(TOOL_FILES)
	$(GYRE) schematic $(KIT) $(SIZES) -out $@

$(eval $(call design_files,$(NAME),$(SIZES),$(KIT),build/schematic/$(NAME)/miller_opamp.sch))
endif
endif

design:
ifeq ($(SIZES),)
	@echo "make design: give the sizes file, as make design SIZES=path/amp.sizes" >&2; exit 1
else
	@$(MAKE) --no-print-directory design-files-$(NAME)
endif

design-layout: design
	@$(MAKE) --no-print-directory build/layout/$(NAME)/miller_opamp.gds build/lef/$(NAME)/miller_opamp.lef

schematic: $(DESIGN)/sky130/miller_opamp.sch $(DESIGN)/ihp-sg13g2/miller_opamp.sch

netlists: $(OWN_DESIGNS:%=design-files-%)

# The block (the searched design) and the hand-sized design beside it, and the IHP source
layout: build/layout/sky130.searched/miller_opamp.gds build/layout/sky130/miller_opamp.gds build/layout/ihp/miller_opamp.gds

# LEF abstracts, by Magic's lef write on the .mag files that each GDS rule saves beside its GDS. make lef
# copies the block's to views/ and the hand design's beside its schematic, where signoff's lef and rebuilt
# checks read them.
.PHONY: lef

layout: build/lef/sky130.searched/miller_opamp.lef build/lef/sky130/miller_opamp.lef

lef: build/lef/sky130.searched/miller_opamp.lef build/lef/sky130/miller_opamp.lef
	cp build/lef/sky130.searched/miller_opamp.lef views/miller_opamp.lef
	cp build/lef/sky130/miller_opamp.lef $(DESIGN)/sky130/miller_opamp.lef

# A PNG beside every layout built so far, drawn by KLayout's LayoutView in $(PYTHON_EXE); make
# doc/layout_sky130.searched.png draws the searched design's small picture for the docs
LAYER_COLOURS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
.PHONY: layout-pictures

layout-pictures: layout
	@$(MAKE) --no-print-directory $(sort $(patsubst %.gds,%.png,$(wildcard build/layout/*/miller_opamp.gds) build/layout/sky130/miller_opamp.gds))

build/layout/ihp/miller_opamp.png: LAYER_COLOURS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

build/layout/%/miller_opamp.png: build/layout/%/miller_opamp.gds scripts/render-layout.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name the python that has KLayout's module" >&2; exit 1; }
	$(PYTHON_EXE) scripts/render-layout.py $< $(LAYER_COLOURS) $@

doc/layout_sky130.searched.png: build/layout/sky130.searched/miller_opamp.gds scripts/render-layout.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name the python that has KLayout's module" >&2; exit 1; }
	$(PYTHON_EXE) scripts/render-layout.py $< $(LAYER_COLOURS) $@ 960 600

# Our own layout check on the block and the hand design: the substrate ring around the pair, the
# common centroids of the pair and the mirror, and a dummy at each end of their rows
.PHONY: layout-check

layout-check: layout
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name the python that has KLayout's module" >&2; exit 1; }
	@status=0; \
	for design in sky130.searched sky130 ihp; do \
		$(PYTHON_EXE) layout/checks/ring_centroid.py build/layout/$$design/miller_opamp.gds || status=1; \
	done; \
	exit $$status

# Our own scripts for two of the IHP kit's rules, LU.b and the wide-metal spacing, on the IHP layout
.PHONY: ihp-rules

ihp-rules: build/layout/ihp/miller_opamp.gds
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name the python that has KLayout's module" >&2; exit 1; }
	@status=0; \
	$(PYTHON_EXE) layout/checks/lu_b.py $< || status=1; \
	$(PYTHON_EXE) layout/checks/metal_space.py $< || status=1; \
	exit $$status

figures: netlists
	$(GYRE) figures sky130 -corner tt_27
	$(GYRE) figures ihp-sg13g2 -corner tt_27
	$(GYRE) figures sky130 $(MIGRATED) -corner tt_27
	$(GYRE) figures sky130 $(SEARCHED) -corner tt_27

regions: netlists
	$(GYRE) regions sky130 -corner tt_27
	$(GYRE) regions ihp-sg13g2 -corner tt_27
	$(GYRE) regions sky130 $(SEARCHED) -corner tt_27

# The IHP source's sizes come from its gm/ID script on the IHP tables
sizing:
	tclsh $(DESIGN)/size_ihp.tcl

# The IHP source carried to SKY130 by the unit-transistor method, and its region proof
migrate: netlists
	$(GYRE) migrate ihp-sg13g2 sky130 $(DESIGN)/ihp.sizes

# The migrated sizes name their source, which the proof reads
region-proof: netlists
	$(GYRE) regions sky130 $(MIGRATED)

# Unit-transistor tables of both kits at every L the designs use; make test checks them against fresh sweeps
tables:
	$(GYRE) tables

proof:
	$(GYRE) proof

# Every configuration on its own design, and the hand-sized design on the block's configuration
HAND := -D design=sky130 -D lef=$(DESIGN)/sky130/miller_opamp.lef

signoff: netlists layout
	$(foreach config,$(CONFIGS),signoff run $(config) &&) signoff run signoff/miller_sky130.toml $(HAND)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

tests:
	tclsh tests/run.tcl

# Sign-off runs whole for each kit and for the hand-sized design; its verdicts and the tests all decide,
# and the test count is printed last
test: all $(CACE)
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	signoff run signoff/miller_sky130.toml $(HAND) || status=1; \
	$(MAKE) --no-print-directory datasheets || status=1; \
	$(MAKE) --no-print-directory pending; \
	tclsh tests/run.tcl || status=1; \
	exit $$status

# CACE in a venv of its own, and the datasheets: every datasheet on its schematic, the SKY130 block and the
# IHP source also on the netlist that CACE extracts from each layout. DOC=doc/datasheets copies each
# markdown datasheet there.
$(CACE):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q cace==2.13.0

cace: $(CACE)

templates:
	tclsh cace/generate.tcl

datasheets: netlists layout build/layout/sky130.migrated/miller_opamp.gds $(CACE)
	@status=0; \
	for sheet in $(DATASHEETS); do $(GYRE) datasheet $$sheet $(if $(DOC),-doc $(DOC)) || status=1; done; \
	for sheet in $(RCX); do $(GYRE) datasheet $$sheet -source rcx $(if $(DOC),-doc $(DOC)) || status=1; done; \
	exit $$status

# The block's datasheet, doc/datasheet.md, from its last sign-off and the copies of its two CACE summaries
# that bin/gyre datasheet cace/miller_sky130.yaml [-source rcx] -doc $(SUMMARIES) writes
SUMMARIES := build/cace/doc
.PHONY: datasheet-doc

datasheet-doc:
	tclsh scripts/datasheet-doc.tcl -config signoff/miller_sky130.toml -schematic $(SUMMARIES)/miller_sky130_schematic.md \
		-rcx $(SUMMARIES)/miller_sky130_rcx.md -out doc/datasheet.md

# The search study of release 3, outside CI: both starts at seeds 1 to 6 from the migrated sizes (make -j 6
# study). Each run stops at its first candidate that meets every design target, but the migrated start at
# seed 1 goes on for 40 generations and hands its best candidate over.
STUDY := $(foreach start,migrated random,$(foreach seed,1 2 3 4 5 6,$(start)_$(seed)))

study: $(STUDY:%=study-%)

$(STUDY:%=study-%): study-%: netlists
	$(GYRE) search sky130 $(MIGRATED) -start $(word 1,$(subst _, ,$*)) -seed $(word 2,$(subst _, ,$*)) -j 1 \
		-log doc/search/$*.tsv $(if $(filter migrated_1,$*),-out $(DESIGN)/sky130.searched.sizes,-stop targets)

# The block's op and ac benches at the crossings outside the seven corners, outside CI, on the extracted
# netlist of the block's last sign-off (make signoff); the mismatch samples run in signoff's stretch rows
crossings:
	tclsh scripts/crossings.tcl

# The block's behavioural model: make model writes views/miller_opamp.va from the block's last sign-off,
# make model-check runs the op, ac, slew and swing benches on it and on the extracted netlist, and the
# OSDI file is the one ngspice loads with pre_osdi
.PHONY: model model-check

model:
	tclsh scripts/model.tcl write

model-check:
	tclsh scripts/model.tcl compare

build/osdi/miller_opamp.osdi: views/miller_opamp.va
	@mkdir -p $(@D)
	openvaf $< -o $@

pictures: doc/gm_id_L2.svg doc/id_L2.svg

doc/gm_id_L2.svg doc/id_L2.svg &: doc/pictures.gp tables/sky130/nfet_2.csv tables/sky130/pfet_2.csv \
		tables/ihp-sg13g2/sg13_hv_nmos_2.csv tables/ihp-sg13g2/sg13_hv_pmos_2.csv
	gnuplot doc/pictures.gp

clean:
	rm -rf build runs
