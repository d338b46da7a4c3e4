import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import latch_trim  # noqa: E402


def ramp(slicer, levels, reads):
    return [f"ramp step {step} slicer {slicer} level_mv {level} reads {read}"
            for step, (level, read) in enumerate(zip(levels, reads))]


def final(slicer, code, step, threshold):
    return f"final slicer {slicer} code {code} step_mv {step} threshold_mv {threshold}"


LEVELS = [-8, -8, -6, -4, -2, 0, 2, 4, 6, 8, 6, 4, 2, 0, -2, -4, -6, -8]


def reads(rising, falling):
    """Decisions of a slicer with its rising and falling thresholds in mV, on LEVELS."""
    top = LEVELS.index(max(LEVELS))
    return [int(level > (rising if step <= top else falling)) for step, level in enumerate(LEVELS)]


def log(*parts):
    lines = ["Circuit: latch trim", "drive_gain = 0.0185"]
    for part in parts:
        lines.extend(part if isinstance(part, list) else [part])
    return "\n".join(lines + ["clocked_ns = 6.01"]) + "\n"


def slicer_lines(slicer, rising, falling, code=5, static=-0.7):
    return [final(slicer, code, 1.5, static), *ramp(slicer, LEVELS, reads(rising, falling))]


def settled(even=(1.0, -3.0), odd=(3.0, -1.0), error=(-1.0, -5.0)):
    return log(slicer_lines("even", *even), slicer_lines("odd", *odd), slicer_lines("error", *error, static=-2.1))


def test_known_thresholds():
    results = latch_trim.residuals(latch_trim.parse(settled()))
    # even: rising between 0 and 2, falling between -4 and -2
    assert results["even"]["rising_mv"] == pytest.approx(1.0)
    assert results["even"]["falling_mv"] == pytest.approx(-3.0)
    assert results["even"]["hysteresis_mv"] == pytest.approx(4.0)
    assert results["even"]["residual_mv"] == pytest.approx(4.0)
    assert results["even"]["midpoint_mv"] == pytest.approx(3.0)
    # odd: rising between 2 and 4 sets it
    assert results["odd"]["residual_mv"] == pytest.approx(4.0)
    assert results["odd"]["midpoint_mv"] == pytest.approx(3.0)
    # error: falling between -6 and -4
    assert results["error"]["residual_mv"] == pytest.approx(6.0)
    assert results["error"]["midpoint_mv"] == pytest.approx(5.0)
    assert results["error"]["static_mv"] == pytest.approx(2.1)
    assert results["error"]["code"] == 5


def test_inverted_decisions_fail():
    # A master read with its sides crossed reads ones below the threshold and zeros above it.
    lines = ramp("even", LEVELS, [1 - read for read in reads(1.0, -3.0)])
    text = log(final("even", 5, 1.5, -0.7), lines, slicer_lines("odd", 3.0, -1.0), slicer_lines("error", -1.0, -5.0))
    with pytest.raises(latch_trim.TrimError):
        latch_trim.residuals(latch_trim.parse(text))


def test_negative_hysteresis_is_kept():
    results = latch_trim.residuals(latch_trim.parse(settled(even=(-3.0, 1.0))))
    assert results["even"]["hysteresis_mv"] == pytest.approx(-4.0)
    assert results["even"]["residual_mv"] == pytest.approx(4.0)


def test_worst_slicer_in_both_orders(tmp_path, capsys):
    for even, odd in (((0.5, -0.5), (5.0, 3.0)), ((5.0, 3.0), (0.5, -0.5))):
        path = tmp_path / "run.log"
        path.write_text(settled(even=even, odd=odd, error=(1.0, -1.0)))
        assert latch_trim.main(["latch_trim", str(path)]) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(figures["residual_offset_mv"]) == pytest.approx(6.0)
        assert float(figures["residual_midpoint_mv"]) == pytest.approx(5.0)
        small, large = sorted((float(figures["residual_even_mv"]), float(figures["residual_odd_mv"])))
        assert (small, large) == (pytest.approx(2.0), pytest.approx(6.0))


@pytest.mark.parametrize("text", [
    "",
    settled().replace("final slicer odd", "final slicer odds"),
    "\n".join(line for line in settled().splitlines() if not line.startswith("final slicer error")),
    "\n".join(line for line in settled().splitlines() if not line.startswith("ramp step 3 slicer even")),
    settled().replace("level_mv 4 reads", "level_mv 4x reads"),
    settled().replace("level_mv 4 reads", "level_mv nan reads"),
    settled() + "The code search did not settle in 3 runs.\n",
    settled() + "The odd slicer's trim moves its threshold the wrong way.\n",
    settled(even=(9.0, -3.0)),
    settled(even=(1.0, -9.0)),
    settled(odd=(-9.0, -9.5)),
])
def test_missing_or_garbled_log_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    assert latch_trim.main(["latch_trim", str(path)]) == 1


def test_missing_log_fails(tmp_path):
    assert latch_trim.main(["latch_trim", str(tmp_path / "run.log")]) == 1
