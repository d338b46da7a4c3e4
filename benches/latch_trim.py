import math
import os
import re
import sys
from pathlib import Path

SLICERS = ("even", "odd", "error")
NUMBER = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"
RAMP = re.compile(rf"^ramp step (\d+) slicer (\w+) level_mv {NUMBER} reads ([01])$", re.I)
FINAL = re.compile(rf"^final slicer (\w+) code (-?\d+) step_mv {NUMBER} threshold_mv {NUMBER}$", re.I)
FAILURES = ("did not settle", "the wrong way")


class TrimError(Exception):
    pass


def number(text, line):
    value = float(text)
    if not math.isfinite(value):
        raise TrimError(f"level that is no number in {line!r}")
    return value


def parse(text):
    """Ramp decisions and final codes of every slicer from the deck's log."""
    ramps = {slicer: {} for slicer in SLICERS}
    finals = {}
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("ramp "):
            match = RAMP.match(line)
            if not match:
                raise TrimError(f"unreadable ramp line: {line!r}")
            step, slicer, level, reads = match.groups()
            if slicer not in ramps:
                raise TrimError(f"unknown slicer {slicer!r}")
            if int(step) in ramps[slicer]:
                raise TrimError(f"ramp step {step} of the {slicer} slicer twice")
            ramps[slicer][int(step)] = (number(level, line), reads == "1")
        elif line.startswith("final "):
            match = FINAL.match(line)
            if not match:
                raise TrimError(f"unreadable final line: {line!r}")
            slicer, code, step, threshold = match.groups()
            if slicer not in SLICERS:
                raise TrimError(f"unknown slicer {slicer!r}")
            finals[slicer] = {"code": int(code), "step_mv": number(step, line), "static_mv": number(threshold, line)}
        elif any(failure in line for failure in FAILURES):
            raise TrimError(line)
    for slicer in SLICERS:
        if slicer not in finals:
            raise TrimError(f"no final code for the {slicer} slicer")
        steps = sorted(ramps[slicer])
        if not steps:
            raise TrimError(f"no ramp for the {slicer} slicer")
        if steps != list(range(len(steps))):
            raise TrimError(f"ramp steps of the {slicer} slicer are not consecutive")
        finals[slicer]["ramp"] = [ramps[slicer][step] for step in steps]
    return finals


def crossing(segment, reads_before, slicer, direction):
    """Levels either side of the first decision that differs from reads_before."""
    if segment[0][1] != reads_before:
        raise TrimError(f"{slicer}: the {direction} ramp starts past the threshold")
    for (level_before, _), (level, reads) in zip(segment, segment[1:]):
        if reads != reads_before:
            return level_before, level
    raise TrimError(f"{slicer}: no decision changed on the {direction} ramp")


def thresholds(ramp, slicer):
    """Brackets of the rising and falling thresholds, split at the ramp's top."""
    top = max(range(len(ramp)), key=lambda index: ramp[index][0])
    if top == 0 or top == len(ramp) - 1:
        raise TrimError(f"{slicer}: the ramp has no rising and falling part")
    rising = crossing(ramp[:top + 1], False, slicer, "rising")
    falling = crossing(ramp[top:], True, slicer, "falling")
    if rising[0] >= rising[1] or falling[0] <= falling[1]:
        raise TrimError(f"{slicer}: the ramp levels do not move the way the drive does")
    return rising, falling


def residuals(finals):
    """Residual of every slicer: the largest level that brackets one of its two thresholds.

    The thresholds lie inside their brackets, so that bound is never below the residual; the
    midpoint figure is printed beside it.
    """
    results = {}
    for slicer in SLICERS:
        final = finals[slicer]
        rising, falling = thresholds(final["ramp"], slicer)
        rising_mv = sum(rising) / 2
        falling_mv = sum(falling) / 2
        results[slicer] = {
            "code": final["code"],
            "step_mv": final["step_mv"],
            "residual_mv": max(abs(level) for level in (*rising, *falling)),
            "midpoint_mv": max(abs(rising_mv), abs(falling_mv)),
            "rising_mv": rising_mv,
            "falling_mv": falling_mv,
            "hysteresis_mv": rising_mv - falling_mv,
            "static_mv": abs(final["static_mv"]),
        }
    return results


def main(argv):
    log = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        results = residuals(parse(log.read_text()))
    except (OSError, TrimError) as error:
        print(f"latch_trim: {error}", file=sys.stderr)
        return 1
    for slicer, result in results.items():
        print(f"trim_code_{slicer} = {result['code']}")
        print(f"trim_step_{slicer}_mv = {result['step_mv']:.4f}")
        print(f"rising_threshold_{slicer}_mv = {result['rising_mv']:.4f}")
        print(f"falling_threshold_{slicer}_mv = {result['falling_mv']:.4f}")
        print(f"hysteresis_{slicer}_mv = {result['hysteresis_mv']:.4f}")
        print(f"residual_{slicer}_mv = {result['residual_mv']:.4f}")
        print(f"residual_midpoint_{slicer}_mv = {result['midpoint_mv']:.4f}")
        print(f"static_residual_{slicer}_mv = {result['static_mv']:.4f}")
    print(f"residual_offset_mv = {max(result['residual_mv'] for result in results.values()):.4f}")
    print(f"residual_midpoint_mv = {max(result['midpoint_mv'] for result in results.values()):.4f}")
    print(f"static_residual_mv = {max(result['static_mv'] for result in results.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
