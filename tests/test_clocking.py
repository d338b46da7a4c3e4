import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches" / "clocking.sp").read_text()

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# The first state's stream positions, as the deck at tt gives them
POSITIONS = [6, 2, 4, 0, 7, 3, 5, 1, 0]


def sent_bits():
    """Bits of the deck's data source, one for each 100 ps from 77.5 ps."""
    line = next(line for line in DECK.splitlines() if line.startswith("vdatap "))
    points = [(float(time), level.endswith("+0.03}")) for time, level in re.findall(r"([0-9.]+)p (\{[^}]*\})", line)]
    bits = []
    for bit in range(78):
        centre = 127.5 + 100 * bit
        bits.append(int([high for time, high in points if time <= centre][-1]))
    return bits


def square(name, period_ps, delay_ps, state=""):
    """Differential square wave whose crossings fall at delay_ps + 5 ps and every half period after."""
    p, n = f"{name}p{state}", f"{name}n{state}"
    return f"v{p} {p} 0 pulse(-0.5 0.5 {delay_ps}p 10p 10p {period_ps / 2 - 10}p {period_ps}p)\nv{n} {n} 0 0"


def stream(name, state, bits, bit):
    """A 1.25 Gb/s output carrying pattern bit `bit` + 8 w in the word read at the i2 fall of 2805 + 800 w ps."""
    points = ["0 -0.5"]
    for word in range(-3, 7):
        index = bit + 8 * word
        level = 0.5 if 0 <= index < len(bits) and bits[index] else -0.5
        start = 2405 + 800 * word + 20
        points.append(f"{start}p {points[-1].split()[-1]} {start + 10}p {level}")
    p, n = f"{name}p{state}", f"{name}n{state}"
    return f"v{p} {p} 0 pwl({' '.join(points)})\nv{n} {n} 0 0"


def netlist(positions):
    bits = sent_bits()
    lines = [line for line in DECK.splitlines() if line.startswith(("vdatap ", "vdatan "))]
    lines = [line.replace("{vcc-0.2-0.03}", "2.27").replace("{vcc-0.2+0.03}", "2.33") for line in lines]
    for state in range(4):
        suffix = f"_{state}"
        lines += [
            square("even", 400, 90, suffix), square("odd", 400, 180, suffix), square("error", 400, 0, suffix),
            square("i1", 400, 0, suffix), square("q1", 400, 100, suffix), square("i2", 800, 0, suffix),
            square("e0", 800, 150, suffix), square("e1", 800, 160, suffix),
            square("o0", 800, 170, suffix), square("o1", 800, 180, suffix),
            f"vdecp{state} xdecimate_{state}.dp 0 pulse(-0.5 0.5 70p 10p 10p 190p 400p)",
            f"vdecn{state} xdecimate_{state}.dn 0 0",
        ]
        lines += [stream(f"s{index}", suffix, bits, 16 + positions[state][index]) for index in range(9)]
    return "\n".join(lines)


def run(folder, text):
    control = re.search(r"^\.control\n.*?^\.endc\n", DECK, re.M | re.S)[0]
    (folder / "clocking.sp").write_text(f"clocking measurement check\n{text}\n{control}.end\n")
    result = subprocess.run(["ngspice", "-b", "clocking.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "clocking.py"), str(folder)],
                          capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", post.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, result.stdout + post.stderr, post.returncode


def rotated(shifts):
    return [[(position + shift) % 8 for position in POSITIONS] for shift in shifts]


@needs_ngspice
def test_clocking_reads_margins_and_rotations(tmp_path):
    figures, log, code = run(tmp_path, netlist(rotated((0, 4, 2, 6))))
    assert code == 0, log
    assert figures["margin_slicer_demux_ps"] == pytest.approx(80, abs=0.5)
    assert figures["state2_margin_even_ps"] == pytest.approx(90, abs=0.5)
    assert figures["margin_error_decimator_ps"] == pytest.approx(70, abs=0.5)
    assert figures["margin_demux_demux_ps"] == pytest.approx(150, abs=0.5)
    assert figures["state3_margin_o1_ps"] == pytest.approx(180, abs=0.5)
    assert figures["state0_stream0_launch_ps"] == pytest.approx(25, abs=0.5)
    assert [figures[f"state1_stream{index}_bit"] for index in range(9)] == rotated((4,))[0]
    assert [figures[f"state{state}_rotation_bits"] for state in range(4)] == [0, 4, 2, 6]
    assert figures["distinct_rotations"] == 4


@needs_ngspice
def test_clocking_counts_a_start_state_that_does_more_than_rotate(tmp_path):
    positions = rotated((0, 4, 2, 6))
    positions[2][8] = (positions[2][8] + 1) % 8
    figures, log, code = run(tmp_path, netlist(positions))
    assert code == 0, log
    assert figures["state2_rotation_bits"] == -1
    assert figures["distinct_rotations"] == 3


def test_clocking_fails_without_its_waveforms(tmp_path):
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "clocking.py"), str(tmp_path)],
                          capture_output=True, text=True, timeout=60)
    assert post.returncode == 1
    assert "missing" in post.stderr
    assert "margin_" not in post.stdout
