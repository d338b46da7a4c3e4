import importlib.util
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from dorsaltaprx.measure import rising_edges

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches/lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)


def _levels(text):
    """Pin name to 1 (ramped to vdd) or 0, from the control sources."""
    return {match[1]: int(match[2] != "0") for match in re.finditer(r"^v\S+ (\S+) 0 (\S+)", text, re.M)}


def _codes(**changes):
    fields = dict(taps=(3, -5, 31, -18, 0, 1, -31), parked=(False,) * 7, full=True,
                  trim_even=-1, trim_odd=5, trim_error=-32, clock_trim=0)
    fields.update(changes)
    return SimpleNamespace(**fields)


def test_control_pins_carry_sign_magnitude_and_twos_complement():
    pins = _levels(lane.control_sources(_codes()))
    assert [pins[f"code3_{bit}"] for bit in range(5)] == [0, 1, 0, 0, 1]
    assert pins["sign3"] == 1 and pins["sign2"] == 0 and pins["sign0"] == 0
    assert [pins[f"code1_{bit}"] for bit in range(5)] == [1, 0, 1, 0, 0] and pins["sign1"] == 1
    assert [pins[f"trime{bit}"] for bit in range(6)] == [1] * 6
    assert [pins[f"trimo{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 0]
    assert [pins[f"trimx{bit}"] for bit in range(6)] == [0, 0, 0, 0, 0, 1]
    assert pins["full"] == 1 and not any(pins[f"park{tap}"] for tap in range(7))


def test_every_control_port_of_the_slice_is_driven():
    pins = _levels(lane.control_sources(_codes()))
    controls = [port for port in lane.slice_ports() if re.fullmatch(r"full|code\d_\d|sign\d|park\d|trim[eox]\d", port)]
    assert sorted(controls) == sorted(pins)


def test_slice_ports_follow_the_subcircuit():
    ports = lane.subcircuit_ports(ROOT / "circuits/rx_slice.spice", "rx_slice")
    assert ports == lane.slice_ports()


def test_deck_keeps_trtol_and_the_step_limit():
    text = lane.deck("lane", "header.spice", "cells.spice", _codes(), lane.prbs7(64), lane.CLOCK_DELAY)
    control = text[text.index(".control"):]
    assert control.index("set xtrtol=7") < control.index("\ntran ")
    assert re.search(r"^tran 1p \S+ 0 4p uic$", control, re.M)


def test_short_reach_hand_codes_park_all_but_the_main_tap():
    codes = lane.hand_codes(full=False)
    assert [tap for tap in range(7) if not codes.parked[tap]] == [lane.MAIN_TAP]
    pins = _levels(lane.control_sources(codes))
    assert pins["full"] == 0 and pins["park2"] == 0 and pins["park0"] == 1 and pins["park6"] == 1


@pytest.mark.parametrize("parked", [(True, True, False, True, True, False, True), (True, True, True, True, True, True, True),
                                    (False,) * 7])
def test_short_reach_codes_must_park_every_side_tap(parked):
    lane.check_codes(lane.hand_codes(full=False))
    with pytest.raises(SystemExit, match="short reach"):
        lane.check_codes(_codes(taps=(0, 0, 31, 0, 0, 0, 0), parked=parked, full=False))


@pytest.mark.parametrize("changes", [dict(taps=(0, 0, 32, 0, 0, 0, 0)), dict(taps=(0, 0, 31, 0, 64, 0, 0)),
                                     dict(taps=(0, 0, 31, -32, -63, 0, 0)), dict(taps=(0,) * 6), dict(trim_odd=32),
                                     dict(trim_error=-33), dict(clock_trim=2)])
def test_codes_the_pins_cannot_carry_stop_the_bench(changes):
    with pytest.raises(SystemExit):
        lane.check_codes(_codes(**changes))
    lane.check_codes(_codes())
    lane.check_codes(_codes(taps=(3, -5, 31, -18, -63, 1, -31)))


def test_sixth_bit_of_tap_4_reaches_its_pin():
    pins = _levels(lane.control_sources(_codes(taps=(0, 0, 31, 0, -45, 0, 0))))
    assert [pins[f"code4_{bit}"] for bit in range(6)] == [1, 0, 1, 1, 0, 1] and pins["sign4"] == 1
    assert "code3_5" not in pins


def _fake_model(train_words):
    model = SimpleNamespace(characterise=lambda header, netlist, folder, corner: {
                                "corner": corner, "clock": {"even": {"offset_s": 97.38e-12}, "clock_buffer_delay_s": 106.3e-12}},
                            Link=lambda figures, seed=1: SimpleNamespace(eye=lambda codes: {"height_mv": 40.0, "width_ui": 0.5},
                                                                         threshold=lambda kind, code: 0.004 * code + 0.001))
    training = SimpleNamespace(train=lambda figures_json, **options: {"train_words": train_words, "status": {"timeout_offset": 1},
                                                                      "codes": _codes(), "trace": []})
    return model, training


def test_trained_codes_come_with_the_model_eye(tmp_path):
    model, training = _fake_model(4500)
    with pytest.MonkeyPatch.context() as patch:
        patch.setitem(sys.modules, "linkmodel", model)
        patch.setitem(sys.modules, "training", training)
        codes, figures = lane.trained_codes("lane", tmp_path / "h", tmp_path / "n", tmp_path, "slow")
    assert codes.taps[3] == -18
    assert figures == {"train_words": 4500, "model_eye_height_mv": 40.0, "model_eye_width_ui": 0.5,
                       "error_threshold_mv": pytest.approx(-127.0), "latch_sampling_delay_ps": pytest.approx(-8.92, abs=0.01)}
    assert '"slow"' in (tmp_path / "model_figures.json").read_text()


def test_trained_codes_never_fall_back(tmp_path):
    model, training = _fake_model(None)
    with pytest.MonkeyPatch.context() as patch:
        patch.setitem(sys.modules, "linkmodel", model)
        patch.setitem(sys.modules, "training", training)
        with pytest.raises(SystemExit, match="did not converge"):
            lane.trained_codes("lane", tmp_path / "h", tmp_path / "n", tmp_path, "tt")
    with pytest.MonkeyPatch.context() as patch:
        patch.setitem(sys.modules, "linkmodel", None)
        with pytest.raises(SystemExit, match="missing"):
            lane.trained_codes("lane", tmp_path / "h", tmp_path / "n", tmp_path, "tt")


def test_cosim_failure_stops_the_bench(tmp_path):
    deck = tmp_path / "fake.sp"
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin/ngspice"
    fake.write_text("#!/bin/sh\necho 'Unable to open input file rx_deserializer_cosim.vvp'\nexit 0\n")
    fake.chmod(0o755)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PATH", f"{tmp_path / 'bin'}:/usr/bin:/bin")
        with pytest.raises(SystemExit):
            lane.simulate(tmp_path, "fake", "* fake\n.end\n")
    assert deck.exists()


def test_driver_points_hold_the_last_level():
    bits = [1, 0, 0, 1, 1]
    values = [float(value) for value in lane.bits_to_pwl(bits, 0.4, -0.4, 100e-12, 31.25e-12).split(",")]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times) and times[-1] >= 500e-12
    assert levels[0] == 0.4 and levels[-1] == levels[-2] == 0.4
    assert times[1] == pytest.approx(100e-12 - 15.625e-12) and levels[1:3] == [0.4, -0.4]


def test_clock_edges_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the clock source"
    (tmp_path / "clock.sp").write_text(f"""* clock source
bp p 0 {lane.clock_wave("", 1e-9)}
bn n 0 {lane.clock_wave("-", 1e-9)}
rp p 0 1k
rn n 0 1k
.control
tran 0.1p 2n 0 0.1p
let clock = v(p) - v(n)
wrdata clock.txt clock
.endc
.end
""")
    subprocess.run([ngspice, "-b", "clock.sp"], cwd=tmp_path, check=True, capture_output=True)
    table = np.loadtxt(tmp_path / "clock.txt")
    times, clock = table[:, 0], table[:, 1]
    assert clock[times < 0.95e-9].max() == pytest.approx(-0.5, abs=1e-6)
    assert rising_edges(times, clock)[:3] == pytest.approx(1e-9 + 15.625e-12 + np.arange(3) * 200e-12, abs=0.2e-12)
    assert rising_edges(times, -clock)[:2] == pytest.approx(1e-9 + 115.625e-12 + np.arange(2) * 200e-12, abs=0.2e-12)
    first = (times > 1e-9) & (times < 1.1e-9)
    low, high = np.interp([-0.4, 0.4], clock[first], times[first])
    assert high - low == pytest.approx(25e-12, abs=0.3e-12)


def test_latch_sampling_delay_is_signed_and_wrapped():
    # a latch that samples 8.9 ps before its clock pin crosses
    clock = {"even": {"offset_s": 97.38e-12}, "clock_buffer_delay_s": 106.3e-12}
    assert lane.latch_sampling_delay(clock) == pytest.approx(-8.92e-12, abs=0.01e-12)
    late = {"even": {"offset_s": 3e-12}, "clock_buffer_delay_s": 195e-12}
    assert lane.latch_sampling_delay(late) == pytest.approx(8e-12, abs=0.01e-12)
    early = {"even": {"offset_s": 195e-12}, "clock_buffer_delay_s": 3e-12}
    assert lane.latch_sampling_delay(early) == pytest.approx(-8e-12, abs=0.01e-12)


# RUN LENGTH AND WINDOWS

def _lane_words(first_boundary, latency_bits, delay):
    """Words delivered within the run by a lane whose word boundaries sit at first_boundary + 64 n,
    each latency_bits after its first bit reaches the latch."""
    sent = lane.prbs7(lane.RUN_BITS + 64 * 4)
    words = []
    for start in range(first_boundary - 4 * 64, lane.RUN_BITS, 64):
        time = (start + latency_bits) * lane.UI + delay
        if start >= 0 and time <= lane.RUN_BITS * lane.UI:
            words.append({"time": time, "data": sent[start:start + 64].copy(), "error": np.zeros(8, dtype=int)})
    return words, sent


@pytest.mark.parametrize("latency_bits", [161, 176])
@pytest.mark.parametrize("delay", [0.55e-9, 0.6e-9])
@pytest.mark.parametrize("phase", [0, 1, 40, 63])
def test_run_holds_the_compared_words_at_any_framing(phase, delay, latency_bits):
    first = int(np.ceil((lane.SETTLE - delay) / lane.UI)) + phase
    words, sent = _lane_words(first, latency_bits, delay)
    kept = lane.settled_words(words, lane.prbs7(127), delay, lane.UI, lane.SETTLE, lane.LATENCY_RANGE)
    assert len(kept) >= lane.COMPARED_WORDS
    assert kept[0]["first_bit"] == first
    assert kept[0]["first_bit"] * lane.UI + delay >= lane.SETTLE
    assert all((word["data"] == sent[word["first_bit"]:word["first_bit"] + 64]).all() for word in kept)


def test_a_longer_latency_than_the_run_allows_leaves_too_few_words():
    delay = 0.6e-9
    first = int(np.ceil((lane.SETTLE - delay) / lane.UI)) + 63
    words, _ = _lane_words(first, lane.LATENCY_LOW_BITS + 128, delay)
    kept = lane.settled_words(words, lane.prbs7(127), delay, lane.UI, lane.SETTLE, lane.LATENCY_RANGE)
    assert len(kept) < lane.COMPARED_WORDS


def test_eye_and_energy_windows_follow_the_settle():
    stop = lane.RUN_BITS * lane.UI + 2e-12
    eye_bits = (stop - 0.3e-9 - lane.SETTLE) / lane.UI
    assert eye_bits >= 64 * lane.COMPARED_WORDS
    assert np.floor((stop - lane.SETTLE) / 1e-9) >= 20
    assert lane.SETTLE == pytest.approx(lane.SETTLE_BITS * lane.UI)
    assert lane.RUN_BITS == lane.SETTLE_BITS + lane.FRAMING_BITS + 64 * (lane.COMPARED_WORDS - 1) + lane.LATENCY_LOW_BITS + 127


# THE MODE'S OWN CHANNEL

def _front_text():
    from linkmodel import blocks
    return blocks.fill("front_ac.sp", {"HEADER": "header.spice", "NETLIST": "cells.spice", "ROOT": ROOT, "SOLVER": "* solver",
                                       "RUNS": "* runs"})


def test_short_reach_front_deck_takes_the_6db_channel_and_turns_cells_off():
    text = lane.front_deck(_front_text(), lane.MODES["lane_short"])
    assert re.search(r"^\.include \S+/channel/board_trace_6db\.spice$", text, re.M)
    assert re.search(r"^xchannel chp chn padp padn 0 board_trace_6db$", text, re.M)
    assert re.search(r"^vfull full 0 0$", text, re.M)
    assert not re.search(r"\bboard_trace\b", text)
    same = lane.front_deck(_front_text(), lane.MODES["lane"])
    assert same == _front_text()


@pytest.mark.parametrize("cut", [r"^xchannel .*$", r"^vfull .*$"])
def test_a_front_deck_that_cannot_be_moved_stops_the_bench(cut):
    text = re.sub(cut, "", _front_text(), flags=re.M)
    with pytest.raises(SystemExit, match="cannot be moved"):
        lane.front_deck(text, lane.MODES["lane_short"])


def test_channel_deck_names_the_mode_channel():
    text = lane.channel_deck("header.spice", lane.MODES["lane_short"], 601, 30e9)
    assert re.search(r"^xline inp inn outp outn 0 board_trace_6db$", text, re.M)
    assert f".include {ROOT}/channel/board_trace_6db.spice" in text
    assert re.search(r"^ac lin 601 0 3e\+10$", text, re.M)


def _block_figures(f):
    def response(value):
        return {"re": [float(value)] * f.size, "im": [0.0] * f.size}
    return {"channel": {"f_hz": f.tolist(), "delay_s": 1e-9},
            "front": {"pad": response(9), "termination": response(9), "cells": [response(0.9 + k / 100) for k in range(6)],
                      "taps": [response(k) for k in range(7)], "sum_buffer": response(9), "dc": {"taps": [1.0, 1.0, 0.6, 1, 1, 1, 1]}},
            "solvers": {}}


def _main_responses(f, gain=0.6):
    delay = np.exp(-2j * np.pi * f * 175e-12)
    pad = 0.45 * delay
    x0 = 0.9 * pad
    x1 = 0.8 * x0 * np.exp(-2j * np.pi * f * 50e-12)
    x2 = 0.7 * x1 * np.exp(-2j * np.pi * f * 50e-12)
    total = gain * x2
    return {"pad": pad, "x0": x0, "x1": x1, "x2": x2, "x3": 0.01 * x2, "sum": total, "lat": 2.5 * total}


def _unpacked(value):
    return np.asarray(value["re"]) + 1j * np.asarray(value["im"])


def test_main_path_comes_from_the_mode_runs():
    f = np.arange(0, 30e9 + 1, 50e6)
    figures = _block_figures(f)
    kept = json.loads(json.dumps(figures))
    s21 = 0.5 * np.exp(-2j * np.pi * f * 175e-12)
    changed = lane.main_path(figures, f, s21, _main_responses(f), 0.3e9, 0.1)
    front = changed["front"]
    assert changed["channel"]["delay_s"] == pytest.approx(175e-12, rel=1e-6)
    assert _unpacked(front["pad"])[100] == pytest.approx(_main_responses(f)["pad"][100])
    assert _unpacked(front["termination"]) == pytest.approx(np.full(f.size, 0.9))
    assert np.abs(_unpacked(front["cells"][0])) == pytest.approx(np.full(f.size, 0.8))
    assert np.abs(_unpacked(front["cells"][1])) == pytest.approx(np.full(f.size, 0.7))
    assert np.angle(_unpacked(front["cells"][1])[100]) == pytest.approx(-2 * np.pi * f[100] * 50e-12)
    assert _unpacked(front["taps"][2]) == pytest.approx(np.full(f.size, 0.6))
    assert _unpacked(front["sum_buffer"]) == pytest.approx(np.full(f.size, 2.5))

    # the side taps' paths and the caller's figures stay as they were
    assert front["cells"][2] == kept["front"]["cells"][2] and front["taps"][3] == kept["front"]["taps"][3]
    assert figures == kept


@pytest.mark.parametrize("gain", [1.2, 0.3, -0.6])
def test_main_tap_run_off_the_static_sweep_fails(gain):
    f = np.arange(0, 30e9 + 1, 50e6)
    with pytest.raises(lane.MeasurementError, match="static sweep"):
        lane.main_path(_block_figures(f), f, np.ones(f.size), _main_responses(f, gain), 0.3e9, 0.1)


def test_main_path_on_another_grid_fails():
    f = np.arange(0, 30e9 + 1, 50e6)
    with pytest.raises(lane.MeasurementError, match="grid"):
        lane.main_path(_block_figures(f), f * 1.01, np.ones(f.size), _main_responses(f), 0.3e9, 0.1)


def test_the_block_runs_setting_runs_nothing(tmp_path):
    figures = {"channel": None}
    assert lane.mode_figures(lane.MODES["lane"], tmp_path / "none", tmp_path / "none", tmp_path / "runs", figures) is figures
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("table", [None, "0 1 0\n5e7 garbled 0\n"])
def test_missing_or_garbled_channel_table_stops_the_bench(tmp_path, table):
    from linkmodel import blocks
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcc=2.5\n")

    def fake_simulate(folder, name, text, allowed=None):
        (Path(folder) / f"{name}.sp").write_text(text)
        if table is not None:
            (Path(folder) / "channel_s21.txt").write_text(table)
        return ""

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(blocks, "simulate", fake_simulate)
        patch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
        with pytest.raises(SystemExit, match="board_trace_6db runs"):
            lane.mode_figures(lane.MODES["lane_short"], header, tmp_path / "cells.spice", tmp_path / "runs", _block_figures(np.arange(3) * 5e7))
