import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)

from linkmodel import Codes, Link, ModelError  # noqa: E402
from test_linkmodel import flat_figures  # noqa: E402


def _wide_figures(sign=1.0):
    """The flat link with six bits on tap 4, whose positive codes add to the main tap (sign 1) or take from it."""
    figures = flat_figures()
    curves = figures["front"]["tap_curves"][4]
    curves["bits"] = [{"x_v": [-0.01, 0.0, 0.01], "sum_v": [-0.01 * sign * 2 ** bit / 63, 0.0, 0.01 * sign * 2 ** bit / 63]}
                      for bit in range(6)]
    x = curves["full"][0]["x_v"]
    curves["full"] = [{"x_v": x, "sum_v": [sign * value for value in x]}, {"x_v": x, "sum_v": [-sign * value for value in x]}]
    return figures


def test_end_margins_count_each_taps_own_range():
    margins = model.end_margins(Codes(taps=[-12, 0, 31, -2, -40, 5, -28]))
    assert margins == {"tap0_end_margin": 19, "tap1_end_margin": 31, "tap2_end_margin": 0, "tap3_end_margin": 29,
                       "tap4_end_margin": 23, "tap5_end_margin": 26, "tap6_end_margin": 3}


def test_postcursor_sweep_finds_the_tallest_eye_either_way():
    # The flat link has no ISI and no cell delay, so tap 4 adds to the main tap's eye with its own sign.
    for sign in (1.0, -1.0):
        link = Link(_wide_figures(sign))
        found = model.postcursor_sweep(link, Codes(taps=[0, 0, 31, 0, 2, 0, 0]), limit=4)
        assert found["tap4_best_code"] == 4 * sign
        assert (found["eye_tap4_plus_mv"] > found["eye_tap4_minus_mv"]) == (sign > 0)
        assert found["eye_tap4_best_mv"] > max(found["eye_tap4_plus_mv"], found["eye_tap4_minus_mv"])


def test_postcursor_step_past_the_end_stop_fails():
    link = Link(flat_figures())
    with pytest.raises(ModelError, match="end stop"):
        model.postcursor_sweep(link, Codes(taps=[0, 0, 31, 0, -31, 0, 0]))
