import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# Each test runs the deck's own control block on ideal sources placed on the nets that it reads, so
# neither the circuits nor the kit are needed.
def control_block(deck):
    text = (ROOT / "benches" / deck).read_text()
    found = re.search(r"^\.control\n.*?^\.endc\n", text, re.M | re.S)
    assert found, f"{deck} has no control block"
    return found[0]


def clock(node, delay_ps, high_ps=90.0):
    """A 5 GHz square wave on node against a 0.5 V reference, crossing at delay_ps + 5 ps."""
    return f"v{node} {node} 0 pulse(0 1 {delay_ps}p 10p 10p {high_ps}p 200p)\nr{node} {node} 0 1k"


def run(folder, name, netlist, control):
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name} measurement check\n{netlist}\n{control}.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                pass
    return figures, result.stdout


# CLOCK_PATH

def data(node, delay_ps):
    """An 11110000 pattern at 10 Gb/s on node against a 0.5 V reference, crossing at delay_ps + 5 ps."""
    return f"v{node} {node} 0 pulse(0 1 {delay_ps}p 10p 10p 390p 800p)\nr{node} {node} 0 1k"


def clock_path_netlist(clock_delays, data_delays, latch_crosses=True):
    """Nets of clock_path with the given stage delays in ps; each stage's output follows its input."""
    replica, limiter, buffer, follower = clock_delays
    cells, tap, sum_buffer = data_delays
    start = 20.0
    lines = [
        "vhalf half 0 0.5",
        "vvccclk vccclk 0 2.5\nrclk vccclk 0 250",
        "vfbias fbias 0 0.8",
        clock("ckinp", start), "rckinn ckinn half 1",
        clock("repp", start + replica), "rrepn repn half 1",
        clock("limp", start + replica + limiter), "rlimn limn half 1",
        clock("ck0p", start + replica + limiter + buffer), "rck0n ck0n half 1",
        ".subckt slicer port params: delay=0",
        "vp cke_p 0 pulse(0 1 {delay*1p} 10p 10p 90p 200p)\nrp cke_p 0 1k\nvn cke_n 0 0.5\nrport port 0 1k",
        ".ends slicer",
        f"xeven even slicer delay={start + replica + limiter + buffer + follower}",
        ".subckt clock_limiter port\nvp ap 0 pulse(0.4 0.6 0 10p 10p 90p 200p)\nrp ap 0 1k\nvn an 0 0.5\nrport port 0 1k\n.ends clock_limiter",
        "xlimiter coupled clock_limiter",
        data("x0p", start), "rx0n x0n half 1",
        data("x2p", start + cells), "rx2n x2n half 1",
        data("sump", start + cells + tap), "rsumn sumn half 1",
    ]
    if latch_crosses:
        lines.append(data("latp", start + cells + tap + sum_buffer))
    else:
        lines.append("vlatp latp 0 0.4")
    lines.append("rlatn latn half 1")
    return "\n".join(lines)


def test_clock_path_reads_known_delays(tmp_path):
    figures, log = run(tmp_path, "path", clock_path_netlist((80, 10, 14, 4), (90, 11, 6)), control_block("clock_path.sp"))
    assert figures["clock_delay_ps"] == pytest.approx(108, abs=0.3), log
    assert figures["data_delay_ps"] == pytest.approx(107, abs=0.3)
    assert figures["path_mismatch_ps"] == pytest.approx(1, abs=0.3)
    assert figures["replica_delay_ps"] == pytest.approx(80, abs=0.3)
    assert figures["tap_delay_ps"] == pytest.approx(11, abs=0.3)
    assert figures["clock_group_ma"] == pytest.approx(10, abs=0.01)
    assert figures["fbias_drift_mv"] == pytest.approx(0, abs=0.01)


def test_clock_path_mismatch_takes_its_sign_from_the_clock(tmp_path):
    early, _ = run(tmp_path, "early", clock_path_netlist((60, 10, 14, 4), (90, 11, 6)), control_block("clock_path.sp"))
    late, _ = run(tmp_path, "late", clock_path_netlist((80, 30, 14, 4), (70, 11, 6)), control_block("clock_path.sp"))
    assert early["path_mismatch_ps"] == pytest.approx(-19, abs=0.3)
    assert late["path_mismatch_ps"] == pytest.approx(41, abs=0.3)


def test_clock_path_reads_paths_longer_than_a_period_without_a_wrap(tmp_path):
    # A data path of 270 ps read on a 1010 pattern would come out as 70 ps, and a clock path of 210 ps
    # read from pin to latch in one step as 10 ps.
    figures, log = run(tmp_path, "long", clock_path_netlist((120, 40, 30, 20), (100, 60, 110)),
                       control_block("clock_path.sp"))
    assert figures["clock_delay_ps"] == pytest.approx(210, abs=0.3), log
    assert figures["data_delay_ps"] == pytest.approx(270, abs=0.3)
    assert figures["sum_buffer_delay_ps"] == pytest.approx(110, abs=0.3)
    assert figures["path_mismatch_ps"] == pytest.approx(-60, abs=0.3)


def test_clock_path_finds_an_output_edge_inside_one_time_step(tmp_path):
    # Sine sources set no breakpoints, so the steps grow to 4 ps and the follower's crossing, 0.5 ps
    # behind the clock_buffer's, falls inside the first step after it.
    def sine(delay_ps):
        return f"0.5+0.5*sin(2*pi*5e9*(time-{delay_ps + 5}e-12))"

    netlist = clock_path_netlist((80, 10, 14, 0.5), (90, 11, 6))
    netlist = netlist.replace(clock("ck0p", 124), f"bck0p ck0p 0 v={sine(124)}\nrck0p ck0p 0 1k")
    netlist = netlist.replace("vp cke_p 0 pulse(0 1 {delay*1p} 10p 10p 90p 200p)", f"bp cke_p 0 v={sine(124.5)}")
    figures, log = run(tmp_path, "short", netlist, control_block("clock_path.sp"))
    assert figures["follower_delay_ps"] == pytest.approx(0.5, abs=0.3), log
    assert figures["clock_delay_ps"] == pytest.approx(104.5, abs=0.3)
    assert figures["path_mismatch_ps"] == pytest.approx(-2.5, abs=0.3)


def test_clock_path_prints_nothing_without_a_latch_edge(tmp_path):
    figures, log = run(tmp_path, "stuck", clock_path_netlist((80, 10, 14, 4), (90, 11, 6), latch_crosses=False),
                       control_block("clock_path.sp"))
    assert "path_mismatch_ps" not in figures
    assert "data_delay_ps" not in figures
    assert "edges not found" in log


# CLOCK_MISMATCH

def pulse(node, high_ps):
    """A 5 GHz clock on node whose rise-to-fall interval at 0.5 V is high_ps + 10 ps."""
    return f"v{node} {node} 0 pulse(0 1 20p 10p 10p {high_ps}p 200p)\nr{node} {node} 0 1k"


def clock_mismatch_netlist(even_high_ps, odd_high_ps, even_latch_high_ps=90, odd_latch_high_ps=90):
    """Slicer clock pins and latch clocks with the given high times; the odd pins are crossed."""
    return "\n".join([
        "vhalf half 0 0.5",
        pulse("ck0p", even_high_ps), "rck0n ck0n half 1",
        pulse("ck1n", odd_high_ps), "rck1p ck1p half 1",
        ".subckt slicer port params: high=90",
        "vp cke_p 0 pulse(0 1 20p 10p 10p {high*1p} 200p)\nrp cke_p 0 1k\nvn cke_n 0 0.5\nrport port 0 1k",
        ".ends slicer",
        f"xeven even slicer high={even_latch_high_ps}",
        f"xodd odd slicer high={odd_latch_high_ps}",
    ])


def test_clock_mismatch_takes_the_worse_slicer_in_either_order(tmp_path):
    control = control_block("clock_mismatch.sp")
    first, log = run(tmp_path, "first", clock_mismatch_netlist(93, 85), control)
    second, _ = run(tmp_path, "second", clock_mismatch_netlist(85, 93), control)
    assert first["even_rise_fall_ps"] == pytest.approx(3, abs=0.2), log
    assert first["odd_rise_fall_ps"] == pytest.approx(-5, abs=0.2)
    assert first["rise_fall_error_ps"] == pytest.approx(5, abs=0.2)
    assert second["even_rise_fall_ps"] == pytest.approx(-5, abs=0.2)
    assert second["rise_fall_error_ps"] == pytest.approx(5, abs=0.2)
    assert first["latch_rise_fall_error_ps"] == pytest.approx(0, abs=0.2)


def test_clock_mismatch_reads_the_latch_clocks_apart_from_the_pins(tmp_path):
    figures, log = run(tmp_path, "latch", clock_mismatch_netlist(90, 90, 96, 82), control_block("clock_mismatch.sp"))
    assert figures["rise_fall_error_ps"] == pytest.approx(0, abs=0.2), log
    assert figures["even_latch_rise_fall_ps"] == pytest.approx(6, abs=0.2)
    assert figures["odd_latch_rise_fall_ps"] == pytest.approx(-8, abs=0.2)
    assert figures["latch_rise_fall_error_ps"] == pytest.approx(8, abs=0.2)


def test_clock_mismatch_prints_nothing_for_a_stopped_clock(tmp_path):
    netlist = clock_mismatch_netlist(90, 90).replace(pulse("ck1n", 90), "vck1n ck1n 0 0.4")
    figures, log = run(tmp_path, "stopped", netlist, control_block("clock_mismatch.sp"))
    assert "rise_fall_error_ps" not in figures
    assert "latch_rise_fall_error_ps" in figures
    assert "edges not found at the clock pins" in log


def test_clock_mismatch_keeps_the_pin_figure_when_a_latch_clock_stops(tmp_path):
    netlist = clock_mismatch_netlist(93, 90).replace("xodd odd slicer high=90", "xodd odd stopped")
    netlist += "\n.subckt stopped port\nvp cke_p 0 0.4\nvn cke_n 0 0.5\nrport port 0 1k\n.ends stopped"
    figures, log = run(tmp_path, "latch_stopped", netlist, control_block("clock_mismatch.sp"))
    assert figures["rise_fall_error_ps"] == pytest.approx(3, abs=0.2), log
    assert "latch_rise_fall_error_ps" not in figures
    assert "edges not found at the latch clocks" in log
