# wicpa: every layout and netlist is built from source into build/.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = signoff/primitives.toml
export OMP_NUM_THREADS = 1

.PHONY: all setup layout netlist test signoff clean

all: layout netlist

# Installs the package and its Python dependencies (numpy, scipy, pytest) once.
setup: build/.setup
build/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

layout: setup
	$(PYTHON) -m wicpa.cli layout

netlist: setup
	$(PYTHON) -m wicpa.cli netlist

test: setup
	$(PYTHON) -m pytest -q

# The sign-off: only a last line SIGNOFF PASS is signed off.
signoff: all
	@for c in $(CONFIGS); do $(SIGNOFF) run $$c || exit 1; done

clean:
	rm -rf build
