import argparse
import itertools
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dorsaltaprx.cpu import cpu_minutes  # noqa: E402
from dorsaltaprx import operating_point  # noqa: E402

DATA_LEVEL = 0.4                 # driver per leg, 800 mVppd into 100 ohm
CLOCK_LEVEL = 0.25               # bench clock per leg, 500 mVppd into the replica's termination
FALLBACK_HIGH = 0.05             # below VCC, the high leg of a load input that no earlier step has solved
FALLBACK_LOW = 0.3               # below VCC, its low leg
PACKAGE_OHMS = 0.1
SETTLED = 5e-3                   # largest move of a level between the two passes of a step
SUBSTEPS = 8                     # sweep points from one state to the next
LATCHED_SUBSTEPS = 32            # the same where a latch holds, so that no point needs a fresh start
SET_CURRENT = 30e-6              # into one side of each latch while the solver starts a sweep
BALANCED = 0.03                  # a latch whose sides sit closer than this has not resolved

# PORTS
# Outputs of each cell, by port name. Every other port is an input, a rail or a control.
OUTPUTS = {
    "bias": None,
    "rx_termination": ("x0p", "x0n"),
    "delay_line": tuple(f"x{tap}{leg}" for tap in range(1, 7) for leg in "pn"),
    "tap_dac": None,
    "tap_array": ("sump", "sumn"),
    "sum_buffer": ("outp", "outn"),
    "slicer": ("outp", "outn"),
    "clock_replica": ("outp", "outn"),
    "clock_limiter": ("outp", "outn"),
    "clock_buffer": ("ck0p", "ck0n", "ck1p", "ck1n", "ck2p", "ck2n"),
    "divider": ("ip", "in", "qp", "qn"),
    "demux12": ("q0p", "q0n", "q1p", "q1n"),
    "error_decimator": ("outp", "outn"),
    "cml_to_cmos": ("out",),
    "tspc_demux14": ("q0", "q1", "q2", "q3"),
    "cmos_divider": ("load", "clk312"),
}
INPUTS = {"bias": re.compile(r"iref"), "tap_dac": re.compile(r"code\d_\d|sign\d|park\d|ib_dac")}
RAILS = {"vcc": "vcc_die", "vdd": "vdd_die", "gnd": "0"}
CMOS_CELLS = ("tspc_demux14", "cmos_divider")


class ChainError(RuntimeError):
    pass


# STEPS
# Each step solves some blocks, loaded by the blocks that they drive, and takes its inputs at the
# levels that an earlier step found. It visits the states of its dimensions:
#   mode     full reach or short reach
#   data     the driver's long run of ones or of zeros, or the logic level of a data input
#   clock    the bench clock held either way, or the logic level of a clock input
# An input that comes through logic takes the level of the driving point that switches it hardest.
# Every tap is at full scale (code 31, tap 4 at 63), side taps negative, and every slicer trim bit is low.
#
# The states are the points of DC sweeps, each point starting from the one before. A step with latches
# runs one sweep for each clock level, started from zero, in which only data and mode change: a latch
# that holds keeps its state and a transparent one follows its input. A clock change inside a sweep
# would make the solver start again from zero and could leave a latch at its balanced point.
# The dividers resolve from zero by their own imbalance. The slicers and demultiplexers do not, so each
# of their sweeps starts with a current into one side of every latch, either way, which is then
# ramped off before the first point that is kept. The CMOS part holds its state only dynamically, so
# its two points, data and clock both high and both low, are each solved from zero.

@dataclass
class Step:
    name: str
    solved: tuple
    loads: tuple
    dimensions: tuple
    logic: dict = field(default_factory=dict)    # input net stem: dimension that sets its level
    fresh: tuple = ()                             # dimensions at whose every value a sweep starts from zero
    set_latches: bool = False
    paired: bool = False                          # data and clock move together, each point from zero


STEPS = (
    Step("clock_replica", ("xreplica",), ("xlimiter",), ("clock",)),
    Step("clock_limiter", ("xlimiter",), ("xclock",), ("clock",)),
    Step("front", ("xterm", "xline", "xdac", "xarray"), ("xsum",), ("mode", "data"), fresh=("mode",)),
    Step("sum_buffer", ("xsum",), ("xeven", "xodd", "xerror"), ("mode", "data")),
    Step("slicers", ("xclock", "xeven", "xodd", "xerror"), ("xdemuxe", "xdemuxo", "xdecimate", "xdivide1"),
         ("mode", "data", "clock"),
         set_latches=True),
    Step("divider1", ("xdivide1",), ("xdivide2", "xdemuxe", "xdemuxo"), ("clock",)),
    Step("divider2", ("xdivide2",), ("xdemuxe0", "xdemuxe1", "xdemuxo0", "xdemuxo1", "xdecimate", "xconvertclk"),
         ("clock",), logic={"i1": "clock"}),
    Step("demux_first", ("xdemuxe", "xdemuxo"), ("xdemuxe0", "xdemuxe1", "xdemuxo0", "xdemuxo1"),
         ("data", "clock"), logic={"even": "data", "odd": "data", "i1": "clock", "q1": "clock"}, set_latches=True),
    Step("demux_second", ("xdemuxe0", "xdemuxe1", "xdemuxo0", "xdemuxo1", "xdecimate"),
         tuple(f"xconvert{index}" for index in range(9)), ("data", "clock"),
         logic={"e0": "data", "e1": "data", "o0": "data", "o1": "data", "error": "data", "i2": "clock"},
         set_latches=True),
    Step("cmos_part", tuple(f"xconvert{index}" for index in range(9)) + ("xconvertclk",)
         + tuple(f"xtspc{index}" for index in range(9)) + ("xcmosdivide",), (), ("data", "clock"),
         logic={**{f"s{index}": "data" for index in range(9)}, "i2": "clock"}, paired=True),
)

VALUES = {"mode": ("full", "short"), "data": (1, -1), "clock": (1, -1)}


def segments_of(step, latched, settable):
    """The sweeps of a step, each a list of states, and where the deck holds latches a first point
    that sets them."""
    if step.paired:
        return [[{"data": value, "clock": value}] for value in VALUES["data"]]
    inner = [dimension for dimension in ("mode", "data") if dimension in step.dimensions and dimension not in step.fresh]
    outer = list(step.fresh)
    if latched:
        outer += [dimension for dimension in ("clock",) if dimension in step.dimensions]
    else:
        inner += [dimension for dimension in ("clock",) if dimension in step.dimensions]
    segments = []
    for combination in itertools.product(*(VALUES[dimension] for dimension in outer)):
        base = dict(zip(outer, combination))
        walk = [{**base, **dict(zip(inner, values))} for values in snake([VALUES[dimension] for dimension in inner])]
        if latched and step.set_latches:
            segments += [[{**walk[0], "set": sign}] + walk for sign in (1, -1)]
        elif settable:
            segments.append([{**walk[0], "set": 1}] + walk)
        else:
            segments.append(walk)
    return segments


def snake(ranges):
    """Every combination of the ranges, each differing from the one before in one place."""
    if not ranges:
        return [()]
    rest = snake(ranges[1:])
    found = []
    for index, value in enumerate(ranges[0]):
        found += [(value,) + tail for tail in (rest if index % 2 == 0 else rest[::-1])]
    return found


# NETLISTS

def joined(text):
    return re.sub(r"\n\+", " ", text)


def subcircuits(text):
    """{name: (ports, body lines)} of every subcircuit in a netlist."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", joined(text), re.M | re.S | re.I):
        ports = [word for word in match[2].split() if "=" not in word and word.lower() != "params:"]
        found[match[1].lower()] = (ports, match[3].splitlines())
    return found


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    cell: str
    parameters: tuple


def instances(body):
    """Instance lines of a subcircuit body, wire loads left out (a capacitor is open at DC)."""
    rows = []
    for line in body:
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        cell = plain[-1].lower()
        if cell in ("cparasitic", "cap_cmim", "decap"):
            continue
        rows.append(Instance(words[0].lower(), tuple(plain[:-1]), cell,
                             tuple(word for word in words[1:] if "=" in word)))
    return rows


def slice_instances(slice_text):
    cells = subcircuits(slice_text)
    if "rx_slice" not in cells:
        raise ChainError("circuits/rx_slice.spice holds no subcircuit rx_slice")
    # rx_slice names its rails vcc_die and vdd_die (tap_dac's instance line is past 99 nodes), and the
    # steps know them as vcc and vdd.
    rails = {"vcc_die": "vcc", "vdd_die": "vdd"}
    rows = {row.name: Instance(row.name, tuple(rails.get(net.lower(), net) for net in row.nets), row.cell, row.parameters)
            for row in instances(cells["rx_slice"][1])}
    wanted = {name for step in STEPS for name in step.solved + step.loads} | {"xbias"}
    missing = sorted(wanted - set(rows))
    if missing:
        raise ChainError(f"rx_slice has no instance {', '.join(missing)}")
    solved = [name for step in STEPS for name in step.solved]
    unsolved = sorted(set(rows) - set(solved) - {"xbias"})
    if unsolved:
        raise ChainError(f"no step solves {', '.join(unsolved)}")
    return cells["rx_slice"][0], rows


def missing_cells(netlist_text, rows):
    """Files of the subcircuits that rx_slice uses and the signoff netlist does not hold (delay_line)."""
    known = set(subcircuits(netlist_text))
    files = []
    for name in sorted({row.cell for row in rows.values()} - known):
        path = ROOT / "circuits" / f"{name}.spice"
        if not path.is_file():
            raise ChainError(f"rx_slice uses {name}, which is neither in the netlist nor in circuits/")
        files.append(path)
    return files


def split_limiter(netlist_text):
    """clock_limiter with the far side of its coupling capacitors brought out as ports ap and an."""
    match = re.search(r"^\.subckt\s+clock_limiter\s+([^\n]*)\n(.*?)^\.ends[^\n]*", joined(netlist_text), re.M | re.S | re.I)
    if not match:
        raise ChainError("the netlist holds no subcircuit clock_limiter")
    body = match[2]
    couplings = re.findall(r"^x\S+\s+l1[pn]\s+(a[pn])\s+cap_cmim", body, re.M | re.I)
    if sorted(name.lower() for name in couplings) != ["an", "ap"]:
        raise ChainError("clock_limiter has no coupling capacitors from l1p and l1n to ap and an")
    return f".subckt clock_limiter_split {match[1]} ap an\n{body}.ends clock_limiter_split\n"


def latches(cell_body):
    """Cross-coupled HBT pairs of a cell body, as (first collector, second collector), in body order."""
    devices = []
    for line in cell_body:
        words = line.split(";")[0].split()
        if len(words) >= 6 and words[5].lower() == "npn13g2":
            devices.append(tuple(word.lower() for word in words[1:4]))
    found = []
    for (collector, base, emitter), other in itertools.combinations(devices, 2):
        if other == (base, collector, emitter) and (base, collector) not in found:
            found.append((collector, base))
    return found


def node_name(row, cells, node):
    """The flattened name of a node of an instance: its own net where the node is a port."""
    ports = [port.lower() for port in cells[row.cell][0]]
    if node in ports:
        net = row.nets[ports.index(node)].lower()
        return RAILS.get(net, net)
    return f"{row.name}.{node}"


# LEVELS

def stem(net):
    return net[:-1] if net[-1:] in ("p", "n") else net


def driven_nets(rows, names, cells):
    """{net: instance} for every output net of the named instances."""
    driven = {}
    for name in names:
        row = rows[name]
        ports = cells[row.cell][0]
        outputs = OUTPUTS.get(row.cell)
        for port, net in zip(ports, row.nets):
            if outputs is None:
                is_output = port.lower() not in ("vcc", "vdd", "gnd") and not INPUTS[row.cell].fullmatch(port.lower())
            else:
                is_output = port.lower() in outputs
            if is_output:
                driven[net.lower()] = name
    return driven


def input_nets(rows, names, cells, driven):
    """Nets that the named instances take from outside the step, in the order first met."""
    nets = []
    for name in names:
        row = rows[name]
        for port, net in zip(cells[row.cell][0], row.nets):
            net = net.lower()
            if port.lower() in ("vcc", "vdd", "gnd") or net in driven or net in nets:
                continue
            nets.append(net)
    return nets


def strongest(results, net_pair, sign):
    """The levels of a logic net from the driving step's point that holds it hardest at the given level.

    A divider holds one state at both clock levels, so the other logic level may never be solved. It
    is then taken from the hardest point of the opposite level with the two legs swapped, which the
    symmetric CML output gives; a CMOS output takes the rail.
    """
    def margin(values, level):
        if len(net_pair) == 2:
            return level * (values[net_pair[0]] - values[net_pair[1]])
        return level * (values[net_pair[0]] - values["vdd_die"] / 2)

    if not results:
        raise ChainError(f"no point of the driving step gives {' '.join(net_pair)}")
    best = max(results, key=lambda values: margin(values, sign))
    if margin(best, sign) > 0:
        return {net: best[net] for net in net_pair}
    opposite = max(results, key=lambda values: margin(values, -sign))
    if margin(opposite, -sign) <= 0:
        raise ChainError(f"the driving block never switches {' '.join(net_pair)}")
    if len(net_pair) == 2:
        return {net_pair[0]: opposite[net_pair[1]], net_pair[1]: opposite[net_pair[0]]}
    return {net_pair[0]: opposite["vdd_die"] if sign > 0 else 0.0}


# DECKS

def instance_line(name, nets, cell, parameters=()):
    """An instance line split into continuation lines, as ngspice reads a long one."""
    lines, line = [], name
    for word in list(nets) + [cell] + list(parameters):
        if len(line) + len(word) > 96:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def control_name(net):
    return re.sub(r"\W", "_", net)


def sweep_source(name, nodes, values, scale="v(scale)"):
    """A bench source that takes one value at each point of the walk, ramped between points.

    ngspice's source stepping scales the independent sources only, so every behavioural source is
    multiplied by the node of one of them and ramps up together with the rails."""
    pairs = ", ".join(f"{index}, {value:.6g}" for index, value in enumerate(values))
    return f"b{name} {nodes} v = {scale}*pwl(v(sweep), {pairs}, {len(values)}, {values[-1]:.6g})"


def controls(nets, walk):
    """Bench sources for the slice's own inputs that a step uses."""
    lines = []
    full = [1 if state.get("mode", "full") == "full" else 0 for state in walk]
    for net in nets:
        if net == "iref":
            lines.append("iref iref 0 100u")
        elif net == "full":
            lines.append(sweep_source("full", "full 0", full, "v(vdd_die)"))
        elif re.fullmatch(r"code\d_\d", net):
            lines.append(f"v{net} {net} 0 {{vdd}}")
        elif re.fullmatch(r"sign\d", net):
            lines.append(f"v{net} {net} 0 {0 if net == 'sign2' else '{vdd}'}")
        elif re.fullmatch(r"park\d", net):
            if net == "park2":
                lines.append(f"v{net} {net} 0 0")
            else:
                lines.append(sweep_source(net, f"{net} 0", [1 - value for value in full], "v(vdd_die)"))
        elif re.fullmatch(r"trim[eox]\d", net):
            lines.append(f"v{net} {net} 0 0")
        elif net in ("padp", "padn", "ckinp", "ckinn"):
            continue
        else:
            raise ChainError(f"no bench source for the slice input {net}")
    if any(net in ("padp", "padn") for net in nets):
        data = [DATA_LEVEL * state["data"] for state in walk]
        lines += held_pair("DRIVER", "The driver's long run of ones or zeros, DC coupled at the termination's CM.",
                           "drv", ("drvp", "drvn"), "drvcm", "{vcc-0.2}", ("chp", "chn"), data)
    if any(net in ("ckinp", "ckinn") for net in nets):
        clock = [CLOCK_LEVEL * state["clock"] for state in walk]
        lines += held_pair("CLOCK", "The bench clock held at either peak, DC coupled at the replica termination's CM.",
                           "ck", ("ckp_source", "ckn_source"), "ckcm", "{0.92*vcc}", ("ckinp", "ckinn"), clock)
    return lines


def held_pair(title, comment, name, sources, common, level, pins, values):
    """A differential source behind 50 ohm a side, one value a point of the walk, about a held CM."""
    return ["", f"* {title}", f"* {comment}", f"v{common} {common} 0 {level}",
            sweep_source(f"{name}p", f"{sources[0]} {common}", values),
            sweep_source(f"{name}n", f"{sources[1]} {common}", [-value for value in values]),
            f"r{name}p {sources[0]} {pins[0]} 50", f"r{name}n {sources[1]} {pins[1]} 50"]


# Reference diode of the block that each bias output feeds: the HBT's Nx, its emitter resistor, and
# whether its base is fed through the delay cell's 100 kohm base resistor.
REFERENCE_DIODES = {
    "dl": ("Nx=1", "w=1u l=3.2u", True),
    "rep": ("Nx=1", "w=1u l=3.2u", True),
    "lim": ("Nx=1", "w=1u l=3.2u", True),
    "dac": ("Nx=2", "w=2u l=3.577u", False),
    "sum": ("Nx=1", "w=1u l=2.615u", False),
    "cc": ("Nx=2", "w=1u l=0.69u", False),
}
LATCH_DIODE = ("Nx=1", "w=0.5u l=1.27u", False)


def bias_endings(rows, names):
    """The bias outputs that feed no block of the deck, each ended in its own block's reference diode."""
    used = {net.lower() for name in names if name != "xbias" for net in rows[name].nets}
    lines = []
    for net in rows["xbias"].nets:
        net = net.lower()
        if not net.startswith("ib_") or net in used:
            continue
        output = net[3:]
        kind = next((key for key in REFERENCE_DIODES if re.fullmatch(rf"{key}\d*", output)), None)
        nx, resistor, based = REFERENCE_DIODES[kind] if kind else LATCH_DIODE
        base = f"end_base_{output}" if based else net
        lines.append(f"xqend_{output} {net} {base} end_emitter_{output} 0 npn13G2 {nx}")
        if based:
            lines.append(f"xrend_base_{output} {net} {base} 0 rppd w=0.5u l=192.17u b=0")
        lines.append(f"xrend_{output} end_emitter_{output} 0 0 rppd {resistor} b=0")
    if lines:
        lines.insert(0, "* Bias outputs that feed no block here end in their blocks' reference diodes.")
    return lines


@dataclass
class Deck:
    text: str
    listing: str
    raws: list


def build_deck(step, deck_name, segments, rows, cells, slice_ports, header, netlist, extra, limiter_split, levels,
               channel):
    """One ngspice deck that runs a DC sweep for each segment of a step."""
    names = ("xbias",) + step.solved + step.loads
    driven = driven_nets(rows, names, cells)
    inputs = input_nets(rows, names, cells, driven)
    level_nets = [net for net in inputs if net not in slice_ports]
    walk = [state for segment in segments for state in segment]
    rails = {}
    for name in step.solved:
        for net in ("vcc", "vdd"):
            if net in [item.lower() for item in rows[name].nets]:
                rails[(name, net)] = f"{net}_{name}"
    lines = [f"* Operating point of the receive slice: {step.name}",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    if channel:
        lines.append(f".include {ROOT / 'channel' / (channel + '.spice')}")
    split = step.name == "clock_limiter"
    if split:
        lines.append(limiter_split)
    lines += [".option savecurrents", "",
              "* RAILS",
              "* The die rails sit at the board level. The package's 0.1 ohm drop at the blocks' summed",
              "* current is printed apart.",
              "vvcc vcc_die 0 {vcc}", "vvdd vdd_die 0 {vdd}", "vsweep sweep 0 0",
              "* Every level below is scaled by this source, because a behavioural source that kept its full",
              "* value while source stepping ramped the rails from zero forward-biased the HBTs and left the",
              "* solver with NaN at 0 C.",
              "vscale scale 0 1"]
    lines += [f"vrail_{name}_{net} {net}_die {node} 0" for (name, net), node in rails.items()]
    lines.append("")
    lines += controls([net for net in inputs if net in slice_ports], walk)
    if channel:
        lines += ["* Both modes use the 14 dB trace. At DC a trace is only its series resistance (1.2 ohm a leg",
                  "* here, less on the 6 dB trace), which moves the pad levels by about 1%.",
                  f"xchannel chp chn padp padn 0 {channel}"]
    lines += ["", "* LEVELS OF EARLIER STEPS"]
    lines += [sweep_source(f"level_{control_name(net)}", f"{net} 0", [point[net] for point in levels])
              for net in level_nets]
    if split:
        lines += ["", "* CLOCK HELD BEHIND THE COUPLING",
                  "* The capacitors pass the clock's step, so the limiting stage sees the preamplifier's held",
                  "* differential while its own bias network sets the CM.",
                  sweep_source("hold", "limiter_ap limiter_an", [point["hold"] for point in levels])]
    held = [(name, tuple(node_name(rows[name], cells, node) for node in pair))
            for name in names for pair in latches(cells[rows[name].cell][1])]
    if any("set" in state for state in walk):
        lines += ["", "* LATCH SETTING",
                  "* On at the first point of each sweep only, which gives no figure. It also keeps the solver",
                  "* off the balanced point of the loads' latches, from which it may not start."]
        for index, (name, (first, second)) in enumerate(held):
            values = [SET_CURRENT * state.get("set", 0) for state in walk]
            lines.append(sweep_source(f"set{index}", f"{second} {first}", values).replace(" v = ", " i = "))
    lines += ["", "* BLOCKS"]
    lines += bias_endings(rows, names)
    for name in names:
        row = rows[name]
        nets = [rails.get((name, net.lower())) or RAILS.get(net.lower(), net.lower()) for net in row.nets]
        cell = row.cell
        if split and name == "xlimiter":
            nets += ["limiter_ap", "limiter_an"]
            cell = "clock_limiter_split"
        lines.append(instance_line(name, nets, cell, row.parameters))
    listing = f"{deck_name}_listing.txt"
    control = [".control", "set num_threads=1", f"listing e > {listing}", "set filetype=ascii"]
    raws, start = [], 0
    for number, segment in enumerate(segments):
        raw = f"{deck_name}_{number}.raw"
        stop = start + len(segment) - 1
        substeps = LATCHED_SUBSTEPS if any(item[0] in step.solved for item in held) else SUBSTEPS
        control += [f"dc vsweep {start} {stop} {1 / substeps:.6g}" if stop > start else f"dc vsweep {start} {start} 1",
                    f"write {raw}"]
        raws.append((raw, start, segment))
        start = stop + 1
    control += [".endc", ".end"]
    return Deck("\n".join(lines + [""] + control) + "\n", listing, raws), [item for item in held if item[0] in step.solved]


# RUNS

def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    lines = log.read_text(errors="replace").splitlines()
    failures = [line for line in lines
                if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|aborted|iteration limit", line, re.I)]
    if done.returncode or failures:
        raise ChainError(f"{name}: ngspice failed (exit {done.returncode}): {'; '.join(failures[:3])}; see {log}")


def read(folder, name):
    path = folder / name
    if not path.is_file():
        raise ChainError(f"{path} is missing; the deck did not write it")
    return path.read_text(errors="replace")


def read_sweep(text, first, count):
    """Node voltages and device currents at the whole-numbered points from first on of a DC sweep
    written as an ngspice ASCII raw file."""
    header, marker, body = text.partition("Values:")
    match = re.search(r"^No\. Variables:\s*(\d+)", header, re.M)
    listed = re.split(r"^Variables:", header, maxsplit=1, flags=re.M)[-1] if match else ""
    names = [line.split()[1].lower() for line in listed.splitlines() if len(line.split()) >= 3]
    if not marker or not match or len(names) != int(match[1]) or not names:
        raise ChainError("not an ngspice ASCII raw file with its variables listed")
    words = body.split()
    width = len(names) + 1
    if not words or len(words) % width:
        raise ChainError(f"{len(words)} values do not make whole points of {len(names)} variables")
    keys = []
    for name in names:
        inner = re.fullmatch(r"v\((.+)\)", name)
        current = re.fullmatch(r"i\((.+)\)", name)
        if current:
            keys.append(current[1] if current[1].startswith("@") else f"{current[1]}#branch")
        else:
            keys.append(inner[1] if inner else name)
    points = {}
    for start in range(0, len(words), width):
        try:
            row = [float(word) for word in words[start + 1:start + width]]
        except ValueError:
            raise ChainError(f"not a number in point {start // width} of the sweep") from None
        position = row[0]
        if abs(position - round(position)) < 1e-6:
            points[round(position)] = dict(zip(keys, row))
    missing = [index for index in range(first, first + count) if index not in points]
    if missing:
        raise ChainError(f"the sweep stopped before its point {missing[0]}, so that state has no operating point")
    return [points[index] for index in range(first, first + count)]


def check_resolved(held, state, values, label):
    """Every latch of the solved blocks must sit on one side, never on its balanced point."""
    for name, (first, second) in held:
        try:
            difference = values[first] - values[second]
        except KeyError:
            raise ChainError(f"{label}: no level for the latch {first}/{second} of {name}") from None
        if abs(difference) < BALANCED:
            raise ChainError(f"{label}: the latch {first}/{second} of {name} sits at its balanced point "
                             f"({difference * 1e3:.1f} mV) at {describe(state)}")


def solved_devices(devices, step):
    """Devices that belong to the step's own blocks; the bias block goes with every step."""
    chosen = []
    for device in devices:
        parts = device.name.split(".")
        owner = parts[1] if len(parts) > 2 else ""
        if owner in step.solved or owner == "xbias":
            chosen.append(device)
    return chosen


def describe(state):
    return ", ".join(f"{key} {value:+d}" if isinstance(value, int) else f"{key} {value}"
                     for key, value in state.items())


class Chain:
    def __init__(self, folder, header, netlist, slice_text):
        self.folder, self.header, self.netlist = folder, header, netlist
        netlist_text = netlist.read_text(errors="replace")
        ports, self.rows = slice_instances(slice_text)
        self.slice_ports = {port.lower() for port in ports}
        self.extra = missing_cells(netlist_text, self.rows)
        self.cells = subcircuits(netlist_text)
        for path in self.extra:
            self.cells.update(subcircuits(path.read_text()))
        self.limiter_split = split_limiter(netlist_text)
        self.driver = driven_nets(self.rows, list(self.rows), self.cells)
        self.step_of = {name: step for step in STEPS for name in step.solved}
        self.results = {}          # step name: [(state, values)]
        self.fallbacks = set()
        self.devices = {}          # step name: [(hbts, mos)] a point

    # LEVELS
    def level(self, step, state, net):
        """The level of an input net at a state, from the step that solves its driver."""
        driver = self.driver.get(net)
        if driver is None:
            raise ChainError(f"no block of rx_slice drives {net}")
        source = self.step_of[driver]
        solved_input = any(net in [item.lower() for item in self.rows[name].nets] for name in step.solved)
        if source.name not in self.results:
            if solved_input:
                raise ChainError(f"{step.name} needs {net} from {source.name}, which runs later")
            self.fallbacks.add(step.name)
            values = self.results["clock_replica"][0][1]
            if self.rows[driver].cell in ("cml_to_cmos",) + CMOS_CELLS:
                return values["vdd_die"]
            return values["vcc_die"] - (FALLBACK_LOW if net.endswith("n") else FALLBACK_HIGH)
        points = self.results[source.name]
        name = stem(net)
        if solved_input and name in step.logic:
            pair = (name + "p", name + "n") if net != name else (net,)
            values = strongest([values for _, values in points], pair, state[step.logic[name]])
            return values[net]
        else:
            shared = [dimension for dimension in source.dimensions if dimension in state]
            values = next((values for other, values in points
                           if all(other[dimension] == state[dimension] for dimension in shared)), None)
            if values is None:
                raise ChainError(f"no point of {source.name} matches {describe(state)}")
        if net not in values:
            raise ChainError(f"{source.name} gives no level for {net}")
        return values[net]

    def levels(self, step, walk):
        names = ("xbias",) + step.solved + step.loads
        driven = driven_nets(self.rows, names, self.cells)
        nets = [net for net in input_nets(self.rows, names, self.cells, driven) if net not in self.slice_ports]
        found = []
        for state in walk:
            point = {net: self.level(step, state, net) for net in nets}
            if step.name == "clock_limiter":
                replica = next(values for other, values in self.results["clock_replica"]
                               if other["clock"] == state["clock"])
                point["hold"] = replica["xlimiter.l1p"] - replica["xlimiter.l1n"]
            found.append(point)
        return found

    # STEPS
    def run(self, step):
        latched = any(latches(self.cells[self.rows[name].cell][1]) for name in step.solved)
        settable = any(latches(self.cells[self.rows[name].cell][1]) for name in step.solved + step.loads)
        segments = segments_of(step, latched, settable)
        results, devices = [], []
        names = ("xbias",) + step.solved + step.loads
        walk = [state for segment in segments for state in segment]
        channel = "board_trace" if step.name == "front" else None
        deck, held = build_deck(step, step.name, segments, self.rows, self.cells, self.slice_ports, self.header,
                                self.netlist, self.extra, self.limiter_split, self.levels(step, walk), channel)
        simulate(self.folder, step.name, deck.text)
        hbts, mos, _ = operating_point.read_listing(read(self.folder, deck.listing))
        chosen = (solved_devices(hbts, step), solved_devices(mos, step))
        for raw, first, segment in deck.raws:
            for state, values in zip(segment, read_sweep(read(self.folder, raw), first, len(segment))):
                if "set" in state:
                    continue
                check_resolved(held, state, values, step.name)
                results.append((state, values))
                devices.append(chosen)
        self.devices[step.name] = devices
        return results

    def rail_currents(self, step_name):
        """The highest current that the step's own blocks draw from each rail over its points."""
        highest = {"vcc": 0.0, "vdd": 0.0}
        for _, values in self.results[step_name]:
            for rail in highest:
                drawn = sum(value for key, value in values.items()
                            if key.startswith("vrail_") and key.endswith(f"_{rail}#branch"))
                highest[rail] = max(highest[rail], drawn)
        return highest


def settle(first, second, nets):
    """The largest move of the given nets between two passes of a step, point by point."""
    worst = 0.0
    for (_, before), (_, after) in zip(first, second):
        for net in nets:
            if net in before and net in after:
                worst = max(worst, abs(after[net] - before[net]))
    return worst


def combine_any(points):
    """The worst of each figure over points whose device counts may differ."""
    if not points:
        raise ChainError("no operating point to combine")
    high = max(points, key=lambda label: points[label].vce_max)
    low = min(points, key=lambda label: points[label].vce_min)
    mos = max(points, key=lambda label: points[label].mos_max)
    return operating_point.Extremes(
        points[high].vce_max, f"{points[high].vce_max_device} ({high})",
        points[low].vce_min, f"{points[low].vce_min_device} ({low})",
        points[mos].mos_max, f"{points[mos].mos_max_device} ({mos})",
        max(item.hbt_count for item in points.values()), max(item.mos_count for item in points.values()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/op"))
    parser.add_argument("--check-loads", action="store_true",
                        help="run again each step whose loads took a fallback level, and print how far its outputs move")
    arguments = parser.parse_args()
    if not arguments.header or not arguments.netlist:
        sys.exit("op_chain: needs the corner's model header and the cells' netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST)")
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(arguments.header).resolve(), Path(arguments.netlist).resolve()

    try:
        chain = Chain(folder, header, netlist, (ROOT / "circuits" / "rx_slice.spice").read_text())

        # FIRST PASS
        for step in STEPS:
            chain.results[step.name] = chain.run(step)

        # SECOND PASS
        # A step whose loads took a fallback level runs again with every level known, and its own
        # outputs must not move, because the steps after it were fed them. A load's input sets only
        # its base currents, so this is a check made by hand, not in every run.
        moves = {}
        for step in STEPS:
            if step.name not in chain.fallbacks or not arguments.check_loads:
                continue
            first = chain.results[step.name]
            outputs = [net for net, name in chain.driver.items() if name in step.solved]
            chain.results[step.name] = chain.run(step)
            moves[step.name] = settle(first, chain.results[step.name], outputs)
            if moves[step.name] > SETTLED:
                raise ChainError(f"{step.name} moved its outputs by {moves[step.name] * 1e3:.1f} mV once its loads had "
                                 f"their levels, so the steps after it were fed wrong levels")

        # EXTREMES
        points = {}
        for step in STEPS:
            for index, ((state, values), (hbts, mos)) in enumerate(zip(chain.results[step.name], chain.devices[step.name])):
                label = f"{step.name} point {index}: {describe(state)}"
                points[label] = operating_point.extremes(hbts, mos, values)
        currents = {step.name: chain.rail_currents(step.name) for step in STEPS}
    except (ChainError, operating_point.OperatingPointError) as error:
        sys.exit(f"op_chain: {error}")

    for name, moved in moves.items():
        print(f"{name}_second_pass_move_mv = {moved * 1e3:.3f}")
    for step in STEPS:
        mine = {label: result for label, result in points.items() if label.startswith(step.name + " ")}
        worst = combine_any(mine)
        print(f"{step.name}_hbt_vce_max_v = {worst.vce_max:.4f}")
        print(f"{step.name}_hbt_vce_min_v = {worst.vce_min:.4f}")
        print(f"{step.name}_lv_mos_max_v = {worst.mos_max:.4f}")
    worst = combine_any(points)
    print(f"operating_points = {len(points)}")
    vcc_current = sum(item["vcc"] for item in currents.values())
    print(f"vcc_current_ma = {vcc_current * 1e3:.2f}")
    print(f"vdd_current_ma = {sum(item['vdd'] for item in currents.values()) * 1e3:.2f}")
    print(f"vcc_package_drop_mv = {vcc_current * PACKAGE_OHMS * 1e3:.1f}")
    print(f"hbt_vce_max_v = {worst.vce_max:.4f}")
    print(f"hbt_vce_min_v = {worst.vce_min:.4f}")
    print(f"lv_mos_max_v = {worst.mos_max:.4f}")
    print(f"highest Vce in {worst.vce_max_device}")
    print(f"lowest Vce above {operating_point.CURRENT_THRESHOLD * 1e6:g} uA in {worst.vce_min_device}")
    print(f"highest LV MOS terminal pair in {worst.mos_max_device}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
