import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import training  # noqa: E402

CASES = {
    "prbs": ["prbs7_injected_errors", "prbs31_injected_errors", "prbs_wrong_pattern_stays_unlocked",
             "prbs_generator_patterns"],
    "convergence": ["convergence_dither", "convergence_drift_on_threshold", "convergence_drift_on_tap0",
                    "convergence_one_step", "convergence_wide_tap", "convergence_drift_on_wide_tap"],
    "error_align": ["align_position_5", "align_position_2", "align_needs_90_percent"],
    "reversal_search": ["search_cancels_hysteresis", "search_end_stop"],
    "rx_top": ["top_reset_from_unknown"],
}


@pytest.mark.parametrize("top", sorted(CASES))
def test_module(tmp_path, top):
    results = training.run_cocotb(tmp_path, "logic_units", CASES[top], {}, top=top)
    outcomes = training.case_outcomes(results)
    assert outcomes == {name: True for name in CASES[top]}
