from pathlib import Path

import numpy as np
import pytest

from dorsaltaprx.taps import (TapError, boost_db, code_weights, exhaustive_code, read_slices, response,
                              strongest_code)

CASES = Path(__file__).parent / "cases" / "taps"
BINARY = 2.0 ** np.arange(5) / 31


def _ideal(full_dc, full_f5):
    """Binary-weighted slices of taps with the given full-scale gains."""
    return np.outer(full_dc, BINARY), np.outer(full_f5, BINARY)


def test_code_weights_and_sign():
    weights, sign = code_weights(-21)
    assert weights.tolist() == [1, 0, 1, 0, 1]
    assert sign == -1
    with pytest.raises(TapError):
        code_weights(32)


def test_response_superposes_slices_with_sign():
    dc, f5 = _ideal([0.4, 0.4], [0.4, -0.4j])
    gain_dc, gain_f5 = response([31, -16], dc, f5)
    assert gain_dc == pytest.approx(0.4 - 0.4 * 16 / 31)
    assert gain_f5 == pytest.approx(0.4 + 0.4j * 16 / 31)


def test_three_taps_one_ui_apart():
    # Taps 0 and 2 in phase at 5 GHz, tap 1 opposite. The boost is (s + 1) / (s - 1) for s = (c0 + c2) / 31
    # with c1 = -31, so the best s is the smallest that keeps the DC gain at 0.15: c0 + c2 = 43.
    dc, f5 = _ideal([0.4] * 3, [0.4, -0.4, 0.4])
    codes = strongest_code(dc, f5)
    gain_dc, gain_f5 = response(codes, dc, f5)
    assert codes[1] == -31
    assert codes[0] + codes[2] == 43
    assert gain_dc >= 0.15
    assert boost_db(gain_dc, gain_f5) == pytest.approx(20 * np.log10(74 / 12))


def test_search_matches_exhaustive_on_unequal_taps():
    rng = np.random.default_rng(7)
    full_dc = np.array([0.35, 0.42, 0.38])
    full_f5 = full_dc * np.array([0.95, 0.8, 0.6]) * np.exp(-1j * np.pi / 2 * np.arange(3))
    dc, f5 = _ideal(full_dc, full_f5)
    dc *= 1 + 0.03 * rng.standard_normal(dc.shape)
    for order in (slice(None), slice(None, None, -1)):
        expected = exhaustive_code(dc[order], f5[order])
        found = strongest_code(dc[order], f5[order])
        assert boost_db(*response(found, dc[order], f5[order])) == pytest.approx(
            boost_db(*response(expected, dc[order], f5[order])), abs=1e-9)


def test_result_has_positive_dc_gain():
    dc, f5 = _ideal([-0.4] * 3, [-0.4, 0.4, -0.4])
    codes = strongest_code(dc, f5)
    assert response(codes, dc, f5)[0] >= 0.15


def test_unreachable_dc_gain_fails():
    dc, f5 = _ideal([0.05, 0.05], [0.05, 0.05j])
    with pytest.raises(TapError):
        strongest_code(dc, f5)


def test_read_slices_from_printout():
    # Each figure is read less the same tap's response at code 0, and the DC figures are scaled by the
    # tap's static gain over its 1 MHz gain: 0.044 / 0.035 for tap 0 and 0.084 / 0.070 for tap 1.
    dc, f5, full = read_slices((CASES / "slices_two_taps.log").read_text(), taps=2, bits=2)
    assert dc[0, 1] == pytest.approx(0.025 * 0.044 / 0.035)
    assert dc[1, 0] == pytest.approx(0.027 * 1.2)
    assert f5[1, 1] == pytest.approx(0.009 - 0.05j)
    assert full[0, 0] == pytest.approx(0.044)
    assert full[1, 0] == pytest.approx(0.084)
    assert full[1, 1] == pytest.approx(0.014 - 0.068j)


def test_static_gain_of_wrong_sign_fails():
    text = (CASES / "slices_two_taps.log").read_text()
    with pytest.raises(TapError, match="static"):
        read_slices(text.replace("tap1_full_static = 8.2e-02", "tap1_full_static = -8.2e-02"), taps=2, bits=2)


def test_full_scale_droop_scales_with_code():
    # A tap that reaches only 90% of its slice sum at code 31 keeps its single-bit gains.
    dc, f5 = _ideal([0.4], [0.4])
    full = np.array([[0.36, 0.36]])
    assert response([31], dc, f5, full)[0] == pytest.approx(0.36)
    assert response([-1], dc, f5, full)[0] == pytest.approx(-0.4 / 31 * (1 - 0.1 / 31))
    assert response([16], dc, f5, full)[0] == pytest.approx(0.4 * 16 / 31 * (1 - 0.1 * 16 / 31))


def test_read_slices_missing_or_garbled():
    text = (CASES / "slices_two_taps.log").read_text()
    with pytest.raises(TapError, match="missing"):
        read_slices(text.replace("tap1_bit1_f5_im", "tap1_bit1_f5_xx"), taps=2, bits=2)
    with pytest.raises(TapError, match="missing"):
        read_slices(text.replace("tap0_zero_dc_re", "tap0_zero_dc_xx"), taps=2, bits=2)
    with pytest.raises(TapError, match="missing"):
        read_slices(text.replace("tap1_zero_static", "tap1_zero_statix"), taps=2, bits=2)
    with pytest.raises(TapError, match="garbled"):
        read_slices(text.replace("-4.8e-02", "-4.8e-0x"), taps=2, bits=2)
    with pytest.raises(TapError):
        read_slices("", taps=2, bits=2)


def test_fixed_main_keeps_its_sign_and_polarity():
    # Tap 1 alone can give the larger boost only with the DC gain flipped against the main tap, which a
    # fixed main at +31 must not allow.
    # The free search finds [-31, 28] (boost 13.9 dB); with the main held, the best is [31, -9] (9.17 dB).
    dc, f5 = _ideal([0.3, 0.5], [0.3, -0.5])
    assert strongest_code(dc, f5) == [-31, 28]
    fixed = strongest_code(dc, f5, fixed={0: 31})
    assert fixed == [31, -9]
    assert response(fixed, dc, f5)[0] == pytest.approx(0.3 - 0.5 * 9 / 31)
    dc[1], f5[1] = -dc[1], -f5[1]
    assert strongest_code(dc, f5, fixed={0: 31}) == [31, 9]


def test_six_bit_tap_reaches_63_and_others_31():
    dc = np.zeros((2, 6))
    f5 = np.zeros((2, 6), complex)
    dc[0, :5], f5[0, :5] = 0.4 * BINARY, 0.4 * BINARY
    dc[1] = 0.2 * 2.0 ** np.arange(6) / 63
    f5[1] = -0.2j * 2.0 ** np.arange(6) / 63
    assert response([31, -63], dc, f5, bits=(5, 6))[0] == pytest.approx(0.4 - 0.2)
    assert response([31, 40], dc, f5, bits=(5, 6))[1] == pytest.approx(0.4 - 0.2j * 40 / 63)
    with pytest.raises(TapError):
        response([32, 0], dc, f5, bits=(5, 6))
    codes = strongest_code(dc, f5, bits=(5, 6), fixed={0: 31})
    assert codes[0] == 31 and abs(codes[1]) <= 63


def test_read_slices_with_a_wider_tap():
    text = (CASES / "slices_two_taps.log").read_text()
    with pytest.raises(TapError, match="missing"):
        read_slices(text, taps=2, bits=(2, 3))
    wider = text + "".join(f"tap1_bit2_{point}_{part} = {value}\n" for point, part, value in
                           (("dc", "re", "6.0e-02"), ("dc", "im", "0"), ("f5", "re", "1.0e-02"), ("f5", "im", "-2.0e-02")))
    dc, f5, _ = read_slices(wider, taps=2, bits=(2, 3))
    assert dc.shape == (2, 3)
    assert dc[0, 2] == 0
    assert dc[1, 2] != 0


def test_slices_from_block_figures_follow_the_line():
    import sys
    sys.path.insert(0, str(Path(__file__).parent))
    from test_linkmodel import flat_figures
    from dorsaltaprx.taps import slices_from_figures

    figures = flat_figures()
    figures["front"]["dc"]["cells"] = [0.9] * 6
    figures["front"]["cells"] = [{"re": [0.0] * len(figures["channel"]["f_hz"]), "im": [-0.8] * len(figures["channel"]["f_hz"])}] * 6
    figures["front"]["dc"]["taps"] = [0.5] * 7
    dc, f5, full, widths = slices_from_figures(figures)
    assert widths == (5,) * 7
    assert full[0, 0] == pytest.approx(0.5)
    assert full[3, 0] == pytest.approx(0.5 * 0.9 ** 3)
    assert full[2, 1] == pytest.approx(1.0 * (-0.8j) ** 2)
    assert dc[1] == pytest.approx(0.9 * BINARY)
    assert f5[1, 4] / dc[1, 4] == pytest.approx(-0.8j / (0.5 * 0.9))
    del figures["front"]["tap_curves"][3]["zero"]
    with pytest.raises(TapError, match="lack"):
        slices_from_figures(figures)


def test_command_reads_block_figures(tmp_path, capsys):
    import json
    import sys
    sys.path.insert(0, str(Path(__file__).parent))
    from test_linkmodel import flat_figures
    from dorsaltaprx.taps import main

    figures = flat_figures()
    (tmp_path / "figures.json").write_text(json.dumps(figures))
    assert main(["taps", str(tmp_path / "figures.json"), "0.15"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["strongest_code"].split(",")[2] == "31"
    assert float(printed["dc_gain"]) >= 0.15
    assert main(["taps", str(tmp_path / "missing.json")]) == 1
