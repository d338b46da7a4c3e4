"""The whole receive slice on transistors: PRBS7 through the channel and pads to the 64-bit word.

Run by signoff as a command bench (it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST) or by hand with
--header and --netlist. Prints the lane's figures as name = value lines.
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dorsaltaprx.measure import (MeasurementError, align, energy_per_bit, error_bit_match, eye, prbs7,  # noqa: E402
                                 read_columns, rising_edges, settled_words, words_from_vcd)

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

# POWER-UP
# The slice has no DC solution that ngspice finds, so the run starts from zero with ramped supplies.
# VCC ramps over one package resonance period; a faster ramp rings the die rail far above 2.5 V.
VCC_RAMP = 3.1e-9
VDD_RAMP = 3.8e-9
IREF_RAMP = 3.0e-9
CLOCK_START = 4.0e-9                   # a whole number of clock periods, so the phase is CLOCK_DELAY
HOLD_RELEASE = 10e-9                   # the die's VDD rings for several ns after its ramp
SETTLE = 20e-9                         # npn13G2 self-heating and the bias settle before the eye opens

# RUN LENGTH
COMPARED_WORDS = 4                     # 256 bits compared at the 64-bit output
RUN_BITS = 640                         # settle, latch to word, four words and one word of framing
RESET_TIME = 5e-9                      # the logic's reset, released once the clock tree runs
CLOCK_DELAY = 0e-12                    # phase of the bench's 5 GHz clock, one fixed value for every corner
LATENCY_RANGE = (5e-9, 5e-9 + 127 * UI)  # latch to word; one PRBS7 period wide, so the bit index is unique

MODES = {
    "lane": {"channel": "board_trace", "file": "channel/board_trace.spice", "full": True},
    "lane_short": {"channel": "board_trace_6db", "file": "channel/board_trace_6db.spice", "full": False},
}

WAVES = ["lat", "clock", "pad", "power", "clk312"]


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
    """Sources for the static controls that the logic drives, ramped up with VDD."""
    high = f"pwl(0 0 {VDD_RAMP:.4e} {{vdd}})"
    lines = []
    for tap in range(7):
        magnitude, negative = abs(codes[tap]), codes[tap] < 0
        for bit in range(5):
            lines.append(f"vcode{tap}_{bit} code{tap}_{bit} 0 {high if magnitude >> bit & 1 else 0}")
        lines.append(f"vsign{tap} sign{tap} 0 {high if negative else 0}")
        lines.append(f"vpark{tap} park{tap} 0 {high if tap in parked else 0}")
    for name, code in trims.items():
        for bit in range(6):
            lines.append(f"v{name}{bit} {name}{bit} 0 {high if (code & 0x3F) >> bit & 1 else 0}")
    lines.append(f"vfull full 0 {high if full else 0}")
    return "\n".join(lines)


def slice_ports():
    ports = ["padp", "padn", "ckinp", "ckinn", "iref", "full"]
    ports += [f"code{tap}_{bit}" for tap in range(7) for bit in range(5)]
    ports += [f"sign{tap}" for tap in range(7)] + [f"park{tap}" for tap in range(7)]
    ports += [f"{name}{bit}" for name in ("trime", "trimo", "trimx") for bit in range(6)]
    ports += [f"q{bit}" for bit in range(36)] + ["clk312", "vcc", "vdd", "gnd"]
    return ports


def deck(mode, header, netlist, codes, trims, threshold_code, bits, clock_delay, reference_vsg, parked=()):
    """The lane's ngspice deck as text. File names are relative to the run folder."""
    setting = MODES[mode]
    stop = len(bits) * UI
    driver_p = bits_to_pwl(bits, 0.4, -0.4, UI, 25e-12 / 0.8)
    driver_n = bits_to_pwl(bits, -0.4, 0.4, UI, 25e-12 / 0.8)
    trims = dict(trims, trimx=threshold_code)
    digital_in = ["drst", "dclk"] + [f"dq{bit}" for bit in range(35, -1, -1)]
    digital_out = ["dwclk"] + [f"derr{bit}" for bit in range(7, -1, -1)] + [f"ddata{bit}" for bit in range(63, -1, -1)]
    ports = slice_ports()
    nodes = [{"vcc": "vcc_die", "vdd": "vdd_die", "gnd": "0"}.get(port, port) for port in ports]
    groups = " ".join(f"q{bit}" for bit in range(35, -1, -1))
    clock = CLOCK_START + clock_delay
    return f"""* {mode}: receive slice on transistors, PRBS7 through the channel
.include {header}
.include {netlist}
.include {ROOT}/circuits/delay_line.spice
.include {ROOT}/circuits/rx_slice.spice
.include {ROOT}/{setting['file']}

* PACKAGE AND RIPPLE
* 50 mVpp of 1 GHz ripple on VCC outside the package, 1 nH and 0.1 ohm into each rail
vvccx vccx_dc 0 pwl(0 0 {VCC_RAMP:.4e} {{vcc}})
vripple vccx vccx_dc sin(0 25m 1g)
lvcc vccx vcc_pkg 1n
rvcc vcc_pkg vcc_die 0.1
vvddx vddx 0 pwl(0 0 {VDD_RAMP:.4e} {{vdd}})
lvdd vddx vdd_pkg 1n
rvdd vdd_pkg vdd_die 0.1

* DRIVER
* 800 mVppd into 100 ohm, 25 ps edges (10 to 90%), DC coupled with its CM at the termination's
vdrvcm drvcm 0 pwl(0 0 {VCC_RAMP:.4e} {{vcc - 0.2}})
vdrvp drvp drvcm pwl({driver_p})
vdrvn drvn drvcm pwl({driver_n})
rdrvp drvp chp 50
rdrvn drvn chn 50
xchannel chp chn padp padn 0 {setting['channel']}

* CLOCK AND REFERENCE
* 5 GHz, 500 mVppd into 100 ohm, 25 ps edges, at one fixed phase. The source is DC coupled at the
* clock_buffer's own input CM, so no coupling capacitor has to charge after power-up.
vckcm ckcm_src 0 pwl(0 0 {VCC_RAMP:.4e} {{0.92 * vcc}})
vckp ckp_src ckcm_src pulse(-0.25 0.25 {clock:.4e} 31.25p 31.25p 68.75p 200p)
vckn ckn_src ckcm_src pulse(0.25 -0.25 {clock:.4e} 31.25p 31.25p 68.75p 200p)
rckp ckp_src ckinp 50
rckn ckn_src ckinn 50
iref iref 0 pwl(0 0 {IREF_RAMP:.4e} 100u)

* START AID
* The bias mirrors' gate line carries about 175 pF, which 100 uA would take about a microsecond to
* pull down. The bench holds the reference pin at its own level below the die's VDD, taken from the
* bias block's operating point at this corner, and lets go once the rail has stopped ringing. Let go
* during the ring, the line keeps the error and the mirrors run about 20% low for over 100 ns.
.model start_switch sw vt=0.5 vh=0 ron=0.1 roff=1e12
vstart start 0 pwl(0 1 {HOLD_RELEASE - 10e-12:.4e} 1 {HOLD_RELEASE:.4e} 0)
vreference vdd_die reference pwl(0 0 {VDD_RAMP:.4e} {reference_vsg:.6f})
sreference iref reference start 0 start_switch on

* CONTROLS
{control_sources(codes, setting['full'], trims, parked)}

* RECEIVE SLICE
xrx {' '.join(nodes)} rx_slice

* DESERIALIZER
* The bridges and the cosim default to 1 ns of delay, so every one is set here. A bridge with
* in_low below in_high passes a slow edge through X, so both thresholds sit at half of vdd.
vrst rst 0 pwl(0 0 {RESET_TIME:.4e} 0 {RESET_TIME + 10e-12:.4e} {{vdd}})
.model to_logic adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1p fall_delay=1p
.model deserializer d_cosim simulation="ivlng" sim_args=["rx_deserializer_cosim.vvp"] delay=10p
abridge [rst clk312 {groups}] [{' '.join(digital_in)}] to_logic
adeserializer [{' '.join(digital_in)}] [{' '.join(digital_out)}] deserializer

.option klu
.control
set num_threads=1
save v(xrx.latp) v(xrx.latn) v(xrx.ck0p) v(xrx.ck0n) v(vccx) v(vddx) i(vvccx) i(vvddx) v(padp) v(padn) v(clk312)
tran 1p {stop:.4e} 0 4p uic
let lat = v(xrx.latp) - v(xrx.latn)
let clock = v(xrx.ck0p) - v(xrx.ck0n)
let pad = v(padp) - v(padn)
let power = -v(vccx) * i(vvccx) - v(vddx) * i(vvddx)
wrdata lane_wave.txt lat clock pad power v(clk312)
eprvcd {' '.join(digital_out)} > lane_words.vcd
eprvcd {' '.join(digital_in)} > lane_groups.vcd
.endc
.end
"""


# ANALYSIS

def analyse(folder, bits, threshold):
    """The lane's figures from the waveform and word files, and what could not be measured.

    The eye and the energy need only the waveforms, so they are measured even when the logic
    delivered no usable word.
    """
    wave = read_columns(Path(folder) / "lane_wave.txt", WAVES)
    times, lat = wave["time"], wave["lat"]
    figures, problems = {}, []

    # latch-input eye once the slice has settled
    found = eye(times, lat, bits, UI, SETTLE, times[-1] - 0.3e-9, 3e-9)
    figures["eye_height_mv"] = found["height"] * 1e3
    figures["eye_width_ui"] = found["width"]
    figures["eye_delay_ps"] = found["delay"] * 1e12

    # energy over whole ripple periods after the settle
    last = SETTLE + np.floor((times[-1] - SETTLE) / 1e-9) * 1e-9
    figures["energy_pj_per_bit"] = energy_per_bit(times, wave["power"], SETTLE, last, BIT_RATE) * 1e12
    figures["supply_power_mw"] = figures["energy_pj_per_bit"] * BIT_RATE * 1e-12 * 1e3

    # even clock edges against the eye centres
    edges = rising_edges(times, wave["clock"])
    centres = np.arange(bits.size) * UI + found["delay"]
    near = np.abs(edges[:, None] - centres[None, :]) < UI / 2
    sampled = {int(np.argmax(row)): edge for row, edge in zip(near, edges) if row.any()}
    settled = [index for index in sampled if SETTLE <= sampled[index]]
    if settled:
        figures["even_clock_from_eye_centre_ps"] = float(np.median([sampled[index] - centres[index] for index in settled])) * 1e12

    try:
        figures.update(compare_words(folder, bits, found["delay"], threshold, times, lat, sampled))
    except MeasurementError as error:
        problems.append(str(error))
    return figures, problems


def compare_words(folder, bits, delay, threshold, times, lat, sampled):
    """PRBS errors at the 64-bit output and the error bits against the latch input."""
    figures = {}
    words = words_from_vcd(Path(folder) / "lane_words.vcd")

    # words whose bits all passed the latch after the settle
    pattern = prbs7(127)
    kept = settled_words(words, pattern, delay, UI, SETTLE, LATENCY_RANGE)
    if len(kept) < COMPARED_WORDS:
        raise MeasurementError(f"only {len(kept)} words carry bits latched after {SETTLE * 1e9:g} ns, not {COMPARED_WORDS}")
    kept = kept[:COMPARED_WORDS]
    received = np.concatenate([word["data"] for word in kept])
    offset, errors = align(received, pattern)
    figures["prbs7_errors"] = errors
    figures["prbs7_bits"] = received.size
    figures["first_compared_bit"] = kept[0]["first_bit"]
    figures["word_latency_ns"] = (kept[0]["time"] - (kept[0]["first_bit"] * UI + delay)) * 1e9

    # error bits against the latch input at the error slicer's clock edges
    best = None
    for p0 in range(8):
        levels, flags = [], []
        for word in kept:
            for j in range(8):
                index = word["first_bit"] + 8 * j + p0
                if index not in sampled:
                    break
                levels.append(np.interp(sampled[index], times, lat))
                flags.append(word["error"][j])
        if len(levels) != 8 * len(kept):
            continue
        match, judged = error_bit_match(levels, flags, threshold)
        if best is None or match > best[0]:
            best = (match, judged, p0)
    if best is None:
        raise MeasurementError("no pairing p0 puts every error bit on an even clock edge")
    figures["error_bit_match_pct"], figures["error_bits_judged"], figures["p0"] = best
    return figures


# RUN

def reference_level(folder, header, netlist):
    """VDD less the bias reference pin, from the bias block's operating point into its blocks' diodes."""
    outputs = " ".join(f"out{n}" for n in range(31))
    loads = "\n".join(f"xqload{n} out{n} out{n} emitter{n} 0 npn13G2 Nx=1\nxrload{n} emitter{n} 0 0 rppd w=0.5u l=1.27u b=0"
                      for n in range(31))
    simulate(folder, "reference", f"""* bias reference level at the corner
.include {header}
.include {netlist}
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
iref iref 0 100u
xbias iref {outputs} vcm vcc vdd 0 bias
{loads}
.control
set num_threads=1
op
let vdd_less_reference = v(vdd) - v(iref)
print vdd_less_reference
.endc
.end
""")
    found = re.search(r"vdd_less_reference\s*=\s*(\S+)", (folder / "reference.log").read_text(errors="replace"))
    if not found:
        sys.exit(f"lane: the bias operating point printed no reference level; see {folder / 'reference.log'}")
    return float(found[1])


# d_cosim reports an Icarus model it cannot load this way, and the run then goes on without logic.
COSIM_FAILURES = r"Unable to open|cannot open|No such file"


def simulate(folder, name, text):
    """Run one deck in the folder; any ngspice error, or any sign that the logic did not run, stops the bench."""
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    failures = [line for line in text.split("\n")
                if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|aborted|" + COSIM_FAILURES, line)]
    if done.returncode or failures:
        sys.exit(f"ngspice failed (exit {done.returncode}): {'; '.join(failures[:3])}; see {log}")


def compile_logic(folder):
    iverilog = shutil.which("iverilog")
    if not iverilog:
        sys.exit("lane: iverilog is not installed, so the deserializer cannot run")
    subprocess.run([iverilog, "-g2012", "-s", "rx_deserializer_cosim", "-o", str(Path(folder) / "rx_deserializer_cosim.vvp"),
                    str(ROOT / "rtl/rx_deserializer.sv"), str(ROOT / "benches/rx_deserializer_cosim.sv")], check=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/lane"))
    parser.add_argument("--bits", type=int, default=RUN_BITS)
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
    header, netlist = Path(arguments.header).resolve(), Path(arguments.netlist).resolve()
    reference_vsg = reference_level(folder, header, netlist)
    simulate(folder, "lane", deck(arguments.mode, header, netlist, TAP_CODES, trims, ERROR_THRESHOLD_CODE, bits,
                                  arguments.clock_delay, reference_vsg, parked))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures, problems = analyse(folder, bits, ERROR_THRESHOLD_CODE * ERROR_STEP)
    except MeasurementError as error:
        sys.exit(f"lane: {error}")
    figures["cpu_s_per_bit"] = (cpu.ru_utime + cpu.ru_stime) / len(bits)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if problems:
        sys.exit(f"lane: {'; '.join(problems)}")


if __name__ == "__main__":
    main()
