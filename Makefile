# Flash quantizer flow
PYTHON ?= python3
SIGNOFF ?= signoff

DESIGN := designs/flash_slice.toml
NETLIST := build/flash_slice.spice
GDS := build/gds/flash_slice.gds
SOURCES := $(shell find athwartflash -name '*.py')
TABLES := build/tables/summary.json
TABLE_SOURCES := $(shell find athwartflash/tables athwartflash/spice.py -name '*.py') signoff/flash17.limits.toml

.PHONY: all build tables tables-bench tables-report benches signoff offset extracted-wells test clean

all: signoff

build: $(NETLIST) $(GDS)

$(NETLIST): $(DESIGN) $(SOURCES)
	$(PYTHON) -m athwartflash.cli netlist --design $(DESIGN) --out $@

$(GDS): $(DESIGN) $(SOURCES)
	$(PYTHON) -m athwartflash.cli draw --design $(DESIGN) --out $@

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
	$(MAKE) offset

# Extracted slice with the n-well diodes of its drawn gate-node wells, which Magic leaves out
EXTRACTED := build/signoff/flash17/netlists/flash_slice.spice
extracted-wells: $(GDS)
	$(PYTHON) -m athwartflash.benches.wells --netlist $(EXTRACTED) --out build/flash_slice_extracted_wells.spice

# Hold the signed-off offset sigma against the hand calculation
offset: tables $(NETLIST)
	$(PYTHON) -m athwartflash.benches.offset --values build/signoff/flash17/spec/values.csv

test: build tables
	$(PYTHON) -m pytest tests
	$(SIGNOFF) run signoff/flash17.toml
	$(MAKE) offset

clean:
	rm -rf build
