PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/lane.toml

.PHONY: all setup build layout test lane tap-codes logic logic-timing latch-trim signoff channel plots clean

COSIM := build/cosim/rx_deserializer_cosim.vvp
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

all: build test

build: $(COSIM) layout

layout:
	$(KLAYOUT) -r layout/tap_array.py

$(COSIM): rtl/rx_deserializer.sv benches/rx_deserializer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s rx_deserializer_cosim -o $@ $^

setup:
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest cocotb

test: setup
	$(PYTHON) -m pytest -q tests

lane: setup
	signoff sim $(CONFIG) lane --corner tt

tap-codes: setup
	signoff sim $(CONFIG) tap_codes --corner tt

logic: setup
	signoff sim $(CONFIG) logic --corner tt

logic-timing:
	$(PYTHON) flow/timing.py

latch-trim:
	signoff sim benches/long_runs.toml latch_trim --corner tt,slow,fast -j 1

signoff: build
	signoff run $(CONFIG)

channel:
	$(PYTHON) -m dorsaltaprx.channel netlist

plots:
	$(KLAYOUT) -rd png=doc/plots/tap_array.png -r layout/tap_array.py
	signoff sim $(CONFIG) channel --corner tt
	$(PYTHON) -m dorsaltaprx.plots channel
	$(PYTHON) -m dorsaltaprx.plots eye

clean:
	rm -rf build
