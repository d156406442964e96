# ibamix3 build, tests and benches
BUILD := build
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff

.PHONY: all tables seq venv test wakeup signoff plots clean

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

clean:
	rm -rf $(BUILD)
