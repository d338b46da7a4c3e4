import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dorsaltaprx.cpu import cpu_minutes  # noqa: E402
from flow.route import FlowError, logic_energy_pj_per_bit  # noqa: E402
from dorsaltaprx.measure import (MeasurementError, align, decisions_at, energy_per_bit, error_bit_match, eye,  # noqa: E402
                                 prbs7, read_columns, rising_edges, sample_offset, settled_words, words_from_vcd)

UI = 100e-12
BIT_RATE = 1 / UI

# HAND-SET CODES
# The codes that benches/tap_codes.py found at tt from each tap's pulse response through the channel
# (peak-distortion eye of 50 mVppd predicted), confirmed on this deck. Used only with --codes hand.
TAP_CODES = {0: -2, 1: -2, 2: 31, 3: -18, 4: 0, 5: -1, 6: 0}
TRIM_EVEN = 0
TRIM_ODD = 0
ERROR_THRESHOLD_CODE = 0
MAIN_TAP = 2
TAP_BITS = (5, 5, 5, 5, 6, 5, 5)       # tap 4, the 1 UI postcursor, has a sixth bit
ERROR_STEP = 5e-3                      # error slicer's nominal threshold step, V a code
TRAINING_WORDS = 20000                 # the specification's limit on training

# POWER-UP
# The slice has no DC solution that ngspice finds, so the run starts from zero with ramped supplies.
# VCC ramps over one package resonance period; a faster ramp rings the die rail far above 2.5 V.
VCC_RAMP = 3.1e-9
VDD_RAMP = 3.8e-9
IREF_RAMP = 3.0e-9
CLOCK_START = 4.0e-9                   # whole numbers of clock periods and bits, so CLOCK_DELAY sets the phase
# The tap DAC's lines are within 1 mV of their final levels 17.0 ns after the ramps start at slow and
# 18.1 ns at tt, the sref line (array_start), so every figure is read from 18 ns.
SETTLE_BITS = 180
SETTLE = SETTLE_BITS * UI

# SOURCE EDGES
# Every corner of a pulse or PWL source is a breakpoint, after which ngspice cuts the step to a tenth
# and takes about three more points. The clock and the driver are therefore behavioural sources with
# the same edges, which register no breakpoint.
CLOCK_SHARPNESS = 2.8406

# RUN LENGTH
# The compared words begin at the first word boundary after the settle, up to 64 bits later. A word
# leaves the deserializer within LATENCY_RANGE of its first bit reaching the latch (16.1 ns at tt in the
# first lane that delivered words), so the run ends one latency past the last compared word's first
# bit. The channel's delay drops out of the sum.
COMPARED_WORDS = 4                     # 256 bits compared at the 64-bit output
FRAMING_BITS = 64
LATENCY_LOW_BITS = 50
LATENCY_RANGE = (LATENCY_LOW_BITS * UI, (LATENCY_LOW_BITS + 127) * UI)  # one PRBS7 period wide, so the bit index is unique
RUN_BITS = SETTLE_BITS + FRAMING_BITS + 64 * (COMPARED_WORDS - 1) + LATENCY_LOW_BITS + 127
RESET_TIME = 5e-9                      # the logic's reset, released once the clock tree runs
# The bench's 5 GHz clock at every corner: the wave's delay, after which its rising differential zero
# crossing comes 15.6 ps later, 55.6 ps after a bit boundary of the driver. It centres the sampling
# offset over the corners.
CLOCK_DELAY = 40e-12

MODES = {
    "lane": {"channel": "board_trace", "file": "channel/board_trace.spice", "full": True},
    "lane_short": {"channel": "board_trace_6db", "file": "channel/board_trace_6db.spice", "full": False},
}

WAVES = ["lat", "clock", "pad", "power", "clk312", "even"]


# DECK

def bits_to_pwl(bits, high, low, ui, edge, start=0.0):
    """PWL points of an NRZ source with linear edges centred on the bit boundaries, comma separated."""
    points = [(0.0, high if bits[0] else low)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            boundary = start + n * ui
            before, after = (high, low) if bits[n - 1] else (low, high)
            points += [(boundary - edge / 2, before), (boundary + edge / 2, after)]
    # a behavioural pwl() carries its last slope on past the last point
    points.append((start + (len(bits) + 1) * ui, high if bits[-1] else low))
    return ", ".join(f"{time:.4e}, {level:.4g}" for time, level in points)


def clock_wave(sign, start):
    """A 5 GHz clock of 500 mVppd as a behavioural expression, low until start.

    The tanh of a sine gives 25 ps edges (10 to 90%) with the rising crossing 15.6 ps after start,
    as a pulse source with 31.25 ps ramps would.
    """
    phase = start - 34.375e-12
    shape = f"0.25 * tanh({CLOCK_SHARPNESS} * sin({2 * np.pi * 5e9:.10e} * (time - {phase:.6e}) - {np.pi / 2:.10f})) / tanh({CLOCK_SHARPNESS})"
    return f"v = {sign}(time < {phase:.6e} ? -0.25 : {shape})"


def control_sources(codes):
    """Sources for the static controls that the logic drives, ramped up with VDD."""
    high = f"pwl(0 0 {VDD_RAMP:.4e} {{vdd}})"
    lines = []
    for tap in range(7):
        magnitude, negative = abs(codes.taps[tap]), codes.taps[tap] < 0
        for bit in range(TAP_BITS[tap]):
            lines.append(f"vcode{tap}_{bit} code{tap}_{bit} 0 {high if magnitude >> bit & 1 else 0}")
        lines.append(f"vsign{tap} sign{tap} 0 {high if negative else 0}")
        lines.append(f"vpark{tap} park{tap} 0 {high if codes.parked[tap] else 0}")
    trims = {"trime": codes.trim_even, "trimo": codes.trim_odd, "trimx": codes.trim_error}
    for name, code in trims.items():
        for bit in range(6):
            lines.append(f"v{name}{bit} {name}{bit} 0 {high if (code & 0x3F) >> bit & 1 else 0}")
    lines.append(f"vfull full 0 {high if codes.full else 0}")
    return "\n".join(lines)


def slice_ports():
    ports = ["padp", "padn", "ckinp", "ckinn", "iref", "full"]
    ports += [f"code{tap}_{bit}" for tap in range(7) for bit in range(TAP_BITS[tap])]
    ports += [f"sign{tap}" for tap in range(7)] + [f"park{tap}" for tap in range(7)]
    ports += [f"{name}{bit}" for name in ("trime", "trimo", "trimx") for bit in range(6)]
    ports += [f"q{bit}" for bit in range(36)] + ["clk312", "vcc_die", "vdd_die", "gnd"]
    return ports


def deck(mode, header, netlist, codes, bits, clock_delay):
    """The lane's ngspice deck as text. File names are relative to the run folder."""
    setting = MODES[mode]
    # The run ends half a step past the last bit. With trtol at 7 the steps sit on the 4 ps limit, and
    # a stop time on that grid left a last step of 5e-24 s that did not converge.
    stop = len(bits) * UI + 2e-12
    driver_p = bits_to_pwl(bits, 0.4, -0.4, UI, 25e-12 / 0.8)
    driver_n = bits_to_pwl(bits, -0.4, 0.4, UI, 25e-12 / 0.8)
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
bdrvp drvp drvcm v = pwl(time, {driver_p})
bdrvn drvn drvcm v = pwl(time, {driver_n})
rdrvp drvp chp 50
rdrvn drvn chn 50
xchannel chp chn padp padn 0 {setting['channel']}

* CLOCK AND REFERENCE
* 5 GHz, 500 mVppd into the clock replica's 100 ohm termination, 25 ps edges, at one fixed phase. The
* source is DC coupled at the termination's own CM (0.92 VCC), so no current flows in its CM path.
vckcm ckcm_src 0 pwl(0 0 {VCC_RAMP:.4e} {{0.92 * vcc}})
bckp ckp_src ckcm_src {clock_wave("", clock)}
bckn ckn_src ckcm_src {clock_wave("-", clock)}
rckp ckp_src ckinp 50
rckn ckn_src ckinn 50
iref iref 0 pwl(0 0 {IREF_RAMP:.4e} 100u)

* CONTROLS
{control_sources(codes)}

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
* ngspice cuts trtol to 1 in a deck with XSPICE devices. The 4 ps step limit already bounds the
* step, so trtol is held at its default of 7 to avoid rejected time points that change no figure.
set xtrtol=7
save v(xrx.latp) v(xrx.latn) v(xrx.ck0p) v(xrx.ck0n) v(xrx.evenp) v(xrx.evenn) v(vccx) v(vddx) i(vvccx) i(vvddx) v(padp) v(padn) v(clk312)
tran 1p {stop:.6e} 0 4p uic
rusage all
let lat = v(xrx.latp) - v(xrx.latn)
let clock = v(xrx.ck0p) - v(xrx.ck0n)
let pad = v(padp) - v(padn)
let power = -v(vccx) * i(vvccx) - v(vddx) * i(vvddx)
let even = v(xrx.evenp) - v(xrx.evenn)
wrdata lane_wave.txt lat clock pad power v(clk312) even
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

    # even slicer's sampling point against the centre of the bits it decides
    edges = rising_edges(times, wave["clock"])
    edges = edges[edges < times[-1] - UI]
    sampled = None
    try:
        decided = decisions_at(times, wave["even"], edges, UI)
        found_even = sample_offset(times, lat, bits, UI, edges, decided, SETTLE, times[-1] - 0.3e-9, 3e-9)
        figures["clock_edge_offset_ps"] = found_even["offset"] * 1e12
        figures["even_decision_match_pct"] = found_even["agreement"] * 100
        settled = edges[edges >= SETTLE]
        sampled = {found_even["first"] + 2 * n: edge for n, edge in enumerate(settled)}
    except MeasurementError as error:
        problems.append(f"sampling point: {error}")

    try:
        compare_words(folder, bits, found["delay"], threshold, times, lat, sampled, figures)
    except MeasurementError as error:
        problems.append(str(error))
    return figures, problems


def compare_words(folder, bits, delay, threshold, times, lat, sampled, figures):
    """PRBS errors at the 64-bit output, then the error bits against the latch input, into figures.

    sampled maps each bit that the even slicer decided to its clock edge; without it the error bits
    cannot be paired and are not judged.
    """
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
    if sampled is None:
        raise MeasurementError("the error bits are not judged, because the even slicer's decisions were not found")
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


# RUN

def subcircuit_ports(path, name):
    """Port names of one subcircuit in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
    found = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)", text, re.M | re.I)
    if not found:
        sys.exit(f"lane: {path} holds no subcircuit {name}")
    return [port for port in found[1].split() if "=" not in port]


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


# CODES

def hand_codes(full):
    """The hand-set codes, in the fields of the link model's Codes."""
    taps = [TAP_CODES[tap] if full or tap == MAIN_TAP else 0 for tap in range(7)]
    return SimpleNamespace(taps=taps, parked=[not full and tap != MAIN_TAP for tap in range(7)], full=full,
                           trim_even=TRIM_EVEN, trim_odd=TRIM_ODD, trim_error=ERROR_THRESHOLD_CODE, clock_trim=0)


def trained_codes(mode, header, netlist, folder, corner):
    """Codes that the logic found on the model at this corner, with the model's own figures.

    Nothing falls back to the hand-set codes here: a missing model or harness, or training that does
    not converge, stops the bench.
    """
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import linkmodel
        import training
    except ImportError as error:
        sys.exit(f"lane: the link model or the training harness is missing ({error}); --codes hand runs the hand-set codes")

    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    figures = linkmodel.characterise(str(header), str(netlist), str(model_folder), corner)
    figures = mode_figures(MODES[mode], header, netlist, folder / "mode_runs", figures)
    figures_path = folder / "model_figures.json"
    figures_path.write_text(json.dumps(figures, indent=1))

    result = training.train(str(figures_path), mode="full" if MODES[mode]["full"] else "short",
                            max_words=TRAINING_WORDS, seed=1, folder=str(folder / "training"))
    status = result.get("status", {})
    if result.get("train_words") is None:
        raised = ", ".join(name for name, value in status.items() if value) or "none"
        sys.exit(f"lane: training on the {corner} model did not converge within {TRAINING_WORDS} words (status bits set: {raised})")
    codes = result["codes"]

    link = linkmodel.Link(figures, seed=1)
    predicted = link.eye(codes)
    model = {"train_words": result["train_words"], "model_eye_height_mv": predicted["height_mv"],
             "model_eye_width_ui": predicted["width_ui"],
             "error_threshold_mv": link.threshold("error", codes.trim_error) * 1e3}
    if "sample_from_centre_ps" in predicted:
        model["model_sample_offset_ps"] = predicted["sample_from_centre_ps"]

    model["latch_sampling_delay_ps"] = latch_sampling_delay(figures["clock"]) * 1e12
    return codes, model


def latch_sampling_delay(clock):
    """The even latch's sampling instant less its clock pin's rising crossing, within half a period.

    The latch holds what its tracking stage shows, which lags the pin, so it samples a little before
    its clock pin crosses. The clock-path block run at the same corner finds that instant with a vernier.
    """
    period = 2 * UI
    return (clock["even"]["offset_s"] - clock["clock_buffer_delay_s"] + period / 2) % period - period / 2


# THE MODE'S OWN CHANNEL
# The block runs drive the front end through the board trace with every delay cell on. A mode with
# another channel or with cells 3 to 6 off runs the channel and the main tap's AC run again in its
# own setting, and the model takes the channel, the pad response and the main tap's path from them.
# The static sweeps, the slicers, the clock path and the noise stay those of the block runs.
BLOCK_CHANNEL = "board_trace"


def channel_deck(header, setting, points, top):
    return f"""* {setting['channel']}: S21 between 50 ohm terminations
.include {header}
.include {ROOT}/{setting['file']}
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50
xline inp inn outp outn 0 {setting['channel']}
rlp outp 0 50
rln outn 0 50
.control
set num_threads=1
save v(outp) v(outn)
ac lin {points} 0 {top:g}
let s21 = 2 * (v(outp) - v(outn))
wrdata channel_s21.txt s21
.endc
.end
"""


def front_deck(text, setting):
    """The block runs' front-end deck with the mode's channel and full pin in place of their own."""
    text, channels = re.subn(rf"\b{BLOCK_CHANNEL}\b", setting["channel"], text)
    level = "{vdd}" if setting["full"] else "0"
    text, pins = re.subn(r"^vfull full 0 \{vdd\}$", f"vfull full 0 {level}", text, flags=re.M)
    if channels != 2 or pins != 1:
        sys.exit(f"lane: the front-end deck names {BLOCK_CHANNEL} {channels} times (2 expected) and sets the full pin "
                 f"{pins} times (1 expected), so it cannot be moved to {setting['channel']}")
    return text


def main_path(figures, f, s21, main, check_hz, tolerance):
    """The block figures with the channel and the main tap's path from runs in the mode's own setting.

    main holds the AC responses of the main tap's run by node. Its gain at check_hz must agree with
    the static sweep's, as the block runs require of every tap. The real part is compared, so a run
    of the wrong sign fails too.
    """
    from linkmodel.spectra import bulk_delay

    if not np.allclose(f, figures["channel"]["f_hz"]):
        raise MeasurementError("the mode's runs used another frequency grid than the block runs")
    check = int(np.argmin(np.abs(f - check_hz)))
    seen, static = (main["sum"][check] / main[f"x{MAIN_TAP}"][check]).real, figures["front"]["dc"]["taps"][MAIN_TAP]
    if not abs(seen - static) <= tolerance * abs(static):
        raise MeasurementError(f"the main tap's AC run gives a gain of {seen:.3f} at {f[check] / 1e9:g} GHz against "
                               f"{static:.3f} from the static sweep")

    def packed(values):
        return {"re": np.real(values).tolist(), "im": np.imag(values).tolist()}

    changed = json.loads(json.dumps(figures))
    changed["channel"] = {"f_hz": np.asarray(f, float).tolist(), "s21": packed(s21), "delay_s": float(bulk_delay(f, s21))}
    front = changed["front"]
    front["pad"] = packed(main["pad"])
    front["termination"] = packed(main["x0"] / main["pad"])
    for k in range(1, MAIN_TAP + 1):
        front["cells"][k - 1] = packed(main[f"x{k}"] / main[f"x{k - 1}"])
    front["taps"][MAIN_TAP] = packed(main["sum"] / main[f"x{MAIN_TAP}"])
    front["sum_buffer"] = packed(main["lat"] / main["sum"])
    return changed


def mode_figures(setting, header, netlist, folder, figures):
    """The block figures for the mode's channel and full pin; those of the block runs where they match."""
    if setting["channel"] == BLOCK_CHANNEL and setting["full"]:
        return figures
    from linkmodel import blocks

    folder.mkdir(parents=True, exist_ok=True)
    blocks.spice_init(folder)
    points = int(round(blocks.TOP / blocks.STEP)) + 1
    try:
        blocks.simulate(folder, "channel", channel_deck(header, setting, points, blocks.TOP))
        f, (s21,) = blocks.read_table(folder / "channel_s21.txt", 1, complex_values=True)

        # main tap alone at full scale, every other tap parked
        name = f"front_ac_tap{MAIN_TAP}"
        values = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}
        vdd = blocks.header_values(header)["vdd"]
        decks = {(name, shunt): front_deck(blocks.fill("front_ac.sp", dict(values, SOLVER=f".option rshunt={shunt}",
                                                                        RUNS=blocks.ac_runs(vdd, [MAIN_TAP]))), setting)
                 for shunt in blocks.SHUNTS}
        _, shunt = blocks.shunted(folder, name, decks)
        f_main, columns = blocks.read_table(folder / f"ac_tap{MAIN_TAP}.txt", len(blocks.NODES), complex_values=True)
        if not np.allclose(f_main, f):
            raise MeasurementError("the channel and front-end runs used different frequency grids")
        changed = main_path(figures, f, s21, dict(zip(blocks.NODES, columns)), blocks.AC_CHECK_HZ, blocks.AC_CHECK_TOLERANCE)
    except (blocks.BlockError, MeasurementError) as error:
        sys.exit(f"lane: the {setting['channel']} runs: {error}")
    changed["solvers"][name] = f"default, rshunt {shunt}, {setting['channel']}, full pin {int(setting['full'])}"
    return changed


def check_codes(codes):
    """Refuses codes that the slice's pins cannot carry."""
    problems = []
    if len(codes.taps) != 7 or any(abs(int(code)) >= 1 << bits for code, bits in zip(codes.taps, TAP_BITS)):
        problems.append(f"tap codes {tuple(codes.taps)}")
    if len(codes.parked) != 7:
        problems.append(f"park flags {tuple(codes.parked)}")
    for name in ("trim_even", "trim_odd", "trim_error"):
        if not -32 <= int(getattr(codes, name)) <= 31:
            problems.append(f"{name} {getattr(codes, name)}")
    if not codes.full and [bool(flag) for flag in codes.parked] != [tap != MAIN_TAP for tap in range(7)]:
        problems.append(f"park flags {tuple(codes.parked)} in short reach, where every tap but tap {MAIN_TAP} parks")
    # The slice has no clock delay trim pin, so a code other than zero cannot be applied.
    if int(codes.clock_trim) != 0:
        problems.append(f"clock_trim {codes.clock_trim} on a slice with no clock trim")
    if problems:
        sys.exit(f"lane: codes out of range: {'; '.join(problems)}")


def code_figures(codes):
    figures = {f"tap{tap}_code": int(code) for tap, code in enumerate(codes.taps)}
    figures["taps_parked"] = int(sum(bool(flag) for flag in codes.parked))
    figures.update(trim_even_code=int(codes.trim_even), trim_odd_code=int(codes.trim_odd),
                   trim_error_code=int(codes.trim_error), clock_trim_code=int(codes.clock_trim))
    return figures


# RUN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--codes", choices=("trained", "hand"), default="trained")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/lane"))
    parser.add_argument("--bits", type=int, default=RUN_BITS)
    parser.add_argument("--clock-delay", type=float, default=CLOCK_DELAY)
    arguments = parser.parse_args()
    if not arguments.header or not arguments.netlist:
        sys.exit("lane.py needs the corner's model header and the cells' netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST)")
    if arguments.codes == "trained" and not arguments.corner:
        sys.exit("lane.py needs the corner's name to train on its model ($SIGNOFF_CORNER or --corner)")
    if subcircuit_ports(ROOT / "circuits/rx_slice.spice", "rx_slice") != slice_ports():
        sys.exit("lane: the ports of rx_slice differ from those the bench connects (slice_ports)")
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(arguments.header).resolve(), Path(arguments.netlist).resolve()
    full = MODES[arguments.mode]["full"]

    # The logic runs as RTL in the deck, so its share comes from the routed design's power report.
    try:
        logic_energy = logic_energy_pj_per_bit()
    except FlowError as error:
        sys.exit(f"lane: {error}")

    # codes
    model = {}
    if arguments.codes == "trained":
        codes, model = trained_codes(arguments.mode, header, netlist, folder, arguments.corner)
    else:
        codes = hand_codes(full)
    check_codes(codes)
    if bool(codes.full) != full:
        sys.exit(f"lane: codes for {'full' if codes.full else 'short-reach'} mode given to the {arguments.mode} run")
    model_cpu = sum(usage.ru_utime + usage.ru_stime
                    for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))

    # transistor lane
    compile_logic(folder)
    bits = prbs7(arguments.bits)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulate(folder, "lane", deck(arguments.mode, header, netlist, codes, bits, arguments.clock_delay))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # The error slicer's threshold at the latch input comes from its block run at this corner where
    # the model was built, and from the nominal step with the hand-set codes.
    threshold = model["error_threshold_mv"] * 1e-3 if model else codes.trim_error * ERROR_STEP
    try:
        figures, problems = analyse(folder, bits, threshold)
    except MeasurementError as error:
        sys.exit(f"lane: {error}")
    figures["slice_energy_pj_per_bit"] = figures["energy_pj_per_bit"]
    figures["logic_energy_pj_per_bit"] = logic_energy
    figures["energy_pj_per_bit"] += logic_energy
    figures["cpu_s_per_bit"] = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / len(bits)
    figures.update(code_figures(codes))
    if model:
        figures.update(model)
        figures["model_cpu_s"] = model_cpu
        if "clock_edge_offset_ps" in figures:
            figures["sample_offset_ps"] = figures["clock_edge_offset_ps"] + model["latch_sampling_delay_ps"]
        if figures["eye_height_mv"] > 0:
            figures["model_eye_error_pct"] = 100 * abs(model["model_eye_height_mv"] - figures["eye_height_mv"]) / figures["eye_height_mv"]
        else:
            problems.append("the transistor eye is closed, so the model's eye cannot be compared with it")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    if problems:
        sys.exit(f"lane: {'; '.join(problems)}")


if __name__ == "__main__":
    main()
