import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import linkmodel  # noqa: E402
import model  # noqa: E402

CODES = linkmodel.Codes(taps=[-3, 0, 31, -9, 2, 0, 0])


def fake_training(monkeypatch, main, stuck):
    """A training module whose first run gives main and whose run with the untrimmable slicer gives stuck."""
    def train(figures, mode, max_words, seed, folder, slicer_offsets_v=None):
        found = dict(stuck if slicer_offsets_v else main)
        found.setdefault("codes", CODES)
        return found
    monkeypatch.setitem(sys.modules, "training", types.SimpleNamespace(train=train))


STOPPED = {"train_words": None, "status": {"offset_end_even": True, "converged": False}}


def test_converged_training_gives_its_words(tmp_path, monkeypatch):
    fake_training(monkeypatch, {"train_words": 15064, "status": {"converged": True}}, STOPPED)
    problems = []
    codes, lines, _ = model.train(tmp_path / "figures.json", problems)
    assert lines["train_words"] == 15064 and lines["train_converged"] == 1
    assert lines["uncalibratable_timeout"] == 1
    assert codes is CODES and problems == []


def test_training_that_stops_spends_every_word(tmp_path, monkeypatch, capsys):
    fake_training(monkeypatch, STOPPED, STOPPED)
    problems = []
    _, lines, _ = model.train(tmp_path / "figures.json", problems)
    assert lines["train_words"] == model.MAX_WORDS and lines["train_converged"] == 0
    assert problems == []
    assert "did not converge" in capsys.readouterr().err


def test_untrimmable_slicer_that_converges_is_not_reported(tmp_path, monkeypatch):
    fake_training(monkeypatch, {"train_words": 900, "status": {}}, {"train_words": 12000, "status": {}})
    _, lines, _ = model.train(tmp_path / "figures.json", [])
    assert lines["uncalibratable_timeout"] == 0


def test_missing_figures_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["model.py", "--corner", "slow", "--folder", str(tmp_path),
                                      "--figures", str(tmp_path / "absent.json"), "--hand-set"])
    with pytest.raises(FileNotFoundError):
        model.main()
