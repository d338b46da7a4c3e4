import pathlib
import subprocess
import sys

import pytest

from dorsaltaprx import operating_point as op

CASES = pathlib.Path(__file__).parent / "cases" / "operating_point"
ROOT = pathlib.Path(__file__).parent.parent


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


POINT_FILES = {"op_full_clock_high.txt": "full.txt", "op_full_clock_low.txt": "full.txt",
               "op_short_clock_high.txt": "short.txt", "op_short_clock_low.txt": "short.txt"}


def test_post_script_fails_on_missing_file(tmp_path):
    (tmp_path / "op_listing.txt").write_text(load("listing.txt"))
    for target, name in POINT_FILES.items():
        if target != "op_short_clock_low.txt":
            (tmp_path / target).write_text(load(name))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "op_extremes.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "op_short_clock_low.txt" in done.stderr


def test_post_script_prints_figures(tmp_path):
    (tmp_path / "op_listing.txt").write_text(load("listing.txt"))
    for target, name in POINT_FILES.items():
        (tmp_path / target).write_text(load(name))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "op_extremes.py"), str(tmp_path)],
                          capture_output=True, text=True, check=True)
    assert "hbt_vce_max_v = 2.3000" in done.stdout
    assert "hbt_vce_min_v = 0.8000" in done.stdout
    assert "lv_mos_max_v = 1.2500" in done.stdout
    assert "hbt_count = 3" in done.stdout
