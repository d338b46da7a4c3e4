import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import latch_trim  # noqa: E402


def probe(state, slicer, code, reads, low, high, found="1 1"):
    return f"probe state {state} slicer {slicer} code {code} reads {reads} low_mv {low} high_mv {high} found {found}"


def log(*lines):
    return "\n".join(["Circuit: latch trim", *lines, "latch_zero_mv = 16.5"]) + "\n"


# Code 0 at -10 mV and code 6 at -1 mV give 1.5 mV a code, so the search stops at 6.
SETTLED = [
    probe(0, "even", 0, 1, -10.2, -9.8),
    probe(0, "odd", 0, 0, 9.3, 9.7),
    probe(0, "error", 0, 1, -17.8, -17.2),
    probe(1, "even", 6, 1, -1.2, -0.8),
    probe(1, "odd", -6, 0, 0.3, 0.7),
    probe(1, "error", 5, 1, -0.3, 0.3),
]


def test_residual_known_answer():
    results = latch_trim.residuals(latch_trim.parse(log(*SETTLED)))
    assert results["even"]["code"] == 6
    assert results["even"]["step_mv"] == pytest.approx(1.5)
    assert results["even"]["residual_mv"] == pytest.approx(1.2)
    # odd: -6 codes moved the threshold from 9.5 to 0.5 mV; it reads zeros, so one code lower
    assert results["odd"]["code"] == -7
    assert results["odd"]["step_mv"] == pytest.approx(1.5)
    assert results["odd"]["residual_mv"] == pytest.approx(1.2)
    assert results["odd"]["codes_from_last"] == -1
    # error: a bracket across zero that reads ones stays put
    assert results["error"]["code"] == 5
    assert results["error"]["step_mv"] == pytest.approx(3.5)
    assert results["error"]["residual_mv"] == pytest.approx(0.3)


def test_reading_decides_the_direction():
    # The same bracket read the other way must move down one code, by the measured step.
    lines = [line.replace("code 5 reads 1", "code 5 reads 0") for line in SETTLED]
    results = latch_trim.residuals(latch_trim.parse(log(*lines)))
    assert results["error"]["code"] == 4
    assert results["error"]["residual_mv"] == pytest.approx(abs(-0.3 - 3.5))


def test_nominal_step_near_code_0():
    # One code from a coarse first threshold would give 0.1 mV a code and a search far off.
    lines = SETTLED[1:3] + SETTLED[4:] + [probe(0, "even", 0, 1, -2.1, -1.7), probe(1, "even", 1, 1, -2.0, -1.8)]
    results = latch_trim.residuals(latch_trim.parse(log(*lines)))
    assert results["even"]["step_mv"] == pytest.approx(latch_trim.NOMINAL_STEP_MV["even"])
    assert results["even"]["code"] == 2
    assert results["even"]["residual_mv"] == pytest.approx(2.0 - 1.54)


def test_worst_slicer_in_both_orders(tmp_path, capsys):
    small = [probe(0, "even", 0, 1, -6.2, -6.0), probe(1, "even", 4, 1, -0.2, 0.0)]
    large = [probe(0, "odd", 0, 1, -20.2, -19.8), probe(1, "odd", 4, 1, -2.2, -1.8)]
    error = [probe(0, "error", 0, 1, -0.5, -0.1), probe(1, "error", 0, 1, -0.5, -0.1)]
    for first, second in ((small, large), (large, small)):
        path = tmp_path / "run.log"
        path.write_text(log(*first, *second, *error))
        assert latch_trim.main(["latch_trim", str(path)]) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(figures["residual_offset_mv"]) == pytest.approx(2.2)
        assert float(figures["residual_odd_mv"]) == pytest.approx(2.2)
        assert float(figures["residual_even_mv"]) == pytest.approx(0.2)


@pytest.mark.parametrize("text", [
    "",
    log(*SETTLED[:5]),
    log(*SETTLED[3:]),
    log(*SETTLED).replace("low_mv -1.2", "low_mv -1.2x"),
    log(*SETTLED).replace("found 1 1\nlatch", "found 1 0\nlatch"),
    log(*SETTLED).replace("code 6 reads 1 low_mv -1.2 high_mv -0.8", "code 6 reads 1 low_mv -7.2 high_mv -6.8"),
    log(*SETTLED, "The search did not settle in 5 states."),
])
def test_missing_or_garbled_log_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    assert latch_trim.main(["latch_trim", str(path)]) == 1


def test_missing_log_fails(tmp_path):
    assert latch_trim.main(["latch_trim", str(tmp_path / "run.log")]) == 1
