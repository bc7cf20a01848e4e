# LAHAR-DRIVE

PYTHON ?= python3
PYTHON_EXE ?= python3
LAYOUT := build/layout/output_core.gds
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := function sparam compression quiescent drift twotone powerup

.PHONY: all setup test layout typical check signoff pending plots picture crossings clean

all: setup test layout typical

# Install the Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# Draw the output core with the kit's PCells
layout: $(LAYOUT)

$(LAYOUT): $(wildcard layout/*.py)
	$(PYTHON_EXE) layout/output_core.py $@

# Run the whole chain at the typical corner and print its figures
typical:
	signoff sim signoff/lahar_drive.toml $(BENCHES) --corner typical --samples 0

# Run what CI runs
check: setup test layout signoff pending

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Redraw the layout picture from the GDS
picture: $(LAYOUT)
	$(PYTHON_EXE) layout/picture.py $(LAYOUT) doc/figures/output_core.png

# Run the crossings outside CI and write doc/crossings.rst
crossings:
	$(PYTHON) -m lahar.crossings

# Redraw the datasheet plots from the last whole signoff run
plots:
	$(PYTHON) doc/plots.py build/signoff/lahar_drive/spec doc/figures

clean:
	rm -rf build
