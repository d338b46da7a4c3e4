PYTHON ?= python3
CONFIG := signoff/lane.toml

.PHONY: all setup test lane tap-codes signoff channel plots clean

all: test

setup:
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest

test: setup
	$(PYTHON) -m pytest -q tests

lane: setup
	signoff sim $(CONFIG) lane --corner tt

tap-codes: setup
	signoff sim $(CONFIG) tap_codes --corner tt

signoff:
	signoff run $(CONFIG)

channel:
	$(PYTHON) -m dorsaltaprx.channel netlist

plots:
	signoff sim $(CONFIG) channel --corner tt
	$(PYTHON) -m dorsaltaprx.plots channel

clean:
	rm -rf build
