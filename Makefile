# Flash quantizer flow
PYTHON ?= python3
SIGNOFF ?= signoff

DESIGN := designs/flash_slice.toml
NETLIST := build/flash_slice.spice
GDS := build/gds/flash_slice.gds
SOURCES := $(shell find athwartflash -name '*.py')

.PHONY: all build benches signoff test clean

all: signoff

build: $(NETLIST) $(GDS)

$(NETLIST): $(DESIGN) $(SOURCES)
	$(PYTHON) -m athwartflash.cli netlist --design $(DESIGN) --out $@

$(GDS): $(DESIGN) $(SOURCES)
	$(PYTHON) -m athwartflash.cli draw --design $(DESIGN) --out $@

# Regenerate the committed decks after a change to their generator
benches:
	$(PYTHON) -m athwartflash.benches.decision deck --out benches/decision.sp

signoff: build
	$(SIGNOFF) run signoff/flash17.toml

test: build
	$(PYTHON) -m pytest tests
	$(SIGNOFF) run signoff/flash17.toml

clean:
	rm -rf build
