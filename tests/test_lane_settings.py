import pytest

from dorsaltaprx.lane_settings import lane_setting


def test_reads_the_lane_bench_constants():
    assert lane_setting("CLOCK_DELAY") == pytest.approx(45e-12)
    assert lane_setting("SETTLE") == pytest.approx(32e-9)


def test_a_name_the_bench_does_not_set_fails():
    with pytest.raises(LookupError, match="sets no NO_SUCH_SETTING"):
        lane_setting("NO_SUCH_SETTING")
