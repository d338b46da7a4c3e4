import numpy as np
from scipy.special import log_ndtr, logsumexp


class ModelError(Exception):
    """A model that cannot be built or run from the figures it was given."""


# DRIVER

def pulse_spectrum(f, ui, edge):
    """Spectrum of a unit pulse whose linear edges (0 to 100% in edge) are centred on 0 and ui."""
    f = np.asarray(f, float)
    return ui * np.sinc(f * ui) * np.sinc(f * edge) * np.exp(-1j * np.pi * f * ui)


# RESPONSES

def bulk_delay(f, response, band=(1e9, 10e9)):
    """Delay of a response from the slope of its unwrapped phase over a band."""
    f = np.asarray(f, float)
    inside = (f >= band[0]) & (f <= band[1])
    if inside.sum() < 3:
        raise ModelError("too few frequencies in the band to fit a delay")
    phase = np.unwrap(np.angle(response))
    return -np.polyfit(2 * np.pi * f[inside], phase[inside], 1)[0]


def patch_low(f, response, dc, corner):
    """Replace a response below corner by a straight line from its DC value to its value at corner.

    npn13G2's self-heating network gives AC the wrong sign below about 100 MHz, so the DC value
    comes from a DC sweep instead.
    """
    f = np.asarray(f, float)
    response = np.array(response, complex)
    above = np.nonzero(f >= corner)[0]
    if not above.size:
        raise ModelError(f"no frequency at or above {corner:g} Hz to join the DC value to")
    join = above[0]
    share = f[:join] / f[join]
    response[:join] = dc + (response[join] - dc) * share
    return response


def joined(response, reference, join):
    """A response up to index join, then the reference's shape scaled to meet it at join."""
    response = np.array(response, complex)
    reference = np.asarray(reference, complex)
    if reference[join] == 0:
        raise ModelError("the reference response is zero where the join is made")
    response[join:] = response[join] * reference[join:] / reference[join]
    return response


def on_grid(f, response, frequencies):
    """A response interpolated onto other frequencies, zero beyond the last one measured."""
    f = np.asarray(f, float)
    real = np.interp(frequencies, f, response.real, right=0.0)
    imaginary = np.interp(frequencies, f, response.imag, right=0.0)
    return real + 1j * imaginary


def pulse_response(f, response, ui, edge, dt, length):
    """Time response to one unit pulse of width ui through a response sampled from 0 Hz."""
    count = int(round(length / dt))
    harmonics = np.fft.rfftfreq(count, dt)
    spectrum = pulse_spectrum(harmonics, ui, edge) * on_grid(f, response, harmonics)
    return np.arange(count) * dt, np.fft.irfft(spectrum / dt, count)


def periodic_wave(bits, amplitude, ui, edge, dt, f, response):
    """Steady-state response to an endless repetition of NRZ bits of +-amplitude.

    The repetition makes the waveform periodic, so it is a sum of harmonics of 1/(len(bits) ui),
    each the driver's line spectrum times the response there.
    """
    bits = np.asarray(bits)
    per_bit = int(round(ui / dt))
    count = bits.size * per_bit
    harmonics = np.fft.rfftfreq(count, dt)
    symbols = amplitude * (2.0 * bits - 1.0)
    sequence = np.zeros(count)
    sequence[::per_bit] = symbols
    lines = np.fft.rfft(sequence) * pulse_spectrum(harmonics, ui, edge) / dt
    return np.fft.irfft(lines * on_grid(f, response, harmonics), count)


def filtered(wave, dt, f, response):
    """A periodic waveform through a response sampled from 0 Hz."""
    harmonics = np.fft.rfftfreq(wave.size, dt)
    return np.fft.irfft(np.fft.rfft(wave) * on_grid(f, response, harmonics), wave.size)


def one_pole(wave, dt, corner):
    harmonics = np.fft.rfftfreq(wave.size, dt)
    return np.fft.irfft(np.fft.rfft(wave) / (1 + 1j * harmonics / corner), wave.size)


def periodic_sample(wave, dt, when):
    """Linear interpolation of a periodic waveform at any times."""
    position = np.asarray(when, float) / dt
    below = np.floor(position).astype(int)
    share = position - below
    return wave[below % wave.size] * (1 - share) + wave[(below + 1) % wave.size] * share


# STATIC CURVES

def extended(x, curve_x, curve_y):
    """A measured static curve at x, continued beyond its ends along its end slopes."""
    curve_x, curve_y = np.asarray(curve_x, float), np.asarray(curve_y, float)
    order = np.argsort(curve_x)
    curve_x, curve_y = curve_x[order], curve_y[order]
    x = np.asarray(x, float)
    y = np.interp(x, curve_x, curve_y)
    low_slope = (curve_y[1] - curve_y[0]) / (curve_x[1] - curve_x[0])
    high_slope = (curve_y[-1] - curve_y[-2]) / (curve_x[-1] - curve_x[-2])
    y = np.where(x < curve_x[0], curve_y[0] + (x - curve_x[0]) * low_slope, y)
    return np.where(x > curve_x[-1], curve_y[-1] + (x - curve_x[-1]) * high_slope, y)


def slope_at_zero(curve_x, curve_y):
    """Slope of a static curve at x = 0 from its two points either side."""
    curve_x, curve_y = np.asarray(curve_x, float), np.asarray(curve_y, float)
    order = np.argsort(curve_x)
    curve_x, curve_y = curve_x[order], curve_y[order]
    right = np.searchsorted(curve_x, 0.0)
    if right == 0 or right == curve_x.size:
        raise ModelError("a static curve does not span zero")
    left = right - 1
    return (curve_y[right] - curve_y[left]) / (curve_x[right] - curve_x[left])


# ERROR RATE

def error_rate_log10(margins, slopes, noise, jitter, points=21):
    """log10 of the mean error probability of decisions with these margins.

    Each decision's margin (V, positive when right) and waveform slope (V/s) at its sampling
    instant form the ISI distribution. It is convolved with Gaussian noise of rms noise and a
    Gaussian sampling jitter of rms jitter, taken over Gauss-Hermite points in time.
    """
    margins, slopes = np.asarray(margins, float), np.asarray(slopes, float)
    if margins.size == 0 or margins.shape != slopes.shape:
        raise ModelError("error rate needs one slope for each margin")
    if noise <= 0 or jitter < 0:
        raise ModelError("noise must be positive and jitter not negative")
    nodes, weights = np.polynomial.hermite_e.hermegauss(points)
    weights = weights / weights.sum()
    shifted = margins[:, None] + slopes[:, None] * jitter * nodes[None, :]
    log_error = log_ndtr(-shifted / noise) + np.log(weights)[None, :]
    return float(logsumexp(log_error) - np.log(margins.size)) / np.log(10)
