# ibamix3 build, tests and benches
BUILD := build
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff

.PHONY: all tables seq seqtest seqnet layout lef extracted venv test wakeup signoff crossings compression plots model-mismatch model-load model-band clean

all: seq seqnet layout extracted lef

seq: $(BUILD)/ibamix3_seq

$(BUILD)/ibamix3_seq: rtl/ibamix3_seq.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

# the sequencer's self-checking testbench and reset test, as the sequencer bench runs them
seqtest: venv
	$(PYTHON) -m ibamix3.sequencer --folder $(BUILD)/seqtest --strict

# sequencer routed by the stock OpenROAD flow, then written as SPICE on the
# kit's cell netlists for the power-down bench
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/ibamix3_seq/base
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

seqnet: $(BUILD)/seqnet/ibamix3_seq.spice

# The flow runs from scratch, because ORFS does not track its configuration files.
$(FLOW_RESULTS)/6_final.odb: rtl/ibamix3_seq.sv $(wildcard flow/*)
	rm -rf $(BUILD)/flow
	mkdir -p $(BUILD)
	flow/run.sh $(BUILD)/flow > $(BUILD)/flow.log 2>&1 || { tail -40 $(BUILD)/flow.log; exit 1; }

$(BUILD)/seqnet/ibamix3_seq.spice: $(FLOW_RESULTS)/6_final.odb flow/spice.tcl
	mkdir -p $(BUILD)/seqnet
	ODB=$< CELLS=$(STDCELL_SPICE) OUTPUT=$(BUILD)/seqnet/ibamix3_seq.cdl openroad -no_splash -exit flow/spice.tcl
	{ echo "* ibamix3 sequencer, routed, on the kit's standard cells"; \
	  echo ".include $(STDCELL_SPICE)"; \
	  cat $(BUILD)/seqnet/ibamix3_seq.cdl; } > $@

# drawn core, LO buffer, bias and macro, written from their scripts and the kit's devices
layout: $(BUILD)/gds/core.gds $(BUILD)/gds/lobuf.gds $(BUILD)/gds/bias.gds $(BUILD)/gds/ibamix3.gds

$(BUILD)/gds/core.gds: layout/core.py layout/ppf.py layout/submix.py layout/devices.py $(VENV)/.installed
	mkdir -p $(BUILD)/gds
	$(PYTHON) layout/core.py --output $@

# The buffer reads the site's size and pins from the core's script.
$(BUILD)/gds/lobuf.gds: layout/lobuf.py layout/core.py layout/ppf.py layout/submix.py layout/devices.py $(VENV)/.installed
	mkdir -p $(BUILD)/gds
	$(PYTHON) layout/lobuf.py --output $@

$(BUILD)/gds/bias.gds: layout/bias.py layout/devices.py $(VENV)/.installed
	mkdir -p $(BUILD)/gds
	$(PYTHON) layout/bias.py --output $@

# The macro reads the blocks' GDS and the sequencer's routed layout.
$(BUILD)/gds/ibamix3.gds: layout/ibamix3.py $(BUILD)/gds/core.gds $(BUILD)/gds/lobuf.gds $(BUILD)/gds/bias.gds \
  $(FLOW_RESULTS)/6_final.odb $(VENV)/.installed
	$(PYTHON) layout/ibamix3.py --output $@

# abstract and black box for the integrator
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

lef: $(BUILD)/lef/ibamix3.lef $(BUILD)/lef/ibamix3.v

$(BUILD)/lef/ibamix3.lef: $(BUILD)/gds/ibamix3.gds layout/lef.tcl
	mkdir -p $(BUILD)/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl $(abspath $<) $(abspath $@) > $(BUILD)/lef/magic.log 2>&1
	test -s $@

$(BUILD)/lef/ibamix3.v: $(BUILD)/lef/ibamix3.lef layout/blackbox.tcl
	LEF=$< OUTPUT=$@ yosys -q -c layout/blackbox.tcl

# Magic's extractions with each device's fingers merged, which the benches
# simulate; the buffer's and the bias's devices keep their schematic names for
# the benches' probes
EXTRACTED := $(BUILD)/extracted/core_merged.spice $(BUILD)/extracted/lobuf_merged.spice $(BUILD)/extracted/bias_merged.spice

extracted: $(EXTRACTED)

$(BUILD)/extracted/core_merged.spice: $(BUILD)/gds/core.gds ip/core.spice ip/ppf.spice ip/submix.spice layout/parallel.py $(VENV)/.installed
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) layout/parallel.py $(BUILD)/extracted/core.spice --output $@

$(BUILD)/extracted/lobuf_merged.spice: $(BUILD)/gds/lobuf.gds ip/lobuf.spice layout/parallel.py $(VENV)/.installed
	$(SIGNOFF) extract signoff/lobuf.toml lobuf
	$(PYTHON) layout/parallel.py $(BUILD)/extracted/lobuf.spice --schematic ip/lobuf.spice --output $@

$(BUILD)/extracted/bias_merged.spice: $(BUILD)/gds/bias.gds ip/bias.spice layout/parallel.py $(VENV)/.installed
	$(SIGNOFF) extract signoff/bias.toml bias
	$(PYTHON) layout/parallel.py $(BUILD)/extracted/bias.spice --schematic ip/bias.spice --output $@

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
	@echo "wakeup: one transient of the whole macro at typical, 2.5 V, about 6 min of one core"
	$(SIGNOFF) sim signoff/ibamix3.toml wakeup --corner typical --samples 0 --at vdd=2.5

# every configuration: the drawn cells' own, then the macro's
CELL_CONFIGS := $(filter-out signoff/ibamix3.toml %.limits.toml,$(wildcard signoff/*.toml))

signoff: seq seqnet layout extracted lef venv
	for config in $(CELL_CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	$(SIGNOFF) run signoff/ibamix3.toml

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: seq layout extracted venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) -m ibamix3.crossings

# The whole mixer's output 1 dB compression at typical, outside CI: mixer-bench runs
# over the baseband level, each about 3 min of one core
COMPRESSION := $(BUILD)/compression
LEVELS := 0.1,0.2,0.4,0.6,0.8,1.0,1.2,1.6
comma := ,

# The high levels miss the gain and power rows, as they must, so the sweep's verdict
# is not taken; the compression step fails if any level's run left no window.
compression: seq layout extracted venv
	rm -rf $(COMPRESSION)
	-$(SIGNOFF) sim signoff/ibamix3.toml mixer --corner typical --samples 0 --at flo=8.0e9 --at vbbpk=$(LEVELS) \
	  -j 2 --out $(COMPRESSION)
	$(PYTHON) -m ibamix3.compression $(COMPRESSION)/spec/mixer/*/window.txt --start 2e-9 --stop 18e-9 \
	  --expect $(words $(subst $(comma), ,$(LEVELS))) --out $(COMPRESSION)/compression.csv

# Datasheet plots from a sign-off run's folders (RUN, by default what `make signoff`
# leaves), the model's sweeps and one band-edge transient at 8.0833 GHz over a
# coherent 24 ns window; `make signoff` must have run first.
RUN := build/signoff/ibamix3/spec
BAND_RUN := build/signoff/plots.band/spec/mixer_band/typical_flo_8083333333.333_tstop_2.6e-08

plots: model-band model-mismatch
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib
	$(SIGNOFF) sim signoff/ibamix3.toml mixer_band --corner typical --samples 0 \
	  --at flo=8.083333333333e9 --at tstop=26e-9 --out build/signoff/plots.band
	$(PYTHON) -m ibamix3.plots spectrum $(RUN)/mixer/typical_flo_8000000000.0/window.txt --output doc/mixer_spectrum.png \
	  --title "mixer bench, typical, f_LO 8.0 GHz, f_BB 125 MHz, extracted cells, 2 to 18 ns window"
	$(PYTHON) -m ibamix3.plots wakeup $(RUN)/wakeup/typical/wake.txt --output doc/wakeup.png \
	  --title "wakeup bench, typical, extracted cells: PD released at 15.6 ns"
	$(PYTHON) -m ibamix3.plots band $(MODEL)/band.csv --output doc/band.png \
	  --window $(RUN)/mixer/typical_flo_8000000000.0/window.txt:2e-9:18e-9 \
	  --window $(RUN)/mixer/typical_flo_8062500000.0/window.txt:2e-9:18e-9 \
	  --window $(BAND_RUN)/window.txt:2e-9:26e-9 \
	  --title "typical: model (line) and mixer bench on the extracted cells (points)"
	$(PYTHON) -m ibamix3.plots mismatch $(MODEL)/mismatch.csv $(RUN)/values.csv --output doc/mismatch.png \
	  --title "typical, 8.0 GHz: model draws and mixer bench samples on the extracted cells"
	$(PYTHON) layout/plot.py $(BUILD)/gds/core.gds --output doc/core_layout.png
	$(PYTHON) layout/plot.py $(BUILD)/gds/ibamix3.gds --output doc/ibamix3_layout.png --width 800 --height 610

# behavioural model at typical, outside CI: one model run, then its sweeps
MODEL := $(BUILD)/model
MODEL_PARAMETERS := $(MODEL)/typical/spec/model/typical/model_parameters.json
MODEL_SOURCES := ip/core.spice ip/ppf.spice ip/submix.spice ip/lobuf.spice ip/bias.spice ip/ibamix3.spice \
  benches/application.inc benches/harness.inc benches/mixer.sp $(wildcard benches/model/*.sp) \
  ibamix3/model.py ibamix3/model_bench.py ibamix3/spectrum.py
SPREAD_RUNS := $(MODEL)/spread/filter/spec/values.csv $(MODEL)/spread/skew/spec/values.csv $(MODEL)/spread/submix/spec/values.csv

$(MODEL_PARAMETERS): $(MODEL_SOURCES) $(EXTRACTED) $(VENV)/.installed
	rm -rf $(MODEL)/typical
	$(SIGNOFF) sim signoff/ibamix3.toml model --corner typical -j 1 --out $(MODEL)/typical
	test -s $@

# mismatch spreads: the filter's devices, the buffers' delays in the analog top, one sub-mixer's Gm
$(MODEL)/spread/filter/spec/values.csv: benches/model/spread.sp benches/model/spread.toml
	$(SIGNOFF) sim benches/model/spread.toml model_spread --corner typical --samples 20 -j 1 --out $(MODEL)/spread/filter

$(MODEL)/spread/skew/spec/values.csv: ip/lobuf.spice ip/bias.spice ip/ibamix3.spice benches/skew.sp \
  benches/application.inc benches/harness.inc $(EXTRACTED)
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
