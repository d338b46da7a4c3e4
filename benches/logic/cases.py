import json
import os

import cocotb
import numpy as np

from driver import (MODE, PRBS, PRBS_BITS_HIGH, PRBS_BITS_LOW, PRBS_ERRORS_HIGH, PRBS_ERRORS_LOW, STATUS, TAP0,
                    TIMEOUT_ADAPT, TIMEOUT_ALIGN, TIMEOUT_OFFSET, TIMEOUT_PATH, TRIM_ERROR, TRIM_EVEN, TRIM_ODD,
                    Driver, decode_status, signed, word_value)

TRAINING_LIMIT = 20000                 # words, the specification's training row
CHECKED_WORDS = 256                    # PRBS words checked by the logic after training
OFFSET_RESIDUAL_LIMIT = 8e-3           # V, path offset left at the data slicers


def request():
    with open(os.environ["LOGIC_BENCH_REQUEST"]) as handle:
        return json.load(handle)


def record(name, **figures):
    """Add a case's figures to the bench's results file, before its checks can fail it."""
    path = request()["result"]
    found = json.load(open(path)) if os.path.exists(path) else {}
    found.setdefault(name, {}).update(figures)
    with open(path, "w") as handle:
        json.dump(found, handle)


def link_for(corner, **options):
    import linkmodel
    with open(request()["figures"][corner]) as handle:
        figures = json.load(handle)
    return linkmodel.Link(figures, seed=1, **options), linkmodel.Codes


async def run_until_trained(driver, limit):
    """Words until the converged or stopped pin, or None when the limit comes first."""
    dut = driver.dut
    first = driver.words
    while driver.words - first < limit:
        await driver.word()
        if int(dut.converged.value):
            return driver.words - first, "converged"
        if int(dut.stopped.value):
            return driver.words - first, "stopped"
    return None, "running"


async def prbs_counts(driver):
    """The logic's own PRBS7 count over CHECKED_WORDS words of the link."""
    await driver.write(0x01, 0b10)
    for _ in range(CHECKED_WORDS):
        await driver.word()
    bits = await driver.read(PRBS_BITS_LOW) | await driver.read(PRBS_BITS_HIGH) << 32
    errors = await driver.read(PRBS_ERRORS_LOW) | await driver.read(PRBS_ERRORS_HIGH) << 32
    return bits, errors


async def converge(dut, corner):
    link, codes_class = link_for(corner)
    driver = Driver(dut, link, codes_class)
    await driver.start()
    words, ending = await run_until_trained(driver, TRAINING_LIMIT)
    status = await driver.status()
    codes = codes_class(**driver.codes())
    eye = link.eye(codes)
    bits, errors = await prbs_counts(driver)
    record(f"converge_{corner}", train_words=words, ending=ending, taps=codes.taps, trim_even=codes.trim_even,
           trim_odd=codes.trim_odd, trim_error=codes.trim_error, eye_height_mv=eye["height_mv"],
           eye_width_ui=eye["width_ui"], prbs_bits=bits, prbs_errors=errors,
           flags=[name for name, value in status.items() if value is True])
    assert ending == "converged", f"{corner}: training {ending} after {driver.words} words"
    assert status["converged"] and status["state"] == "track"
    # Trained codes must carry the pattern: the logic's checker runs on the model's bits.
    assert bits >= 64 * (CHECKED_WORDS - 8), f"{corner}: only {bits} bits checked"
    assert errors == 0, f"{corner}: {errors} PRBS errors in {bits} bits after training"


# CONVERGENCE ON THE TT MODEL

@cocotb.test()
async def converge_tt(dut):
    await converge(dut, "tt")


# PATH OFFSET

@cocotb.test()
async def path_offset_20mv(dut):
    offset = 20e-3
    link, codes_class = link_for("tt", path_offset_v=offset)
    driver = Driver(dut, link, codes_class)
    await driver.start()
    words, ending = await run_until_trained(driver, TRAINING_LIMIT)
    codes = driver.codes()
    residual_even = offset - link.threshold("data", codes["trim_even"])
    residual_odd = offset - link.threshold("data", codes["trim_odd"])
    worst = max(abs(residual_even), abs(residual_odd))
    record("path_offset_20mv", train_words=words, ending=ending, trim_even=codes["trim_even"],
           trim_odd=codes["trim_odd"], residual_even_mv=residual_even * 1e3, residual_odd_mv=residual_odd * 1e3,
           residual_mv=worst * 1e3)
    assert ending == "converged", f"training {ending}"
    assert worst < OFFSET_RESIDUAL_LIMIT, f"{worst * 1e3:.2f} mV of path offset left"


# A SLICER THAT CANNOT BE TRIMMED

@cocotb.test()
async def trim_out_of_range(dut):
    # 80 mV is past the even slicer's reach of 31 codes of 1.5 mV.
    link, codes_class = link_for("tt", slicer_offsets_v=(80e-3, 0.0, 0.0))
    driver = Driver(dut, link, codes_class)
    await driver.start()
    words, ending = await run_until_trained(driver, TRAINING_LIMIT)
    status = await driver.status()
    flagged = sorted(name for name in ("offset_end_even", "offset_end_odd", "offset_end_error",
                                       "timeout_offset", "timeout_align", "timeout_adapt", "timeout_path")
                     if status[name])
    record("trim_out_of_range", stop_words=words, ending=ending, flags=flagged, state=status["state"])
    assert ending == "stopped", f"training {ending}"
    assert flagged == ["offset_end_even"], flagged
    assert not status["converged"]


# FULL TO SHORT REACH AND BACK

@cocotb.test()
async def short_reach_and_back(dut):
    link, codes_class = link_for("tt")
    driver = Driver(dut, link, codes_class)
    await driver.start()
    for _ in range(1000):
        await driver.word()

    await driver.write(MODE, 0b11)
    short_words, short_ending = await run_until_trained(driver, TRAINING_LIMIT)
    short_codes = driver.codes()
    short_mode = await driver.read(MODE)

    await driver.write(MODE, 0b10)
    await driver.word()
    restarted = decode_status(await driver.read(STATUS))["state"]
    full_words, full_ending = await run_until_trained(driver, TRAINING_LIMIT)
    full_codes = driver.codes()
    record("short_reach_and_back", short_words=short_words, short_ending=short_ending, full_words=full_words,
           full_ending=full_ending, short_taps=short_codes["taps"], full_taps=full_codes["taps"])

    assert short_ending == "converged", f"short reach: training {short_ending}"
    assert short_mode == 0b11
    assert short_codes["parked"] == [True, True, False, True, True, True, True]
    assert not short_codes["full"]
    assert restarted in ("offset", "align"), restarted
    assert full_ending == "converged", f"full: training {full_ending}"
    assert full_codes["parked"] == [False] * 7 and full_codes["full"]


# REGISTERS

@cocotb.test()
async def register_access(dut):
    driver = Driver(dut)
    driver.source = lambda codes: (np.zeros(64, np.uint8), np.zeros(8, np.uint8))
    await driver.start()
    wrong = []

    # reset values
    expected = {MODE: (0b10, 0x3), PRBS: (0b110, 0xFF), TAP0 + 2: (31, 0x1FF), TAP0 + 4: (0, 0x1FF),
                TRIM_ERROR: (0, 0x1FF), TIMEOUT_OFFSET: (2048, 0xFFFFF), TIMEOUT_ALIGN: (1024, 0xFFFFF),
                TIMEOUT_ADAPT: (16384, 0xFFFFF), TIMEOUT_PATH: (4096, 0xFFFFF)}
    for address, (value, mask) in expected.items():
        found = await driver.read(address) & mask
        if found != value:
            wrong.append(f"reset {address:#x}: {found:#x} not {value:#x}")

    # write and read back, two patterns each
    for address in (TIMEOUT_OFFSET, TIMEOUT_ALIGN, TIMEOUT_ADAPT, TIMEOUT_PATH):
        for value in (0xA5A5A, 0x5A5A5):
            await driver.write(address, value)
            found = await driver.read(address)
            if found != value:
                wrong.append(f"{address:#x}: {found:#x} not {value:#x}")
    for address in [TAP0 + k for k in range(7)] + [TRIM_EVEN, TRIM_ODD, TRIM_ERROR]:
        for value in (0x12A, 0x015):
            await driver.write(address, value)
            found = await driver.read(address) & 0x1FF
            if found != value:
                wrong.append(f"{address:#x}: {found:#x} not {value:#x}")

    # overrides reach the pins
    await driver.write(TAP0 + 4, 0x100 | (-13 & 0x7F))
    await driver.write(TRIM_ODD, 0x100 | (-7 & 0x3F))
    await driver.word()
    await driver.word()
    codes = driver.codes()
    if codes["taps"][4] != -13:
        wrong.append(f"tap 4 override gives {codes['taps'][4]} on the pins, not -13")
    if codes["trim_odd"] != -7:
        wrong.append(f"odd trim override gives {codes['trim_odd']} on the pins, not -7")
    live = await driver.read(TAP0 + 4)
    if signed(live >> 16, 6) != -13:
        wrong.append(f"tap 4 reads back live code {signed(live >> 16, 6)}, not -13")

    # a mode write restarts training and parks the side taps in short reach
    await driver.write(MODE, 0b11)
    await driver.word()
    await driver.word()
    status = decode_status(await driver.read(STATUS))
    if status["state"] != "offset":
        wrong.append(f"a mode write leaves the sequencer in {status['state']}, not offset")
    codes = driver.codes()
    if codes["full"]:
        wrong.append("short reach leaves full set")

    # training off hands every pin to the registers
    await driver.write(MODE, 0b00)
    await driver.word()
    await driver.word()
    codes = driver.codes()
    if codes["taps"][2] != 0x15 or codes["trim_even"] != 0x15:
        wrong.append(f"with training off the pins read tap 2 {codes['taps'][2]}, even trim {codes['trim_even']}")

    record("register_access", wrong=wrong)
    assert not wrong, "; ".join(wrong)


# PRBS CHECKER

async def injected(dut, prbs31, flips, clock):
    driver = Driver(dut)
    schedule = {}

    def source(codes):
        value = int(dut.prbs_pattern.value)
        word = np.array([value >> i & 1 for i in range(64)], np.uint8)
        for bit in schedule.get(driver.words, ()):
            word[bit] ^= 1
        return word, np.zeros(8, np.uint8)

    driver.source = source
    await driver.start(clock=clock)
    await driver.write(PRBS, 0b110 | int(prbs31))
    for _ in range(8):
        await driver.word()
    await driver.write(0x01, 0b10)              # clear the counters
    await driver.word()
    start = driver.words
    schedule = {start + word: bits for word, bits in flips}
    for _ in range(200):
        await driver.word()
    bits = await driver.read(PRBS_BITS_LOW)
    bits |= await driver.read(PRBS_BITS_HIGH) << 32
    errors = await driver.read(PRBS_ERRORS_LOW)
    errors |= await driver.read(PRBS_ERRORS_HIGH) << 32
    return bits, errors


@cocotb.test()
async def prbs_injected_errors(dut):
    flips = [(10, (0,)), (11, (63,)), (50, (5, 6, 7)), (120, (31,)), (121, (0, 32))]
    injected_count = sum(len(bits) for _, bits in flips)
    found = {}
    for prbs31 in (False, True):
        bits, errors = await injected(dut, prbs31, flips, clock=not prbs31)
        found["prbs31" if prbs31 else "prbs7"] = {"bits": bits, "errors": errors}
    record("prbs_injected_errors", injected=injected_count, **found)
    for name, counts in found.items():
        assert counts["errors"] == injected_count, f"{name}: {counts['errors']} errors counted, {injected_count} injected"
        assert 64 * 200 <= counts["bits"] <= 64 * 208, f"{name}: {counts['bits']} bits counted over 200 to 208 words"
