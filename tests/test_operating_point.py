import importlib.util
import pathlib

import pytest

from dorsaltaprx import operating_point as op

CASES = pathlib.Path(__file__).parent / "cases" / "operating_point"
ROOT = pathlib.Path(__file__).parent.parent

spec = importlib.util.spec_from_file_location("op_chain", ROOT / "benches" / "op_chain.py")
op_chain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(op_chain)


def load(name):
    return (CASES / name).read_text()


def point(name):
    hbts, mos, _ = op.read_listing(load("listing.txt"))
    return op.extremes(hbts, mos, op.read_values(load(name)))


def test_listing_finds_hbts_and_lv_mos_only():
    hbts, mos, high_voltage = op.read_listing(load("listing.txt"))
    assert [device.name for device in hbts] == ["q.xs.xq1.qnpn13g2", "q.xs.xq2.qnpn13g2", "q.xs.xqt.qnpn13g2"]
    assert hbts[0].nodes == ("xs.outn", "xs.inp", "xs.tail")
    assert [device.nodes for device in mos] == [("out", "in", "vdd", "vdd"), ("out", "in", "0", "0")]
    assert high_voltage == []


def test_full_point():
    result = point("full.txt")
    assert result.vce_max == pytest.approx(1.5)  # an HBT below the current threshold still counts here
    assert result.vce_max_device == "q.xs.xq1.qnpn13g2"
    assert result.vce_min == pytest.approx(0.8)
    assert result.vce_min_device == "q.xs.xqt.qnpn13g2"
    assert result.mos_max == pytest.approx(1.2)
    assert result.mos_max_device == "n.xm1.nsg13_lv_pmos"
    assert (result.hbt_count, result.mos_count) == (3, 2)


def test_short_point_skips_hbt_without_current():
    result = point("short.txt")
    assert result.vce_min == pytest.approx(2.25)
    assert result.vce_max == pytest.approx(2.3)
    assert result.mos_max == pytest.approx(1.25)


@pytest.mark.parametrize("order", [("full", "short"), ("short", "full")])
def test_combine_takes_each_worst_in_either_order(order):
    points = {"full": point("full.txt"), "short": point("short.txt")}
    worst = op.combine({label: points[label] for label in order})
    assert worst.vce_max == pytest.approx(2.3) and worst.vce_max_device.endswith("(short)")
    assert worst.vce_min == pytest.approx(0.8) and worst.vce_min_device.endswith("(full)")
    assert worst.mos_max == pytest.approx(1.25) and worst.mos_max_device.endswith("(short)")


def test_missing_node_voltage_fails():
    values = op.read_values(load("full.txt").replace("xs.tail = 8.000000e-01\n", ""))
    hbts, mos, _ = op.read_listing(load("listing.txt"))
    with pytest.raises(op.OperatingPointError, match="xs.tail"):
        op.extremes(hbts, mos, values)


def test_missing_current_fails():
    values = op.read_values(load("full.txt").replace("@q.xs.xq2.qnpn13g2[ic] = 2.000000e-03\n", ""))
    hbts, mos, _ = op.read_listing(load("listing.txt"))
    with pytest.raises(op.OperatingPointError, match="savecurrents"):
        op.extremes(hbts, mos, values)


def test_garbled_value_fails():
    with pytest.raises(op.OperatingPointError, match="not a number"):
        op.read_values(load("full.txt").replace("8.000000e-01", "8.0x"))


def test_net_taken_for_parameter_fails():
    with pytest.raises(op.OperatingPointError, match="braces"):
        op.read_listing(load("listing.txt").replace("out in vdd vdd", "out in {vdd} {vdd}"))


def test_empty_inputs_fail():
    with pytest.raises(op.OperatingPointError):
        op.read_listing("")
    with pytest.raises(op.OperatingPointError):
        op.read_values("")


@pytest.mark.parametrize("reverse", [False, True])
def test_mos_extremes_takes_the_widest_pair_in_either_order(reverse):
    _, mos, _ = op.read_listing(load("listing.txt"))
    values = op.read_values(load("full.txt"))
    highest, device = op.mos_extremes(list(reversed(mos)) if reverse else mos, values)
    assert highest == pytest.approx(1.2)
    assert device == "n.xm1.nsg13_lv_pmos"


def test_mos_extremes_without_devices_or_nodes_fails():
    _, mos, _ = op.read_listing(load("listing.txt"))
    with pytest.raises(op.OperatingPointError):
        op.mos_extremes([], op.read_values(load("full.txt")))
    with pytest.raises(op.OperatingPointError, match="out"):
        op.mos_extremes(mos, op.read_values(load("full.txt").replace("out = 1.100000e+00\n", "")))


# CHAINED OPERATING POINTS
def test_analog_slice_drops_cmos_blocks_and_their_wire_loads():
    ports, text, cmos = op_chain.analog_slice((CASES / "slice.spice").read_text())
    assert ports == ["padp", "padn", "clkin", "q0", "q1", "clk312", "vcc", "vdd", "gnd"]
    assert [row[2] for row in cmos] == ["tspc_demux14", "cmos_divider"]
    assert cmos[0][1] == ["d0", "clk125", "load", "q0", "q1", "q2", "q3", "vdd", "gnd"]
    assert "xtspc0" not in text and "xcmosdivide" not in text
    assert "xcload" not in text and "xcq0" not in text
    assert "xcclk125" in text and "xcs0p" in text
    assert "xconvertclk ckp ckn clk125 ib1" in " ".join(text.split())
    assert text.startswith(".subckt rx_slice_analog padp padn clkin")


def test_analog_slice_without_cmos_blocks_fails():
    text = (CASES / "slice.spice").read_text().replace("tspc_demux14", "other").replace("cmos_divider", "other")
    with pytest.raises(op_chain.ChainError, match="instantiates none"):
        op_chain.analog_slice(text)


def test_missing_slice_fails():
    with pytest.raises(op_chain.ChainError, match="no subcircuit rx_slice"):
        op_chain.analog_slice(".subckt other a b\n.ends\n")


def test_converter_levels_take_the_slice_nets():
    _, _, cmos = op_chain.analog_slice((CASES / "slice.spice").read_text())
    levels = op_chain.converter_levels({"xslice.d0": 1.19, "d0": 0.5, "xslice.clk125": 0.0}, cmos)
    assert levels == {"d0": 1.19}


def test_slice_connections_rename_rails_and_tie_codes():
    nets = op_chain.slice_connections(["padp", "code3_4", "trime2", "vcc", "vdd", "gnd"])
    assert nets == ["padp", "code3", "0", "vcc_die", "vdd_die", "0"]


def test_instance_line_stays_short():
    line = op_chain.instance_line("xslice", [f"net{n}" for n in range(60)], "rx_slice_analog")
    assert all(len(part) <= 100 for part in line.split("\n"))
    words = [word for word in line.split() if word != "+"]
    assert words == ["xslice"] + [f"net{n}" for n in range(60)] + ["rx_slice_analog"]
    assert all(part.startswith("+") for part in line.split("\n")[1:])


def test_chain_fails_on_a_missing_point_file(tmp_path):
    with pytest.raises(op_chain.ChainError, match="analog_full_clock_low.txt"):
        op_chain.read(tmp_path, "analog_full_clock_low.txt")


RAW = """Title: * test
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xs.tail)\tvoltage
\t2\t@q.xs.xqt.qnpn13g2[ic]\tcurrent
Values:
 0\t1.000000e-09
\t7.000000e-01
\t1.000000e-03
 1\t2.000000e-09
\t8.000000e-01
\t2.000000e-03
"""


def test_raw_file_gives_its_last_point():
    values = op.read_raw_last(RAW)
    assert values["xs.tail"] == pytest.approx(0.8)
    assert values["@q.xs.xqt.qnpn13g2[ic]"] == pytest.approx(2e-3)
    assert values["time"] == pytest.approx(2e-9)


def test_raw_file_cut_short_or_garbled_fails():
    with pytest.raises(op.OperatingPointError, match="whole points"):
        op.read_raw_last(RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(op.OperatingPointError, match="not a number"):
        op.read_raw_last(RAW.replace("8.000000e-01", "8.0x"))
    with pytest.raises(op.OperatingPointError, match="raw file"):
        op.read_raw_last("vcc = 2.5\n")


def test_clock_that_does_not_reach_the_buffer_fails():
    held = {"full_clock_high": {"xslice.ck0p": 2.5, "xslice.ck0n": 2.25},
            "full_clock_low": {"xslice.ck0p": 2.25, "xslice.ck0n": 2.5}}
    op_chain.check_clock_held(held)
    balanced = {point: {"xslice.ck0p": 2.375, "xslice.ck0n": 2.375} for point in held}
    with pytest.raises(op_chain.ChainError, match="does not reach"):
        op_chain.check_clock_held(balanced)
    swapped = {"full_clock_high": held["full_clock_low"], "full_clock_low": held["full_clock_high"]}
    with pytest.raises(op_chain.ChainError, match="does not reach"):
        op_chain.check_clock_held(swapped)
    with pytest.raises(op_chain.ChainError, match="no clock buffer output"):
        op_chain.check_clock_held({point: {} for point in held})
