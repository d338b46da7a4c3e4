import re

import pytest

from linkmodel.blocks import DECKS, PORTS

FRONT_DECKS = ["front_ac.sp", "front_dc.sp"]
FED = {"ib_dl1": "ib1", "ib_dl2": "ib2", "ib_dl3": "ib3", "ib_dl4": "ib4", "ib_dl5": "ib5", "ib_dl6": "ib6",
       "ib_dac": "ibdac", "ib_sum": "ibsum", "vcm": "vcm", "vcc": "vcc", "vdd": "vdd", "gnd": "0"}


def instances(text):
    """Instance lines of a deck by name, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    return {line.split()[0].lower(): line.split()[1:] for line in joined.splitlines() if line[:1].lower() == "x"}


@pytest.mark.parametrize("deck", FRONT_DECKS)
def test_front_end_is_fed_by_the_bias_block(deck):
    found = instances((DECKS / deck).read_text())
    nodes = found["xbias"]
    assert nodes[-1] == "bias"
    ports = PORTS["bias"].split()
    assert len(nodes) == len(ports) + 1
    by_port = dict(zip(ports, nodes))
    for port, node in FED.items():
        assert by_port[port] == node, f"{deck}: bias port {port} on {by_port[port]}, not {node}"
    assert found["xline"][14:20] == ["ib1", "ib2", "ib3", "ib4", "ib5", "ib6"]
    assert found["xterm"][4] == "vcm"


@pytest.mark.parametrize("deck", FRONT_DECKS)
def test_no_bench_current_stands_in_for_the_bias_block(deck):
    text = (DECKS / deck).read_text()
    sources = [line for line in text.splitlines() if re.match(r"^i\w*\s", line, re.I)]
    assert sources == ["iref iref 0 100u"]
    assert not re.search(r"^v\w*\s+vcm", text, re.M | re.I)


def test_instances_join_continuations():
    found = instances("* a\nxa 1 2\n+ 3 cell\nrb 1 0 1k\n")
    assert found == {"xa": ["1", "2", "3", "cell"]}
