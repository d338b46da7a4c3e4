import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dorsaltaprx.measure import MeasurementError, sample  # noqa: E402

STATES = (0, 1, 2, 3)
UI = 100e-12
FIRST_BIT = 77.5e-12  # bit j of the pattern leaves the source at FIRST_BIT + j * UI
SETTLE = 2.2e-9  # first edge read; the dividers start at 0.63 ns and at tt every stream carried its bits from 2.0 ns
WORDS = 7  # i2 falling edges at which every stream is read for its bit
LAUNCH_WINDOW = 300e-12
LATENCY = (0.4e-9, 2.0e-9)  # bit start to the first word read

# stream, data, clock, sampling edges, bit time, stage
STAGES = (
    ("even", "even", "i1", "both", 200e-12, "slicer_demux"),
    ("odd", "odd", "q1", "both", 200e-12, "slicer_demux"),
    ("error", "decimator", "i2", "rising", 200e-12, "error_decimator"),
    ("e0", "e0", "i2", "both", 400e-12, "demux_demux"),
    ("e1", "e1", "i2", "both", 400e-12, "demux_demux"),
    ("o0", "o0", "i2", "both", 400e-12, "demux_demux"),
    ("o1", "o1", "i2", "both", 400e-12, "demux_demux"),
)
SHARED = ("data",)
OWN = ("even", "odd", "error", "i1", "q1", "i2", "e0", "e1", "o0", "o1", "decimator") + tuple(f"s{stream}" for stream in range(9))


def read_waves(path):
    """The deck's wrdata file (one time column, a header of vector names) as {name: values}."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path} is garbled: {error}") from None
    if not names or names[0] != "time" or table.shape[0] < 2 or table.shape[1] != len(names):
        raise MeasurementError(f"{path} does not hold a time column and one column for each name of its header")
    waves = {name.lower(): table[:, column] for column, name in enumerate(names)}
    wanted = list(SHARED) + [f"{name}_{state}" for state in STATES for name in OWN]
    missing = [name for name in wanted if name not in waves]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return waves


def crossings(times, volts, direction=0):
    """Zero crossings of a differential waveform, rising (1), falling (-1) or both (0)."""
    above = volts > 0
    rising, falling = ~above[:-1] & above[1:], above[:-1] & ~above[1:]
    chosen = rising if direction > 0 else falling if direction < 0 else rising | falling
    index = np.nonzero(chosen)[0]
    return times[index] - volts[index] * (times[index + 1] - times[index]) / (volts[index + 1] - volts[index])


def margin(times, data, clock, edges, width, start, stop):
    """Smallest time from a sampling edge in [start, stop) to a data crossing within one bit either side."""
    samples = crossings(times, clock, 1 if edges == "rising" else 0)
    samples = samples[(samples >= start) & (samples < stop)]
    changes = crossings(times, data)
    if samples.size < 4:
        raise MeasurementError(f"{samples.size} sampling edges between {start:.3g} and {stop:.3g} s")
    if np.count_nonzero((changes >= start) & (changes < stop)) < 4:
        raise MeasurementError(f"fewer than 4 data crossings between {start:.3g} and {stop:.3g} s")
    worst = np.inf
    for when in samples:
        before = changes[(changes > when - width) & (changes <= when)]
        after = changes[(changes >= when) & (changes < when + width)]
        if before.size:
            worst = min(worst, when - before.max())
        if after.size:
            worst = min(worst, after.min() - when)
    if not np.isfinite(worst):
        raise MeasurementError("no data crossing within one bit of any sampling edge")
    return worst


def launch(times, clock, out, start):
    """Delay from the first rising clock edge after start that moves the output to its crossing."""
    for edge in crossings(times, clock, 1):
        if edge < start:
            continue
        changes = crossings(times, out)
        changes = changes[(changes > edge) & (changes < edge + LAUNCH_WINDOW)]
        if changes.size:
            return changes.min() - edge
    raise MeasurementError("the output never changes within 300 ps of a rising clock edge")


def sent_bits(times, data):
    """Bits of the data source, read at the middle of each bit."""
    count = int((times[-1] - FIRST_BIT) / UI)
    centres = FIRST_BIT + UI / 2 + np.arange(count) * UI
    return (sample(times, data, centres) > 0).astype(int)


def bit_position(times, out, words, sent):
    """Pattern bit, modulo 8, that a 1.25 Gb/s stream carries; -1 where no bit fits every word."""
    got = (sample(times, out, words) > 0).astype(int)
    first = max(int(np.floor((words[0] - LATENCY[1] - FIRST_BIT) / UI)), 0)
    last = int(np.floor((words[0] - LATENCY[0] - FIRST_BIT) / UI))
    if first < 0 or last + 8 * (words.size - 1) >= sent.size:
        raise MeasurementError("the words read lie outside the sent pattern")
    fitting = [bit for bit in range(first, last + 1) if np.array_equal(sent[bit + 8 * np.arange(words.size)], got)]
    if len(fitting) > 1:
        raise MeasurementError(f"{words.size} words fit bits {fitting} alike")
    return fitting[0] % 8 if fitting else -1


def rotation(positions, reference):
    """Shift that takes the reference positions to these, or None if no single shift does."""
    data = positions[:8]
    if min(positions) < 0 or min(reference) < 0 or len(set(data)) != 8:
        return None
    shifts = {(position - base) % 8 for position, base in zip(positions, reference)}
    return shifts.pop() if len(shifts) == 1 else None


def measure(waves):
    times = waves["time"]
    stop = times[-1] - 400e-12
    sent = sent_bits(times, waves["data"])
    figures = {}
    worst = {}
    positions = {}
    for state in STATES:
        wave = {name: waves[name] for name in SHARED}
        wave.update({name: waves[f"{name}_{state}"] for name in OWN})
        for stream, data, clock, edges, width, stage in STAGES:
            try:
                value = margin(times, wave[data], wave[clock], edges, width, SETTLE, stop)
            except MeasurementError as error:
                raise MeasurementError(f"state {state}, {stream}: {error}") from None
            figures[f"state{state}_margin_{stream}_ps"] = value * 1e12
            worst[stage] = min(worst.get(stage, np.inf), value)
        for stream in (0, 8):
            try:
                figures[f"state{state}_stream{stream}_launch_ps"] = launch(times, wave["i2"], wave[f"s{stream}"], SETTLE) * 1e12
            except MeasurementError as error:
                raise MeasurementError(f"state {state}, stream {stream}: {error}") from None
        words = crossings(times, wave["i2"], -1)
        words = words[words >= SETTLE][:WORDS]
        if words.size < WORDS:
            raise MeasurementError(f"state {state}: {words.size} falling i2 edges after {SETTLE:.3g} s, not {WORDS}")
        positions[state] = []
        for stream in range(9):
            try:
                position = bit_position(times, wave[f"s{stream}"], words, sent)
            except MeasurementError as error:
                raise MeasurementError(f"state {state}, stream {stream}: {error}") from None
            positions[state].append(position)
            figures[f"state{state}_stream{stream}_bit"] = position
    shifts = set()
    for state in STATES:
        shift = rotation(positions[state], positions[STATES[0]])
        figures[f"state{state}_rotation_bits"] = -1 if shift is None else shift
        if shift is not None:
            shifts.add(shift)
    for stage in ("slicer_demux", "error_decimator", "demux_demux"):
        figures[f"margin_{stage}_ps"] = worst[stage] * 1e12
    figures["distinct_rotations"] = len(shifts)
    return figures


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = measure(read_waves(folder / "clocking_waves.txt"))
    except MeasurementError as error:
        print(f"clocking: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
