# Flash quantizer flow
PYTHON ?= python3
SIGNOFF ?= signoff

DESIGN := designs/flash_slice.toml
NETLIST := build/flash_slice.spice
GDS := build/gds/flash_slice.gds
SOURCES := $(shell find athwartflash -name '*.py')

.PHONY: all build benches signoff offset test clean

all: signoff

build: $(NETLIST) $(GDS)

$(NETLIST): $(DESIGN) $(SOURCES)
	$(PYTHON) -m athwartflash.cli netlist --design $(DESIGN) --out $@

$(GDS): $(DESIGN) $(SOURCES)
	$(PYTHON) -m athwartflash.cli draw --design $(DESIGN) --out $@

# Regenerate the committed decks after a change to their generator
benches:
	$(PYTHON) -m athwartflash.benches.decision deck --out benches/decision.sp
	$(PYTHON) -m athwartflash.benches.threshold deck --out benches/threshold.sp

signoff: build
	$(SIGNOFF) run signoff/flash17.toml
	$(MAKE) offset

# Hold the signed-off offset sigma against the hand calculation
offset:
	$(PYTHON) -m athwartflash.benches.offset --values build/signoff/flash17/spec/values.csv

test: build
	$(PYTHON) -m pytest tests
	$(SIGNOFF) run signoff/flash17.toml
	$(MAKE) offset

clean:
	rm -rf build
