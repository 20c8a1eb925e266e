#------------------------------------------------------------------------------
# Makefile  Build, main job and tests of the notch filter IP
#------------------------------------------------------------------------------
PYTHON_EXE ?= python3
VENV       := build/venv
PYTHON     := $(VENV)/bin/python
IVERILOG   ?= iverilog
MAGIC      ?= magic
SIGNOFF    ?= signoff
CORNER     ?= tt

RTL      := rtl/notch_cal.sv
COSIM    := benches/notch_cal_cosim.sv
VVP      := build/rtl/notch_cal.vvp
VLSO     := build/rtl/notch_cal_cosim.so
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS      := build/layout/core.gds

.PHONY: all deps rtl layout layout-png sim test pytest signoff pending crossings clean \
        logic flow flow-png accuracy

all: rtl layout

#------------------------------------------------------------------------------
# Set-up: the Python packages that the measurement code and its tests import
#------------------------------------------------------------------------------
# A virtual environment under build/, because a distribution's own python3
# refuses installs into the system (PEP 668). The sign-off benches run their
# measurement code from it by this relative path.
PACKAGES := numpy scipy pytest matplotlib

deps: $(VENV)/installed

$(VENV)/installed:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	$(PYTHON) -c "import numpy, scipy, pytest, matplotlib"
	touch $@

#------------------------------------------------------------------------------
# Build
#------------------------------------------------------------------------------
rtl: $(VVP) $(VLSO)

# Icarus image, for decks with a single transient
$(VVP): $(RTL) $(COSIM)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s notch_cal_cosim -o $@ $(COSIM) $(RTL)

# Verilator library, for decks that run AC after the transient: an Icarus
# instance can't start again within one ngspice process.
# vlnggen names its output after the first argument ending in .v, so with .sv
# sources it writes a file called ".so", which is renamed here.
$(VLSO): $(RTL) $(COSIM)
	mkdir -p $(@D)
	rm -rf $(@D)/_obj_dir $(@D)/.so
	cd $(@D) && ngspice vlnggen -- --top-module notch_cal_cosim $(abspath $(COSIM) $(RTL)) > vlnggen.log 2>&1
	mv $(@D)/.so $@
	rm -rf $(@D)/_obj_dir

#------------------------------------------------------------------------------
# Layout of the resonator core
#------------------------------------------------------------------------------
layout: $(GDS)

# Magic exits 0 even when the script stops on an error, so the GDS is checked.
# Its console gets no input, or it would wait at the prompt after an error.
$(GDS): layout/core.tcl spice/core.spice
	rm -rf $(@D)
	mkdir -p $(@D)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(@D)/magic.log 2>&1
	test -s $@

# committed picture, made from the GDS
layout-png: doc/core_layout.png

doc/core_layout.png: $(GDS) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 700

#------------------------------------------------------------------------------
# Main job: power up, calibrate and measure at one corner
#------------------------------------------------------------------------------
sim: deps rtl layout
	$(SIGNOFF) sim signoff/notch.toml notch --corner $(CORNER)

#------------------------------------------------------------------------------
# Tests
#------------------------------------------------------------------------------
test: deps rtl pytest signoff pending

pytest: deps
	$(PYTHON) -m pytest -q tests

# One run a core. On this 8-core machine with nothing else running, the notch
# bench at tt with 8 samples (10 runs) took 137 s of wall time at -j 8 and
# 205 s at -j 4 (2026-12-24), at 67 to 71 s of CPU a run either way.
SIGNOFF_JOBS ?= $(shell nproc)

signoff: deps rtl layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

#------------------------------------------------------------------------------
# Crossing corners, outside CI (results in doc/crossings.md)
#------------------------------------------------------------------------------
CROSSINGS := slow_hot,fast_cold,fast_hot_1v62,slow_cold_1v98,slow_low_rc,fast_high_rc
JOBS      ?= $(shell nproc)

crossings: deps rtl layout
	mkdir -p build
	$(SIGNOFF) sim crossings/notch.toml notch hd3 cmfb startup track drift_cold drift_hot \
	  --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

#------------------------------------------------------------------------------
# Forty seeded mismatch runs at each corner, outside CI (doc/mismatch.md)
#------------------------------------------------------------------------------
# CI runs twenty at slow and fast. The summary gives each corner's spread and
# its worst sample.
.PHONY: mismatch
MISMATCH_SAMPLES ?= 40

mismatch: deps rtl layout
	rm -rf build/mismatch
	$(SIGNOFF) sim signoff/notch.toml notch --corner tt,slow,fast --at vdd=1.62 \
	  --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch
	$(PYTHON) -m meas.mismatch build/mismatch

#------------------------------------------------------------------------------
# Error terms of the calibrated notch over mismatch, outside CI (doc/accuracy.md)
#------------------------------------------------------------------------------
# The notch bench runs beside the accuracy bench on the same samples, so that
# the table can show that both found the same code and notch. A row that fails
# in these runs still leaves its samples in the table.
CORNERS      ?= tt,slow
SAMPLES      ?= 20
ACCURACY_RUN ?= build/accuracy/run

accuracy: deps rtl layout
	-$(SIGNOFF) sim mismatch/notch.toml notch accuracy --corner $(CORNERS) --samples $(SAMPLES) \
	  --at vdd=1.62 -j $(JOBS) --out $(ACCURACY_RUN)
	$(PYTHON) -m meas.accuracy table $(ACCURACY_RUN) \
	  "make accuracy CORNERS=$(CORNERS) SAMPLES=$(SAMPLES)" > $(ACCURACY_RUN)/accuracy.md
	cp $(ACCURACY_RUN)/accuracy.md doc/accuracy.md

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the virtual environment stays, so that a clean build needs no registry
clean:
	find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +

#------------------------------------------------------------------------------
# Datasheet plots and tables, from the last whole sign-off run
#------------------------------------------------------------------------------
# SIGNOFF_BUILD is the build/signoff folder of a whole `make test`, which may
# lie in another checkout. The calibration waveform is simulated here at tt.
SIGNOFF_BUILD ?= build/signoff
PLOTS_RUN     ?= build/plots
MODEL_RAMP    ?= build/model-records/records.txt

.PHONY: plots

plots: deps rtl layout
	rm -rf $(PLOTS_RUN)
	$(SIGNOFF) sim plots/notch.toml calwave --corner tt --samples 0 --out $(PLOTS_RUN)
	$(PYTHON) doc/plots.py --signoff $(SIGNOFF_BUILD) --calwave $(PLOTS_RUN) \
	  --model-ramp $(MODEL_RAMP)

#------------------------------------------------------------------------------
# Long records through the real-number model, outside CI (doc/model_runs.md)
#------------------------------------------------------------------------------
.PHONY: model-records
MODEL_RECORDS ?= build/model-records

# Block runs at tt and -40, 27 and 85 C give the three parameter sets. The
# tuning sweep uses the 27 C set and the temperature ramp all three.
model-records: deps rtl layout
	$(SIGNOFF) sim signoff/notch.toml model --corner tt --at temp=-40,27,85 \
	  --samples 0 -j 2 --out $(MODEL_RECORDS)
	$(PYTHON) -m meas.records $(MODEL_RECORDS)

#------------------------------------------------------------------------------
# Controller: bench, reset test, OpenROAD flow and its picture
#------------------------------------------------------------------------------
FLOW_GDS := build/flow/results/sky130hd/notch_cal/base/6_final.gds

logic:
	bash benches/logic/run.sh build/logic

flow:
	bash flow/run.sh build/flow

$(FLOW_GDS): $(RTL) flow/config.mk flow/notch_cal.sdc flow/run.sh flow/slack.tcl
	bash flow/run.sh build/flow

# committed picture, made from the flow's GDS
flow-png: doc/notch_cal_routed.png

doc/notch_cal_routed.png: $(FLOW_GDS) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 600 $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp
