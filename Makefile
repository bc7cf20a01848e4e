# LAHAR-DRIVE

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := function sparam compression quiescent drift twotone powerup

.PHONY: all setup test typical check signoff pending plots clean

all: setup test typical

# Install the Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# Run the whole chain at the typical corner and print its figures
typical:
	signoff sim signoff/lahar_drive.toml $(BENCHES) --corner typical --samples 0

# Run what CI runs
check: setup test signoff pending

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Redraw the datasheet plots from the last whole signoff run
plots:
	$(PYTHON) doc/plots.py build/signoff/lahar_drive/spec doc/figures

clean:
	rm -rf build
