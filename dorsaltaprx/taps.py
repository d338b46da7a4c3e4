"""Tap codes of the transversal equaliser: slice superposition and the strongest-code search."""

import json
import re
import sys
from itertools import product
from pathlib import Path

import numpy as np

TAPS = 7
BITS = 5
WIDTHS = (5, 5, 5, 5, 6, 5, 5)          # code bits of each tap; the 1 UI postcursor has six
FULL_SCALE = 2 ** BITS - 1
MIN_DC_GAIN = 0.15
MAIN = 2

_FIGURE = re.compile(r"^\s*(tap(\d+)_(?:(?:bit\d+|zero|full)_(?:dc|f5)_(?:re|im)|(?:zero|full)_static))\s*=\s*(\S+)\s*$")


class TapError(Exception):
    """Slice responses that are missing, garbled or out of range."""


# SLICE RESPONSES

def widths_of(bits, taps):
    """Code bits of each tap from one count for all or one count a tap."""
    if np.ndim(bits) == 0:
        return (int(bits),) * taps
    widths = tuple(int(width) for width in bits)
    if len(widths) != taps:
        raise TapError(f"{len(widths)} code widths for {taps} taps")
    return widths


def read_slices(text, taps=TAPS, bits=WIDTHS):
    """Slice responses from the printout of the tap_slices deck.

    Returns (dc, f5, full): dc[k, j] is the DC gain of bit j of tap k alone, sign 0, from x0 to the
    summing node, f5[k, j] the complex gain at 5 GHz, and full[k] = (DC, 5 GHz) gain of tap k at
    its full-scale code. Bits beyond a tap's own width are zero. The response of the same tap at code 0 is taken off each, so that what the parked taps
    let through is not counted as slice gain.

    The DC figures of the AC run are read at 1 MHz, where the HBTs' self-heating acts with the wrong
    sign, so each tap's DC gains are scaled by its static gain at code 31 (a DC sweep) over its
    1 MHz gain at code 31.
    """
    values = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(3).rstrip(","))
        except ValueError as error:
            raise TapError(f"garbled value in line: {line.strip()}") from error
        if not np.isfinite(value):
            raise TapError(f"non-finite value in line: {line.strip()}")
        values[match.group(1)] = value

    widths = widths_of(bits, taps)
    dc = np.zeros((taps, max(widths)))
    f5 = np.zeros((taps, max(widths)), complex)
    missing = []
    for k, j in product(range(taps), range(max(widths))):
        if j >= widths[k]:
            continue
        names = [f"tap{k}_{slice_}_{point}_{part}" for slice_ in (f"bit{j}", "zero")
                 for point in ("dc", "f5") for part in ("re", "im")]
        absent = [name for name in names if name not in values]
        if absent:
            missing.extend(absent)
            continue
        dc[k, j] = values[names[0]] - values[names[4]]
        f5[k, j] = complex(values[names[2]] - values[names[6]], values[names[3]] - values[names[7]])
    full = np.zeros((taps, 2), complex)
    for k in range(taps):
        names = [f"tap{k}_full_dc_re", f"tap{k}_full_f5_re", f"tap{k}_full_f5_im", f"tap{k}_zero_dc_re",
                 f"tap{k}_zero_f5_re", f"tap{k}_zero_f5_im"]
        absent = [name for name in names if name not in values]
        if absent:
            missing.extend(absent)
            continue
        full[k, 0] = values[names[0]] - values[names[3]]
        full[k, 1] = complex(values[names[1]] - values[names[4]], values[names[2]] - values[names[5]])
    static = np.zeros(taps)
    for k in range(taps):
        names = [f"tap{k}_full_static", f"tap{k}_zero_static"]
        absent = [name for name in names if name not in values]
        if absent:
            missing.extend(absent)
            continue
        static[k] = values[names[0]] - values[names[1]]
    if missing:
        raise TapError(f"{len(set(missing))} slice figures missing, the first {missing[0]}")

    # STATIC SCALE
    for k in range(taps):
        if full[k, 0] == 0 or static[k] / full[k, 0].real <= 0:
            raise TapError(f"tap {k}: static gain {static[k]:.4g} against {full[k, 0].real:.4g} at 1 MHz")
        scale = static[k] / full[k, 0].real
        dc[k] *= scale
        full[k, 0] = static[k]
    return dc, f5, full


def _complex(value):
    if isinstance(value, dict):
        return np.asarray(value["re"], float) + 1j * np.asarray(value["im"], float)
    return np.asarray(value, float).astype(complex)


def _slope(curve):
    x, y = np.asarray(curve["x_v"], float), np.asarray(curve["sum_v"], float)
    middle = int(np.argmin(np.abs(x - np.median(x))))
    if x.size < 3 or middle in (0, x.size - 1):
        raise TapError("a static curve needs a point either side of its middle")
    return (y[middle + 1] - y[middle - 1]) / (x[middle + 1] - x[middle - 1])


def slices_from_figures(figures, frequency=5e9):
    """Slice responses (dc, f5, full) from x0 to the summing node, out of the link model's block figures.

    Each tap's full-scale response (DC from its static curves, 5 GHz from its AC run) is taken through
    the delay cells ahead of it and split over its bits by the slopes of its single-bit static curves.
    """
    try:
        front = figures["front"]
        f = np.asarray(figures["channel"]["f_hz"], float)
        curves = front["tap_curves"]
        widths = [len(curves[k]["bits"]) for k in range(len(curves))]
        taps = len(curves)
        dc = np.zeros((taps, max(widths)))
        f5 = np.zeros((taps, max(widths)), complex)
        full = np.zeros((taps, 2), complex)
        line_dc, line_f5 = 1.0, 1.0 + 0j
        for k in range(taps):
            if k:
                cell = _complex(front["cells"][k - 1])
                line_dc *= float(front["dc"]["cells"][k - 1])
                line_f5 *= np.interp(frequency, f, cell.real) + 1j * np.interp(frequency, f, cell.imag)
            tap = _complex(front["taps"][k])
            tap_f5 = np.interp(frequency, f, tap.real) + 1j * np.interp(frequency, f, tap.imag)
            zero = _slope(curves[k]["zero"])
            bits = np.array([_slope(curve) - zero for curve in curves[k]["bits"]])
            if bits.sum() <= 0:
                raise TapError(f"tap {k}: its slices add to no gain")
            share = bits / bits.sum()
            full[k] = (float(front["dc"]["taps"][k]) * line_dc, tap_f5 * line_f5)
            dc[k, :widths[k]] = share * bits.sum() * line_dc
            f5[k, :widths[k]] = share * bits.sum() * full[k, 1] / full[k, 0] * line_dc
    except (KeyError, IndexError, TypeError) as error:
        raise TapError(f"block figures lack {error}") from None
    return dc, f5, full, tuple(widths)


def code_weights(code, bits=BITS):
    """Bit weights (0 or 1) and sign (+1 or -1) of a signed tap code."""
    magnitude = abs(int(code))
    if magnitude > 2 ** bits - 1:
        raise TapError(f"code {code} is beyond {2 ** bits - 1}")
    weights = np.array([(magnitude >> j) & 1 for j in range(bits)], float)
    return weights, (-1.0 if code < 0 else 1.0)


def _droop(dc, f5, full):
    """Gain lost at full scale against the sum of the slices, DC and 5 GHz, one row a tap.

    The tails of a tap share one reference, whose base-current load grows with the code, so the
    tap falls short of the sum of its slices in proportion to the current switched on.
    """
    if full is None:
        return np.zeros((dc.shape[0], 2), complex)
    full = np.asarray(full, complex)
    if full.shape != (dc.shape[0], 2):
        raise TapError("full-scale responses must be one (DC, 5 GHz) pair a tap")
    return np.stack([1 - full[:, 0] / dc.sum(axis=1), 1 - full[:, 1] / f5.sum(axis=1)], axis=1)


def tap_gain(code, dc_row, f5_row, droop_row=(0, 0), bits=None):
    """DC and 5 GHz gain of one tap at a signed code."""
    bits = len(dc_row) if bits is None else bits
    weights, sign = code_weights(code, bits)
    share = weights @ 2.0 ** np.arange(bits) / (2 ** bits - 1)
    gain_dc = sign * (weights @ dc_row[:bits]) * (1 - np.real(droop_row[0]) * share)
    gain_f5 = sign * (weights @ f5_row[:bits]) * (1 - droop_row[1] * share)
    return gain_dc, gain_f5


def response(codes, dc, f5, full=None, bits=None):
    """DC and 5 GHz gain of a set of signed codes, one a tap, by superposition of the slices."""
    dc, f5 = np.asarray(dc, float), np.asarray(f5, complex)
    if len(codes) != dc.shape[0]:
        raise TapError(f"{len(codes)} codes for {dc.shape[0]} taps")
    widths = widths_of(dc.shape[1] if bits is None else bits, dc.shape[0])
    droop = _droop(dc, f5, full)
    gain_dc, gain_f5 = 0.0, 0j
    for k, code in enumerate(codes):
        tap_dc, tap_f5 = tap_gain(code, dc[k], f5[k], droop[k], widths[k])
        gain_dc += tap_dc
        gain_f5 += tap_f5
    return gain_dc, gain_f5


def boost_db(gain_dc, gain_f5):
    return 20 * np.log10(abs(gain_f5) / abs(gain_dc))


# SEARCH

def _options(dc, f5, full=None, widths=None, fixed=None):
    """Every signed code of every tap with its DC and 5 GHz gain, and which of them the tap can take."""
    widths = widths_of(dc.shape[1], dc.shape[0]) if widths is None else widths
    top = 2 ** max(widths) - 1
    codes = np.arange(-top, top + 1)
    droop = _droop(dc, f5, full)
    option_dc = np.zeros((dc.shape[0], codes.size))
    option_f5 = np.zeros((dc.shape[0], codes.size), complex)
    allowed = np.zeros((dc.shape[0], codes.size), bool)
    for k in range(dc.shape[0]):
        for m, code in enumerate(codes):
            if abs(code) > 2 ** widths[k] - 1 or (fixed and k in fixed and code != fixed[k]):
                continue
            allowed[k, m] = True
            option_dc[k, m], option_f5[k, m] = tap_gain(code, dc[k], f5[k], droop[k], widths[k])
    return codes, option_dc, option_f5, allowed


def _score(total_dc, total_f5, min_dc, polarity=0):
    """Boost of a code, or -inf where its DC gain misses min_dc (in the given polarity, if one)."""
    seen = total_dc * polarity if polarity else abs(total_dc)
    if seen < min_dc:
        return -np.inf
    return abs(total_f5) / abs(total_dc)


def _polish(choice, option_dc, option_f5, min_dc, allowed, polarity=0):
    """Change one tap at a time while the boost grows."""
    choice = choice.copy()
    taps = len(choice)
    index = np.arange(taps)
    total_dc = option_dc[index, choice].sum()
    total_f5 = option_f5[index, choice].sum()
    best = _score(total_dc, total_f5, min_dc, polarity)
    improved = True
    while improved:
        improved = False
        for k in range(taps):
            rest_dc = total_dc - option_dc[k, choice[k]]
            rest_f5 = total_f5 - option_f5[k, choice[k]]
            trial_dc = rest_dc + option_dc[k]
            trial_f5 = rest_f5 + option_f5[k]
            seen = trial_dc * polarity if polarity else np.abs(trial_dc)
            scores = np.where((seen >= min_dc) & allowed[k], np.abs(trial_f5) / np.maximum(np.abs(trial_dc), 1e-30), -np.inf)
            pick = int(np.argmax(scores))
            if scores[pick] > best * (1 + 1e-12):
                choice[k], best = pick, scores[pick]
                total_dc, total_f5 = trial_dc[pick], trial_f5[pick]
                improved = True
    return choice, best


def strongest_code(dc, f5, min_dc=MIN_DC_GAIN, full=None, angles=144, slopes=96, keep=40, bits=None, fixed=None):
    """The signed codes of greatest boost |H(5 GHz)| / |H(0)| whose DC gain is at least min_dc.

    Candidates come from the separable problem max sum_k Re(exp(-j theta) H5_k) - mu H0_k over a grid
    of theta and mu, which reaches the corners of the achievable set; the best are then improved one
    tap at a time. With fixed codes ({tap: code}, the main tap at +31) those taps keep them, and the DC
    gain must reach min_dc in the polarity of the fixed taps' own gain, so the code is never flipped.
    Without, the result is returned with the global sign chosen to make the DC gain positive.
    """
    dc, f5 = np.asarray(dc, float), np.asarray(f5, complex)
    if dc.shape != f5.shape or dc.ndim != 2:
        raise TapError("DC and 5 GHz responses must be arrays of the same shape, taps by bits")
    if not (np.isfinite(dc).all() and np.isfinite(f5).all()):
        raise TapError("slice responses hold a non-finite value")
    widths = widths_of(dc.shape[1] if bits is None else bits, dc.shape[0])
    codes, option_dc, option_f5, allowed = _options(dc, f5, full, widths, fixed)
    index = np.arange(dc.shape[0])
    polarity = 0
    if fixed:
        own = sum(option_dc[k, allowed[k]][0] for k in fixed)
        if own == 0:
            raise TapError("the fixed taps have no DC gain to take a polarity from")
        polarity = float(np.sign(own))
    if np.abs(np.where(allowed, option_dc, 0)).max(axis=1).sum() < min_dc:
        raise TapError(f"no code reaches a DC gain of {min_dc}")

    # CANDIDATES
    ratio_scale = np.abs(option_f5).max(axis=1).sum() / max(min_dc, 1e-12)
    candidates = []
    for theta in np.linspace(0, 2 * np.pi, angles, endpoint=False):
        projected = np.where(allowed, np.real(np.exp(-1j * theta) * option_f5), -np.inf)
        for mu in np.concatenate(([0.0], np.geomspace(1e-3, 1, slopes - 1) * ratio_scale)):
            for direction in (1.0, -1.0):
                choice = np.argmax(projected - direction * mu * option_dc, axis=1)
                total_dc = option_dc[index, choice].sum()
                total_f5 = option_f5[index, choice].sum()
                candidates.append((_score(total_dc, total_f5, min_dc, polarity), tuple(choice)))
    candidates = sorted(set(candidates), reverse=True)[:keep]

    # POLISH
    best_choice, best_score = None, -np.inf
    for score, choice in candidates:
        if not np.isfinite(score):
            continue
        polished, polished_score = _polish(np.array(choice), option_dc, option_f5, min_dc, allowed, polarity)
        if polished_score > best_score:
            best_choice, best_score = polished, polished_score
    if best_choice is None:
        raise TapError(f"no candidate reaches a DC gain of {min_dc}")

    result = [int(codes[c]) for c in best_choice]
    gain_dc, gain_f5 = response(result, dc, f5, full, widths)
    if gain_dc < 0 and not fixed:
        result = [-code for code in result]
    return result


def exhaustive_code(dc, f5, min_dc=MIN_DC_GAIN):
    """Best code by trying every combination; only for a few taps."""
    dc, f5 = np.asarray(dc, float), np.asarray(f5, complex)
    if dc.shape[0] > 3:
        raise TapError("the exhaustive search is for three taps or fewer")
    codes, option_dc, option_f5, _ = _options(dc, f5)
    grids = np.meshgrid(*[np.arange(codes.size)] * dc.shape[0], indexing="ij")
    total_dc = sum(option_dc[k][grids[k]] for k in range(dc.shape[0]))
    total_f5 = sum(option_f5[k][grids[k]] for k in range(dc.shape[0]))
    scores = np.where(np.abs(total_dc) >= min_dc, np.abs(total_f5) / np.maximum(np.abs(total_dc), 1e-30), -np.inf)
    flat = np.unravel_index(int(np.argmax(scores)), scores.shape)
    result = [int(codes[i]) for i in flat]
    if response(result, dc, f5)[0] < 0:
        result = [-code for code in result]
    return result


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m dorsaltaprx.taps TAP_SLICES_LOG|FIGURES_JSON [MIN_DC_GAIN]", file=sys.stderr)
        return 2
    path = Path(argv[1])
    min_dc = float(argv[2]) if len(argv) == 3 else MIN_DC_GAIN
    if not path.is_file():
        print(f"no such file: {path}", file=sys.stderr)
        return 1
    if path.suffix == ".json":
        dc, f5, full, widths = slices_from_figures(json.loads(path.read_text()))
    else:
        dc, f5, full = read_slices(path.read_text())
        widths = WIDTHS
    codes = strongest_code(dc, f5, min_dc, full, bits=widths, fixed={MAIN: FULL_SCALE})
    gain_dc, gain_f5 = response(codes, dc, f5, full, widths)
    print("strongest_code = " + ",".join(str(code) for code in codes))
    print(f"boost_db = {boost_db(gain_dc, gain_f5):.3f}")
    print(f"dc_gain = {gain_dc:.4f}")
    print(f"gain_5ghz = {abs(gain_f5):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
