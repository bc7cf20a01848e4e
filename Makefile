# LAHAR-DRIVE

PYTHON ?= python3
PYTHON_EXE ?= python3
LAYOUT := build/layout/output_core.gds
EXTRACTED := build/extracted/output_core.spice
MERGED := build/extracted/output_core_merged.spice
MODEL := build/model/lahar_amam.osdi
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := function sparam compression quiescent drift twotone model powerup sleep powerdown \
  function_5g4 sparam_5g4 compression_5g4 twotone_5g4 model_5g4
RUN := build/signoff/lahar_drive/spec
CORNER ?= typical

.PHONY: all setup test model layout latchup extracted typical networks check signoff pending plots trim-table results datasheet linearity picture crossings clean

all: setup model test extracted latchup typical

# Install the Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# Compile the AM-AM model
model: $(MODEL)

$(MODEL): model/lahar_amam.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Draw the output core with the kit's PCells
layout: $(LAYOUT)

$(LAYOUT): $(wildcard layout/*.py)
	$(PYTHON_EXE) layout/output_core.py $@

# Check the substrate ties' reach over every part of N+ Activ
latchup: $(LAYOUT)
	$(PYTHON_EXE) layout/latchup.py $(LAYOUT)

# Extract the drawn core and merge its parallel MOS fingers, which the benches simulate
extracted: $(MERGED)

$(MERGED): $(LAYOUT) lahar/parallel.py
	signoff extract signoff/output_core.toml output_core -D merged= --to $(dir $@)
	$(PYTHON) -m lahar.parallel $(EXTRACTED) $@

# Run the whole chain at the typical corner and print its figures
typical:
	signoff sim signoff/lahar_drive.toml $(BENCHES) --corner typical --samples 0

# Check each network's efficiency and impedances in both bands, in one AC run of the chain
networks: $(MERGED)
	$(PYTHON) -m lahar.networks --corner $(CORNER)

# Run what CI runs
check: setup model test extracted latchup signoff pending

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
	$(PYTHON) doc/plots.py $(RUN) doc/figures

# Write the datasheet's trim table and results table from the same run, and splice them in
trim-table:
	$(PYTHON) -m lahar.trimtable $(RUN) build/datasheet/trim_table.rst

results:
	$(PYTHON) -m lahar.results $(RUN) build/datasheet/results_table.rst --model build/datasheet/model_table.rst \
	  --model-5g4 build/datasheet/model_table_5g4.rst

datasheet: trim-table results
	$(PYTHON) -m lahar.datasheet doc/datasheet.rst build/datasheet

# Sweep the model's AM-AM curve at every corner from the model bench's parameters
linearity: $(MODEL)
	$(PYTHON) -m lahar.linearity $(RUN) $(MODEL) build/linearity doc/figures/linearity.png

clean:
	rm -rf build
