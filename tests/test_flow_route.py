import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow import route  # noqa: E402
from flow.route import FlowError  # noqa: E402


def violation(kind, net):
    return (f"violation type: {kind}\n\tsrcs: net:{net} net:VSS\n"
            f"\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2\n")


def power_report(total):
    groups = {name: {"internal": 0.0, "switching": 0.0, "leakage": 0.0, "total": 0.0}
              for name in ("Sequential", "Combinational", "Clock")}
    groups["Total"] = {"internal": total * 0.8, "switching": total * 0.2, "leakage": 0.0, "total": total}
    return json.dumps(groups)


# FIGURES PRINTED BY THE TIMING SCRIPT
def test_printed_figure_reads_one_value():
    assert route.printed_figure("a\nsetup_slack_slow_ns = -0.2500\nb\n", "setup_slack_slow_ns") == -0.25


@pytest.mark.parametrize("report", ["", "setup_slack_slow_ns = 1\nsetup_slack_slow_ns = 2\n",
                                    "setup_slack_slow_ns = INF?\n", "setup_slack_slow_ns = nan\n"])
def test_printed_figure_refuses_missing_repeated_or_garbled(report):
    with pytest.raises(FlowError):
        route.printed_figure(report, "setup_slack_slow_ns")


# ROUTING VIOLATIONS
def test_route_violations_counts_the_report():
    report = violation("Short", "n1") + violation("Metal2 EOL spacing", "n2")
    assert route.route_violations(report, json.dumps({"detailedroute__route__drc_errors": 2})) == 2


def test_route_violations_clean_route():
    assert route.route_violations("", json.dumps({"detailedroute__route__drc_errors": 0})) == 0


@pytest.mark.parametrize("report, metrics", [
    (violation("Short", "n1"), json.dumps({"detailedroute__route__drc_errors": 0})),
    ("", json.dumps({"detailedroute__route__drc_errors": 3})),
    ("", json.dumps({"globalroute__overflow": 0})),
    ("", "{truncated"),
])
def test_route_violations_refuses_disagreement_or_garbled_metrics(report, metrics):
    with pytest.raises(FlowError):
        route.route_violations(report, metrics)


# DERATE
def test_derate_from_the_written_sdc():
    assert route.derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") == pytest.approx(5.0)


@pytest.mark.parametrize("sdc", ["set_timing_derate -early 0.97\nset_timing_derate -late 1.05\n",
                                 "set_timing_derate -late 1.05\nset_timing_derate -early 0.97\n",
                                 "set_timing_derate -early 0.95\nset_timing_derate -late 1.03\n"])
def test_derate_takes_the_smaller_side_in_either_order(sdc):
    assert route.derate(sdc) == pytest.approx(3.0)


@pytest.mark.parametrize("sdc", ["", "set_timing_derate -late 1.05\n",
                                 "set_timing_derate -early 0.95\nset_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"])
def test_derate_refuses_a_missing_or_repeated_side(sdc):
    with pytest.raises(FlowError):
        route.derate(sdc)


# POWER
def test_total_power_and_energy_per_bit(tmp_path, monkeypatch):
    assert route.total_power_w(power_report(5.7e-3)) == pytest.approx(5.7e-3)
    power = tmp_path / "logic_power.json"
    power.write_text(power_report(5.7e-3))
    monkeypatch.setattr(route, "POWER_FILE", power)
    assert route.logic_energy_pj_per_bit() == pytest.approx(0.57)


@pytest.mark.parametrize("text", ["", "{}", json.dumps({"Total": {"internal": 1e-3}}), power_report(0.0)])
def test_total_power_refuses_missing_or_zero(text):
    with pytest.raises(FlowError):
        route.total_power_w(text)


def test_energy_without_a_flow_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(route, "POWER_FILE", tmp_path / "logic_power.json")
    monkeypatch.setattr(route, "ROOT", tmp_path)
    with pytest.raises(FlowError):
        route.logic_energy_pj_per_bit()
