PYTHON ?= python3
DESCRIPTIONS := $(wildcard placements/*.toml)
RING_CELLS := $(basename $(notdir $(shell grep -l '^\[ring\]' $(DESCRIPTIONS))))
CONFIGS := signoff/primitives.toml signoff/bias.toml

.PHONY: all build check-rings test signoff clean

all: build

build:
	$(PYTHON) -m juro build $(DESCRIPTIONS)

check-rings: build
	$(PYTHON) -m juro.checks.ring $(RING_CELLS:%=build/gds/%.gds)

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test:
	$(PYTHON) -m pytest -q
	$(MAKE) check-rings
	$(MAKE) signoff

clean:
	rm -rf build
