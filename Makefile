# ibamix3 build
BUILD := build

.PHONY: all tables seq test clean

all: seq

tables:
	python3 char/tables.py

seq: $(BUILD)/ibamix3_seq

$(BUILD)/ibamix3_seq: rtl/ibamix3_seq.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

test:
	python3 -m pytest -q tests

clean:
	rm -rf $(BUILD)
