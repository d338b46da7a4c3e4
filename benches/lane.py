"""The whole receive slice on transistors: PRBS7 through the channel and pads to the 64-bit word.

Run by signoff as a command bench (it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST) or by hand with
--header and --netlist. Prints the lane's figures as name = value lines.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dorsaltaprx.measure import (MeasurementError, align, energy_per_bit, error_bit_match, eye, prbs7,  # noqa: E402
                                 read_columns, read_vcd, value_at)

UI = 100e-12
BIT_RATE = 1 / UI

# HAND-SET CODES
# Until the logic trains on the model, the taps take the codes that benches/tap_codes.py found at tt
# from each tap's pulse response through the channel (peak-distortion eye of 50 mVppd predicted),
# confirmed on this deck. A negative code sets the tap's sign bit.
TAP_CODES = {0: -2, 1: -2, 2: 31, 3: -18, 4: 0, 5: -1, 6: 0}
TRIM_EVEN = 0
TRIM_ODD = 0
ERROR_THRESHOLD_CODE = 0
ERROR_STEP = 5e-3                      # error slicer's nominal threshold step, V a code

# RUN LENGTH
COMPARED_WORDS = 4                     # 256 bits compared at the 64-bit output
RESET_TIME = 5e-9                      # the logic's reset, released once the clock tree runs
FIRST_WORD_TIME = 16e-9                # words delivered before this carry start-up bits
CLOCK_DELAY = 0e-12                    # phase of the bench's 5 GHz clock, one fixed value for every corner

MODES = {
    "lane": {"channel": "board_trace", "file": "channel/board_trace.spice", "full": True},
    "lane_short": {"channel": "board_trace_6db", "file": "channel/board_trace_6db.spice", "full": False},
}


# DECK

def bits_to_pwl(bits, high, low, ui, edge, start=0.0):
    """PWL points of an NRZ source with linear edges centred on the bit boundaries."""
    points = [(0.0, high if bits[0] else low)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            boundary = start + n * ui
            before, after = (high, low) if bits[n - 1] else (low, high)
            points += [(boundary - edge / 2, before), (boundary + edge / 2, after)]
    return " ".join(f"{time:.4e} {level:.4g}" for time, level in points)


def control_sources(codes, full, trims, parked):
    """DC sources for the static controls that the logic drives."""
    lines, vdd = [], "{vdd}"
    for tap in range(7):
        magnitude, negative = abs(codes[tap]), codes[tap] < 0
        for bit in range(5):
            lines.append(f"vcode{tap}_{bit} code{tap}_{bit} 0 {vdd if magnitude >> bit & 1 else 0}")
        lines.append(f"vsign{tap} sign{tap} 0 {vdd if negative else 0}")
        lines.append(f"vpark{tap} park{tap} 0 {vdd if tap in parked else 0}")
    for name, code in trims.items():
        for bit in range(6):
            lines.append(f"v{name}{bit} {name}{bit} 0 {vdd if (code & 0x3F) >> bit & 1 else 0}")
    lines.append(f"vfull full 0 {vdd if full else 0}")
    return "\n".join(lines)


def slice_ports():
    ports = ["padp", "padn", "ckinp", "ckinn", "iref", "full"]
    ports += [f"code{tap}_{bit}" for tap in range(7) for bit in range(5)]
    ports += [f"sign{tap}" for tap in range(7)] + [f"park{tap}" for tap in range(7)]
    ports += [f"{name}{bit}" for name in ("trime", "trimo", "trimx") for bit in range(6)]
    ports += [f"q{bit}" for bit in range(36)] + ["clk312", "vcc", "vdd", "gnd"]
    return ports


def deck(mode, header, netlist, folder, codes, trims, threshold_code, bits, clock_delay, parked=(), start=None):
    """The lane's ngspice deck as text: its operating point without the TSPC stages when start is None,
    else the transient from the node voltages in start."""
    setting = MODES[mode]
    stop = len(bits) * UI
    driver_p = bits_to_pwl(bits, 0.4, -0.4, UI, 25e-12 / 0.8)
    driver_n = bits_to_pwl(bits, -0.4, 0.4, UI, 25e-12 / 0.8)
    trims = dict(trims, trimx=threshold_code)
    digital_in = ["drst", "dclk"] + [f"dq{bit}" for bit in range(35, -1, -1)]
    digital_out = ["dwclk"] + [f"derr{bit}" for bit in range(7, -1, -1)] + [f"ddata{bit}" for bit in range(63, -1, -1)]
    ports = slice_ports()
    nodes = [{"vcc": "vcc_die", "vdd": "vdd_die", "gnd": "0"}.get(port, port) for port in ports]
    words = " ".join(f"q{bit}" for bit in range(35, -1, -1))
    tail = _op_tail() if start is None else f"""* DESERIALIZER
* The bridges and the cosim default to 1 ns of delay, so every one is set here.
vrst rst 0 pwl(0 0 {RESET_TIME:.4e} 0 {RESET_TIME + 10e-12:.4e} {{vdd}})
.model to_logic adc_bridge in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=1p fall_delay=1p
.model deserializer d_cosim simulation="ivlng" sim_args=["{folder}/rx_deserializer_cosim.vvp"] delay=10p
abridge [rst clk312 {words}] [{' '.join(digital_in)}] to_logic
adeserializer [{' '.join(digital_in)}] [{' '.join(digital_out)}] deserializer

* START
* Every node but those of the TSPC stages starts at the operating point found without them.
{_start_lines(start)}

.control
set num_threads=1
save v(xrx.latp) v(xrx.latn) v(xrx.ck0p) v(xrx.ck0n) v(vccx) v(vddx) i(vvccx) i(vvddx) v(padp) v(padn) v(xrx.clk312)
tran 1p {stop:.4e} 0 4p uic
let lat = v(xrx.latp) - v(xrx.latn)
let clock = v(xrx.ck0p) - v(xrx.ck0n)
let pad = v(padp) - v(padn)
let power = -v(vccx) * i(vvccx) - v(vddx) * i(vvddx)
wrdata {folder}/lane_wave.txt lat clock pad power v(xrx.clk312)
eprvcd {' '.join(digital_out)} > {folder}/lane_words.vcd
.endc"""
    return f"""* {mode}: receive slice on transistors, PRBS7 through the channel
.include {header}
.include {netlist}
.include {ROOT}/circuits/delay_line.spice
.include {folder}/rx_slice{'' if start else '_op'}.spice
.include {ROOT}/{setting['file']}

* PACKAGE AND RIPPLE
* 50 mVpp of 1 GHz ripple on VCC outside the package, 1 nH and 0.1 ohm into each rail
vvccx vccx_dc 0 dc {{vcc}}
vripple vccx vccx_dc sin(0 25m 1g)
lvcc vccx vcc_pkg 1n
rvcc vcc_pkg vcc_die 0.1
vvddx vddx 0 dc {{vdd}}
lvdd vddx vdd_pkg 1n
rvdd vdd_pkg vdd_die 0.1

* DRIVER
* 800 mVppd into 100 ohm, 25 ps edges (10 to 90%), DC coupled with its CM at the termination's
vdrvcm drvcm 0 dc {{vcc - 0.2}}
vdrvp drvp drvcm pwl({driver_p})
vdrvn drvn drvcm pwl({driver_n})
rdrvp drvp chp 50
rdrvn drvn chn 50
xchannel chp chn padp padn 0 {setting['channel']}

* CLOCK AND REFERENCE
* 5 GHz, 500 mVppd into 100 ohm, 25 ps edges, at one fixed phase
vckp ckp_src 0 pulse(-0.25 0.25 {clock_delay:.4e} 31.25p 31.25p 68.75p 200p)
vckn ckn_src 0 pulse(0.25 -0.25 {clock_delay:.4e} 31.25p 31.25p 68.75p 200p)
rckp ckp_src ckp_r 50
rckn ckn_src ckn_r 50
cckp ckp_r ckinp 10p
cckn ckn_r ckinn 10p
iref iref 0 dc 100u

* CONTROLS
{control_sources(codes, setting['full'], trims, parked)}

* RECEIVE SLICE
xrx {' '.join(nodes)} rx_slice

{tail}
.end
"""


def _start_lines(start):
    return "\n".join(f".ic v({name})={value:.6g}" for name, value in start.items())


def _op_tail():
    return """* OPERATING POINT
* The TSPC stages are left out here: under a static clock their storage nodes float and ngspice
* finds no DC solution. They start the transient from zero and settle within a few clock cycles.
.nodeset v(xrx.xdivide1.mp)={vcc} v(xrx.xdivide1.mn)={vcc-0.25} v(xrx.xdivide1.sp)={vcc} v(xrx.xdivide1.sn)={vcc-0.25}
.nodeset v(xrx.xdivide2.mp)={vcc} v(xrx.xdivide2.mn)={vcc-0.25} v(xrx.xdivide2.sp)={vcc} v(xrx.xdivide2.sn)={vcc-0.25}
.nodeset v(xrx.xcmosdivide.na)={vdd} v(xrx.xcmosdivide.nb)={vdd}
.nodeset v(xrx.xeven.mp)={vcc} v(xrx.xeven.mn)={vcc-0.25} v(xrx.xeven.sp)={vcc} v(xrx.xeven.sn)={vcc-0.25}
.nodeset v(xrx.xodd.mp)={vcc} v(xrx.xodd.mn)={vcc-0.25} v(xrx.xodd.sp)={vcc} v(xrx.xodd.sn)={vcc-0.25}
.nodeset v(xrx.xerror.mp)={vcc} v(xrx.xerror.mn)={vcc-0.25} v(xrx.xerror.sp)={vcc} v(xrx.xerror.sn)={vcc-0.25}
.option rshunt=1e9
* The clock is AC coupled, so a current across its input holds every latch in one state.
iclockhold ckinn ckinp dc 2.5m
.control
set num_threads=1
op
print all > operating_point.txt
.endc"""



# ANALYSIS

def words_from_vcd(path):
    """The (data, error) words in the order the logic delivered them, read at each word_clk falling edge."""
    changes = read_vcd(path)
    wanted = ["dwclk"] + [f"derr{bit}" for bit in range(8)] + [f"ddata{bit}" for bit in range(64)]
    if missing := [name for name in wanted if name not in changes]:
        raise MeasurementError(f"{path} lacks {', '.join(missing[:4])}")
    clock = changes["dwclk"]
    falls = [time for (time, value), (_, before) in zip(clock[1:], clock[:-1]) if value == "0" and before == "1"]
    words = []
    for time in falls:
        data = [value_at(changes[f"ddata{bit}"], [time])[0] for bit in range(64)]
        error = [value_at(changes[f"derr{bit}"], [time])[0] for bit in range(8)]
        if any(value not in "01" for value in data + error):
            raise MeasurementError(f"an unknown bit came out of the logic at {time * 1e9:.2f} ns")
        words.append((time, [int(value) for value in data], [int(value) for value in error]))
    return words


def rising_edges(times, volts):
    """Times at which a differential waveform crosses zero going up."""
    above = volts > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return times[index] - volts[index] * (times[index + 1] - times[index]) / (volts[index + 1] - volts[index])


def analyse(folder, bits, threshold):
    """The lane's figures from the waveform and word files."""
    wave = read_columns(Path(folder) / "lane_wave.txt", ["lat", "clock", "pad", "power"])
    words = words_from_vcd(Path(folder) / "lane_words.vcd")
    kept = [word for word in words if word[0] >= FIRST_WORD_TIME]
    if len(kept) < COMPARED_WORDS:
        raise MeasurementError(f"only {len(kept)} words came out after {FIRST_WORD_TIME * 1e9:g} ns, not {COMPARED_WORDS}")
    kept = kept[:COMPARED_WORDS]
    received = np.concatenate([data for _, data, _ in kept])
    pattern = prbs7(127)
    offset, errors = align(received, pattern)
    figures = {"prbs7_errors": errors, "prbs7_bits": received.size, "word_offset_bits": offset}

    # eye over the bits that the compared words carried
    times, lat = wave["time"], wave["lat"]
    start, stop = kept[0][0] - 20e-9, times[-1] - 0.3e-9
    start = max(start, 2e-9)
    found = eye(times, lat, bits, UI, start, stop, 3e-9)
    figures["eye_height_mv"] = found["height"] * 1e3
    figures["eye_width_ui"] = found["width"]
    figures["eye_delay_ps"] = found["delay"] * 1e12

    # error bits against the latch input at the error slicer's clock edges
    edges = rising_edges(times, wave["clock"])
    best = None
    for p0 in range(8):
        levels, flags = [], []
        for number, (_, data, error) in enumerate(kept):
            for j in range(8):
                sent = (offset + number * 64 + 8 * j + p0)
                centre = sent * UI + found["delay"]
                near = edges[np.abs(edges - centre) < UI / 2]
                if near.size != 1:
                    break
                levels.append(np.interp(near[0], times, lat))
                flags.append(error[j])
        if len(levels) != 8 * len(kept):
            continue
        match, judged = error_bit_match(levels, flags, threshold)
        if best is None or match > best[0]:
            best = (match, judged, p0)
    if best is None:
        raise MeasurementError("no pairing p0 puts every error bit on an even clock edge")
    figures["error_bit_match_pct"], figures["error_bits_judged"], figures["p0"] = best

    # energy over whole ripple periods
    last = np.floor((times[-1] - start) / 1e-9) * 1e-9 + start
    figures["energy_pj_per_bit"] = energy_per_bit(times, wave["power"], start, last, BIT_RATE) * 1e12
    figures["supply_power_mw"] = figures["energy_pj_per_bit"] * BIT_RATE * 1e-12 * 1e3
    return figures


# RUN

def simulate(folder, name, text):
    """Run one deck in the folder; any ngspice error stops the bench."""
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(folder / f"{name}.sp")], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    failures = [line for line in text.split("\n") if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|aborted", line)]
    if done.returncode or failures:
        sys.exit(f"ngspice failed (exit {done.returncode}): {'; '.join(failures[:3])}; see {log}")


def operating_point(path):
    """Node voltages from ngspice's 'print all' after an op."""
    if not path.is_file():
        sys.exit(f"lane: {path} is missing, so the operating point was not found")
    found = {}
    for line in path.read_text(errors="replace").split("\n"):
        match = re.match(r"\s*([\w.]+)\s*=\s*(\S+)\s*$", line)
        if match and "#" not in match[1]:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                sys.exit(f"lane: unreadable operating point line {line!r}")
    if len(found) < 1000 or "vcc_die" not in found:
        sys.exit(f"lane: {path} holds {len(found)} node voltages, too few for the slice")
    return found


def compile_logic(folder):
    subprocess.run(["iverilog", "-g2012", "-s", "rx_deserializer_cosim", "-o", str(Path(folder) / "rx_deserializer_cosim.vvp"),
                    str(ROOT / "rtl/rx_deserializer.sv"), str(ROOT / "benches/rx_deserializer_cosim.sv")], check=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/lane"))
    parser.add_argument("--bits", type=int, default=448)
    parser.add_argument("--clock-delay", type=float, default=CLOCK_DELAY)
    arguments = parser.parse_args()
    if not arguments.header or not arguments.netlist:
        sys.exit("lane.py needs the corner's model header and the cells' netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST)")
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder)

    bits = prbs7(arguments.bits)
    setting = MODES[arguments.mode]
    parked = () if setting["full"] else (0, 1, 3, 4, 5, 6)
    trims = {"trime": TRIM_EVEN, "trimo": TRIM_ODD}
    slice_text = (ROOT / "circuits/rx_slice.spice").read_text()
    (folder / "rx_slice.spice").write_text(slice_text)
    (folder / "rx_slice_op.spice").write_text("\n".join(line for line in slice_text.split("\n") if not line.startswith("xtspc")))
    common = (arguments.mode, arguments.header, arguments.netlist, folder, TAP_CODES, trims, ERROR_THRESHOLD_CODE, bits,
              arguments.clock_delay, parked)
    simulate(folder, "operating_point", deck(*common))
    start = operating_point(folder / "operating_point.txt")
    simulate(folder, "lane", deck(*common, start=start))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures = analyse(folder, bits, ERROR_THRESHOLD_CODE * ERROR_STEP)
    except MeasurementError as error:
        sys.exit(f"lane: {error}")
    figures["cpu_s_per_bit"] = (cpu.ru_utime + cpu.ru_stime) / len(bits)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
