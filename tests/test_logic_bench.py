import json
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import logic  # noqa: E402
import training  # noqa: E402
from reset_check import OUTPUTS, unknown_bits  # noqa: E402

RESULTS = """<testsuites><testsuite name="cases">
<testcase name="converge_tt"/>
<testcase name="register_access"/>
<testcase name="prbs_injected_errors"><failure message="3 errors counted, 5 injected"/></testcase>
</testsuite></testsuites>"""


def fake_dut(values):
    return SimpleNamespace(**{name: SimpleNamespace(value=values.get(name, "0101")) for name in OUTPUTS})


def test_unknown_bits_counts_x_and_z():
    dut = fake_dut({"tap_code": "01X1Z", "full": "x", "prbs_pattern": "0000"})
    assert unknown_bits(dut) == {"tap_code": 2, "full": 1}


def test_known_outputs_count_nothing():
    assert unknown_bits(fake_dut({})) == {}


def test_missing_output_fails():
    dut = fake_dut({})
    del dut.stopped
    with pytest.raises(AttributeError):
        unknown_bits(dut)


def test_failed_and_missing_cases_count(tmp_path, monkeypatch):
    results = tmp_path / "cases.xml"
    results.write_text(RESULTS)
    monkeypatch.setattr(training, "run_cocotb", lambda *arguments, **options: results)
    failed, _ = logic.cases_failed(tmp_path, {})
    assert sorted(failed) == sorted(set(logic.CASES) - {"converge_tt", "register_access"})


def test_no_results_fails_every_case(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "run_cocotb", lambda *arguments, **options: tmp_path / "absent.xml")
    failed, figures = logic.cases_failed(tmp_path, {})
    assert failed == logic.CASES and figures == {}


def test_reset_from_unknown(tmp_path):
    result = tmp_path / "reset.json"
    training.run_cocotb(tmp_path, "reset_check", "reset_from_unknown", {"LOGIC_RESET_RESULT": result})
    found = json.loads(result.read_text())
    assert found["unknown_outputs"] == 0, found
