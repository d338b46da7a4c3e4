import importlib

import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

WORD_PERIOD_NS = 6.4

# REGISTER MAP
MODE, CONTROL, PRBS, STATUS = 0x00, 0x01, 0x02, 0x03
TAP0, TRIM_EVEN, TRIM_ODD, TRIM_ERROR, THRESHOLD = 0x08, 0x10, 0x11, 0x12, 0x13
TIMEOUT_OFFSET, TIMEOUT_ALIGN, TIMEOUT_ADAPT, TIMEOUT_PATH, TRAIN_WORDS = 0x18, 0x19, 0x1A, 0x1B, 0x1C
PRBS_BITS_LOW, PRBS_BITS_HIGH, PRBS_ERRORS_LOW, PRBS_ERRORS_HIGH = 0x20, 0x21, 0x22, 0x23

STATUS_BITS = {
    "converged": 0, "training": 1,
    "offset_end_even": 2, "offset_end_odd": 3, "offset_end_error": 4,
    "timeout_offset": 5, "timeout_align": 6, "timeout_adapt": 7, "timeout_path": 8,
    "path_saturated": 9, "prbs_locked": 10,
}
STATES = ["idle", "offset", "align", "adapt", "path", "readapt", "track", "stopped"]

# TAP_CODE PINS
# Lowest bit and width of each tap's magnitude, in the order code0_0 .. code6_4 of the slice.
TAP_FIELDS = [(0, 5), (5, 5), (10, 5), (15, 5), (20, 6), (26, 5), (31, 5)]


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def word_value(bits):
    """A 0/1 array, element 0 first received, as the integer on a word port."""
    return int.from_bytes(np.packbits(np.asarray(bits, dtype=np.uint8), bitorder="little").tobytes(), "little")


def decode_status(value):
    status = {name: bool(value >> bit & 1) for name, bit in STATUS_BITS.items()}
    status["state"] = STATES[value >> 16 & 7]
    status["p0"] = value >> 20 & 7
    return status


def load_link(link_class, figures, options):
    """The link class named as module.Class, with the Codes class of the same module."""
    module_name, class_name = link_class.rsplit(".", 1)
    module = importlib.import_module(module_name)
    return getattr(module, class_name)(figures, **options), module.Codes


class Driver:
    """Drives rx_logic one word at a time, from a link or from given words."""

    def __init__(self, dut, link=None, codes_class=None):
        self.dut = dut
        self.link = link
        self.codes_class = codes_class
        self.words = 0
        self.source = None            # callable giving (data, err) for the next word when there is no link
        self.history = []

    async def start(self, reset_words=4, clock=True):
        dut = self.dut
        if clock:
            Clock(dut.clk, WORD_PERIOD_NS, unit="ns").start()
        dut.rst_n.value = 0
        dut.data.value = 0
        dut.err.value = 0
        dut.bus_address.value = 0
        dut.bus_write.value = 0
        dut.bus_read.value = 0
        dut.bus_write_data.value = 0
        for _ in range(reset_words):
            await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        self.words = 0

    def codes(self):
        dut = self.dut
        magnitude = int(dut.tap_code.value)
        sign = int(dut.tap_sign.value)
        park = int(dut.tap_park.value)
        taps = [(-1 if sign >> k & 1 else 1) * (magnitude >> low & (1 << size) - 1)
                for k, (low, size) in enumerate(TAP_FIELDS)]
        return {
            "taps": taps,
            "parked": [bool(park >> k & 1) for k in range(7)],
            "full": bool(int(dut.full.value)),
            "trim_even": signed(int(dut.trim_even.value), 6),
            "trim_odd": signed(int(dut.trim_odd.value), 6),
            "trim_error": signed(int(dut.trim_error.value), 6),
            "clock_trim": 0,
        }

    async def word(self):
        """One word: wait for the falling edge, read the pins and drive the next word's bits."""
        await FallingEdge(self.dut.clk)
        codes = self.codes()
        if self.link is not None:
            data, err = self.link.word(self.codes_class(**codes))
        else:
            data, err = self.source(codes)
        self.dut.data.value = word_value(data)
        self.dut.err.value = word_value(err)
        self.words += 1
        self.history.append(codes)
        return codes

    async def write(self, address, value):
        dut = self.dut
        dut.bus_address.value = address
        dut.bus_write_data.value = value & 0xFFFFFFFF
        dut.bus_write.value = 1
        await self.word()
        dut.bus_write.value = 0

    async def read(self, address):
        dut = self.dut
        dut.bus_address.value = address
        dut.bus_read.value = 1
        await self.word()
        dut.bus_read.value = 0
        return int(dut.bus_read_data.value)

    async def status(self):
        return decode_status(await self.read(STATUS))
