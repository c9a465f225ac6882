# wicpa: every layout and netlist is built from source into build/.
VENV = build/venv
PYTHON = $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS = signoff/primitives.toml signoff/classe_driver.toml signoff/classe_stage.toml
export OMP_NUM_THREADS = 1

.PHONY: all setup size schematic layout netlist test signoff clean

all: layout netlist

# Installs the package and pytest once, in a virtual environment of the build's own.
setup: build/.setup
build/.setup: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

size: setup
	$(PYTHON) -m wicpa.cli size

# Rewrites the committed xschem/classe_*.sch and .sym from the sizing record.
schematic: size
	$(PYTHON) -m wicpa.cli schematic

# The driver's layout reads the sizing record.
layout: size
	$(PYTHON) -m wicpa.cli layout

netlist: size
	$(PYTHON) -m wicpa.cli netlist

test: setup
	$(PYTHON) -m pytest -q

# Counts the guard rings around every switch array of the ringed cells (KLayout, in the venv).
.PHONY: check-rings
check-rings: RINGED ?= build/gds/cas_40_80_ring.gds build/gds/cas_400_760_ring.gds
check-rings: setup
	$(PYTHON) -m wicpa.checks.rings $(RINGED)

# The sign-off: only a last line SIGNOFF PASS is signed off; SIGNOFF OPEN means what failed is
# on signoff/pending.
signoff: all check-rings
	@for c in $(CONFIGS); do $(SIGNOFF) run $$c || exit 1; done

clean:
	rm -rf build
