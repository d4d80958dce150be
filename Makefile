# Flash quantizer flow
PYTHON ?= python3
SIGNOFF ?= signoff

DESIGN := designs/flash_slice.toml
DRAWING := designs/slice_drawing.toml
FLOORPLAN := designs/flash_slice_floorplan.toml
LIMITS := signoff/flash17.limits.toml
PROPOSAL := designs/flash_slice_sized.toml
SIZED := build/sizer/flash_slice_sized.toml
PREDICTIONS := build/sizer/predictions.json
SIZER_SOURCES := $(shell find athwartflash/sizer -name '*.py')
NETLIST := build/flash_slice.spice
GDS := build/gds/flash_slice.gds
SOURCES := $(shell find athwartflash -name '*.py')
TABLES := build/tables/summary.json
TABLE_SOURCES := $(shell find athwartflash/tables athwartflash/spice.py -name '*.py') athwartflash/compiler/netlist.py $(LIMITS)

.PHONY: all build sized sizer-bench band tables tables-bench tables-report benches signoff offset extracted-wells test clean

all: signoff

build: $(NETLIST) $(GDS)

# The sizer's slice from the specification, the tables and the drawing file; the committed copy must
# be exactly its output
sized: $(SIZED)

$(SIZED): $(TABLES) $(DRAWING) $(LIMITS) $(SIZER_SOURCES)
	$(PYTHON) -m athwartflash.sizer --out $@ --predictions build/sizer/proposal.json
	@cmp -s $@ $(PROPOSAL) || { echo "$(PROPOSAL) differs from the sizer's $@; copy it over and commit it"; exit 1; }

# The sizer's predictions for the signed-off slice
$(PREDICTIONS): $(TABLES) $(DRAWING) $(LIMITS) $(SIZER_SOURCES) $(DESIGN)
	$(PYTHON) -m athwartflash.sizer --design $(DESIGN) --predictions $@

# Time the sizing from built tables
sizer-bench: $(TABLES)
	$(PYTHON) -m athwartflash.sizer --out build/sizer/bench.toml --predictions build/sizer/bench.json --bench

$(NETLIST): $(DESIGN) $(SOURCES)
	$(PYTHON) -m athwartflash.cli netlist --design $(DESIGN) --out $@

$(GDS): $(DESIGN) $(FLOORPLAN) $(SOURCES)
	$(PYTHON) -m athwartflash.cli draw --design $(DESIGN) --floorplan $(FLOORPLAN) --out $@

# gm/ID, switch and mismatch tables with the Pelgrom fit, built and never committed
tables: $(TABLES)

$(TABLES): $(TABLE_SOURCES)
	$(PYTHON) -m athwartflash.tables.build --root build/tables

# Time a fresh build of every table
tables-bench:
	$(PYTHON) -m athwartflash.tables.build --root build/tables-bench --bench

# Regenerate the plots of the tables report and the unit-test tables from a built set
tables-report: $(TABLES)
	$(PYTHON) -m athwartflash.tables.report --root build/tables --out doc/tables
	$(PYTHON) -m athwartflash.tables.build --root build/tables --subset tests/cases/tables

# Regenerate the committed decks after a change to their generator
benches:
	$(PYTHON) -m athwartflash.benches.decision deck --out benches/decision.sp
	$(PYTHON) -m athwartflash.benches.threshold deck --out benches/threshold.sp
	$(PYTHON) -m athwartflash.benches.threshold deck --slice 8 --out benches/threshold8.sp

signoff: build tables
	$(SIGNOFF) run signoff/flash17.toml
	$(MAKE) offset band

# Extracted slice with the n-well diodes of its drawn gate-node wells, which Magic leaves out
EXTRACTED := build/signoff/flash17/netlists/flash_slice.spice
extracted-wells: $(GDS)
	$(PYTHON) -m athwartflash.benches.wells --netlist $(EXTRACTED) --out build/flash_slice_extracted_wells.spice

# Hold the signed-off offset sigma against the hand calculation
offset: tables $(NETLIST)
	$(PYTHON) -m athwartflash.benches.offset --values build/signoff/flash17/spec/values.csv

# Hold the sizer's predictions against the extracted slice
band: $(PREDICTIONS) extracted-wells
	$(PYTHON) -m athwartflash.sizer.band --predictions $(PREDICTIONS)

test: build tables sized
	$(PYTHON) -m pytest tests
	$(SIGNOFF) run signoff/flash17.toml
	$(MAKE) offset band

clean:
	rm -rf build
