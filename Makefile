PYTHON ?= python3
CONFIG := signoff/lane.toml

.PHONY: all setup build test lane tap-codes logic logic-timing latch-trim signoff channel plots clean

COSIM := build/cosim/rx_deserializer_cosim.vvp

all: build test

build: $(COSIM)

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
	signoff sim $(CONFIG) channel --corner tt
	$(PYTHON) -m dorsaltaprx.plots channel
	$(PYTHON) -m dorsaltaprx.plots eye

clean:
	rm -rf build
