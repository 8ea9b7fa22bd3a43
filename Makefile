PYTHON ?= python3
DESCRIPTIONS := $(wildcard placements/*.toml)
CELLS := $(basename $(notdir $(DESCRIPTIONS)))
RING_CELLS := $(basename $(notdir $(shell grep -l '^\[ring\]' $(DESCRIPTIONS))))
CONFIGS := signoff/primitives.toml signoff/bias.toml
PACKAGES := juro klayout numpy scikit-rf pytest

.PHONY: all setup build check-rings check-latchup test signoff clean

all: build

# installs only what this Python lacks, so a second run does nothing
setup:
	@$(PYTHON) -c "import importlib.metadata as m; [m.version(p) for p in '$(PACKAGES)'.split()]" 2>/dev/null \
		|| $(PYTHON) -m pip install -q -e ".[test]"

build: setup
	$(PYTHON) -m juro build $(DESCRIPTIONS)

check-rings: build
	$(PYTHON) -m juro.checks.ring $(RING_CELLS:%=build/gds/%.gds)

check-latchup: build
	$(PYTHON) -m juro.checks.latchup $(CELLS:%=build/gds/%.gds)

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: setup
	$(PYTHON) -m pytest -q
	$(MAKE) check-rings
	$(MAKE) check-latchup
	$(MAKE) signoff

clean:
	rm -rf build
