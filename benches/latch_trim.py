import math
import os
import re
import sys
from pathlib import Path

SLICERS = ("even", "odd", "error")
NOMINAL_STEP_MV = {"even": 1.54, "odd": 1.54, "error": 3.43}  # slicer_tran at tt, schematic
END_CODES = (-32, 31)
STEP_CODES = 4  # fewest codes between states over which the step is measured
LINE = re.compile(r"^probe state (\d+) slicer (\w+) code (-?\d+) reads ([01]) low_mv (\S+) high_mv (\S+) found ([01]) ([01])\s*$")


class TrimError(Exception):
    pass


def parse(text):
    """Every probe line of the deck's log, as one record a slicer and state."""
    records = []
    for line in text.splitlines():
        if not line.startswith("probe "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise TrimError(f"unreadable probe line: {line.strip()!r}")
        state, slicer, code, reads, low, high, low_found, high_found = match.groups()
        if slicer not in SLICERS:
            raise TrimError(f"unknown slicer {slicer!r}")
        try:
            low_mv, high_mv = float(low), float(high)
        except ValueError:
            raise TrimError(f"unreadable level in {line.strip()!r}") from None
        if not (math.isfinite(low_mv) and math.isfinite(high_mv)):
            raise TrimError(f"level that is no number in {line.strip()!r}")
        records.append({"state": int(state), "slicer": slicer, "code": int(code), "reads_one": reads == "1",
                        "low_mv": low_mv, "high_mv": high_mv, "bracketed": low_found == "1" and high_found == "1"})
    return records


def search_end(first, last):
    """Where the logic's search ends, and the residual there, from the first and last states of one slicer.

    Thresholds are latch-input levels less the level at zero drive, so a slicer reads ones at zero
    input where its threshold is below zero. The logic ends at the highest code that reads ones,
    and the step between the two states' codes places that code when it is not the last one.
    The first state's threshold is coarse, so over fewer than STEP_CODES codes the nominal step
    serves.
    """
    if first["code"] != 0 or first["state"] != 0:
        raise TrimError(f"{first['slicer']}: the first state is not at code 0")
    if last["state"] == 0:
        raise TrimError(f"{last['slicer']}: only the state at code 0 was measured")
    if not last["bracketed"]:
        raise TrimError(f"{last['slicer']}: the threshold at code {last['code']} was not bracketed")
    threshold = (last["low_mv"] + last["high_mv"]) / 2
    if abs(last["code"]) < STEP_CODES:
        step = NOMINAL_STEP_MV[last["slicer"]]
    else:
        step = (threshold - (first["low_mv"] + first["high_mv"]) / 2) / last["code"]
    if step <= 0:
        raise TrimError(f"{last['slicer']}: the trim moves the threshold the wrong way ({step:.3f} mV a code)")

    move = math.floor(-threshold / step)
    move = max(move, 0) if last["reads_one"] else min(move, -1)
    unclamped = last["code"] + move
    code = min(max(unclamped, END_CODES[0]), END_CODES[1])
    move = code - last["code"]
    if abs(move) > 2:
        raise TrimError(f"{last['slicer']}: the search ends {move} codes from the last measured code")
    shift = move * step
    residual = max(abs(last["low_mv"] + shift), abs(last["high_mv"] + shift))
    return {"code": code, "step_mv": step, "residual_mv": residual, "codes_from_last": move,
            "end_stop": int(unclamped != code)}


def residuals(records):
    """Final code and residual of every slicer; all three must be there."""
    results = {}
    for slicer in SLICERS:
        own = sorted((record for record in records if record["slicer"] == slicer), key=lambda record: record["state"])
        if not own:
            raise TrimError(f"no probe line for the {slicer} slicer")
        results[slicer] = search_end(own[0], own[-1])
    return results


def main(argv):
    log = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        text = log.read_text()
        if "search did not settle" in text:
            raise TrimError("the deck's search did not settle")
        results = residuals(parse(text))
    except (OSError, TrimError) as error:
        print(f"latch_trim: {error}", file=sys.stderr)
        return 1
    for slicer, result in results.items():
        print(f"trim_code_{slicer} = {result['code']}")
        print(f"trim_step_{slicer}_mv = {result['step_mv']:.4f}")
        print(f"codes_from_last_{slicer} = {result['codes_from_last']}")
        print(f"end_stop_{slicer} = {result['end_stop']}")
        print(f"residual_{slicer}_mv = {result['residual_mv']:.4f}")
    print(f"residual_offset_mv = {max(result['residual_mv'] for result in results.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
