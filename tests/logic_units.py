import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge
from cocotb.types import LogicArray

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))
from driver import word_value  # noqa: E402


def sequence(count, prbs31=False, seed_bits=None):
    """PRBS bits, bit n = bit n - 7 xor bit n - 6 (PRBS7) or bit n - 31 xor bit n - 28 (PRBS31)."""
    long, short = (31, 28) if prbs31 else (7, 6)
    bits = list(seed_bits or [1] * long)
    while len(bits) < count + long:
        bits.append(bits[-long] ^ bits[-short])
    return np.array(bits[long:], dtype=np.uint8)


async def start(dut, **inputs):
    Clock(dut.clk, 6.4, unit="ns").start()
    dut.rst_n.value = 0
    for name, value in inputs.items():
        getattr(dut, name).value = value
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


# PRBS

COUNT_LATENCY = 1           # words from a word's arrival to its place in the read-out counts

async def check_injected(dut, prbs31):
    words = 40
    bits = sequence(64 * (words + COUNT_LATENCY), prbs31).reshape(words + COUNT_LATENCY, 64).copy()
    flips = [(10, 5), (10, 6), (20, 63), (21, 0), (30, 17)]
    for word, bit in flips:
        bits[word, bit] ^= 1
    await start(dut, prbs31=int(prbs31), generate_enable=1, check_enable=1, clear=0, data=0)
    for word in bits:
        dut.data.value = word_value(word)
        await FallingEdge(dut.clk)
    # The checker locks on word 1, so words 2 to 39 are counted once the last of them has gone
    # through the counters.
    assert int(dut.locked.value) == 1
    assert int(dut.bit_count.value) == 64 * (words - 2), int(dut.bit_count.value)
    assert int(dut.error_count.value) == len(flips), int(dut.error_count.value)


@cocotb.test()
async def prbs7_injected_errors(dut):
    await check_injected(dut, False)


@cocotb.test()
async def prbs31_injected_errors(dut):
    await check_injected(dut, True)


@cocotb.test()
async def prbs_wrong_pattern_stays_unlocked(dut):
    bits = sequence(64 * 20, prbs31=True).reshape(20, 64)
    await start(dut, prbs31=0, generate_enable=1, check_enable=1, clear=0, data=0)
    for word in bits:
        dut.data.value = word_value(word)
        await FallingEdge(dut.clk)
    assert int(dut.locked.value) == 0
    assert int(dut.bit_count.value) == 0


@cocotb.test()
async def prbs_generator_patterns(dut):
    for prbs31 in (False, True):
        await start(dut, prbs31=int(prbs31), generate_enable=1, check_enable=0, clear=0, data=0)
        sent = []
        for _ in range(12):
            await FallingEdge(dut.clk)
            value = int(dut.pattern.value)
            sent += [value >> i & 1 for i in range(64)]
        sent = np.array(sent[64:], dtype=np.uint8)
        long, short = (31, 28) if prbs31 else (7, 6)
        assert sent.any()
        assert np.array_equal(sent[long:], sent[:-long] ^ sent[long - short:-short])


# CONVERGENCE

# Code c's first whole block ends on word 500 + c and each check takes a word, so four steady blocks
# of code 7 show on word 2,009.
FIRST_CONVERGED = 2009


def packed(codes):
    return sum((code & 0x7F) << (7 * index) for index, code in enumerate(codes))


async def converged_after(dut, code_at, words):
    await start(dut, clear=0, codes=packed(code_at(0)))
    seen = None
    for word in range(words):
        dut.codes.value = packed(code_at(word))
        await FallingEdge(dut.clk)
        if seen is None and int(dut.converged.value):
            seen = word + 1
    return seen


@cocotb.test()
async def convergence_dither(dut):
    seen = await converged_after(dut, lambda word: [10 + word % 2, -5, 31, -3 - word % 2, 0, 0, 0, 20], 3000)
    assert seen == FIRST_CONVERGED, seen


@cocotb.test()
async def convergence_drift_on_threshold(dut):
    seen = await converged_after(dut, lambda word: [10, -5, 31, -3, 0, 0, 0, 20 + word // 500], 4000)
    assert seen is None, seen


@cocotb.test()
async def convergence_drift_on_tap0(dut):
    seen = await converged_after(dut, lambda word: [10 - word // 500, -5, 31, -3, 0, 0, 0, 20], 4000)
    assert seen is None, seen


@cocotb.test()
async def convergence_one_step(dut):
    # One step of mean between the first and the last block is still converged.
    seen = await converged_after(dut, lambda word: [10 + (word >= 1500), -5, 31, -3, 0, 0, 0, 20], 3000)
    assert seen == FIRST_CONVERGED, seen


@cocotb.test()
async def convergence_wide_tap(dut):
    # Tap 4 dithering at its end stop of -63 fills the 16-bit block sum without overflow.
    seen = await converged_after(dut, lambda word: [0, 0, 31, 0, -63 + word % 2, 0, 0, 20], 3000)
    assert seen == FIRST_CONVERGED, seen


@cocotb.test()
async def convergence_drift_on_wide_tap(dut):
    seen = await converged_after(dut, lambda word: [0, 0, 31, 0, -40 - word // 500, 0, 0, 20], 4000)
    assert seen is None, seen


# ALIGNMENT

async def align(dut, position, flip_rate, words):
    rng = np.random.default_rng(3)
    data = rng.integers(0, 2, (words, 64), dtype=np.uint8)
    err = data[:, position::8][:, :8] ^ (rng.random((words, 8)) < flip_rate)
    await start(dut, start=0, data=0, err=0)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    for word in range(words):
        dut.data.value = word_value(data[word])
        dut.err.value = word_value(err[word].astype(np.uint8))
        await FallingEdge(dut.clk)
    return bool(int(dut.found.value)), int(dut.p0.value)


@cocotb.test()
async def align_position_5(dut):
    assert await align(dut, 5, 0.04, 70) == (True, 5)


@cocotb.test()
async def align_position_2(dut):
    assert await align(dut, 2, 0.0, 70) == (True, 2)


@cocotb.test()
async def align_needs_90_percent(dut):
    found, _ = await align(dut, 5, 0.15, 200)
    assert not found


# REVERSAL SEARCH

@cocotb.test()
async def search_cancels_hysteresis(dut):
    """A slicer with 3 codes of hysteresis each way and its balance at 10.3 codes."""
    await start(dut, start=0, start_code=0, low=-32, high=31, step_up=0, step_down=0)
    reading = 1
    for _ in range(60):
        code = int(dut.code.value)
        code -= 64 if code >= 32 else 0
        if code > 10.3 + 3:
            reading = 0
        elif code < 10.3 - 3:
            reading = 1
        dut.step_up.value = reading
        dut.step_down.value = 1 - reading
        await FallingEdge(dut.clk)
    dut.step_up.value = 0
    dut.step_down.value = 0
    await FallingEdge(dut.clk)
    assert int(dut.done.value) == 1
    assert int(dut.code.value) == 10
    assert int(dut.code_sum.value) == 21


@cocotb.test()
async def search_end_stop(dut):
    await start(dut, start=0, start_code=0, low=-32, high=31, step_up=0, step_down=1)
    for _ in range(32 + 7):
        await FallingEdge(dut.clk)
    assert int(dut.at_end.value) == 0
    await FallingEdge(dut.clk)
    assert int(dut.at_end.value) == 1
    assert int(dut.code.value) == 32       # -32 as six bits


# TOP-LEVEL RESET

TOP_OUTPUTS = ["data", "err", "bus_read_data", "tap_code", "tap_sign", "tap_park", "full", "trim_even", "trim_odd",
               "trim_error", "converged", "stopped", "prbs_pattern"]


@cocotb.test()
async def top_reset_from_unknown(dut):
    """Unknown inputs in reset, then a release with clk312 running: both synchronisers must clear every output."""
    for name in ("din", "bus_address", "bus_write", "bus_read", "bus_write_data"):
        handle = getattr(dut, name)
        handle.value = LogicArray("X" * len(handle))
    dut.rst_n.value = 0
    Clock(dut.clk312, 3.2, unit="ns").start()
    for _ in range(4):
        await FallingEdge(dut.clk312)
    dut.din.value = 0
    dut.bus_address.value = 0
    dut.bus_write.value = 0
    dut.bus_read.value = 0
    dut.bus_write_data.value = 0
    dut.rst_n.value = 1
    for _ in range(16):
        await FallingEdge(dut.clk312)
    unknown = {name: sum(1 for bit in str(getattr(dut, name).value) if bit not in "01") for name in TOP_OUTPUTS}
    unknown = {name: count for name, count in unknown.items() if count}
    assert not unknown, unknown
    assert str(dut.tap_park.value) == "1111111"
