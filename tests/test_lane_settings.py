import pytest

from dorsaltaprx import lane_settings
from dorsaltaprx.lane_settings import lane_setting


def test_reads_the_lane_bench_constants():
    assert lane_setting("CLOCK_DELAY") == pytest.approx(40e-12)
    assert lane_setting("SETTLE") == pytest.approx(lane_setting("SETTLE_BITS") * 100e-12)
    assert lane_setting("RUN_BITS") > lane_setting("SETTLE_BITS") + 256


def test_constants_computed_from_others(tmp_path, monkeypatch):
    bench = tmp_path / "lane.py"
    bench.write_text("UI = 100e-12\nBITS = 320\nSETTLE = BITS * UI\nRUN = BITS + 64 * 4 - 1\n"
                     "RANGE = (5e-9, 5e-9 + 127 * UI)\nLATE = LATER + 1\nLATER = 2\n")
    monkeypatch.setattr(lane_settings, "LANE_BENCH", bench)
    assert lane_setting("SETTLE") == pytest.approx(32e-9)
    assert lane_setting("RUN") == 575
    assert lane_setting("RANGE") == pytest.approx((5e-9, 17.7e-9))
    with pytest.raises(LookupError, match="uses LATER before it sets it"):
        lane_setting("LATE")


def test_a_name_the_bench_does_not_set_fails():
    with pytest.raises(LookupError, match="sets no NO_SUCH_SETTING"):
        lane_setting("NO_SUCH_SETTING")
