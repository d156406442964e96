# ibamix3 build, tests and benches
BUILD := build
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff

.PHONY: all tables seq venv test wakeup signoff plots clean
MIXER_RUN := build/signoff/ibamix3.sim.mixer/spec/mixer/typical_flo_8000000000.0

all: seq

seq: $(BUILD)/ibamix3_seq

$(BUILD)/ibamix3_seq: rtl/ibamix3_seq.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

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
wakeup: seq venv
	$(SIGNOFF) sim signoff/ibamix3.toml wakeup --corner typical

signoff: seq venv
	$(SIGNOFF) run signoff/ibamix3.toml

# datasheet plot from a fresh mixer run at typical
plots: seq venv
	$(SIGNOFF) sim signoff/ibamix3.toml mixer --corner typical --samples 0
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m ibamix3.plots $(MIXER_RUN)/window.txt --output doc/mixer_spectrum.png \
	  --title "mixer bench, typical, f_LO 8.0 GHz, f_BB 125 MHz, schematic, 6 to 22 ns window"

clean:
	rm -rf $(BUILD)
