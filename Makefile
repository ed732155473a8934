# gable-biquad benches and tests

CONFIG := signoff/gable_biquad.toml
CORNER ?= tt
VENV := .venv
PYTHON := $(VENV)/bin/python
BENCHES := trim tone ac wake supply startup stability ddccta_block bias_block ladder_block noise logic flow

.PHONY: all venv test signoff crossings trim_transistors $(BENCHES)

all: test

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet pytest matplotlib==3.11.2

test: venv
	$(PYTHON) -m pytest tests

# one bench at one corner, e.g. make ac CORNER=ss_cold; SAMPLES=10 adds the
# fixed-seed mismatch samples of the rows that have them
SAMPLES ?= 0

$(BENCHES): venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES)

# the first cut's successive approximation on the transistors, for comparison
trim_transistors: venv
	TRIM_SEARCH=transistors PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0 --out build/trim_transistors

signoff: venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(CONFIG)

# trim, tone, wake and stability at the crossings outside the lock, kept out of CI
CROSSINGS_CORES ?= 2

crossings: venv
	CROSSINGS_CORES=$(CROSSINGS_CORES) PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) -m gable.crossings

# drawn cells, each built by its own klayout.db script, e.g. make layout LAYOUT_CELLS=r1_ladder
MACRO_CELLS := r1_ladder ddccta bias cap_array
LAYOUT_CELLS := $(MACRO_CELLS) gable_biquad
PYTHON_EXE ?= python3

.PHONY: layout pictures lef

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/kit.py
	$(PYTHON_EXE) $< $@

# the bias cell draws with the DDCCTA's row helpers
build/layout/bias.gds: layout/ddccta.py

# the macro places the drawn cells as built
build/layout/gable_biquad.gds: $(MACRO_CELLS:%=build/layout/%.gds)

pictures: $(LAYOUT_CELLS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# LEF abstract of the macro, written by Magic from its GDS
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

lef: build/lef/gable_biquad.lef

build/lef/%.lef: build/layout/%.gds layout/lef.tcl
	mkdir -p $(@D)
	rm -f $@
	LEF_GDS=$< LEF_CELL=$* LEF_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > $(@D)/$*.log 2>&1
	test -s $@

# bp and lp THD at 50 to 400 mV on the transistors and the model, at tt and
# fs_hot_low, recorded in doc/linearity.rst; kept out of CI
LINEARITY_CORES ?= 2

.PHONY: linearity

linearity: venv
	LINEARITY_CORES=$(LINEARITY_CORES) PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) -m gable.linearity

# datasheet plots and tables from a finished sign-off run, e.g.
# make datasheet RUN=../clone/build/signoff/gable_biquad
# THD over amplitude comes from the model, on the parameters and codes of the
# run's tone bench at tt, with the transistor points of doc/linearity.rst.
# make thd_plot THD_RUN=build/sim_tone_tt/spec/tone/tt remakes that plot alone.
RUN ?= build/signoff/gable_biquad
NOISE_RUN ?= $(RUN)
THD_RUN ?= $(RUN)/spec/tone/tt
LINEARITY_DATA := doc/plots/linearity.txt
run_name = $(shell sed -n 's/^\.\. |$(1)| replace:: //p' doc/datasheet.rst)
thd_options = --thd build/datasheet/thd.txt --thd-name "$(call run_name,model run)" \
	--linearity $(LINEARITY_DATA) --linearity-name "$(call run_name,linearity run)"

.PHONY: datasheet thd_plot thd_curve

thd_curve: venv
	mkdir -p build/datasheet
	$(PYTHON) -c 'import sys; from gable import runs, tone; f = runs.printed_figures(sys.argv[1] + "/command.log"); \
		tone.write_model_curve(sys.argv[1] + "/model/model_params.txt", sys.argv[2], int(f["r1_code"]), int(f["gm1_code"]), sys.argv[3])' \
		$(THD_RUN) build/datasheet build/datasheet/thd.txt

datasheet: thd_curve
	$(PYTHON) -m gable.datasheet $(RUN) --name "$(call run_name,run)" \
		--noise-run $(NOISE_RUN) --noise-name "$(call run_name,noise run)" $(thd_options)

thd_plot: thd_curve
	$(PYTHON) -m gable.datasheet $(RUN) --name "$(call run_name,run)" --thd-only $(thd_options)

# trim controller against a scripted tester, e.g. make directed SEED=3
SEED ?= 1
.PHONY: directed
directed:
	mkdir -p build/tb
	iverilog -g2012 -o build/tb/directed tb/trim_ctrl_directed_tb.sv rtl/trim_ctrl.sv
	vvp -n build/tb/directed +seed=$(SEED)
