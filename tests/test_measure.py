import numpy as np
import pytest

from dorsaltaprx.measure import (MeasurementError, align, decisions_at, energy_per_bit, error_bit_match, eye, prbs7,
                                 read_columns, read_vcd, rising_edges, sample_offset, settled_words, value_at,
                                 words_from_vcd)

UI = 100e-12


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert (bits[:127] == bits[127:]).all()
    assert bits[:127].sum() == 64
    assert not (bits[:126] == bits[1:127]).all()


def test_align_finds_rotation_and_counts_errors():
    pattern = prbs7(127)
    received = np.roll(pattern, -40)[:100].copy()
    assert align(received, pattern) == (40, 0)
    received[[3, 70]] ^= 1
    assert align(received, pattern) == (40, 2)


def test_align_does_not_forgive_inverted_data():
    pattern = prbs7(127)
    offset, errors = align(1 - pattern[:100], pattern)
    assert errors > 30


def test_align_rejects_unknown_and_empty():
    with pytest.raises(MeasurementError):
        align([], prbs7(127))
    with pytest.raises(MeasurementError):
        align([0, 1, 2], prbs7(127))


def _waveform(bits, delay, amplitude, rise=20e-12):
    """NRZ with linear edges, sampled every picosecond."""
    times = np.arange(0, (len(bits) + 8) * UI, 1e-12)
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    edge = np.clip((times - delay - np.floor((times - delay) / UI) * UI) / rise, 0, 1)
    index = np.clip(np.floor((times - delay) / UI).astype(int), 0, len(bits) - 1)
    before = levels[np.clip(index - 1, 0, len(bits) - 1)]
    volts = before + (levels[index] - before) * edge
    return times, np.where(times < delay, levels[0], volts)


def test_eye_known_answer():
    bits = prbs7(200)
    times, volts = _waveform(bits, 330e-12, 0.05)
    found = eye(times, volts, bits, UI, 2e-9, 18e-9, 1e-9)
    assert found["height"] == pytest.approx(0.100, abs=2e-3)
    assert found["width"] == pytest.approx(0.99, abs=0.015)


def test_eye_width_with_two_arrival_times():
    bits = prbs7(200)
    times, early = _waveform(bits, 330e-12, 0.05)
    late = _waveform(bits, 350e-12, 0.05)[1]
    volts = np.where(times < 10e-9, early, late)
    found = eye(times, volts, bits, UI, 2e-9, 18e-9, 1e-9)
    assert found["width"] == pytest.approx(0.80, abs=0.02)
    assert found["height"] == pytest.approx(0.100, abs=2e-3)
    assert found["delay"] == pytest.approx(400e-12, abs=5e-12)


def test_eye_closed_by_inverted_bits_is_negative():
    bits = prbs7(200)
    times, volts = _waveform(bits, 330e-12, 0.05)
    noisy = volts + 0.08 * np.sin(2 * np.pi * 1.7e9 * times)
    found = eye(times, noisy, bits, UI, 2e-9, 18e-9, 1e-9)
    assert found["height"] < 0 and found["width"] == 0


def test_eye_window_outside_run_fails():
    bits = prbs7(50)
    times, volts = _waveform(bits, 100e-12, 0.05)
    with pytest.raises(MeasurementError):
        eye(times, volts, bits, UI, 10e-9, 20e-9, 1e-9)


def test_error_bit_match_both_orders_and_guard():
    levels = np.array([0.050, 0.015, 0.031, -0.010, 0.080])
    bits = np.array([1, 0, 1, 0, 1])
    assert error_bit_match(levels, bits, 0.030) == (100.0, 4)
    assert error_bit_match(levels, 1 - bits, 0.030) == (0.0, 4)
    assert error_bit_match(levels[::-1], bits[::-1], 0.030) == (100.0, 4)


def test_error_bit_match_fails_without_judged_samples():
    with pytest.raises(MeasurementError):
        error_bit_match([0.031, 0.029], [1, 0], 0.030)
    with pytest.raises(MeasurementError):
        error_bit_match([0.1, 0.2], [1], 0.030)


def test_energy_known_answer():
    times = np.linspace(0, 10e-9, 1001)
    power = 0.3 + 0.05 * np.sin(2 * np.pi * 1e9 * times)
    assert energy_per_bit(times, power, 1e-9, 9e-9, 10e9) == pytest.approx(30e-12, rel=1e-3)
    with pytest.raises(MeasurementError):
        energy_per_bit(times, power, 1e-9, 11e-9, 10e9)


def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-12 1.5 1e-12 2.5\n")
    table = read_columns(path, ["a", "b"])
    assert table["b"][1] == 2.5
    with pytest.raises(MeasurementError):
        read_columns(path, ["a"])
    path.write_text("0 1 0 two\n")
    with pytest.raises(MeasurementError):
        read_columns(path, ["a", "b"])
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "absent.txt", ["a"])


def test_read_vcd(tmp_path):
    path = tmp_path / "words.vcd"
    path.write_text("$timescale 1 ps $end\n$var wire 1 ! clk $end\n$var wire 4 \" word $end\n$enddefinitions $end\n"
                    "#0\n0!\nb0000 \"\n#100\n1!\nb1010 \"\n#250\n0!\n")
    changes = read_vcd(path)
    assert value_at(changes["clk"], [50e-12, 150e-12, 300e-12]) == ["0", "1", "0"]
    assert value_at(changes["word"], [120e-12]) == ["1010"]
    path.write_text("$timescale 1 ps $end\n$var wire 1 ! clk $end\n$enddefinitions $end\n#0\n0?\n")
    with pytest.raises(MeasurementError):
        read_vcd(path)


def _words(first_bit, count, delay, latency, sent):
    """Words of 64 bits that a lane with a fixed latency delivers, the first starting at first_bit."""
    words = []
    for number in range(count):
        start = first_bit + 64 * number
        words.append({"time": (start + 63) * UI + delay + latency, "data": sent[start:start + 64].copy(),
                      "error": np.zeros(8, dtype=int)})
    return words


def test_settled_words_known_answer():
    sent = prbs7(1200)
    words = _words(40, 12, 2.1e-9, 11e-9, sent)
    kept = settled_words(words, prbs7(127), 2.1e-9, UI, 20e-9, (5e-9, 5e-9 + 127 * UI))
    assert [word["first_bit"] for word in kept] == [232 + 64 * n for n in range(9)]
    assert all((word["data"] == sent[word["first_bit"]:word["first_bit"] + 64]).all() for word in kept)


def test_settled_words_moves_with_the_settle_time():
    sent = prbs7(1200)
    words = _words(40, 12, 2.1e-9, 11e-9, sent)
    early = settled_words(words, prbs7(127), 2.1e-9, UI, 10e-9, (5e-9, 5e-9 + 127 * UI))
    late = settled_words(words, prbs7(127), 2.1e-9, UI, 30e-9, (5e-9, 5e-9 + 127 * UI))
    assert early[0]["first_bit"] == 104 and late[0]["first_bit"] == 296


def test_settled_words_keeps_errors_in_later_words():
    sent = prbs7(1200)
    words = _words(40, 12, 2.1e-9, 11e-9, sent)
    words[6]["data"] = 1 - words[6]["data"]
    kept = settled_words(words, prbs7(127), 2.1e-9, UI, 20e-9, (5e-9, 5e-9 + 127 * UI))
    assert kept[3]["first_bit"] == 424 and (kept[3]["data"] != sent[424:488]).all()


def test_settled_words_refuses_an_ambiguous_latency():
    with pytest.raises(MeasurementError):
        settled_words([], prbs7(127), 0, UI, 20e-9, (5e-9, 20e-9))


def test_words_from_vcd(tmp_path):
    declare = ["dwclk"] + [f"derr{bit}" for bit in range(8)] + [f"ddata{bit}" for bit in range(64)]
    codes = {name: f"s{n}" for n, name in enumerate(declare)}
    header = "$timescale 1 ps $end\n" + "".join(f"$var wire 1 {codes[name]} {name} $end\n" for name in declare)
    body = "$enddefinitions $end\n#0\n" + "".join(f"0{code}\n" for code in codes.values())
    body += f"#1000\n1{codes['dwclk']}\n1{codes['ddata5']}\n1{codes['derr7']}\n#2000\n0{codes['dwclk']}\n"
    path = tmp_path / "words.vcd"
    path.write_text(header + body)
    words = words_from_vcd(path)
    assert len(words) == 1 and words[0]["time"] == pytest.approx(2e-9)
    assert list(np.nonzero(words[0]["data"])[0]) == [5] and list(np.nonzero(words[0]["error"])[0]) == [7]
    path.write_text(header + body.replace(f"1{codes['ddata5']}", f"x{codes['ddata5']}"))
    with pytest.raises(MeasurementError):
        words_from_vcd(path)
    path.write_text(header + "$enddefinitions $end\n#0\n0s0\n")
    with pytest.raises(MeasurementError):
        words_from_vcd(path)


def test_rising_edges_known_answer():
    times = np.linspace(0, 1e-9, 1001)
    volts = np.sin(2 * np.pi * 5e9 * times - 0.3)
    edges = rising_edges(times, volts)
    assert edges == pytest.approx((0.3 / (2 * np.pi) + np.arange(5)) / 5e9, abs=1e-13)
    assert rising_edges(times, -volts) == pytest.approx((0.3 / (2 * np.pi) + 0.5 + np.arange(5)) / 5e9, abs=1e-13)


# SAMPLING POINT
# The waveform's bits start 330 ps late with 20 ps edges, so each eye centre sits 390 ps after its bit
# is sent. The slicer takes the bits of one parity, one edge every 200 ps.

def _even_slicer(bits, offset, first=41, count=60):
    decided = first + 2 * np.arange(count)
    return decided * UI + 390e-12 + offset, bits[decided]


@pytest.mark.parametrize("offset", [-20e-12, 20e-12, -45e-12])
def test_sample_offset_known_answer(offset):
    bits = prbs7(200)
    times, volts = _waveform(bits, 330e-12, 0.05)
    edges, decisions = _even_slicer(bits, offset)
    found = sample_offset(times, volts, bits, UI, edges, decisions, 5e-9, 16e-9, 1e-9)
    assert found["offset"] == pytest.approx(offset, abs=1.5e-12)
    assert found["agreement"] == 1.0 and found["centre"] == pytest.approx(390e-12, abs=1.5e-12)


def test_sample_offset_does_not_wrap_past_half_a_ui():
    bits = prbs7(200)
    times, volts = _waveform(bits, 330e-12, 0.05)
    edges, decisions = _even_slicer(bits, 55e-12)
    found = sample_offset(times, volts, bits, UI, edges, decisions, 5e-9, 16e-9, 1e-9)
    assert found["offset"] == pytest.approx(55e-12, abs=1.5e-12)
    edges, decisions = _even_slicer(bits, -55e-12)
    assert sample_offset(times, volts, bits, UI, edges, decisions, 5e-9, 16e-9, 1e-9)["offset"] == pytest.approx(-55e-12, abs=1.5e-12)


def test_sample_offset_takes_the_centre_of_its_own_bits():
    bits = prbs7(200)
    times, volts = _waveform(bits, 330e-12, 0.05)
    position = (times - 330e-12) / UI
    late_odd = (np.floor(position) % 2 == 1) & (position % 1 > 0.6)
    closed = np.where(late_odd, -volts, volts)
    assert eye(times, closed, bits, UI, 5e-9, 16e-9, 1e-9)["delay"] < 375e-12
    edges, decisions = _even_slicer(bits, 0.0, first=42)
    found = sample_offset(times, closed, bits, UI, edges, decisions, 5e-9, 16e-9, 1e-9)
    assert found["offset"] == pytest.approx(0.0, abs=1.5e-12)


def test_sample_offset_refuses_garbled_decisions():
    bits = prbs7(200)
    times, volts = _waveform(bits, 330e-12, 0.05)
    edges, decisions = _even_slicer(bits, 0.0)
    with pytest.raises(MeasurementError):
        sample_offset(times, volts, bits, UI, edges, np.random.default_rng(3).integers(0, 2, edges.size), 5e-9, 16e-9, 1e-9)
    with pytest.raises(MeasurementError):
        sample_offset(times, volts, bits, UI, edges, np.where(decisions == 1, 2, 0), 5e-9, 16e-9, 1e-9)
    with pytest.raises(MeasurementError):
        sample_offset(times, volts, bits, UI, edges, decisions[:-1], 5e-9, 16e-9, 1e-9)
    with pytest.raises(MeasurementError):
        sample_offset(times, volts, bits, UI, edges, decisions, 30e-9, 40e-9, 1e-9)
    with pytest.raises(MeasurementError):
        sample_offset(times, volts, bits, UI, edges[::2], decisions[::2], 5e-9, 16e-9, 1e-9)


def test_decisions_at_reads_after_the_edge():
    times = np.linspace(0, 1e-9, 1001)
    output = np.where((times > 0.25e-9) & (times < 0.65e-9), 0.2, -0.2)
    assert list(decisions_at(times, output, [0.1e-9, 0.3e-9, 0.5e-9], 50e-12)) == [0, 1, 1]
    assert list(decisions_at(times, -output, [0.1e-9, 0.3e-9, 0.5e-9], 50e-12)) == [1, 0, 0]
    with pytest.raises(MeasurementError):
        decisions_at(times, output, [0.98e-9], 50e-12)
