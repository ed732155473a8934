# gable-biquad benches and tests

CONFIG := signoff/gable_biquad.toml
CORNER ?= tt
VENV := .venv
PYTHON := $(VENV)/bin/python
BENCHES := trim ac wake supply startup stability ddccta_block bias_block ladder_block

.PHONY: all venv test signoff crossings $(BENCHES)

all: test

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet pytest

test: venv
	$(PYTHON) -m pytest tests

# one bench at one corner, e.g. make ac CORNER=ss_cold
$(BENCHES): venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(CONFIG)

# trim, wake and stability at the crossings outside the lock, kept out of CI
CROSSINGS_CORES ?= 2

crossings: venv
	CROSSINGS_CORES=$(CROSSINGS_CORES) PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) -m gable.crossings

# drawn cells, each built by its own klayout.db script, e.g. make layout LAYOUT_CELLS=r1_ladder
LAYOUT_CELLS := r1_ladder ddccta
PYTHON_EXE ?= python3

.PHONY: layout pictures

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/kit.py
	$(PYTHON_EXE) $< $@

pictures: $(LAYOUT_CELLS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@
