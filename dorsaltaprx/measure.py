"""Lane measurements: PRBS, bit comparison, latch-input eye, error-bit check, energy."""

import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A measurement that cannot be made from what the simulation left."""


# PRBS

def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as 0/1, one period repeated to count bits."""
    if not 0 < seed < 128:
        raise MeasurementError(f"a PRBS7 seed is 1 to 127, not {seed}")
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits, dtype=int)


# BIT COMPARISON

def align(received, pattern):
    """Best rotation of a periodic pattern against the received bits.

    Returns (offset, errors): received[i] is compared with pattern[(offset + i) % len(pattern)].
    The first offset wins a tie.
    """
    received, pattern = np.asarray(received, dtype=int), np.asarray(pattern, dtype=int)
    if received.size == 0 or pattern.size == 0:
        raise MeasurementError("no bits to compare")
    if not np.isin(received, (0, 1)).all():
        raise MeasurementError("received bits must be 0 or 1 (an unknown bit came out of the lane)")
    index = np.arange(received.size)
    errors = [int(np.count_nonzero(received != pattern[(offset + index) % pattern.size])) for offset in range(pattern.size)]
    best = int(np.argmin(errors))
    return best, errors[best]


# EYE

def sample(times, volts, when):
    """The waveform at the given times, linearly interpolated. Times outside the run fail."""
    times, volts, when = np.asarray(times, float), np.asarray(volts, float), np.asarray(when, float)
    if times.size < 2 or times.size != volts.size:
        raise MeasurementError("a waveform needs matching time and value columns with two points or more")
    if np.any(np.diff(times) < 0):
        raise MeasurementError("waveform times go backwards")
    if when.size and (when.min() < times[0] or when.max() > times[-1]):
        raise MeasurementError(f"sample times {when.min():.4g} to {when.max():.4g} s fall outside the run {times[0]:.4g} to {times[-1]:.4g} s")
    return np.interp(when, times, volts)


def eye(times, volts, bits, ui, start, stop, max_delay, points=100, chosen=None):
    """Eye of a differential waveform that carries known bits.

    Bit k of bits leaves the driver during [k*ui, (k+1)*ui). The delay tau to the waveform is searched
    from 0 to max_delay in steps of ui/points; at each tau the opening is the lowest sample of a one less
    the highest sample of a zero, over the bits whose sample falls in [start, stop] (and, if chosen is
    given, whose index is in it). The eye's centre is the middle of the widest open region. Returns a
    dict with height (V) at the centre, width (UI) and delay (s) of the centre.
    """
    bits = np.asarray(bits, dtype=int)
    allowed = np.ones(bits.size, dtype=bool)
    if chosen is not None:
        allowed[:] = False
        allowed[np.asarray(chosen, dtype=int)] = True
    step = ui / points
    delays = np.arange(0.0, max_delay, step)
    heights = np.full(delays.size, -np.inf)
    for n, tau in enumerate(delays):
        when = np.arange(bits.size) * ui + tau
        inside = (when >= start) & (when <= stop) & allowed
        ones, zeros = inside & (bits == 1), inside & (bits == 0)
        if not ones.any() or not zeros.any():
            continue
        level = sample(times, volts, when[inside])
        kept = bits[inside]
        heights[n] = level[kept == 1].min() - level[kept == 0].max()
    if not np.isfinite(heights).any():
        raise MeasurementError("no ones and zeros fall inside the eye window")
    open_ = heights > 0
    if not open_.any():
        best = int(np.argmax(heights))
        return {"height": float(heights[best]), "width": 0.0, "delay": float(delays[best]), "heights": heights, "delays": delays}
    runs, first = [], None
    for n, flag in enumerate(open_):
        if flag and first is None:
            first = n
        if not flag and first is not None:
            runs.append((first, n - 1))
            first = None
    if first is not None:
        runs.append((first, open_.size - 1))
    first, last = max(runs, key=lambda run: (run[1] - run[0], heights[run[0]:run[1] + 1].max()))
    centre = (first + last) // 2
    return {"height": float(heights[centre]), "width": min(1.0, (last - first + 1) / points),
            "delay": float(delays[centre]), "heights": heights, "delays": delays}


# SAMPLING POINT

def decisions_at(times, volts, edges, delay):
    """A slicer's decisions (0/1), read from its differential output at each edge plus delay."""
    return (sample(times, volts, np.asarray(edges, float) + delay) > 0).astype(int)


def sample_offset(times, volts, bits, ui, edges, decisions, start, stop, max_delay, agreement=0.75):
    """Signed distance of a half-rate slicer's sampling edges from the centre of its own eye.

    edges are the slicer's clock edges, one every 2 ui, and decisions the bits it decided on them.
    The bit that edge k decided is found by matching the decisions against the bits sent (bit
    first + 2k, with the bit sent before its edge and within max_delay of it), so an edge that sits
    past half a UI from its centre is still read against the bit it took, not the nearest one. The
    centre is that of the eye of the decided bits alone. Returns a dict with offset (s, positive when
    the edge is late), first (index of the bit of the first edge kept), agreement (share of decisions
    that match) and centre (the eye's delay, s).
    """
    bits = np.asarray(bits, dtype=int)
    edges, decisions = np.asarray(edges, float), np.asarray(decisions)
    if edges.size != decisions.size:
        raise MeasurementError(f"{decisions.size} decisions against {edges.size} clock edges")
    if not np.isin(decisions, (0, 1)).all():
        raise MeasurementError("decisions must be 0 or 1")
    kept = (edges >= start) & (edges <= stop)
    edges, decisions = edges[kept], decisions[kept].astype(int)
    if edges.size < 8:
        raise MeasurementError(f"only {edges.size} clock edges fall between {start:.4g} and {stop:.4g} s")
    if np.any(np.abs(np.diff(edges) - 2 * ui) > ui / 2):
        raise MeasurementError("the clock edges are not one every two UI")

    # which bit each edge decided
    lowest = max(0, int(np.floor((edges[0] - max_delay) / ui)))
    highest = min(int(np.floor(edges[0] / ui)), bits.size - 1 - 2 * (edges.size - 1))
    scores = {}
    for first in range(lowest, highest + 1):
        scores[first] = np.count_nonzero(bits[first + 2 * np.arange(edges.size)] == decisions) / edges.size
    if not scores:
        raise MeasurementError("no bit sent within the delay range can match the first decision")
    ranked = sorted(scores, key=scores.get, reverse=True)
    first = ranked[0]
    if scores[first] < agreement:
        runner = f" ({100 * scores[ranked[1]]:.0f}% at the next best alignment)" if len(ranked) > 1 else ""
        raise MeasurementError(f"the decisions match the bits sent at best {100 * scores[first]:.0f}% of the time{runner}, "
                               "so the clock edge sits near the eye's crossing")
    if len(ranked) > 1 and scores[ranked[1]] >= agreement:
        raise MeasurementError("the decisions match the bits sent at more than one alignment")
    decided = first + 2 * np.arange(edges.size)

    # eye of the decided bits
    found = eye(times, volts, bits, ui, start, stop, max_delay, chosen=decided)
    offset = float(np.median(edges - (decided * ui + found["delay"])))
    return {"offset": offset, "first": first, "agreement": scores[first], "centre": found["delay"]}


# ERROR BITS

def error_bit_match(levels, error_bits, threshold, guard=0.010):
    """Share (%) of error bits that agree with the latch input against the threshold.

    levels are the latch-input samples at the error slicer's sampling instants; samples within guard
    of the threshold are not judged. Returns (percent, judged).
    """
    levels, error_bits = np.asarray(levels, float), np.asarray(error_bits, dtype=int)
    if levels.size != error_bits.size:
        raise MeasurementError(f"{error_bits.size} error bits against {levels.size} samples")
    if not np.isin(error_bits, (0, 1)).all():
        raise MeasurementError("error bits must be 0 or 1 (an unknown bit came out of the lane)")
    judged = np.abs(levels - threshold) > guard
    if not judged.any():
        raise MeasurementError(f"no sample lies more than {guard * 1e3:g} mV from the threshold, so no error bit can be judged")
    expected = (levels > threshold).astype(int)
    return 100.0 * np.count_nonzero(expected[judged] == error_bits[judged]) / np.count_nonzero(judged), int(np.count_nonzero(judged))


# ENERGY

def energy_per_bit(times, powers, start, stop, bit_rate):
    """Mean of the summed supply power over [start, stop], in joules a bit."""
    times, powers = np.asarray(times, float), np.asarray(powers, float)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"energy window {start:.4g} to {stop:.4g} s is not inside the run")
    grid = np.linspace(start, stop, max(2, int((stop - start) / 1e-13)))
    mean = np.trapezoid(sample(times, powers, grid), grid) / (stop - start)
    return mean / bit_rate


# FILES

def read_columns(path, names):
    """An ngspice wrdata file, whose columns are time/value pairs, as {name: values} with 'time'."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path} has {table.shape[1]} columns, not the {2 * len(names)} of {', '.join(names)}")
    found = {"time": table[:, 0]}
    found.update({name: table[:, 2 * n + 1] for n, name in enumerate(names)})
    return found


def read_vcd(path):
    """Value changes of a VCD file as {signal name: [(time in s, value as str)]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    text = path.read_text(errors="replace")
    scale = re.search(r"\$timescale\s+(\d+)\s*([munpf]?s)\s+\$end", text)
    if not scale:
        raise MeasurementError(f"{path} has no $timescale")
    unit = int(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    names = {code: name for code, name in re.findall(r"\$var\s+\S+\s+\d+\s+(\S+)\s+(\S+)(?:\s+\[[^]]*\])?\s+\$end", text)}
    if not names:
        raise MeasurementError(f"{path} declares no signal")
    body = text.split("$enddefinitions", 1)
    if len(body) < 2:
        raise MeasurementError(f"{path} has no $enddefinitions")
    changes = {name: [] for name in names.values()}
    now, tokens = 0.0, iter(body[1].split())
    for token in tokens:
        if token.startswith("#"):
            now = float(token[1:]) * unit
        elif token[0] in "bBrR":
            code = next(tokens, None)
            if code not in names:
                raise MeasurementError(f"{path}: unreadable change {token} {code}")
            changes[names[code]].append((now, token[1:]))
        elif token[0] in "01xXzZ" and token[1:] in names:
            changes[names[token[1:]]].append((now, token[0]))
        elif not token.startswith("$"):
            raise MeasurementError(f"{path}: unreadable change {token!r}")
    return changes


def value_at(changes, when):
    """The value of one VCD signal just after each time in when."""
    times = np.array([time for time, _ in changes])
    if times.size == 0:
        raise MeasurementError("the signal never takes a value")
    index = np.searchsorted(times, when, side="right") - 1
    if np.any(index < 0):
        raise MeasurementError("asked for a value before the signal's first change")
    return [changes[n][1] for n in index]


# WORDS

def words_from_vcd(path):
    """The words in the order the logic delivered them, read at each word-clock falling edge.

    Returns a list of dicts with time (s), data (64 bits, data[0] first in time) and error (8 bits).
    """
    changes = read_vcd(path)
    wanted = ["dwclk"] + [f"derr{bit}" for bit in range(8)] + [f"ddata{bit}" for bit in range(64)]
    if missing := [name for name in wanted if name not in changes]:
        raise MeasurementError(f"{path} lacks {', '.join(missing[:4])}")
    clock = changes["dwclk"]
    falls = [time for (time, value), (_, before) in zip(clock[1:], clock[:-1]) if value == "0" and before == "1"]
    if not falls:
        raise MeasurementError(f"{path}: the word clock never fell, so the logic delivered no word")
    words = []
    for time in falls:
        data = [value_at(changes[f"ddata{bit}"], [time])[0] for bit in range(64)]
        error = [value_at(changes[f"derr{bit}"], [time])[0] for bit in range(8)]
        if any(value not in "01" for value in data + error):
            raise MeasurementError(f"an unknown bit came out of the logic at {time * 1e9:.2f} ns")
        words.append({"time": time, "data": np.array(data, dtype=int), "error": np.array(error, dtype=int)})
    return words


def settled_words(words, pattern, delay, ui, settle, latency):
    """The consecutive words whose bits all passed the latch after the settle time.

    Bit n of the periodic pattern is sent during [n*ui, (n+1)*ui) and reaches the latch at n*ui + delay.
    A word delivered at time t carries bits whose latch time lies latency[0] to latency[1] before t;
    that range must be shorter than one pattern period, so the index of the word's first bit is unique.
    Each word gains first_bit, its index in the sent sequence. The first settled word is found by its
    own alignment; the words after it are taken as consecutive, 64 bits apart.
    """
    period = len(pattern)
    if latency[1] - latency[0] > period * ui:
        raise MeasurementError("the latency range spans more than one pattern period, so a word's bits are ambiguous")
    for number, word in enumerate(words):
        offset, errors = align(word["data"], pattern)
        earliest = (word["time"] - latency[1] - delay) / ui
        first = offset + period * int(np.ceil((earliest - offset) / period))
        if first * ui + delay < settle:
            continue
        following = words[number:]
        return [dict(word, first_bit=first + 64 * count) for count, word in enumerate(following)
                if (first + 64 * count + 63) * ui + delay <= word["time"] - latency[0]]
    return []


# EDGES

def rising_edges(times, volts):
    """Times at which a differential waveform crosses zero going up."""
    times, volts = np.asarray(times, float), np.asarray(volts, float)
    above = volts > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return times[index] - volts[index] * (times[index + 1] - times[index]) / (volts[index + 1] - volts[index])
