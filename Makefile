# ibamix3 build, tests and benches
BUILD := build
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff

.PHONY: all tables seq layout extracted venv test wakeup signoff crossings plots model-mismatch model-load model-band clean
MIXER_RUN := build/signoff/ibamix3.sim.mixer/spec/mixer/typical_flo_8000000000.0

all: seq layout extracted

seq: $(BUILD)/ibamix3_seq

$(BUILD)/ibamix3_seq: rtl/ibamix3_seq.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

# drawn core, written from its script and the kit's devices
layout: $(BUILD)/gds/core.gds

$(BUILD)/gds/core.gds: layout/core.py layout/ppf.py layout/submix.py layout/devices.py $(VENV)/.installed
	mkdir -p $(BUILD)/gds
	$(PYTHON) layout/core.py --output $@

# Magic's extraction of the core with each device's fingers merged, which the
# benches simulate
extracted: $(BUILD)/extracted/core_merged.spice

$(BUILD)/extracted/core_merged.spice: $(BUILD)/gds/core.gds ip/core.spice ip/ppf.spice ip/submix.spice layout/parallel.py $(VENV)/.installed
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) layout/parallel.py $(BUILD)/extracted/core.spice --output $@

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

tables:
	python3 char/tables.py

test: venv
	$(PYTHON) -m pytest -q tests

# main job: the whole macro woken by its sequencer at typical
wakeup: seq layout extracted venv
	$(SIGNOFF) sim signoff/ibamix3.toml wakeup --corner typical

signoff: seq layout extracted venv
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/ibamix3.toml

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: seq layout extracted venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) -m ibamix3.crossings

# datasheet plot from a fresh mixer run at typical
plots: seq layout extracted venv
	$(SIGNOFF) sim signoff/ibamix3.toml mixer --corner typical --samples 0
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m ibamix3.plots $(MIXER_RUN)/window.txt --output doc/mixer_spectrum.png \
	  --title "mixer bench, typical, f_LO 8.0 GHz, f_BB 125 MHz, extracted core, 6 to 22 ns window"
	$(PYTHON) layout/plot.py $(BUILD)/gds/core.gds --output doc/core_layout.png

# behavioural model at typical, outside CI: one model run, then its sweeps
MODEL := $(BUILD)/model
MODEL_PARAMETERS := $(MODEL)/typical/spec/model/typical/model_parameters.json
MODEL_SOURCES := ip/core.spice ip/ppf.spice ip/submix.spice ip/lobuf.spice ip/bias.spice ip/ibamix3.spice \
  benches/application.inc benches/harness.inc benches/mixer.sp $(wildcard benches/model/*.sp) \
  ibamix3/model.py ibamix3/model_bench.py ibamix3/spectrum.py
SPREAD_RUNS := $(MODEL)/spread/filter/spec/values.csv $(MODEL)/spread/skew/spec/values.csv $(MODEL)/spread/submix/spec/values.csv

$(MODEL_PARAMETERS): $(MODEL_SOURCES) $(BUILD)/extracted/core_merged.spice $(VENV)/.installed
	rm -rf $(MODEL)/typical
	$(SIGNOFF) sim signoff/ibamix3.toml model --corner typical -j 1 --out $(MODEL)/typical
	test -s $@

# mismatch spreads: the filter's devices, the buffers' delays in the analog top, one sub-mixer's Gm
$(MODEL)/spread/filter/spec/values.csv: benches/model/spread.sp benches/model/spread.toml
	$(SIGNOFF) sim benches/model/spread.toml model_spread --corner typical --samples 20 -j 1 --out $(MODEL)/spread/filter

$(MODEL)/spread/skew/spec/values.csv: ip/lobuf.spice ip/bias.spice ip/ibamix3.spice benches/skew.sp \
  benches/application.inc benches/harness.inc $(BUILD)/extracted/core_merged.spice
	$(SIGNOFF) sim signoff/ibamix3.toml skew --corner typical --samples 20 -j 1 --out $(MODEL)/spread/skew

$(MODEL)/spread/submix/spec/values.csv: ip/submix.spice benches/submix.sp
	$(SIGNOFF) sim signoff/ibamix3.toml submix --corner typical --samples 20 -j 1 --out $(MODEL)/spread/submix

model-mismatch: $(MODEL_PARAMETERS) $(SPREAD_RUNS)
	$(PYTHON) -m ibamix3.model_sweeps mismatch --parameters $(MODEL_PARAMETERS) --spreads $(MODEL)/spread --out $(MODEL)/mismatch.csv

model-load: $(MODEL_PARAMETERS)
	$(PYTHON) -m ibamix3.model_sweeps load --parameters $(MODEL_PARAMETERS) --out $(MODEL)/load.csv

model-band: $(MODEL_PARAMETERS)
	$(PYTHON) -m ibamix3.model_sweeps band --parameters $(MODEL_PARAMETERS) --out $(MODEL)/band.csv

clean:
	rm -rf $(BUILD)
