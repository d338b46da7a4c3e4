PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
CONFIG := signoff/lane.toml

.PHONY: all setup build layout test lane lane-short tap-codes logic logic-timing flow latch-trim signoff channel plots clean

COSIM := build/cosim/rx_deserializer_cosim.vvp
LOGIC_POWER := build/flow/logic_power.json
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

# The lanes add the routed logic's power to the slice's energy.
lane: setup $(LOGIC_POWER)
	signoff sim $(CONFIG) lane --corner tt

lane-short: setup $(LOGIC_POWER)
	signoff sim $(CONFIG) lane_short --corner tt

tap-codes: setup
	signoff sim $(CONFIG) tap_codes --corner tt

logic: setup
	signoff sim $(CONFIG) logic --corner tt

logic-timing:
	$(PYTHON) flow/timing.py

flow:
	$(PYTHON) flow/route.py build

$(LOGIC_POWER): $(wildcard rtl/*.sv) $(wildcard flow/routed/*)
	$(PYTHON) flow/route.py build

latch-trim:
	signoff sim benches/long_runs.toml latch_trim --corner tt,slow,fast -j 1

signoff: build $(LOGIC_POWER)
	signoff run $(CONFIG)

channel:
	$(PYTHON) -m dorsaltaprx.channel netlist

plots:
	$(KLAYOUT) -rd gds=build/gds/tap_array.gds -rd png=doc/plots/tap_array.png -rd size=420x1300 -r layout/picture.py
	$(KLAYOUT) -rd gds=build/flow/results/ihp-sg13g2/rx_top/base/6_final.gds -rd png=doc/plots/rx_top_routed.png -rd size=500x500 -r layout/picture.py
	signoff sim $(CONFIG) channel --corner tt
	$(PYTHON) -m dorsaltaprx.plots channel
	$(PYTHON) -m dorsaltaprx.plots eye

clean:
	rm -rf build
