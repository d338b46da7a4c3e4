import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import timing  # noqa: E402

STATISTICS = (ROOT / "tests" / "cases" / "logic" / "statistics.txt").read_text()


def test_cell_and_flop_counts():
    assert timing.cell_counts(STATISTICS) == (13095, 1992)


def test_counts_without_flops_fail():
    text = "\n".join(line for line in STATISTICS.splitlines() if "dfrbp" not in line and "dlhq" not in line)
    with pytest.raises(timing.TimingError):
        timing.cell_counts(text)


def test_counts_without_total_fail():
    with pytest.raises(timing.TimingError):
        timing.cell_counts(STATISTICS.replace(" cells", " wires"))


@pytest.mark.parametrize("setup, hold", [(1.25, -0.04), (-0.04, 1.25)])
def test_slack_of_each_kind(setup, hold):
    report = f"startup line\nsetup_slack_slow_ns = {setup:.4f}\nhold_slack_slow_ns = {hold:.4f}\n"
    assert timing.slack_figures(report, "slow") == {"setup_slack_slow_ns": setup, "hold_slack_slow_ns": hold}


def test_slack_of_another_corner_is_not_taken():
    report = "setup_slack_fast_ns = 0.5\nhold_slack_fast_ns = 0.1\n"
    with pytest.raises(timing.TimingError):
        timing.slack_figures(report, "slow")


@pytest.mark.parametrize("report", ["setup_slack_slow_ns = 0.5\n",
                                    "setup_slack_slow_ns = 0.5\nhold_slack_slow_ns = nan?\n",
                                    "setup_slack_slow_ns = 0.5\nhold_slack_slow_ns = nan\n",
                                    "setup_slack_slow_ns = 1e+21\nhold_slack_slow_ns = 0.1\n",
                                    "setup_slack_slow_ns = 0.5\nsetup_slack_slow_ns = 0.7\nhold_slack_slow_ns = 0.1\n"])
def test_missing_garbled_or_repeated_slack_fails(report):
    with pytest.raises(timing.TimingError):
        timing.slack_figures(report, "slow")


def test_slack_of_each_clock():
    report = "setup_slack_word_clk_slow_ns = 1.42\nsetup_slack_clk312_slow_ns = 0.76\n"
    assert timing.clock_slacks(report, "slow") == {"setup_slack_clk312_slow_ns": 0.76, "setup_slack_word_clk_slow_ns": 1.42}


def test_missing_clock_slack_fails():
    with pytest.raises(timing.TimingError):
        timing.clock_slacks("setup_slack_clk312_slow_ns = 0.76\n", "slow")
