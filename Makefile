PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/caution_therm.toml
CORNER ?= tt
BENCH ?= function

.PHONY: all test typical gmid sizing netlists layout layout-png bench blocks ripple-sweep contributors crossings noise-contributors model-yield model-ripple datasheet signoff clean

all: netlists test

# python packages of the benches' post-processing and the tests, from pypi where missing
PYDEPS := build/python.ok
$(PYDEPS):
	@mkdir -p $(dir $@)
	$(PYTHON) -c "import pytest, numpy, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir pytest numpy matplotlib
	$(PYTHON) -c "import pytest, numpy, matplotlib" && touch $@

# generated netlist
netlists: ip/ptat_core_plain.sp

ip/ptat_core_plain.sp: ip/ptat_core.sp scripts/plain_core.py
	$(PYTHON) scripts/plain_core.py

# drawn core, with the python that has the klayout module and gdstk
PYTHON_EXE ?= python3
LAYOUT_BLOCKS := layout/layers.py layout/npn_array.py layout/mirrors.py layout/resistors.py layout/capacitors.py

layout: build/gds/ptat_core.gds build/gds/loop_ota.gds build/gds/trim_mux.gds build/gds/out_buffer.gds build/gds/startup.gds

# gdstk comes from pypi, into the python that has klayout
GDSTK := build/layout/gdstk.ok
$(GDSTK):
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) -c "import gdstk" 2>/dev/null || $(PYTHON_EXE) -m pip install -q --no-cache-dir gdstk
	$(PYTHON_EXE) -c "import gdstk, klayout.db" && touch $@

build/layout/devices.gds: layout/devices.py | $(GDSTK)
	$(PYTHON_EXE) layout/devices.py $@

build/gds/ptat_core.gds: layout/ptat_core.py $(LAYOUT_BLOCKS) build/layout/devices.gds | $(GDSTK)
	$(PYTHON_EXE) layout/ptat_core.py --devices build/layout/devices.gds --out $@

build/gds/loop_ota.gds: layout/loop_ota.py layout/layers.py build/layout/devices.gds | $(GDSTK)
	$(PYTHON_EXE) layout/loop_ota.py --devices build/layout/devices.gds --out $@

build/gds/trim_mux.gds: layout/trim_mux.py layout/layers.py build/layout/devices.gds | $(GDSTK)
	$(PYTHON_EXE) layout/trim_mux.py --devices build/layout/devices.gds --out $@

build/gds/out_buffer.gds: layout/out_buffer.py layout/layers.py build/layout/devices.gds | $(GDSTK)
	$(PYTHON_EXE) layout/out_buffer.py --devices build/layout/devices.gds --out $@

build/gds/startup.gds: layout/startup.py layout/layers.py build/layout/devices.gds | $(GDSTK)
	$(PYTHON_EXE) layout/startup.py --devices build/layout/devices.gds --out $@

# the committed pictures of the drawn blocks, outside ci
layout-png: build/gds/ptat_core.gds build/gds/loop_ota.gds build/gds/trim_mux.gds build/gds/out_buffer.gds build/gds/startup.gds
	$(PYTHON_EXE) layout/ptat_core.py --devices build/layout/devices.gds --out build/gds/ptat_core.gds --png layout/ptat_core.png
	$(PYTHON_EXE) layout/loop_ota.py --devices build/layout/devices.gds --out build/gds/loop_ota.gds --png layout/loop_ota.png
	$(PYTHON_EXE) layout/trim_mux.py --devices build/layout/devices.gds --out build/gds/trim_mux.gds --png layout/trim_mux.png
	$(PYTHON_EXE) layout/out_buffer.py --devices build/layout/devices.gds --out build/gds/out_buffer.gds --png layout/out_buffer.png
	$(PYTHON_EXE) layout/startup.py --devices build/layout/devices.gds --out build/gds/startup.gds --png layout/startup.png

# gm/id tables and sizing
gmid: build/gmid/done

# tt at 27 C for sizing, ff at 125 C for switch leakage, ss at -40 C for drive
build/gmid/done: sizing/gmid_sweep.py
	$(PYTHON) sizing/gmid_sweep.py --corners tt --temps 27
	$(PYTHON) sizing/gmid_sweep.py --corners ff --temps 125
	$(PYTHON) sizing/gmid_sweep.py --corners ss --temps -40
	touch $@

# node ripple of both sensors for the rectification model, every corner at 3.0 and 3.5 v
RIPPLE_AC_CASES := tt_3.0 tt_3.5 slow_3.0 slow_3.5 fast_3.0 fast_3.5
RIPPLE_AC := $(foreach case,$(RIPPLE_AC_CASES),build/blocks/ripple_ac_$(case)/ripple_ac.txt)
build/blocks/ripple_ac_%/ripple_ac.txt: benches/blocks/ripple_ac.sp $(wildcard ip/*.sp)
	$(PYTHON) benches/blocks/run.py benches/blocks/ripple_ac.sp --corner $(word 1,$(subst _, ,$*)) \
		--set vdd=$(word 2,$(subst _, ,$*)) --tag $(word 2,$(subst _, ,$*)) > /dev/null

sizing: gmid $(RIPPLE_AC)
	$(PYTHON) sizing/filters.py
	$(PYTHON) sizing/out_buffer_sizing.py
	$(PYTHON) sizing/trim_mux_sizing.py

# the sensor at typical, vptat against temperature
typical: netlists layout | $(PYDEPS)
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0
	$(PYTHON) benches/vptat_table.py --plot doc/plots/vptat_typical.png

# one bench at one corner, e.g. make bench BENCH=ripple CORNER=slow
bench: netlists layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# block benches outside sign-off
blocks:
	$(PYTHON) benches/blocks/run.py benches/blocks/loop_ota_dc.sp --corner $(CORNER)
	$(PYTHON) benches/blocks/run.py benches/blocks/out_buffer_dc.sp --corner $(CORNER)
	$(PYTHON) benches/blocks/run.py benches/blocks/out_buffer_stability.sp --corner $(CORNER)
	$(PYTHON) benches/blocks/run.py benches/blocks/trim_mux_dc.sp --corner $(CORNER)

# ripple bench over frequency, outside ci; a 1 ghz point takes 20 to 50 core-minutes
VDD ?= 3.0
LOW ?= 1e6
HIGH ?= 1e9
ripple-sweep: netlists
	$(PYTHON) scripts/ripple_sweep.py --corner $(CORNER) --vdd $(VDD) --low $(LOW) --high $(HIGH) --jobs $(or $(JOBS),1) $(if $(CORES),--cores $(CORES))

# slope error at 125 c by mismatch group, 30 seeds at tt and fast, about 840 runs
contributors: netlists
	$(PYTHON) benches/blocks/error_contributors.py --corners tt fast --samples 30

# every block at the corner crossings, outside ci; JOBS cases side by side
CORES ?=
crossings: netlists
	$(PYTHON) benches/blocks/crossings.py $(if $(CORES),--cores $(CORES)) --jobs $(or $(JOBS),1) $(if $(LABEL),--label "$(LABEL)")

# output noise by device at tt and fast, outside ci
noise-contributors:
	$(PYTHON) benches/blocks/noise_contributors.py $(if $(CORES),--cores $(CORES))

# model records outside ci, from the model bench's fits and the ripple runs of the last sign-off
MODEL_RUNS ?= build/signoff/caution_therm/spec
model-yield:
	$(PYTHON) model/records.py yield --runs $(MODEL_RUNS)/model --draws 1000

model-ripple: $(RIPPLE_AC)
	$(PYTHON) model/records.py ripple --ac build/blocks --runs $(MODEL_RUNS)/ripple --csv build/model/ripple_sweep.csv

# the datasheet's plots from the last sign-off run, with the model's ripple sweep beside it
datasheet: model-ripple
	$(PYTHON) scripts/datasheet_plots.py --runs build/signoff/caution_therm --model-sweep build/model/ripple_sweep.csv --out doc/plots

signoff: netlists
	$(SIGNOFF) run $(CONFIG)

test: | $(PYDEPS)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf build
