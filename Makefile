PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/saprel.toml

.PHONY: all build test channel plots signoff crossings clean deps

all: build

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

build: build/trim_sar.vvp build/extracted/preamp_merged.spice

build/gds/preamp.gds: layout/preamp.py
	$(KLAYOUT_PYTHON) layout/preamp.py

# magic writes every finger as a device of its own; the merged netlist is the one simulated
build/extracted/preamp_merged.spice: build/gds/preamp.gds circuits/preamp.spice layout/extract.toml scripts/merge_fingers.py
	$(SIGNOFF) extract layout/extract.toml preamp
	$(PYTHON) scripts/merge_fingers.py build/extracted/preamp.spice $@ circuits/preamp.spice

build/trim_sar.vvp: rtl/trim_sar.sv rtl/trim_sar_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

# the whole channel at typical: figures on the terminal, pulse and trim plot in doc/
channel: build deps
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 0
	$(PYTHON) scripts/plot_channel.py build/signoff/saprel.sim.channel/spec/channel/tt/channel_wave.txt doc/channel_tt.png

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# the range crossings, once and outside CI: every figure, misses too, goes to doc/crossings.rst
crossings: build
	-$(SIGNOFF) run crossings/crossings.toml
	$(PYTHON) scripts/crossings_table.py crossings/crossings.toml build/signoff/crossings/spec/values.csv doc/crossings.rst
