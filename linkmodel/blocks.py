import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dorsaltaprx.lane_settings import lane_setting

from .spectra import ModelError, bulk_delay, pulse_response, slope_at_zero

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "blocks"

UI = 100e-12
EDGE = 31.25e-12                       # lane driver edge, 0 to 100%
DRIVER_SWING = 0.8                     # lane driver EMF, V differential peak
STEP = 50e6                            # AC grid, so a pulse response spans 20 ns
TOP = 30e9
PATCH = 150e6                          # AC is joined to the DC value below this
SWEEP = (-1.2, 1.2, 0.2)               # driver EMF of the large-signal sweeps, V
SMALL = 0.1                            # driver EMF of the slope sweeps, V
MAIN = 2
TRIMS = (-32, 0, 31)
CLOCK_START = 0.4e-9                   # whole clock periods, as in the lane
CLOCK_CROSSING = 15.625e-12            # rising EMF crossing after the pulse start
VERNIER_SLIP = 4e-12                   # data edges move this much against the clock each period
VERNIER_AMPLITUDE = 0.010
RAMP_AMPLITUDE = 0.025
CLOCK_STOP = 7.3e-9                    # the data edges pass every phase of a bit after the settle
READ_DELAY = 150e-12                   # slicer output read after its own clock edge
CI_CORES = 8
HEAVY_BENCHES = 7                      # lanes and model benches at three corners, and the logic bench
MOST_WORKERS = 3                       # block runs of one bench at once while cores stand idle
IDLE_CHECK = 10.0                      # s between looks for an idle core
EXTRA_AFTER = 60.0                     # s, so that every bench of a signoff run has started
TAP_BITS = (5, 5, 5, 5, 6, 5, 5)       # tap 4, the 1 UI postcursor, has a sixth bit
TOP_CODES = tuple((1 << bits) - 1 for bits in TAP_BITS)
COARSE_STEP = 0.005                    # slicer threshold search, V

# Ports as the decks connect them. A block whose port list has changed must fail here rather than
# be connected by position to the wrong nets.
PORTS = {
    "rx_termination": "padp padn x0p x0n vcm vcc gnd",
    "delay_cell": "inp inn outp outn ibias en vcc vdd gnd",
    "tap_dac": " ".join([f"code{k}_{b}" for k in range(7) for b in range(TAP_BITS[k])] + [f"sign{k}" for k in range(7)]
                        + [f"park{k}" for k in range(7)] + ["ibias"]
                        + [f"{name}" for k in range(7) for name in [f"tb{k}_{b}" for b in range(TAP_BITS[k])] + [f"sgn{k}"]]
                        + ["sref", "fbias", "vtrickle", "vcas", "vcc", "vdd", "gnd"]),
    "tap_array": " ".join([f"x{k}{side}" for k in range(7) for side in "pn"]
                          + [f"{name}" for k in range(7) for name in [f"tb{k}_{b}" for b in range(TAP_BITS[k])] + [f"sgn{k}"]]
                          + ["sref", "fbias", "vtrickle", "vcas"] + [f"park{k}" for k in range(7)]
                          + ["sump", "sumn", "vcc", "vdd", "gnd"]),
    "sum_buffer": "sump sumn outp outn ibias vcc gnd",
    "slicer": "inp inn ckp ckn outp outn trim0 trim1 trim2 trim3 trim4 trim5 ibias vcc vdd gnd",
    "clock_replica": "ckinp ckinn outp outn ibias vcc gnd",
    "clock_limiter": "inp inn outp outn ibias vcc gnd",
    "clock_buffer": "ckinp ckinn ck0p ck0n ck1p ck1n ck2p ck2n ibias vcc gnd",
    "divider": "ckp ckn ip in qp qn ibias vcc gnd",
    "demux12": "dp dn ckp ckn q0p q0n q1p q1n ibias vcc gnd",
    "error_decimator": "ep en ckp ckn outp outn ibias vcc gnd",
    "bias": ("iref ib_dl1 ib_dl2 ib_dl3 ib_dl4 ib_dl5 ib_dl6 ib_dac ib_sum ib_sle ib_slo ib_slx ib_ckb ib_div1 ib_div2 ib_dm1 ib_dm2 "
             "ib_dm3 ib_dm4 ib_dm5 ib_dm6 ib_dec ib_cc0 ib_cc1 ib_cc2 ib_cc3 ib_cc4 ib_cc5 ib_cc6 ib_cc7 ib_cc8 ib_cc9 ib_rep ib_lim "
             "vcm vcc vdd gnd"),
}



class BlockError(ModelError):
    """A block run that failed, or a figure that could not be read from it."""


# HEADER AND NETLIST

def corner_header(name, path):
    """Write the model header of a corner of the locked table, for a run that has none of its own."""
    table = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in table.get("corner", [])}
    if name not in corners:
        raise BlockError(f"no corner {name!r} in the locked table; it holds {', '.join(corners)}")
    corner = corners[name]
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f"* {name}",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{res}",
             f".lib {models}/cornerCAP.lib cap_{cap}",
             f".lib {models}/cornerHBT.lib hbt_{hbt}",
             f".lib {models}/cornerDIO.lib dio_{process}",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1 reltol=1e-3",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def header_values(header):
    text = Path(header).read_text()
    values = {}
    for key in ("vdd", "vcc"):
        found = re.search(rf"^\.param\s+.*\b{key}\s*=\s*([0-9.eE+-]+)", text, re.M)
        if not found:
            raise BlockError(f"{header} sets no .param {key}")
        values[key] = float(found[1])
    found = re.search(r"^\.temp\s+(\S+)", text, re.M)
    values["temp"] = float(found[1]) if found else 27.0
    return values


def subcircuit_ports(netlist):
    """{name: [ports]} of every .subckt in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    return ports


def check_ports(netlist):
    found = subcircuit_ports(netlist)
    problems = []
    for name, expected in PORTS.items():
        if name not in found:
            problems.append(f"{name} is not in the netlist")
        elif found[name] != expected.split():
            problems.append(f"{name} has ports {' '.join(found[name])}, the decks expect {expected}")
    if problems:
        raise BlockError("; ".join(problems))


def hand_netlist(path, cells):
    """The cells' schematics in one file, as signoff would give them, for a run by hand."""
    parts = []
    for cell in cells:
        source = ROOT / "circuits" / f"{cell}.spice"
        if not source.is_file():
            raise BlockError(f"no schematic {source}")
        parts.append(source.read_text())
    Path(path).write_text("\n".join(parts))
    return Path(path)


# RUNS

def spice_init(folder):
    """A .spiceinit with the kit's compiled models for a run by hand; signoff loads them itself."""
    init = Path(folder) / ".spiceinit"
    if init.exists() or os.environ.get("SPICE_USERINIT_DIR"):
        return
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    init.write_text("\n".join(lines) + "\n")


def fill(deck, values):
    text = (DECKS / deck).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BlockError(f"{deck}: placeholders left unfilled: {', '.join(sorted(set(left)))}")
    return text


# "Transient op started" fails a run too: ngspice's transient operating point can end on a state that
# is not the circuit's operating point and still report success (a 60 ns power-up gave tap 0 at
# fast a tenth of its gain), so a block run takes its operating point from the solver or not at all.
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|aborted|singular matrix|"
                     r"doAnalyses|simulation\(s\) aborted|no such vector|no such command|not found|"
                     r"is not a valid .* line, ignored|undefined parameter|unable to open|Transient op started", re.I | re.M)


TRANSIENT_OP = re.compile(r"Transient op started")
LOG_CHECK = 2.0                         # seconds between looks at a running deck's log


# KLU reports a singular matrix on some steps of gmin stepping and then goes on to converge. A run
# that may print it still fails on every other error, on a short sweep and on a missing table.
KLU_SINGULAR = re.compile(r"Warning: singular matrix: +check node \S+")
# The rppd model's vmax warning can be cut in two by another message, and its second half then
# starts with the rest of an instance name such as xerror, which reads as an error.
VMAX_WARNING = re.compile(r"^\S*: WARNING: V\(\w+,\w+\) voltage is greater than specified by vmax\s*$")


def simulate(folder, name, text, allowed=None):
    """Run one deck in the folder; any ngspice error fails the block run, except what allowed matches."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        run = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
        # A transient operating point, once started, can run for many CPU minutes and is refused
        # anyway, so the run stops as soon as the log shows it.
        while run.poll() is None:
            try:
                run.wait(timeout=LOG_CHECK)
            except subprocess.TimeoutExpired:
                if TRANSIENT_OP.search(log.read_text(errors="replace")):
                    run.kill()
                    run.wait()
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines()
                if FAILURE.search(allowed.sub("", line) if allowed else line) and ".model" not in line
                and not VMAX_WARNING.match(line)]
    if run.returncode or failures:
        raise BlockError(f"{name}: ngspice failed (exit {run.returncode}): {'; '.join(failures[:3])}; see {log}")
    return log.read_text(errors="replace")


def read_table(path, vectors, complex_values=False):
    """Columns of a wrdata file: the scale, then each vector (complex: re and im after each scale)."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such file; its run wrote nothing")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BlockError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != width * vectors:
            raise BlockError(f"{path}:{number}: {len(row)} columns where {vectors} vectors make {width * vectors}")
        rows.append(row)
    if len(rows) < 2:
        raise BlockError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise BlockError(f"{path}: a value that is not finite")
    scale = data[:, 0]
    if complex_values:
        columns = [data[:, width * n + 1] + 1j * data[:, width * n + 2] for n in range(vectors)]
    else:
        columns = [data[:, width * n + 1] for n in range(vectors)]
    return scale, columns


def figure_values(text, names):
    """name = number lines printed by a run."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise BlockError(f"the run printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise BlockError(f"{name} is not a number: {match[1]}") from None
    return found


def packed(values):
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return {"re": values.real.tolist(), "im": values.imag.tolist()}
    return values.tolist()


def bits_of(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def pwl(points):
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in points)


# CHANNEL

def run_channel(folder, header):
    points = int(round(TOP / STEP)) + 1
    start = 0.2e-9
    pulse = [(0, 0), (start - EDGE / 2, 0), (start + EDGE / 2, 1), (start + UI - EDGE / 2, 1), (start + UI + EDGE / 2, 0)]
    stop = 6e-9
    simulate(folder, "channel", fill("channel.sp", {
        "HEADER": header, "ROOT": ROOT, "POINTS": points, "FMAX": f"{TOP:g}", "STOP": f"{stop:g}",
        "PULSE_P": pwl([(time, level / 2) for time, level in pulse]),
        "PULSE_N": pwl([(time, -level / 2) for time, level in pulse])}))
    f, (s21,) = read_table(Path(folder) / "channel_s21.txt", 1, complex_values=True)
    times, (transient,) = read_table(Path(folder) / "channel_pulse.txt", 1)

    # S21 pulse against the transient pulse, both with the bulk delay taken out
    delay = bulk_delay(f, s21)
    t, from_s21 = pulse_response(f, s21 * np.exp(2j * np.pi * f * delay), UI, EDGE, 1e-12, 20e-9)
    check = np.arange(-0.3e-9, 3e-9, 1e-12)
    expected = np.interp(check + delay + start, times, transient)
    predicted = np.interp(check % 20e-9, t, from_s21)
    difference = predicted - expected
    return {"f_hz": f.tolist(), "s21": packed(s21), "delay_s": float(delay),
            "pulse_peak": float(from_s21.max()),
            "pulse_difference_rms": float(np.sqrt(np.mean(difference ** 2))),
            "pulse_difference_max": float(np.abs(difference).max())}


# FRONT END

class Controls:
    """alter lines that set the tap codes, written only where a source changes."""

    def __init__(self, vdd):
        self.vdd, self.lines, self.state = vdd, [], {}
        for tap in range(7):
            self.state.update({f"vpark{tap}": vdd, f"vsign{tap}": 0.0})
            self.state.update({f"vcode{tap}_{bit}": 0.0 for bit in range(TAP_BITS[tap])})

    def source(self, name, value):
        if self.state.get(name) != value:
            self.lines.append(f"alter {name} dc={value}")
            self.state[name] = value

    def tap(self, tap, code, sign=0, park=0):
        for bit, level in enumerate(bits_of(code, TAP_BITS[tap])):
            self.source(f"vcode{tap}_{bit}", self.vdd * level)
        self.source(f"vsign{tap}", self.vdd * sign)
        self.source(f"vpark{tap}", self.vdd * park)

    def alone(self, tap, code, sign=0):
        for other in range(7):
            if other == tap:
                self.tap(other, code, sign, 0)
            else:
                self.tap(other, 0, 0, 1)


NODES = ["pad"] + [f"x{k}" for k in range(7)] + ["sum", "lat"]


def vectors():
    return " ".join(f"v({node}p)-v({node}n)" if node != "pad" else "v(padp)-v(padn)" for node in NODES)


# The AC, noise and clock-path runs find their operating points by gmin stepping on the default
# solver, with a conductance from every node to ground (rshunt). Without it, gmin and source stepping
# found no point at fast and 0 C for some taps alone, nor at tt for tap 6 after other taps in the same
# run, and the deck with two slicers in place of three solved where the three did not, so the three
# slicers' nodes that only off devices touch leave the solver on a knife edge. Which shunt solves is
# not the same from tap to tap: at fast, 10 nS solved taps 0 and 2 to 6 and missed tap 1, and 1 nS
# and 0.1 nS missed taps 0, 1, 3 and 4 with the slicer trim fault planted, where 100 nS solved all
# four. So each run tries 10 nS, then 100 nS. Against 1 nS at tt, 10 nS moved the latch input's
# response to taps 0 and 6 by 0.7% and 1.5% at 0.5 GHz and by under 0.1% at 5 GHz; at fast, taps 0,
# 1, 3 and 4 at 100 nS with the fault gave gains 3% to 4% below their runs at 1 or 10 nS without it
# at 0.3 GHz, and 0.8% to 1.5% below at 5 GHz. Setting the held latches with 10 uA did not help,
# nor did KLU. A 3 ps transient operating point stands in for ngspice's own (100 ns steps over 10 us,
# over 20 CPU minutes), and simulate stops any run that reaches it and fails it.
SHUNTS = ("1e8", "1e7")                 # ohms from every node to ground, tried in this order
CLOCK_SHUNT_SOLVER = ".option rshunt=1e9"
NO_POWER_UP_OP = "optran 1 1 1 1p 3p 0"
AC_CHECK_HZ = 0.3e9                    # where each tap's AC gain is held against its static sweep
AC_CHECK_TOLERANCE = 0.10


def ac_runs(vdd, taps=range(7)):
    """One AC run each for the given taps, each alone at full scale."""
    controls = Controls(vdd)
    points = int(round(TOP / STEP)) + 1
    controls.lines.append(NO_POWER_UP_OP)
    controls.lines.append("save " + " ".join(f"v({node}p) v({node}n)" for node in NODES))
    for tap in taps:
        controls.alone(tap, TOP_CODES[tap])
        controls.lines += [f"ac lin {points} 0 {TOP:g}", f"wrdata ac_tap{tap}.txt {vectors()}"]
    return "\n".join(controls.lines)


def noise_runs(vdd):
    """The noise at the latch input with the main tap alone."""
    controls = Controls(vdd)
    controls.lines.append(NO_POWER_UP_OP)
    controls.alone(MAIN, TOP_CODES[MAIN])
    controls.lines += [f"noise v(latp,latn) vemf dec 20 10meg {TOP:g}", "print onoise_total", "setplot previous",
                       "wrdata noise_spectrum.txt onoise_spectrum"]
    return "\n".join(controls.lines)


def tap_states(tap):
    """(code, sign, EMF levels) of one tap's part of the static sweep: a slope at code 0 and at each
    bit alone, then the whole curve at full scale with either sign."""
    large = tuple(np.round(np.arange(SWEEP[0], SWEEP[1] + SWEEP[2] / 2, SWEEP[2]), 6))
    slopes = [(code, 0, (-SMALL, 0.0, SMALL)) for code in [0] + [1 << bit for bit in range(TAP_BITS[tap])]]
    return slopes + [(TOP_CODES[tap], 0, large), (TOP_CODES[tap], 1, large)]


def dc_states():
    """(tap, code, sign, EMF) of every point of the static sweep, in the order swept.

    The EMF runs up and down in turn, so no step jumps across the whole range.
    """
    states, downward = [], False
    for tap in range(7):
        for code, sign, levels in tap_states(tap):
            levels = list(levels)[::-1] if downward else list(levels)
            downward = not downward
            states += [(tap, code, sign, float(level)) for level in levels]
    return states


def table(values):
    """pwl points that hold each value over its whole value of ctrl."""
    return ", ".join(f"{index - 0.45:g}, {value:g}, {index + 0.45:g}, {value:g}" for index, value in enumerate(values))


def dc_controls(vdd, states):
    lines = []
    for tap in range(7):
        for bit in range(TAP_BITS[tap]):
            levels = [vdd * (code >> bit & 1) if state_tap == tap else 0 for state_tap, code, _, _ in states]
            lines.append(f"bcode{tap}_{bit} code{tap}_{bit} 0 v = pwl(v(ctrl), {table(levels)})")
        lines.append(f"bsign{tap} sign{tap} 0 v = pwl(v(ctrl), {table([vdd * sign if state_tap == tap else 0 for state_tap, _, sign, _ in states])})")
        lines.append(f"bpark{tap} park{tap} 0 v = pwl(v(ctrl), {table([0 if state_tap == tap else vdd for state_tap, _, _, _ in states])})")
    return "\n".join(lines)


def front_decks(folder, header, netlist, vdd, states, solver):
    """The front end's static sweep as {"front_dc": text}, and, with solver "default", its AC runs (one
    deck a tap, "front_ac_tapK") and its noise run.

    solver is "klu" or "default". KLU with a 1 Tohm shunt on every node runs the static sweep about
    three times as fast as the default solver, and moves no node by more than a few uV; the sweep goes
    to the default solver only if KLU does not see it through. The AC and noise runs always take the
    default solver, in one deck for each shunt of SHUNTS (KLU breaks .noise), keyed (name, shunt). Each
    tap's AC run is a deck of its own, so that its operating point is found from the start and not
    after another tap's.
    """
    option = {"klu": ".option klu rshunt=1e12", "default": "* default solver"}[solver]
    values = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}
    decks = {"front_dc": fill("front_dc.sp", dict(values, SOLVER=option, CONTROLS=dc_controls(vdd, states),
                                                  EMF=table([emf for _, _, _, emf in states]),
                                                  RUNS=f"dc vctrl 0 {len(states) - 1} 1\nwrdata front_dc.txt {vectors()}"))}
    if solver == "default":
        for shunt in SHUNTS:
            option = f".option rshunt={shunt}"
            for tap in range(7):
                decks[f"front_ac_tap{tap}", shunt] = fill("front_ac.sp", dict(values, SOLVER=option, RUNS=ac_runs(vdd, [tap])))
            decks["front_noise", shunt] = fill("front_ac.sp", dict(values, SOLVER=f"{option}\n* default solver, because KLU breaks .noise",
                                                                  RUNS=noise_runs(vdd)))
    return decks


def shunted(folder, name, decks):
    """Run one AC or noise deck with each shunt of SHUNTS in turn until one finds its operating point.

    Returns the log and the shunt. A run that fails for any other reason fails at once.
    """
    tried = []
    for shunt in SHUNTS:
        try:
            return simulate(folder, name, decks[name, shunt]), shunt
        except BlockError as error:
            if not TRANSIENT_OP.search(Path(folder, f"{name}.log").read_text(errors="replace")):
                raise
            Path(folder, f"{name}.log").rename(Path(folder, f"{name}_rshunt{shunt}.log"))
            tried.append(f"rshunt {shunt}: {error}")
    raise BlockError(f"{name} found no operating point with any shunt: {'; '.join(tried)}")


def solved(folder, name, decks, solver="klu"):
    """Run one front-end deck on KLU, and again on the default solver if KLU does not see it through.

    Returns the log and the solver that gave it. With solver "default" the deck goes there at once.
    """
    if solver == "klu":
        try:
            return simulate(folder, name, decks["klu"][name], allowed=KLU_SINGULAR), "klu"
        except BlockError as error:
            Path(folder, f"{name}.log").rename(Path(folder, f"{name}_klu.log"))
            return simulate(folder, name, decks["default"][name]) + f"\n* KLU run failed: {error}\n", "default"
    return simulate(folder, name, decks["default"][name]), "default"


def read_front(folder, states, noise_log):
    """AC responses, static sweeps and noise from the front end's three runs."""
    folder = Path(folder)
    figure_values(noise_log, ["onoise_total"])
    frequency, (density,) = read_table(folder / "noise_spectrum.txt", 1)
    noise = {"f_hz": frequency.tolist(), "density_v": density.tolist()}
    ac = {}
    for tap in range(7):
        f, columns = read_table(folder / f"ac_tap{tap}.txt", len(NODES), complex_values=True)
        ac[tap] = dict(zip(NODES, columns))
    control, columns = read_table(folder / "front_dc.txt", len(NODES))
    if control.size != len(states) or not np.allclose(control, np.arange(len(states))):
        raise BlockError(f"the static sweep returned {control.size} points of {len(states)}")
    sweeps = {}
    for tap in range(7):
        for code, sign, _ in tap_states(tap):
            index = [n for n, state in enumerate(states) if state[:3] == (tap, code, sign)]
            index.sort(key=lambda n: states[n][3])
            sweep = {node: column[index] for node, column in zip(NODES, columns)}
            sweep["emf"] = np.array([states[n][3] for n in index])
            sweeps[(tap, code) if code != TOP_CODES[tap] else (tap, "full", sign)] = sweep
    return f, ac, sweeps, noise


def curve(sweep, tap):
    return {"x_v": sweep[f"x{tap}"].tolist(), "sum_v": sweep["sum"].tolist()}


def front_figures(f, ac, sweeps):
    """In-situ responses of each block of the data path and their static curves."""
    main = ac[MAIN]
    line = sweeps[MAIN, "full", 0]
    figures = {
        "pad": packed(main["pad"]),
        "termination": packed(main["x0"] / main["pad"]),
        "cells": [packed(main[f"x{k}"] / main[f"x{k - 1}"]) for k in range(1, 7)],
        "taps": [packed(ac[tap]["sum"] / ac[tap][f"x{tap}"]) for tap in range(7)],
        "sum_buffer": packed(main["lat"] / main["sum"]),
        "emf_v": line["emf"].tolist(),
        "line_v": [line[f"x{k}"].tolist() for k in range(7)],
        "tap_curves": [{"zero": curve(sweeps[tap, 0], tap),
                        "bits": [curve(sweeps[tap, 1 << bit], tap) for bit in range(TAP_BITS[tap])],
                        "full": [curve(sweeps[tap, "full", sign], tap) for sign in (0, 1)]} for tap in range(7)],
        "sum_curve": {"sum_v": line["sum"].tolist(), "lat_v": line["lat"].tolist()},
        "top_codes": list(TOP_CODES),
    }

    # DC gains, where AC cannot be trusted
    def gain(sweep, source, target):
        return slope_at_zero(sweep[source], sweep[target])

    figures["dc"] = {
        "cells": [gain(line, f"x{k - 1}", f"x{k}") for k in range(1, 7)],
        "taps": [gain(sweeps[tap, "full", 0], f"x{tap}", "sum") - gain(sweeps[tap, 0], f"x{tap}", "sum") for tap in range(7)],
        "sum_buffer": gain(line, "sum", "lat"),
    }
    # Each tap's AC run finds its own operating point, the static sweep its own by continuation. Their
    # gains agreed within 5% at 0.3 GHz (above the self-heating network's wrong-signed AC) at tt, slow
    # and fast; a run whose point differs from the sweep's fails here instead of training a wrong model.
    check = int(np.argmin(np.abs(f - AC_CHECK_HZ)))
    for tap in range(7):
        seen, static = abs(ac[tap]["sum"][check] / ac[tap][f"x{tap}"][check]), figures["dc"]["taps"][tap]
        if not abs(seen - static) <= AC_CHECK_TOLERANCE * abs(static):
            raise BlockError(f"tap {tap}'s AC run gives a gain of {seen:.3f} at {f[check] / 1e9:g} GHz against "
                             f"{static:.3f} from the static sweep, so its operating point is not the sweep's")
    index = int(np.argmin(np.abs(f - 5e9)))
    figures["report"] = {
        "cell_loss_db_5ghz": [float(-20 * np.log10(abs(main[f"x{k}"][index] / main[f"x{k - 1}"][index]))) for k in range(1, 7)],
        "cell_delay_ps_5ghz": [float(-np.angle(main[f"x{k}"][index] / main[f"x{k - 1}"][index]) / (2 * np.pi * f[index]) * 1e12)
                               for k in range(1, 7)],
        "tap_gain_5ghz": [float(abs(ac[tap]["sum"][index] / ac[tap][f"x{tap}"][index])) for tap in range(7)],
        "sum_buffer_gain_5ghz": float(abs(main["lat"][index] / main["sum"][index])),
    }
    return figures


# SLICERS

def slicer_states(grids):
    """(slicer, trim, input level) of every point of a slicer sweep, in the order swept.

    grids maps (slicer, trim) to its input levels. The data slicer is swept with the error slicer's
    trim at zero and the other way round, and the input runs up and down in turn.
    """
    states, downward = [], False
    for name in ("data", "error"):
        for trim in TRIMS:
            levels = list(grids[name, trim])[::-1] if downward else list(grids[name, trim])
            downward = not downward
            states += [(name, trim, float(level)) for level in levels]
    return states


def slicer_controls(vdd, states):
    lines = []
    for prefix, name in (("td", "data"), ("te", "error")):
        for bit in range(6):
            levels = [vdd * bits_of(trim & 63, 6)[bit] if slicer == name else 0 for slicer, trim, _ in states]
            lines.append(f"b{prefix}{bit} {prefix}{bit} 0 v = pwl(v(ctrl), {table(levels)})")
    return "\n".join(lines)


def slicer_deck(header, netlist, vdd, states, name, ac=False):
    """A slicer sweep through the states, then, for the coarse run, the tracking master's AC at its last
    state, where the input and both trims are at zero."""
    runs = [f"dc vctrl 0 {len(states) - 1} 1", f"wrdata {name}.txt v(xdata.mp)-v(xdata.mn) v(xerror.mp)-v(xerror.mn)"]
    if ac:
        runs += [f"alter vctrl dc={len(states) - 1}", "ac dec 40 100meg 100g", "wrdata slicer_ac.txt v(xdata.mp)-v(xdata.mn)"]
    return fill("slicer_dc.sp", {"HEADER": header, "NETLIST": netlist, "VIN": table([level for _, _, level in states]),
                                 "CONTROLS": slicer_controls(vdd, states), "RUNS": "\n".join(runs)})


def slicer_curves(path, states):
    """{(slicer, trim): (input levels, its master's output)} of a slicer sweep, input rising."""
    control, columns = read_table(path, 2)
    if control.size != len(states) or not np.allclose(control, np.arange(len(states))):
        raise BlockError(f"{path}: the slicer sweep returned {control.size} points of {len(states)}")
    curves = {}
    for key in dict.fromkeys(state[:2] for state in states):
        index = sorted((n for n, state in enumerate(states) if state[:2] == key), key=lambda n: states[n][2])
        column = columns[0] if key[0] == "data" else columns[1]
        curves[key] = (np.array([states[n][2] for n in index]), column[index])
    return curves


def zero_crossing(x, y):
    """The x of the one zero crossing of y."""
    sign = np.sign(y)
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if changes.size != 1:
        raise BlockError(f"a slicer's master output crosses zero {changes.size} times in its sweep, not once")
    n = changes[0]
    return float(x[n] - y[n] * (x[n + 1] - x[n]) / (y[n + 1] - y[n]))


def run_slicer_dc(folder, header, netlist, vdd):
    """Static thresholds of the data and error slicers at three trims, and the tracking master's bandwidth.

    The thresholds at the ends of the trim range reach about 120 and 300 mV at slow. A coarse sweep
    over the whole span finds each crossing, then a fine sweep covers the coarse step around it on the
    grid that a whole fine sweep would use, so the crossing comes out as that sweep would give it.
    """
    folder = Path(folder)
    spans = {"data": (0.2, 0.0005), "error": (0.45, 0.001)}
    coarse_grids = {(name, trim): np.round(np.arange(-span, span + COARSE_STEP / 2, COARSE_STEP), 6)
                    for name, (span, _) in spans.items() for trim in TRIMS}
    coarse_states = slicer_states(coarse_grids) + [("rest", 0, 0.0)]
    simulate(folder, "slicer_dc", slicer_deck(header, netlist, vdd, coarse_states, "slicer_dc", ac=True))
    coarse = {key: zero_crossing(*curve) for key, curve in slicer_curves(folder / "slicer_dc.txt", coarse_states).items()
              if key in coarse_grids}

    fine_grids = {}
    for (name, trim), crossing in coarse.items():
        span, step = spans[name]
        low = np.floor((crossing - COARSE_STEP + span) / step) - 1
        fine_grids[name, trim] = np.round(-span + step * np.arange(low, low + 2 * COARSE_STEP / step + 3), 6)
    fine_states = slicer_states(fine_grids)
    simulate(folder, "slicer_fine", slicer_deck(header, netlist, vdd, fine_states, "slicer_fine"))
    fine = slicer_curves(folder / "slicer_fine.txt", fine_states)

    figures = {}
    for name in ("data", "error"):
        thresholds = []
        for trim in TRIMS:
            vin, master = fine[name, trim]
            if not vin[0] < coarse[name, trim] < vin[-1]:
                raise BlockError(f"the fine sweep of the {name} slicer at trim {trim} misses its coarse crossing "
                                 f"at {coarse[name, trim] * 1e3:.2f} mV")
            thresholds.append(zero_crossing(vin, master))
        slope, offset = np.polyfit(TRIMS, thresholds, 1)
        figures[name] = {"trims": list(TRIMS), "thresholds_v": thresholds,
                         "offset_v": float(thresholds[TRIMS.index(0)]), "step_v": float(slope)}
    f, (gain,) = read_table(folder / "slicer_ac.txt", 1, complex_values=True)
    level = np.abs(gain) / abs(gain[0])
    below = np.nonzero(level < 1 / math.sqrt(2))[0]
    if not below.size:
        raise BlockError("the tracking master shows no -3 dB point below 100 GHz")
    n = below[0]
    corner = float(np.exp(np.interp(1 / math.sqrt(2), [level[n], level[n - 1]], np.log([f[n], f[n - 1]]))))
    figures["tracking_corner_hz"] = corner
    return figures


# CLOCK PATH AND SAMPLING INSTANTS

def square_wave(start, stop, half, amplitude, edge):
    """Edges of a square wave of +-amplitude from -amplitude, first edge at start."""
    points, level, time = [(0.0, -amplitude)], -amplitude, start
    while time < stop:
        points += [(time - edge / 2, level), (time + edge / 2, -level)]
        level, time = -level, time + half
    return points


def crossings(times, values, rising=True):
    """Times at which a waveform crosses zero, rising or falling, by linear interpolation."""
    sign = values > 0
    if rising:
        index = np.nonzero(~sign[:-1] & sign[1:])[0]
    else:
        index = np.nonzero(sign[:-1] & ~sign[1:])[0]
    share = values[index] / (values[index] - values[index + 1])
    return times[index] + share * (times[index + 1] - times[index])


def square_level(when, edges, first_level):
    """Sign of a square wave at given times: first_level before edges[0], flipping at each edge."""
    count = np.searchsorted(edges, when)
    return np.where(count % 2 == 0, first_level, -first_level)


def sampling_instant(decision_times, decisions, edges, first_level, clock_edges, span=(-300e-12, 500e-12), step=0.25e-12):
    """Offset from the clock edges at which sampling the square wave best explains the decisions.

    decision k is the value read after clock_edges[k]. Returns (offset, mismatches) with the offset at
    the middle of the widest run of offsets with the fewest mismatches.
    """
    decisions = np.asarray(decisions)
    clock_edges = np.asarray(clock_edges)
    if decisions.size != clock_edges.size or decisions.size < 8:
        raise BlockError("too few slicer decisions to place the sampling instant")
    offsets = np.arange(span[0], span[1], step)
    predicted = square_level(clock_edges[None, :] + offsets[:, None], edges, first_level) > 0
    mismatches = np.count_nonzero(predicted != decisions[None, :].astype(bool), axis=1)
    best = mismatches.min()
    good = mismatches == best
    runs, start = [], None
    for n, flag in enumerate(np.append(good, False)):
        if flag and start is None:
            start = n
        if not flag and start is not None:
            runs.append((n - start, start, n - 1))
            start = None
    length, first, last = max(runs)
    return float((offsets[first] + offsets[last]) / 2), int(best)


def ramp_thresholds(levels, decided):
    """Input levels at which a slicer flips up and flips down, each midway between two samples."""
    rise = np.nonzero(~decided[:-1] & decided[1:])[0]
    fall = np.nonzero(decided[:-1] & ~decided[1:])[0]
    if rise.size != 1 or fall.size != 1:
        raise BlockError(f"a slicer flipped {rise.size} times up and {fall.size} times down on its triangle, not once each")
    return float((levels[rise[0]] + levels[rise[0] + 1]) / 2), float((levels[fall[0]] + levels[fall[0] + 1]) / 2)


def triangle(low, high, up, top, stop):
    return [(0, low), (up, low), (top, high), (stop, low)]


def run_clock_path(folder, header, netlist, static):
    half = UI + VERNIER_SLIP / 2
    settled = CLOCK_START + 1e-9
    data = square_wave(CLOCK_START + 0.5e-9 + 7e-12, CLOCK_STOP, half, VERNIER_AMPLITUDE / 2, 25e-12 / 0.8)
    up, top = settled, (settled + CLOCK_STOP) / 2

    # Each triangle spans zero, or 0.3 to 0.9 of the static threshold at trim 31, because the
    # schematic's block runs put the threshold at speed at 0.45 to 0.8 of the static one at every corner.
    ramps = {"zero": triangle(-RAMP_AMPLITUDE / 2, RAMP_AMPLITUDE / 2, up, top, CLOCK_STOP)}
    for kind in ("data", "error"):
        far = static[kind]["thresholds_v"][TRIMS.index(31)]
        ramps[kind] = triangle(min(0.3 * far, 0.9 * far), max(0.3 * far, 0.9 * far), up, top, CLOCK_STOP)
    values = {"HEADER": header, "NETLIST": netlist, "CLOCK_START": f"{CLOCK_START:g}", "CLOCK_CROSSING": f"{CLOCK_CROSSING:g}",
              "HALF_PERIOD": f"{half:g}", "STOP": f"{CLOCK_STOP:g}",
              "DATA_PWL": pwl(data), "DATA_PWL_N": pwl([(time, -level) for time, level in data])}
    for key, name in (("RAMP", "zero"), ("DATA_RAMP", "data"), ("ERROR_RAMP", "error")):
        values[f"{key}_PWL"] = pwl([(time, level / 2) for time, level in ramps[name]])
        values[f"{key}_PWL_N"] = pwl([(time, -level / 2) for time, level in ramps[name]])
    # KLU gave the same delays and instants to 1e-21 s at tt in four fifths of the time, but found no
    # operating point at slow (xreplica.xqr), so this run keeps the default solver, with the shunt.
    simulate(folder, "clock_path", fill("clock_path.sp", dict(values, SOLVER=CLOCK_SHUNT_SOLVER)))
    solver = "default with rshunt"
    names = ["clock_pin", "replica", "limiter", "clock_buffer", "even_clock", "odd_clock", "even", "odd", "error", "data0",
             "data31", "error31"]
    times, columns = read_table(Path(folder) / "clock_path.txt", len(names))
    wave = dict(zip(names, columns))
    base = CLOCK_START + CLOCK_CROSSING

    # delays from the bench's rising EMF crossings
    def delay(name, rising=True):
        edges = crossings(times, wave[name], rising)
        edges = edges[edges > settled]
        if edges.size < 10:
            raise BlockError(f"the clock path run shows {edges.size} clock edges on {name}")
        source = base + (0 if rising else 100e-12)
        return float(np.median((edges - source) % 200e-12)), edges

    def own_source(edges, lag):
        return base + np.round((edges - lag - base) / 200e-12) * 200e-12

    figures = {}
    figures["pin_delay_s"], _ = delay("clock_pin")
    figures["replica_delay_s"], _ = delay("replica")
    figures["limiter_delay_s"], _ = delay("limiter")
    figures["clock_buffer_delay_s"], _ = delay("clock_buffer")
    figures["clock_buffer_fall_delay_s"], _ = delay("clock_buffer", rising=False)
    figures["even_clock_delay_s"], even_edges = delay("even_clock")
    figures["odd_clock_delay_s"], odd_edges = delay("odd_clock")

    # sampling instants from the sliding data
    # The data repeat every two half periods, so the instant is searched over exactly that span
    # around the latch's own clock edge, where it has one solution.
    edges = np.array([(a + b) / 2 for (a, _), (b, _) in zip(data[1::2], data[2::2])])
    for name, clock_edges in (("even", even_edges), ("odd", odd_edges)):
        lag = figures[f"{name}_clock_delay_s"]
        clock_edges = clock_edges[clock_edges + READ_DELAY < times[-1]]
        decisions = np.interp(clock_edges + READ_DELAY, times, wave[name]) > 0
        offset, mismatches = sampling_instant(clock_edges + READ_DELAY, decisions, edges, -1, own_source(clock_edges, lag),
                                              span=(lag - half, lag + half))
        figures[name] = {"raw_offset_s": offset, "offset_s": offset % 200e-12, "mismatches": mismatches}

    # thresholds at speed, sampled at the even instants of each read clock
    read = even_edges[(even_edges > up) & (even_edges + READ_DELAY < times[-1])]
    sampled = own_source(read, figures["even_clock_delay_s"]) + figures["even"]["raw_offset_s"]
    thresholds = {}
    for output, ramp in (("error", "zero"), ("data0", "zero"), ("data31", "data"), ("error31", "error")):
        points = np.array(ramps[ramp])
        levels = np.interp(sampled, points[:, 0], points[:, 1])
        decided = np.interp(read + READ_DELAY, times, wave[output]) > 0
        thresholds[output] = ramp_thresholds(levels, decided)
    middle = {name: sum(pair) / 2 for name, pair in thresholds.items()}
    figures["thresholds_v"] = {name: list(pair) for name, pair in thresholds.items()}
    figures["data"] = {"offset_v": middle["data0"], "step_v": (middle["data31"] - middle["data0"]) / 31}
    figures["error"] = {"offset_v": middle["error"], "step_v": (middle["error31"] - middle["error"]) / 31}
    figures["error_hysteresis_v"] = thresholds["error"][0] - thresholds["error"][1]
    figures["data_hysteresis_v"] = thresholds["data0"][0] - thresholds["data0"][1]
    figures["vernier_amplitude_v"] = VERNIER_AMPLITUDE
    figures["solver"] = solver
    return figures


# LANE SETTINGS

def lane_clock_delay():
    """The lane's fixed clock phase, read from its bench so that the model samples where it does."""
    try:
        return float(lane_setting("CLOCK_DELAY"))
    except LookupError as error:
        raise BlockError(str(error)) from None


# ALL BLOCKS

def block_workers():
    """Block runs that one bench keeps going at once, at least and at most.

    signoff passes a command bench no share of the cores, and `signoff run` starts the three lanes,
    the three model benches and the logic bench together, beside the short decks. With one run each
    they keep about as many simulations going as CI has cores. A bench adds runs only while the
    machine has idle cores, as when the faults rerun a few benches alone. A run by hand may set
    DORSALTAPRX_BLOCK_WORKERS to a fixed number.
    """
    value = os.environ.get("DORSALTAPRX_BLOCK_WORKERS")
    if value is None:
        base = max(1, CI_CORES // HEAVY_BENCHES)
        return base, max(base, MOST_WORKERS)
    if not value.isdigit() or int(value) < 1:
        raise BlockError(f"DORSALTAPRX_BLOCK_WORKERS={value!r} is not a whole number of one or more")
    return int(value), int(value)


def simulators_running():
    """ngspice and Icarus processes on the machine, or None where /proc cannot be read."""
    proc = Path("/proc")
    if not proc.is_dir():
        return None
    count = 0
    for entry in proc.iterdir():
        if entry.name.isdigit():
            try:
                count += (entry / "comm").read_text().strip() in ("ngspice", "vvp")
            except OSError:
                pass
    return count


class Share:
    """Starts block runs up to a base number at once, and more, up to most, while cores stand idle."""

    def __init__(self, base, most, running=simulators_running, cores=CI_CORES, wait=IDLE_CHECK, after=EXTRA_AFTER):
        self.base, self.most, self.running, self.cores, self.wait = base, most, running, cores, wait
        self.extra_from = time.monotonic() + after
        self.active = 0
        self.lock = threading.Lock()

    def may_start(self):
        if self.active < self.base:
            return True
        if self.active >= self.most or time.monotonic() < self.extra_from:
            return False
        count = self.running()
        return count is not None and count < self.cores

    def run(self, function, *arguments):
        while True:
            with self.lock:
                if self.may_start():
                    self.active += 1
                    break
            time.sleep(self.wait)
        try:
            return function(*arguments)
        finally:
            with self.lock:
                self.active -= 1


# BLOCK FIGURES SHARED BETWEEN BENCHES

# Everything that can change a block figure besides the header and the netlist: the decks, the
# circuits included beside the netlist, the channel, this package and the lane's settings.
SOURCES = ["benches/blocks", "circuits", "channel", "linkmodel", "dorsaltaprx"]


def subcircuits(netlist):
    """{name: text} of every .subckt in a netlist."""
    found, name, lines = {}, None, []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1], []
        if name is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                found[name], name = "\n".join(lines), None
    return found


def used_subcircuits(netlist):
    """The text of the block runs' cells and of every subcircuit they place, in name order.

    Each bench's netlist holds its own list of cells, so the figures are keyed on the cells that the
    runs use and not on the whole file.
    """
    found = subcircuits(netlist)
    wanted, seen = list(PORTS), set()
    while wanted:
        name = wanted.pop()
        if name in seen or name not in found:
            continue
        seen.add(name)
        for line in re.sub(r"\n\+", " ", found[name]).splitlines()[1:]:
            words = [word for word in line.split() if "=" not in word]
            if words and words[0][0].lower() == "x" and len(words) > 1:
                wanted.append(words[-1])
    return "\n".join(found[name] for name in sorted(seen))


def inputs_key(header, netlist):
    """A digest of the header, the cells that the block runs use and every source they read."""
    digest = hashlib.sha256()
    digest.update(Path(header).read_bytes())
    digest.update(used_subcircuits(netlist).encode())
    files = []
    for source in SOURCES:
        files += sorted(path for path in (ROOT / source).rglob("*") if path.is_file() and "__pycache__" not in path.parts)
    for path in files:
        digest.update(str(path.relative_to(ROOT)).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:20]


def characterise(header, netlist, folder, corner):
    """The block figures at the corner: from the store named by DORSALTAPRX_BLOCK_CACHE when a bench
    has made them there from the same inputs, else from block runs in folder.

    The lanes, the model benches and the logic bench each need the figures of their corner, and the
    block runs take 12 to 17 CPU minutes a corner. With the store, the first bench to ask makes them
    while the others wait on its lock, and every later bench of the run reads them. The key covers
    the header, the netlist and every source file the runs read, so a planted fault in a circuit makes
    new runs. Figures read back are the ones written, through the same JSON either way.
    """
    store = os.environ.get("DORSALTAPRX_BLOCK_CACHE")
    if not store:
        return json.loads(json.dumps(run_blocks(header, netlist, folder, corner)))
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    key = f"{corner}_{inputs_key(header, netlist)}"
    saved, note = store / f"{key}.json", Path(folder) / "block_figures_from.txt"
    Path(folder).mkdir(parents=True, exist_ok=True)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if saved.exists():
            note.write_text(f"block figures read from {saved}, made in {(store / f'{key}.made_in').read_text().strip()}\n")
            return json.loads(saved.read_text())
        figures = json.loads(json.dumps(run_blocks(header, netlist, folder, corner)))
        partial = store / f"{key}.json.part"
        partial.write_text(json.dumps(figures))
        (store / f"{key}.made_in").write_text(f"{Path(folder).resolve()}\n")
        partial.rename(saved)
        note.write_text(f"block figures made here and written to {saved}\n")
        return figures


def run_blocks(header, netlist, folder, corner):
    """Run every block run at the corner in folder and return the block figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"no such file: {path}")
    check_ports(netlist)
    spice_init(folder)
    supplies = header_values(header)

    # The block runs are independent but for the clock path, which needs the slicers' thresholds and
    # follows them in the same worker. No task waits on another task of the pool, so it cannot
    # deadlock. The longest runs are queued first.
    def slicers_then_clock():
        slicers = run_slicer_dc(folder, header, netlist, supplies["vdd"])
        return slicers, run_clock_path(folder, header, netlist, slicers)

    states = dc_states()
    decks = {solver: front_decks(folder, header, netlist, supplies["vdd"], states, solver) for solver in ("klu", "default")}
    base, most = block_workers()
    share = Share(base, most)
    with ThreadPoolExecutor(max_workers=most) as pool:
        static_run = pool.submit(share.run, solved, folder, "front_dc", decks)
        clock_run = pool.submit(share.run, slicers_then_clock)
        tap_runs = [pool.submit(share.run, shunted, folder, f"front_ac_tap{tap}", decks["default"]) for tap in range(7)]
        noise_run = pool.submit(share.run, shunted, folder, "front_noise", decks["default"])
        channel_run = pool.submit(share.run, run_channel, folder, header)
        solvers = {"front_dc": static_run.result()[1]}
        solvers.update({f"front_ac_tap{tap}": f"default, rshunt {run.result()[1]}" for tap, run in enumerate(tap_runs)})
        noise_log, shunt = noise_run.result()
        solvers["front_noise"] = f"default, rshunt {shunt}"
        channel = channel_run.result()
        slicers, clock = clock_run.result()
    f, ac, sweeps, noise = read_front(folder, states, noise_log)
    if not np.allclose(f, channel["f_hz"]):
        raise BlockError("the channel and front-end runs used different frequency grids")
    front = front_figures(f, ac, sweeps)

    # noise at the latch input as the tracking master sees it, through its own pole
    frequency, density = np.asarray(noise["f_hz"]), np.asarray(noise["density_v"])
    seen = density ** 2 / (1 + (frequency / slicers["tracking_corner_hz"]) ** 2)
    noise["through_aperture_v_rms"] = float(np.sqrt(np.trapezoid(seen, frequency)))
    noise["total_v_rms"] = float(np.sqrt(np.trapezoid(density ** 2, frequency)))

    return {"corner": corner, "supplies": supplies, "ui_s": UI, "edge_s": EDGE, "driver_swing_v": DRIVER_SWING,
            "patch_hz": PATCH, "main_tap": MAIN,
            "clock_delay_s": lane_clock_delay(), "channel": channel, "front": front,
            "slicers": slicers, "clock": clock, "noise": noise, "noise_v_rms": noise["through_aperture_v_rms"],
            "solvers": solvers}
