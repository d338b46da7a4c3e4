import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import training  # noqa: E402

PLANT = "logic_plant.Plant"
CASES = ROOT / "tests" / "cases" / "logic"

# Pulses at half-UI steps from -1 UI, on a main tap of 4 mV a code (124 mV at code 31).
POSTCURSOR = json.loads((CASES / "postcursor.json").read_text())
PRECURSOR = json.loads((CASES / "precursor.json").read_text())


def run(tmp_path, figures, **options):
    return training.train(figures, link_class=PLANT, folder=tmp_path, max_words=20000, **options)


def test_postcursor_taps(tmp_path):
    found = run(tmp_path, POSTCURSOR)
    taps = found["codes"].taps
    assert found["train_words"] is not None and found["train_words"] <= 20000
    assert abs(taps[4] + 9) <= 1                    # -0.3 x 31
    assert 2 <= taps[6] <= 4                         # cancels what tap 4 adds two bits back
    assert taps[2] == 31
    assert all(abs(taps[k]) <= 1 for k in (0, 1, 3, 5))
    assert abs(found["threshold"] - 25) <= 1         # 124 mV in 5 mV steps


def test_precursor_tap(tmp_path):
    found = run(tmp_path, PRECURSOR)
    taps = found["codes"].taps
    assert found["train_words"] is not None
    assert abs(taps[0] + 8) <= 1                    # -0.25 x 31
    assert all(abs(taps[k]) <= 1 for k in (1, 3, 4, 5, 6))


def test_slicer_offsets(tmp_path):
    found = run(tmp_path, POSTCURSOR, slicer_offsets_v=(6e-3, -9e-3, 10e-3))
    codes = found["codes"]
    assert found["train_words"] is not None
    assert abs(codes.trim_even - 4) <= 1
    assert abs(codes.trim_odd + 6) <= 1
    assert abs(found["error_zero"] - 2) <= 1


def test_path_offset(tmp_path):
    found = run(tmp_path, POSTCURSOR, path_offset_v=20e-3)
    codes = found["codes"]
    assert found["train_words"] is not None
    assert abs(codes.trim_even - 13) <= 1
    assert abs(codes.trim_odd - 13) <= 1
    assert abs(found["error_zero"] - 4) <= 1
    assert not found["status"]["path_saturated"]


@pytest.mark.parametrize("offsets, flagged", [((0.06, 0.0, 0.0), "offset_end_even"),
                                               ((0.0, -0.06, 0.0), "offset_end_odd")])
def test_trim_out_of_range(tmp_path, offsets, flagged):
    found = run(tmp_path, POSTCURSOR, slicer_offsets_v=offsets)
    status = found["status"]
    assert found["train_words"] is None
    assert status["state"] == "stopped"
    flags = {name for name in ("offset_end_even", "offset_end_odd", "offset_end_error") if status[name]}
    assert flags == {flagged}


def test_short_reach(tmp_path):
    found = run(tmp_path, POSTCURSOR, mode="short")
    codes = found["codes"]
    assert found["train_words"] is not None
    assert codes.parked == [True, True, False, True, True, True, True]
    assert not codes.full
    assert codes.taps == [0, 0, 31, 0, 0, 0, 0]
    assert 18 <= found["threshold"] <= 32             # between 124 - 37 and 124 + 37 mV


def test_garbled_figures_fail(tmp_path):
    with pytest.raises(training.TrainingError):
        run(tmp_path, {"tap_step_v": 4e-3})


def test_unknown_mode_fails(tmp_path):
    with pytest.raises(ValueError):
        run(tmp_path, POSTCURSOR, mode="long")


def test_missing_results_fail(tmp_path):
    with pytest.raises(training.TrainingError):
        training.case_outcomes(tmp_path / "absent.xml")
