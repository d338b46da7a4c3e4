import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge
from cocotb.types import LogicArray

INPUTS = ["data", "err", "bus_address", "bus_write", "bus_read", "bus_write_data"]
OUTPUTS = ["bus_read_data", "tap_code", "tap_sign", "tap_park", "full", "trim_even", "trim_odd", "trim_error",
           "converged", "stopped", "prbs_pattern"]


def unknown_bits(dut):
    """Output bits that are not 0 or 1, by port."""
    found = {}
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        count = sum(1 for bit in text if bit not in "01")
        if count:
            found[name] = count
    return found


@cocotb.test()
async def reset_from_unknown(dut):
    """Every input unknown while reset is asserted, then reset released with the bus idle."""
    for name in INPUTS:
        handle = getattr(dut, name)
        handle.value = LogicArray("X" * len(handle))
    dut.rst_n.value = 0
    Clock(dut.clk, 6.4, unit="ns").start()
    for _ in range(4):
        await FallingEdge(dut.clk)
    in_reset = unknown_bits(dut)

    dut.data.value = 0
    dut.err.value = 0
    dut.bus_address.value = 0
    dut.bus_write.value = 0
    dut.bus_read.value = 0
    dut.bus_write_data.value = 0
    dut.rst_n.value = 1
    for _ in range(8):
        await FallingEdge(dut.clk)
    released = unknown_bits(dut)

    total = sum(in_reset.values()) + sum(released.values())
    with open(os.environ["LOGIC_RESET_RESULT"], "w") as handle:
        json.dump({"in_reset": in_reset, "released": released, "unknown_outputs": total}, handle)
    assert total == 0, f"unknown outputs in reset {in_reset}, after release {released}"
