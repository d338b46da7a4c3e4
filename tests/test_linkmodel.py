import copy
import math

import numpy as np
import pytest
from scipy.stats import norm

from dorsaltaprx.measure import align, prbs7
from linkmodel import Codes, Link, ModelError
from linkmodel.spectra import error_rate_log10, joined, periodic_wave, pulse_response

UI = 100e-12
EDGE = 31.25e-12
STEP = 50e6
F = np.arange(0, 30e9 + STEP / 2, STEP)
DELAY = 400e-12


def packed(values):
    values = np.broadcast_to(np.asarray(values, complex), F.shape)
    return {"re": values.real.tolist(), "im": values.imag.tolist()}


def linear_curve(gain, span):
    x = np.linspace(-span, span, 13)
    return {"x_v": x.tolist(), "sum_v": (gain * x).tolist()}


def flat_figures(data_step=1.5e-3, error_step=5e-3, noise=0.0):
    """A link with no ISI: pad half the EMF, x0 a third of the pad, lossless cells and taps, a gain of 2."""
    emf = np.linspace(-1.2, 1.2, 13)
    delay = np.exp(-2j * np.pi * F * DELAY)
    small = {"x_v": [-0.01, 0.0, 0.01], "sum_v": [0.0, 0.0, 0.0]}
    bits = [{"x_v": [-0.01, 0.0, 0.01], "sum_v": [-0.01 * 2 ** bit / 31, 0.0, 0.01 * 2 ** bit / 31]} for bit in range(5)]
    taps = [{"zero": small, "bits": bits, "full": [linear_curve(1.0, 0.3), linear_curve(-1.0, 0.3)]} for _ in range(7)]
    return {
        "corner": "flat", "ui_s": UI, "edge_s": EDGE, "driver_swing_v": 0.8, "patch_hz": 150e6, "main_tap": 2,
        "clock_delay_s": 0.0, "noise_v_rms": noise,
        "channel": {"f_hz": F.tolist(), "s21": packed(delay), "delay_s": DELAY},
        "front": {"pad": packed(0.5 * delay), "termination": packed(1 / 3), "cells": [packed(1.0)] * 6,
                  "taps": [packed(1.0)] * 7, "sum_buffer": packed(2.0), "emf_v": emf.tolist(),
                  "line_v": [(emf / 6).tolist()] * 7, "tap_curves": taps,
                  "sum_curve": {"sum_v": (emf / 6).tolist(), "lat_v": (emf / 3).tolist()},
                  "dc": {"cells": [1.0] * 6, "taps": [1.0] * 7, "sum_buffer": 2.0}},
        "slicers": {"tracking_corner_hz": 1e12},
        "clock": {"even": {"offset_s": 60e-12}, "odd": {"offset_s": 160e-12}, "error_hysteresis_v": 0.0,
                  "data": {"offset_v": 0.0, "step_v": data_step}, "error": {"offset_v": 0.0, "step_v": error_step}},
    }


MAIN_ONLY = Codes(taps=[0, 0, 31, 0, 0, 0, 0])


# PULSES

def test_flat_response_gives_the_driver_pulse():
    t, p = pulse_response(F, np.ones_like(F, complex), UI, EDGE, 1e-12, 20e-9)
    assert np.interp(50e-12, t, p) == pytest.approx(1.0, abs=0.02)
    assert np.interp(0.0, t, p) == pytest.approx(0.5, abs=0.03)
    assert np.interp(UI, t, p) == pytest.approx(0.5, abs=0.03)
    assert np.interp(300e-12, t, p) == pytest.approx(0.0, abs=0.02)


def test_pure_delay_shifts_the_waveform():
    bits = prbs7(127)
    plain = periodic_wave(bits, 0.4, UI, EDGE, 1e-12, F, np.ones_like(F, complex))
    late = periodic_wave(bits, 0.4, UI, EDGE, 1e-12, F, np.exp(-2j * np.pi * F * 37e-12))
    assert np.allclose(np.roll(plain, 37), late, atol=0.01)
    assert not np.allclose(np.roll(plain, -37), late, atol=0.01)


def test_waveform_amplitude_follows_the_swing():
    bits = prbs7(127)
    wave = periodic_wave(bits, 0.4, UI, EDGE, 1e-12, F, np.full(F.shape, 0.5, complex))
    centres = wave[50::100]
    assert np.allclose(np.abs(centres), 0.2, atol=0.005)
    assert np.array_equal(centres > 0, bits == 1)


# ERROR RATE

def test_one_margin_gives_the_gaussian_tail():
    assert error_rate_log10([0.07], [0.0], 0.01, 0.0) == pytest.approx(math.log10(norm.sf(7)), rel=1e-3)


def test_isi_distribution_is_averaged():
    expected = math.log10((norm.sf(3) + norm.sf(5)) / 2)
    assert error_rate_log10([0.03, 0.05], [0.0, 0.0], 0.01, 0.0) == pytest.approx(expected, rel=1e-3)
    assert error_rate_log10([0.05, 0.03], [0.0, 0.0], 0.01, 0.0) == pytest.approx(expected, rel=1e-3)


def test_jitter_adds_to_the_noise_through_the_slope():
    # 1 mV/ps of slope turns 1 ps rms of jitter into 1 mV rms more noise
    expected = math.log10(norm.sf(0.06 / math.hypot(0.01, 0.01)))
    assert error_rate_log10([0.06], [1e9], 0.01, 1e-11) == pytest.approx(expected, rel=2e-3)


def test_error_rate_refuses_bad_input():
    with pytest.raises(ModelError):
        error_rate_log10([], [], 0.01, 1e-12)
    with pytest.raises(ModelError):
        error_rate_log10([0.1], [0.0], 0.0, 1e-12)


# LINK

def test_flat_link_eye_height():
    found = Link(flat_figures()).eye(MAIN_ONLY)
    # 0.8 V of EMF, half at the pad, a third at x0, a gain of 2: +-267 mV
    assert found["height_mv"] == pytest.approx(533.3, rel=0.03)


def test_words_carry_the_pattern_in_time_order():
    link = Link(flat_figures())
    data = np.concatenate([link.word(MAIN_ONLY)[0] for _ in range(4)])
    _, errors = align(data, prbs7(127))
    assert errors == 0
    _, reversed_errors = align(np.concatenate([word[::-1] for word in data.reshape(4, 64)]), prbs7(127))
    assert reversed_errors > 0


def test_error_bits_pair_with_data_bits_8j():
    link = Link(flat_figures())
    for _ in range(4):
        data, errors = link.word(MAIN_ONLY)
        assert np.array_equal(errors, data[::8])
        assert not np.array_equal(errors, data[1::8])


def test_inverted_sign_code_inverts_the_data():
    link = Link(flat_figures())
    plain, _ = link.word(MAIN_ONLY)
    link.words = 0
    inverted, _ = link.word(Codes(taps=[0, 0, -31, 0, 0, 0, 0]))
    assert np.array_equal(plain, 1 - inverted)


def ones_density(link, trim, start=0):
    codes = Codes(taps=[0] * 7, parked=[True] * 7, trim_even=trim, trim_odd=trim)
    return np.mean([link.word(codes)[0][start::2].mean() for _ in range(20)])


def test_trim_raises_the_threshold():
    link = Link(flat_figures(noise=0.005))
    assert ones_density(link, 5) < 0.2 < 0.8 < ones_density(link, -5)


def test_trim_wired_with_its_sign_inverted_turns_calibration_round():
    link = Link(flat_figures(data_step=-1.5e-3, noise=0.005))
    assert ones_density(link, 5) > 0.8 > 0.2 > ones_density(link, -5)


def test_offset_past_the_trim_range_cannot_be_trimmed():
    link = Link(flat_figures(noise=0.001), slicer_offsets_v=(0.1, 0.0, 0.0))
    assert ones_density(link, -32, start=0) < 0.01
    assert ones_density(link, -32, start=1) > 0.99


def test_missing_block_figure_fails():
    figures = flat_figures()
    del figures["front"]["dc"]["sum_buffer"]
    with pytest.raises(ModelError, match="front.dc.sum_buffer"):
        Link(figures)
    figures = flat_figures()
    figures["front"]["tap_curves"][3]["bits"] = figures["front"]["tap_curves"][3]["bits"][:4]
    with pytest.raises(ModelError, match="tap_curves.3.bits.4"):
        Link(figures)


def test_codes_out_of_range_fail():
    link = Link(flat_figures())
    with pytest.raises(ModelError):
        link.word(Codes(taps=[0, 0, 32, 0, 0, 0, 0]))
    with pytest.raises(ModelError):
        link.word(Codes(taps=[0, 0, 31, 0, 0, 0, 0], trim_error=32))


def test_other_patterns_are_refused():
    with pytest.raises(ModelError):
        Link(flat_figures(), pattern="prbs31")


def test_figures_are_not_changed_by_the_model():
    figures = flat_figures()
    kept = copy.deepcopy(figures)
    Link(figures).eye(MAIN_ONLY)
    assert figures == kept


def test_flat_link_margins_and_error_rate():
    link = Link(flat_figures())
    margins, _ = link.margins(MAIN_ONLY)
    assert margins.min() == pytest.approx(0.2667, rel=0.03)
    assert link.ber_log10(MAIN_ONLY, 0.0267) == pytest.approx(math.log10(norm.sf(10)), abs=0.3)


# TAPS BEYOND THEIR REACH

def test_joined_takes_the_reference_shape_above_the_join():
    reference = 1 / (1 + 1j * F / 5e9)
    response = np.full(F.shape, 0.25 + 0j)
    response[200:] = 1e4
    found = joined(response, reference, 180)
    assert np.array_equal(found[:180], response[:180])
    assert np.allclose(found[180:], 0.25 * reference[180:] / reference[180])
    assert abs(found[-1]) < 0.25 / 2
    with pytest.raises(ModelError):
        joined(response, np.zeros(F.shape, complex), 180)


def rolled_off_figures(tap6):
    """Cells of one 5 GHz pole each, so x6 is 40 dB under x0 from about 9.5 GHz, and tap 6 alone at 0.25."""
    figures = flat_figures()
    front = figures["front"]
    front["cells"] = [packed(1 / (1 + 1j * F / 5e9))] * 6
    front["taps"] = [packed(1.0)] * 6 + [packed(tap6)]
    front["dc"]["taps"] = [1.0] * 6 + [0.25]
    front["tap_curves"][6]["full"] = [linear_curve(0.25, 0.3), linear_curve(-0.25, 0.3)]
    return figures


def test_tap_ratio_past_its_input_floor_is_not_used():
    # sum/x6 as a block run measures it: right below 9 GHz, then climbing with the coupling from the line
    measured = 0.25 * (1 + (F / 9e9) ** 12)
    codes = Codes(taps=[0, 0, 0, 0, 0, 0, 31], parked=[True] * 6 + [False])
    clean = Link(rolled_off_figures(np.full(F.shape, 0.25))).latch_input(codes)
    found = Link(rolled_off_figures(measured)).latch_input(codes)
    assert np.abs(found - clean).max() < 0.01 * np.ptp(clean)
    assert np.ptp(clean) == pytest.approx(2 * 0.8 / 2 / 3 * 0.25 * 2, rel=0.1)


def test_bathtub_falls_to_half_outside_the_eye():
    link = Link(flat_figures())
    shifts, rates = link.bathtub(MAIN_ONLY, 0.01, points=11)
    assert rates[5] < -100
    assert max(rates[0], rates[-1]) > math.log10(0.2)


def test_postcursor_takes_six_bits_when_characterised():
    figures = flat_figures()
    link = Link(figures)
    with pytest.raises(ModelError, match="beyond the 31"):
        link.word(Codes(taps=[0, 0, 31, 0, 40, 0, 0]))
    with pytest.raises(ModelError):
        link.word(Codes(taps=[0, 0, 31, 0, 64, 0, 0]))
    with pytest.raises(ModelError):
        link.word(Codes(taps=[0, 0, 31, 32, 0, 0, 0]))
    curves = figures["front"]["tap_curves"][4]
    curves["bits"] = [{"x_v": [-0.01, 0.0, 0.01], "sum_v": [-0.01 * 2 ** bit / 63, 0.0, 0.01 * 2 ** bit / 63]}
                      for bit in range(6)]
    wide = Link(figures)
    assert len(wide.weights[4]) == 64
    assert wide.weights[4][63] == pytest.approx(1.0)
    assert wide.weights[4][32] == pytest.approx(32 / 63)
    assert wide.weights[4][21] == pytest.approx(21 / 63)
    assert len(wide.weights[3]) == 32
    wide.word(Codes(taps=[0, 0, 31, 0, -40, 0, 0]))
