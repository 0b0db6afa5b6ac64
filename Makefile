PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/saprel.toml

.PHONY: all build test channel plots signoff characteristics crossings clean deps flow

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

# the datasheet's curves at typical; run make enc-sweep and make model-sweeps first
PLOT_INPUTS = --pulses build/signoff/plots.sim.pulses/spec/pulses/tt --trim build/signoff/plots.sim.dac/spec/dac/tt/dac_transfer.txt \
	--linearity build/signoff/plots.sim.linearity/spec/linearity/tt/linearity_peaks.txt \
	--enc build/model/enc_sweep.csv --pileup build/model/pileup.csv

plots: build deps
	$(SIGNOFF) sim plots/plots.toml pulses --corner tt
	$(SIGNOFF) sim plots/plots.toml dac --corner tt
	$(SIGNOFF) sim plots/plots.toml linearity --corner tt
	$(PYTHON) scripts/plot_datasheet.py $(PLOT_INPUTS) --out doc

# the stock OpenROAD flow on trim_sar for sky130hd, into build/flow/
flow:
	flow/run.sh build/flow

signoff: build
	$(SIGNOFF) run $(CONFIG)

# the datasheet's table of electrical characteristics, from the values of the last whole run
characteristics:
	$(PYTHON) scripts/characteristics.py build/signoff/saprel/spec/values.csv doc/characteristics.rst

clean:
	rm -rf build

# the range crossings, once and outside CI: every figure, misses too, goes to doc/crossings.rst
crossings: build
	-$(SIGNOFF) run crossings/crossings.toml
	$(PYTHON) scripts/crossings_table.py crossings/crossings.toml build/signoff/crossings/spec/values.csv doc/crossings.rst

# long sweeps on the model, with its parameters from the model bench at typical: every result, misses too,
# goes to doc/model_sweeps.rst, and the waves and sweep tables to build/model/
.PHONY: model-sweeps enc-sweep
model-sweeps: build deps
	-$(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 --out build/model/bench
	$(PYTHON) scripts/model_sweeps.py build/model/bench/spec/model/tt build/model doc/model_sweeps.rst

# ENC at four strip capacitances from the noise bench on the transistors, to doc/enc_sweep.rst
enc-sweep: build deps
	-$(SIGNOFF) sim $(CONFIG) noise --corner tt --at cdet=10p,33p,68p,100p -j 2 --out build/model/enc
	$(PYTHON) scripts/enc_sweep.py build/model/enc doc/enc_sweep.rst build/model/enc_sweep.csv
