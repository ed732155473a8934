# gable-biquad benches and tests

CONFIG := signoff/gable_biquad.toml
CORNER ?= tt
VENV := .venv
PYTHON := $(VENV)/bin/python
BENCHES := trim ac wake supply startup stability ddccta_block bias_block ladder_block

.PHONY: all venv test signoff $(BENCHES)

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
