import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dorsaltaprx.measure import MeasurementError, eye as measured_eye, prbs7

from .blocks import CLOCK_CROSSING
from .spectra import (ModelError, error_rate_log10, extended, filtered, joined, one_pole, patch_low, periodic_sample,
                      periodic_wave, slope_at_zero)

DT = 1e-12
CLOCK_PERIOD = 200e-12
WORD = 64
ERRORS = 8
TAPS = 7
TOP_CODE = 31
WIDTHS = (5, 5, 5, 5, 6, 5, 5)          # code bits of each tap; the 1 UI postcursor has six
REACH_FLOOR = 0.01                      # x_k against x_0 below which tap k's own ratio is not trusted


@dataclass
class Codes:
    taps: list = field(default_factory=lambda: [0] * TAPS)       # signed, a negative code sets the sign bit
    parked: list = field(default_factory=lambda: [False] * TAPS)
    full: bool = True
    trim_even: int = 0
    trim_odd: int = 0
    trim_error: int = 0
    clock_trim: int = 0

    def check(self):
        if len(self.taps) != TAPS or len(self.parked) != TAPS:
            raise ModelError(f"codes need {TAPS} taps and {TAPS} park bits")
        for code, width in zip(self.taps, WIDTHS):
            top = 2 ** width - 1
            if int(code) != code or not -top <= code <= top:
                raise ModelError(f"tap code {code} is outside -{top} to {top}")
        for name in ("trim_even", "trim_odd", "trim_error"):
            code = getattr(self, name)
            if int(code) != code or not -32 <= code <= 31:
                raise ModelError(f"{name} {code} is outside -32 to 31")

    def key(self):
        return (tuple(int(code) for code in self.taps), tuple(bool(flag) for flag in self.parked), bool(self.full),
                int(self.trim_even), int(self.trim_odd), int(self.trim_error), int(self.clock_trim))


def unpacked(value, name):
    if isinstance(value, dict):
        if "re" not in value or "im" not in value:
            raise ModelError(f"block figure {name} is not a complex response")
        return np.asarray(value["re"], float) + 1j * np.asarray(value["im"], float)
    return np.asarray(value, float)


def need(figures, path):
    """One block figure by its path of keys; a missing one fails the model."""
    value = figures
    for key in path.split("."):
        if isinstance(value, list):
            try:
                value = value[int(key)]
            except (ValueError, IndexError):
                raise ModelError(f"missing block figure {path}") from None
        elif not isinstance(value, dict) or key not in value:
            raise ModelError(f"missing block figure {path}")
        else:
            value = value[key]
    return value


class Link:
    """The receive slice bit by bit, built from block figures at one corner."""

    def __init__(self, figures, *, seed=1, pattern="prbs7", slicer_offsets_v=(0.0, 0.0, 0.0), path_offset_v=0.0):
        if isinstance(figures, (str, Path)):
            path = Path(figures)
            if not path.is_file():
                raise ModelError(f"no figures file {path}")
            figures = json.loads(path.read_text())
        if pattern != "prbs7":
            raise ModelError(f"pattern {pattern!r}: the model is periodic and carries PRBS7 only")
        if len(slicer_offsets_v) != 3:
            raise ModelError("slicer offsets are three: even, odd, error")
        self.figures = figures
        self.main = int(need(figures, "main_tap"))
        self.rng = np.random.default_rng(seed)
        self.slicer_offsets = tuple(float(value) for value in slicer_offsets_v)
        self.path_offset = float(path_offset_v)
        self.words = 0
        self.last_error = 0
        self.cache = {}
        self._build()

    # BUILD

    def _build(self):
        figures = self.figures
        self.ui = float(need(figures, "ui_s"))
        self.per_bit = int(round(self.ui / DT))
        self.bits = prbs7(127)
        self.length = self.bits.size * self.per_bit
        edge = float(need(figures, "edge_s"))
        swing = float(need(figures, "driver_swing_v"))
        corner = float(need(figures, "patch_hz"))
        f = np.asarray(need(figures, "channel.f_hz"), float)
        self.delay = float(need(figures, "channel.delay_s"))
        remove = np.exp(2j * np.pi * f * self.delay)

        # x_k = driver pulse . pad/EMF . x0/pad . product of cells, bulk delay taken out
        pad = unpacked(need(figures, "front.pad"), "front.pad")
        termination = unpacked(need(figures, "front.termination"), "front.termination")
        to_x = [pad * termination * remove]
        for k in range(1, TAPS):
            cell = patch_low(f, unpacked(need(figures, f"front.cells.{k - 1}"), "cell"), need(figures, f"front.dc.cells.{k - 1}"), corner)
            to_x.append(to_x[-1] * cell)

        # line compression: the static x_k against its small-signal prediction
        emf = np.asarray(need(figures, "front.emf_v"), float)
        zero = int(np.argmin(np.abs(emf)))
        if abs(emf[zero]) > 1e-9:
            raise ModelError("the DC sweeps do not pass through zero EMF")
        self.x = []
        for k in range(TAPS):
            line = np.asarray(need(figures, f"front.line_v.{k}"), float)
            line = line - line[zero]
            linear = periodic_wave(self.bits, swing, self.ui, edge, DT, f, to_x[k])
            gain = slope_at_zero(emf, line)
            self.x.append(extended(linear, gain * emf, line))

        # tap k at code c and sign s: its code-0 path g0 x plus r(c) times the full-scale curve's rest,
        # with r(c) from the slopes of its slices and the droop that its full-scale code shows against their sum
        self.tap_waves, self.weights = [], []
        taps = [patch_low(f, unpacked(need(figures, f"front.taps.{k}"), "tap"), need(figures, f"front.dc.taps.{k}"), corner)
                for k in range(TAPS)]
        for k in range(TAPS):
            dc_gain = float(need(figures, f"front.dc.taps.{k}"))
            if dc_gain == 0:
                raise ModelError(f"tap {k} has no DC gain")

            # Where x_k has fallen 40 dB under x_0, the summing node carries more coupling from the line than
            # output of tap k, and sum/x_k climbs without bound (185 for tap 6 at 20 GHz in the schematic block
            # runs at slow). Above that point the tap takes the roll-off of tap 0, whose input never falls so far.
            reach = np.nonzero((np.abs(to_x[k] / to_x[0]) < REACH_FLOOR) & (f > corner))[0]
            dynamics = (joined(taps[k], taps[0], reach[0]) if reach.size else taps[k]) / dc_gain
            zero_slope = slope_at_zero(*self._curve(f"front.tap_curves.{k}.zero"))
            # Block runs that drive five code bits leave tap 4 at 31 steps, and codes past that fail below.
            bits = min(max(len(need(figures, f"front.tap_curves.{k}.bits")), 5), WIDTHS[k])
            top = 2 ** bits - 1
            slices = np.array([slope_at_zero(*self._curve(f"front.tap_curves.{k}.bits.{bit}")) - zero_slope for bit in range(bits)])
            full = [self._curve(f"front.tap_curves.{k}.full.{sign}", zero) for sign in (0, 1)]
            full_slope = slope_at_zero(*full[0]) - zero_slope
            droop = 1 - full_slope / slices.sum()
            self.weights.append([(1 - droop * code / top) * sum(slices[bit] for bit in range(bits) if code >> bit & 1) / full_slope
                                 for code in range(top + 1)])
            base = filtered(zero_slope * self.x[k], DT, f, dynamics)
            shapes = [filtered(extended(self.x[k], *curve) - zero_slope * self.x[k], DT, f, dynamics) for curve in full]
            self.tap_waves.append((base, shapes))

        # sum_buffer: static curve, then its dynamics with unit DC gain, into the three slicers
        curve = need(figures, "front.sum_curve")
        sum_v, lat_v = np.asarray(curve["sum_v"], float), np.asarray(curve["lat_v"], float)
        self.sum_curve = (sum_v - sum_v[zero], lat_v - lat_v[zero])
        buffer_gain = float(need(figures, "front.dc.sum_buffer"))
        self.buffer = patch_low(f, unpacked(need(figures, "front.sum_buffer"), "sum_buffer"), buffer_gain, corner) / buffer_gain
        self.f = f

        # slicers
        self.thresholds = {}
        for kind in ("data", "error"):
            self.thresholds[kind] = (float(need(figures, f"clock.{kind}.offset_v")), float(need(figures, f"clock.{kind}.step_v")))
        self.hysteresis = max(0.0, float(need(figures, "clock.error_hysteresis_v")))
        self.aperture = 1 / (2 * np.pi * float(need(figures, "slicers.tracking_corner_hz")))
        self.noise = float(need(figures, "noise_v_rms"))

        # sampling instants in lane time: bench phase, clock path and the latch's own instant
        start = float(need(figures, "clock_delay_s")) + CLOCK_CROSSING
        even = float(need(figures, "clock.even.offset_s"))
        odd = float(need(figures, "clock.odd.offset_s"))
        clocks = start + even + CLOCK_PERIOD * np.arange(self.bits.size)
        self.instants = np.empty(2 * self.bits.size)
        self.instants[0::2] = clocks
        self.instants[1::2] = clocks + (odd - even) % CLOCK_PERIOD

    def _curve(self, path, zero=None):
        """A static curve (x, sum) less its value at zero input."""
        curve = need(self.figures, path)
        x_v, sum_v = np.asarray(need(curve, "x_v"), float), np.asarray(need(curve, "sum_v"), float)
        if x_v.size != sum_v.size or x_v.size < 3:
            raise ModelError(f"block figure {path} is not a curve of three points or more")
        if zero is None:
            zero = int(np.argmin(np.abs(x_v - np.median(x_v))))
        return x_v - x_v[zero], sum_v - sum_v[zero]

    # WAVEFORMS

    def latch_input(self, codes):
        """Noiseless latch-input waveform over one pattern period, bulk delay taken out."""
        codes.check()
        if codes.clock_trim:
            raise ModelError("the design has no clock delay trim, so clock_trim must be 0")
        total = np.zeros(self.length)
        for k, code in enumerate(codes.taps):
            # Short reach parks every side tap and switches off cells 3 to 6.
            if codes.parked[k] or (not codes.full and k != self.main):
                continue
            base, shapes = self.tap_waves[k]
            if abs(int(code)) >= len(self.weights[k]):
                raise ModelError(f"tap {k} code {code} is beyond the {len(self.weights[k]) - 1} that the block runs characterised")
            total += base + self.weights[k][abs(int(code))] * shapes[1 if code < 0 else 0]
        lat = extended(total, *self.sum_curve)
        return filtered(lat, DT, self.f, self.buffer) + self.path_offset

    def _samples(self, codes):
        key = codes.key()
        if key not in self.cache:
            lat = self.latch_input(codes)
            sampled = one_pole(lat, DT, 1 / (2 * np.pi * self.aperture))
            when = self._when()
            values = periodic_sample(sampled, DT, when)
            slopes = (periodic_sample(sampled, DT, when + 0.5e-12) - periodic_sample(sampled, DT, when - 0.5e-12)) / 1e-12
            if len(self.cache) > 4096:
                self.cache.clear()
            self.cache[key] = (lat, values, slopes)
        return self.cache[key]

    def _when(self):
        """Sampling instants on the model's time axis, where the bulk delay is taken out.

        The measured instants place an input edge as the latch sees it through its tracking pole, so
        the waveform through that pole is sampled one pole time constant later.
        """
        return self.instants - self.delay + self.aperture

    def threshold(self, kind, code, extra=0.0):
        offset, step = self.thresholds[kind]
        return offset + step * code + extra

    # WORDS

    def word(self, codes):
        """Data and error bits of the next 64 UI, oldest first."""
        _, values, _ = self._samples(codes)
        first = WORD * self.words
        self.words += 1
        index = (first + np.arange(WORD)) % values.size
        seen = values[index] + self.noise * self.rng.standard_normal(WORD)
        even = self.threshold("data", codes.trim_even, self.slicer_offsets[0])
        odd = self.threshold("data", codes.trim_odd, self.slicer_offsets[1])
        error = self.threshold("error", codes.trim_error, self.slicer_offsets[2])
        data = np.empty(WORD, np.uint8)
        data[0::2] = seen[0::2] > even
        data[1::2] = seen[1::2] > odd

        # The error slicer repeats its last decision inside its hysteresis band.
        errors = np.empty(ERRORS, np.uint8)
        for j in range(ERRORS):
            shift = self.hysteresis / 2 * (1 - 2 * self.last_error)
            errors[j] = self.last_error = int(seen[8 * j] > error + shift)
        return data, errors

    # EYE AND ERROR RATE

    def eye(self, codes):
        """Latch-input eye folded on the bits sent, as the lane measures it."""
        lat, _, _ = self._samples(codes)
        periods = 3
        shift = int(round(self.delay / DT))
        volts = np.roll(np.tile(lat, periods), shift)
        times = np.arange(volts.size) * DT
        bits = prbs7(periods * self.bits.size)
        try:
            found = measured_eye(times, volts, bits, self.ui, self.bits.size * self.ui, times[-1] - 0.3e-9, 3e-9)
        except MeasurementError as error:
            raise ModelError(f"eye: {error}") from None
        even_phase = (self.instants[0] - found["delay"]) % self.ui
        return {"height_mv": found["height"] * 1e3, "width_ui": found["width"], "delay_ps": found["delay"] * 1e12,
                "sample_from_centre_ps": ((even_phase + self.ui / 2) % self.ui - self.ui / 2) * 1e12}

    def margins(self, codes, shift=0.0):
        """Margin and its slope of every decision in a period, at the sampling instants plus shift."""
        lat, _, _ = self._samples(codes)
        sampled = one_pole(lat, DT, 1 / (2 * np.pi * self.aperture))
        when = self._when() + shift
        values = periodic_sample(sampled, DT, when)
        slopes = (periodic_sample(sampled, DT, when + 0.5e-12) - periodic_sample(sampled, DT, when - 0.5e-12)) / 1e-12
        threshold = np.where(np.arange(values.size) % 2 == 0, self.threshold("data", codes.trim_even, self.slicer_offsets[0]),
                             self.threshold("data", codes.trim_odd, self.slicer_offsets[1]))

        # the bit each decision stands for, by the pattern's alignment with the decisions at the lane's instants
        _, decided, _ = self._samples(codes)
        order = np.arange(values.size)
        agreement = [np.count_nonzero((decided > threshold) == (self.bits[(order + offset) % self.bits.size] == 1))
                     for offset in range(self.bits.size)]
        sent = self.bits[(order + int(np.argmax(agreement))) % self.bits.size]
        polarity = 2.0 * sent - 1
        return (values - threshold) * polarity, slopes * polarity

    def ber_log10(self, codes, noise_v_rms, jitter_s_rms=1e-12):
        margins, slopes = self.margins(codes)
        return error_rate_log10(margins, slopes, noise_v_rms, jitter_s_rms)

    def bathtub(self, codes, noise_v_rms, jitter_s_rms=1e-12, points=41):
        """Estimated error rate against the sampling instant's distance from where the lane samples."""
        shifts = np.linspace(-self.ui / 2, self.ui / 2, points)
        rates = [error_rate_log10(*self.margins(codes, shift), noise_v_rms, jitter_s_rms) for shift in shifts]
        return shifts, np.array(rates)
