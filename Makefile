PYTHON ?= python3
CONFIG := signoff/lane.toml

.PHONY: all setup test lane signoff channel plots clean

all: test

setup:
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest

test:
	$(PYTHON) -m pytest -q tests

lane:
	signoff sim $(CONFIG) lane --corner tt

signoff:
	signoff run $(CONFIG)

channel:
	$(PYTHON) -m dorsaltaprx.channel netlist

plots:
	signoff sim $(CONFIG) channel --corner tt
	$(PYTHON) -m dorsaltaprx.plots channel

clean:
	rm -rf build
