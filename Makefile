SHELL := bash
.SHELLFLAGS := -o pipefail -c

KITS := sky130A ihp-sg13g2
CONFIGS := prims_sky130 prims_sg13g2 rfca_ota
LIBRARY := $(wildcard tcl/delta/*.tcl tcl/delta/kits/*.tcl) tcl/build.tcl tcl/magic/draw.tcl
CATALOGUE := $(foreach kit,$(KITS),$(wildcard catalogue/$(kit)/*.tcl))
CELLS := $(patsubst catalogue/%.tcl,build/%.mag,$(CATALOGUE))
CASE_DICTS := $(foreach kit,$(KITS),$(wildcard tests/cases/cells/$(kit)/*.tcl))
CASE_CELLS := $(patsubst tests/cases/cells/%.tcl,build/cases/%.mag,$(CASE_DICTS))
CASE_CONFIGS := sky130 sg13g2
OTA_DICTS := $(wildcard blocks/rfca_ota/sky130A/*.tcl)
OTA_CELLS := $(patsubst blocks/%.tcl,build/%.mag,$(OTA_DICTS))

.PHONY: all cells cases views signoff check check-cases check-ota-cells check-dummies check-ring check-centroid test \
    clean tables sizes schematic ota

all: signoff

include benches/benches.mk

cells: $(CELLS)

# One run writes the cell's .mag, .gds, .spice and .sym, and its _abut array, together.
build/%.mag: catalogue/%.tcl $(LIBRARY)
	tclsh tcl/build.tcl $< $(@D)

# The repair cases are built like catalogue cells, into build/cases/KIT/.
cases: $(CASE_CELLS)

build/cases/%.mag: tests/cases/cells/%.tcl $(LIBRARY)
	tclsh tcl/build.tcl $< $(@D)

# Refreshes the committed views from the build; signoff's rebuilt check holds them equal.
views: cells
	$(foreach cell,$(CELLS),mkdir -p $(dir $(subst build/,views/,$(cell))) && \
	    cp $(cell:.mag=.spice) $(cell:.mag=.sym) $(cell:.mag=_abut.spice) \
	    $(dir $(subst build/,views/,$(cell)));)

# The gm/Id tables of tables/sky130A/ are committed and rebuilt only on request.
tables:
	tclsh tables/make_tables.tcl

# The OTA's sizes come from the tables and a few simulations; blocks/rfca_ota/sizes.tcl is
# committed and rebuilt only on request, because the search takes minutes.
sizes:
	tclsh blocks/rfca_ota/size.tcl

# The OTA's dicts, schematic and symbol are typed out of sizes.tcl and committed.
schematic:
	tclsh blocks/rfca_ota/schematic.tcl

# The OTA's netlist: xschem's subcircuit of the schematic, followed by its primitives' own; and
# its layout, the same cells placed and routed.
ota: build/rfca_ota/rfca_ota.spice build/rfca_ota/layout/rfca_ota.gds

build/rfca_ota/layout/rfca_ota.gds: blocks/rfca_ota/layout.tcl blocks/rfca_ota/groups.tcl $(OTA_CELLS) $(LIBRARY)
	tclsh blocks/rfca_ota/layout.tcl build/rfca_ota/sky130A build/rfca_ota/layout

build/rfca_ota/sky130A/%.mag: blocks/rfca_ota/sky130A/%.tcl $(LIBRARY)
	tclsh tcl/build.tcl $< $(@D)

build/rfca_ota/rfca_ota.spice: blocks/rfca_ota/rfca_ota.sch blocks/rfca_ota/rfca_ota.sym $(OTA_CELLS)
	rm -rf build/rfca_ota/xschem
	mkdir -p build/rfca_ota/xschem/home/.xschem
	printf '%s\n' 'source $$env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc' \
	    'append XSCHEM_LIBRARY_PATH :$(abspath build/rfca_ota/sky130A)' 'set top_is_subckt 1' \
	    > build/rfca_ota/xschem/xschemrc
	HOME=$(abspath build/rfca_ota/xschem/home) xschem --rcfile build/rfca_ota/xschem/xschemrc \
	    -n -s -q -x -o build/rfca_ota/xschem -N rfca_ota.spice $< < /dev/null
	grep -q '^.subckt rfca_ota INP INN OUTP OUTN VCM IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS$$' \
	    build/rfca_ota/xschem/rfca_ota.spice
	! grep -q 'IS MISSING' build/rfca_ota/xschem/rfca_ota.spice
	{ echo '* rfca_ota: netlisted by xschem from blocks/rfca_ota/rfca_ota.sch, with its primitives (make ota)'; \
	    tail -n +2 build/rfca_ota/xschem/rfca_ota.spice; cat $(OTA_CELLS:.mag=.spice); } > $@.part
	mv $@.part $@

signoff: cells ota
	$(MAKE) --no-print-directory -j2 $(addprefix signoff-,$(CONFIGS))

signoff-%:
	signoff run signoff/$*.toml > build/signoff-$*.txt 2>&1; status=$$?; \
	    cat build/signoff-$*.txt; exit $$status

# The OTA's tests simulate its netlist and benches, so those are built first.
check: ota benches
	tclsh tests/all.tcl

# Every repair case must be clean in signoff's drc, lvs and pex; its other checks do not apply
# to test cases, so the run ends in SIGNOFF PARTIAL.
check-cases: cases
	$(MAKE) --no-print-directory -j2 $(addprefix signoff-cases-,$(CASE_CONFIGS))

signoff-cases-%:
	signoff run tests/cases/cells/cases_$*.toml --only drc,lvs,pex > build/signoff-cases_$*.txt 2>&1; \
	    status=$$?; cat build/signoff-cases_$*.txt; exit $$status

# Every cell of the OTA must be clean in signoff's drc, lvs and pex, alone and abutted; the
# block's rows are its own configuration's, so the run ends in SIGNOFF PARTIAL.
check-ota-cells: ota
	signoff run blocks/rfca_ota/cells.toml --only drc,lvs,pex > build/signoff-rfca_cells.txt 2>&1; \
	    status=$$?; cat build/signoff-rfca_cells.txt; exit $$status

# The own layout checks on every catalogue cell, repair case and OTA cell as built.
check-dummies check-ring check-centroid: check-%: cells cases ota
	@status=0; \
	for cell in $(CELLS:build/%.mag=%); do \
	    tclsh tcl/check.tcl $* catalogue/$$cell.tcl build/$$cell.mag || status=1; \
	done; \
	for cell in $(OTA_CELLS:build/rfca_ota/sky130A/%.mag=%); do \
	    tclsh tcl/check.tcl $* blocks/rfca_ota/sky130A/$$cell.tcl build/rfca_ota/sky130A/$$cell.mag \
	        build/check/rfca_ota/$$cell/$* || status=1; \
	done; \
	for cell in $(CASE_CELLS:build/cases/%.mag=%); do \
	    tclsh tcl/check.tcl $* tests/cases/cells/$$cell.tcl build/cases/$$cell.mag \
	        build/check/cases/$$cell/$* || status=1; \
	done; \
	exit $$status

test:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory check check-dummies check-ring check-centroid check-cases check-ota-cells signoff; \
	    status=$$?; \
	echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending || true; \
	echo "make test wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf build
