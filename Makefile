# ==============================================================================
# Makefile -- build the control logic netlist and run the tests
# ==============================================================================

PDK_ROOT  ?= /opt/pdk
KIT       := $(PDK_ROOT)/ihp-sg13g2
LIBERTY   := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS     := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON    ?= python3
BUILD     := build/ctrl

.PHONY: all ctrl model test signoff clean mismatch-temperature crossings law-sweep logic flow

all: ctrl layout model

# ------------------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------------------
ctrl: $(BUILD)/rmsdet_ctrl.spice $(BUILD)/rmsdet_ctrl.v

$(BUILD)/rmsdet_ctrl.json: rtl/rmsdet_ctrl.sv
	mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -l $(BUILD)/yosys.log -p "read_slang $<; synth -top rmsdet_ctrl -flatten; \
	  abc -liberty $(LIBERTY); opt_clean; stat -liberty $(LIBERTY); write_json $@"

$(BUILD)/rmsdet_ctrl.v: $(BUILD)/rmsdet_ctrl.json
	TMPDIR=/tmp yosys -q -p "read_json $<; write_verilog -noattr $@"

$(BUILD)/rmsdet_ctrl.spice: $(BUILD)/rmsdet_ctrl.json tools/netlist_spice.py
	$(PYTHON) tools/netlist_spice.py $< rmsdet_ctrl $(CELLS) > $@.tmp
	mv $@.tmp $@

# Icarus testbench and reset test, RTL and netlist
logic: ctrl
	$(PYTHON) -m benches.logic

# Stock OpenROAD flow in build/flow, one core
flow:
	$(PYTHON) tools/flow.py

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------
model: build/model/rmsdet.osdi

build/model/rmsdet.osdi: model/rmsdet.va
	mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Core layout
# ------------------------------------------------------------------------------
# PYTHON_EXE must have the klayout module. The GDS is always rewritten, because
# it also follows the kit's PCells.
PYTHON_EXE ?= python3
LAYOUT     := build/layout

.PHONY: layout kit-rules layout-plot

layout:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/rmsdet_core.py $(LAYOUT)/rmsdet_core.gds

kit-rules: layout
	$(PYTHON_EXE) tools/kit_rules.py $(LAYOUT)/rmsdet_core.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot_core.py $(LAYOUT)/rmsdet_core.gds doc/plots/rmsdet_core_layout.png

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
VENV := build/venv

test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q tests

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -e ".[test]"
	touch $@

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------
# Each target writes its record in doc/records even when a limit is missed, and
# then fails.
RECORDS           := build/records
JOBS              ?= 8
MISMATCH_CORNERS  ?= tt,slow,fast
MISMATCH_SAMPLES  ?= 30
MISMATCH_OUT      := $(RECORDS)/mismatch_temperature
MISMATCH_RUN      := signoff sim signoff/rmsdet.toml mismatch_temp --corner $(MISMATCH_CORNERS) \
                     --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out $(MISMATCH_OUT)

mismatch-temperature: ctrl layout
	mkdir -p $(RECORDS)
	{ git rev-parse HEAD; git status --porcelain; } > $(MISMATCH_OUT).git
	status=0; $(MISMATCH_RUN) || status=$$?; \
	$(PYTHON) tools/record_mismatch_temperature.py --run $(MISMATCH_OUT) --stamp $(MISMATCH_OUT).git \
	  --corners $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) \
	  --make "make mismatch-temperature MISMATCH_CORNERS=$(MISMATCH_CORNERS) MISMATCH_SAMPLES=$(MISMATCH_SAMPLES) JOBS=$(JOBS)" \
	  --command "$(MISMATCH_RUN)" --output doc/records/mismatch_temperature.rst || status=1; \
	exit $$status

CROSSINGS_JOBS    ?= 3

crossings:
	$(PYTHON) tools/crossings.py -j $(CROSSINGS_JOBS) --made-by "make crossings CROSSINGS_JOBS=$(CROSSINGS_JOBS)"

# The law sweep reruns the model bench at each corner with MODEL_LAW_SWEEP set,
# which adds the model's sweep and the transistor points to its runs.
LAW_CORNERS ?= tt,slow,fast
LAW_JOBS    ?= 2
LAW_OUT     := $(RECORDS)/law_sweep
LAW_RUN     := signoff sim signoff/rmsdet.toml model --corner $(LAW_CORNERS) -j $(LAW_JOBS) --out $(LAW_OUT)

law-sweep: ctrl layout model
	mkdir -p $(RECORDS)
	{ git rev-parse HEAD; git status --porcelain; } > $(LAW_OUT).git
	status=0; MODEL_LAW_SWEEP=1 $(LAW_RUN) || status=$$?; \
	$(PYTHON) tools/record_law_sweep.py --run $(LAW_OUT) --stamp $(LAW_OUT).git --corners $(LAW_CORNERS) \
	  --make "make law-sweep LAW_CORNERS=$(LAW_CORNERS) LAW_JOBS=$(LAW_JOBS)" \
	  --output doc/records/law_sweep.rst || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# PLOT_SPEC is the spec folder of a finished `signoff run signoff/rmsdet.toml`,
# and PLOT_LABEL names that run under each plot.
PLOT_VENV  := build/venv-plots
PLOT_SPEC  ?= build/signoff/rmsdet/spec
PLOT_LABEL ?= signoff run signoff/rmsdet.toml in this work tree
LAW_TABLE  ?=
LAW_LABEL  ?= make law-sweep in this work tree

.PHONY: plots

$(PLOT_VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q --no-cache-dir -e ".[plots]"
	touch $@

plots: $(PLOT_VENV)/installed
	$(PLOT_VENV)/bin/python tools/plot_datasheet.py --spec $(PLOT_SPEC) --label "$(PLOT_LABEL)" \
	  $(if $(LAW_TABLE),--law $(LAW_TABLE) --law-label "$(LAW_LABEL)")
