"""Voltage extremes of every HBT and LV MOS of the receive slice, from operating points chained in order.

Run by signoff as a command bench (it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST) or by hand with
--header and --netlist. Prints the figures as name = value lines and the devices behind them as notes.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dorsaltaprx import operating_point  # noqa: E402

# The TSPC stages and the CMOS divider hold their storage nodes only dynamically, so the slice up to the
# converters is solved first and the CMOS part second, fed the converter output levels of the first.
CMOS_BLOCKS = ("tspc_demux14", "cmos_divider")
ANALOG_POINTS = ("full_clock_high", "full_clock_low", "short_clock_high", "short_clock_low")
CMOS_STATES = ("clock_high", "clock_low")


class ChainError(RuntimeError):
    pass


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


def instances(body):
    """Top-level instance lines of a subcircuit body as (line, nets, subcircuit)."""
    rows = []
    for line in body:
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        rows.append((line, plain[:-1], plain[-1].lower()))
    return rows


def analog_slice(slice_text):
    """rx_slice without its CMOS blocks, and the instance lines of those blocks.

    Wire loads on nets that only the CMOS blocks use go with them, because a net held by a capacitor
    alone has no DC solution.
    """
    cells = subcircuits(slice_text)
    if "rx_slice" not in cells:
        raise ChainError("circuits/rx_slice.spice holds no subcircuit rx_slice")
    ports, body = cells["rx_slice"]
    rows = instances(body)
    cmos = [row for row in rows if row[2] in CMOS_BLOCKS]
    if not cmos:
        raise ChainError(f"rx_slice instantiates none of {', '.join(CMOS_BLOCKS)}")
    other = [row for row in rows if row[2] not in CMOS_BLOCKS and row[2] != "cparasitic"]
    analog_nets = {net for row in other for net in row[1]}
    kept = []
    for line in body:
        row = next((row for row in rows if row[0] == line), None)
        if row and (row[2] in CMOS_BLOCKS or (row[2] == "cparasitic" and not set(row[1][:1]) & analog_nets)):
            continue
        kept.append(line)
    text = f".subckt rx_slice_analog {' '.join(ports)}\n" + "\n".join(kept) + "\n.ends rx_slice_analog\n"
    return ports, text, cmos


def missing_cells(netlist_text, slice_text):
    """Files of the subcircuits that rx_slice uses and the signoff netlist does not hold (delay_line)."""
    known = set(subcircuits(netlist_text))
    wanted = {row[2] for row in instances(subcircuits(slice_text)["rx_slice"][1])} - known - {"cparasitic", "rx_slice"}
    files = []
    for name in sorted(wanted):
        path = ROOT / "circuits" / f"{name}.spice"
        if not path.is_file():
            raise ChainError(f"rx_slice uses {name}, which is neither in the netlist nor in circuits/")
        files.append(path)
    return files


# DECKS

def slice_connections(ports):
    """Bench nets for the slice's ports: controls by name, CMOS outputs left open."""
    nets = []
    for port in ports:
        name = port.lower()
        if name == "vcc":
            nets.append("vcc_die")
        elif name == "vdd":
            nets.append("vdd_die")
        elif name == "gnd":
            nets.append("0")
        elif re.fullmatch(r"code(\d)_\d", name):
            nets.append(f"code{name[4]}")
        elif re.fullmatch(r"trim[eox]\d", name):
            nets.append("0")
        else:
            nets.append(name)
    return nets


def instance_line(name, nets, cell):
    """An instance line split into continuation lines, as ngspice reads a long one."""
    lines, line = [], name
    for word in nets + [cell]:
        if len(line) + len(word) > 96:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def analog_deck(header, netlist, extra_files, slice_subckt, ports):
    includes = "\n".join(f".include {path}" for path in extra_files)
    controls = "\n".join(f"vcode{tap} code{tap} 0 {{vdd}}" for tap in range(7))
    signs = "\n".join(f"vsign{tap} sign{tap} 0 {'0' if tap == 2 else '{vdd}'}" for tap in range(7))
    parks = "\n".join(f"vpark{tap} park{tap} 0 {'0' if tap == 2 else 'pwl(0 0 1n 0 2n {vdd})'}" for tap in range(7))
    nodesets = "\n".join(f".nodeset v(xslice.{divider}.{latch}p)={{vcc}} v(xslice.{divider}.{latch}n)={{vcc-0.25}}"
                         for divider in ("xdivide1", "xdivide2") for latch in ("m", "s"))
    return f"""* Operating point of the receive slice up to its converters
.include {header}
.include {netlist}
{includes}
{slice_subckt}
.param clock_sign=1
.option savecurrents

* PACKAGE
* Die rails must not be named vcc or vdd. On an instance line of over 100 nodes, ngspice turns a
* node that shares its name with a parameter into that parameter, and the net comes loose.
vvcc_board vcc_board 0 {{vcc}}
rpkg_vcc vcc_board vcc_pkg 0.1
lpkg_vcc vcc_pkg vcc_die 1n
vvdd_board vdd_board 0 {{vdd}}
rpkg_vdd vdd_board vdd_pkg 0.1
lpkg_vdd vdd_pkg vdd_die 1n

* REFERENCE CURRENT
iref iref 0 100u

* DATA DRIVER, AC COUPLED
* A long run of ones, 67 mV at x0, so the data pairs and the latches that track sit in a definite
* state and not at a balanced point.
ipattern padn padp 2m
vdata_p data_p 0 0
rdata_p data_p data_p_out 50
cdata_p data_p_out padp 10n
vdata_n data_n 0 0
rdata_n data_n data_n_out 50
cdata_n data_n_out padn 10n

* STATIC CLOCK
* The bench clock, held at 250 mV differential either way, through its 50 ohm source.
vclock_cm clock_cm 0 {{0.92*vcc}}
vclock_p clock_p clock_cm {{clock_sign*0.125}}
rclock_p clock_p ckinp 50
vclock_n clock_n clock_cm {{-clock_sign*0.125}}
rclock_n clock_n ckinn 50

* DIVIDER STATE
{nodesets}

* CONTROLS
* Every tap at code 31 in full mode, side taps negative. Short reach parks every tap but the main
* one and turns delay cells 3 to 6 off. The mode sources hold full mode at every operating point,
* and a transient takes them to short reach from there.
vfull full 0 pwl(0 {{vdd}} 1n {{vdd}} 2n 0)
{controls}
{signs}
{parks}

* SLICE
{instance_line("xslice", slice_connections(ports), "rx_slice_analog")}

.control
set num_threads=1

* SHORT REACH
* ngspice finds no short-reach operating point from zero, so each short-reach point is the end of a
* 40 ns transient from the full-mode point at the same clock level, which also lets the 5 ns
* self-heating and the vcm node settle. Only its last nanosecond is kept.
op
listing e > analog_listing.txt
print all > analog_full_clock_high.txt
tran 100p 40n 39n
set filetype=ascii
write analog_short_clock_high.raw
alterparam clock_sign=-1
reset
op
print all > analog_full_clock_low.txt
tran 100p 40n 39n
write analog_short_clock_low.raw
.endc
.end
"""


def cmos_deck(header, netlist, cmos_rows, levels):
    """The TSPC stages and the CMOS divider, their inputs at the converter levels of the analog point."""
    lines = []
    for line, nets, cell in cmos_rows:
        renamed = ["vdd_die" if net == "vdd" else "0" if net == "gnd" else net for net in nets]
        lines.append(instance_line(line.split()[0], renamed, cell))
    sources = "\n".join(f"vin_{net} {net} 0 {level:.6f}" for net, level in levels.items())
    return f"""* Operating point of the TSPC demultiplexers and the CMOS divider
.include {header}
.include {netlist}
.param clock_level=1
vvdd vdd_die 0 {{vdd}}

* CONVERTER OUTPUTS
{sources}

* HELD CLOCK
* The clock is held at either rail, so that every precharge and evaluate path is seen once.
vclock clk125 0 {{clock_level*vdd}}

{chr(10).join(lines)}

.control
set num_threads=1
op
listing e > cmos_listing.txt
print all > cmos_clock_high.txt
alterparam clock_level=0
reset
op
print all > cmos_clock_low.txt
.endc
.end
"""


# RUNS

def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    lines = log.read_text(errors="replace").splitlines()
    failures = [line for line in lines if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|aborted", line)]
    if done.returncode or failures:
        raise ChainError(f"{name}: ngspice failed (exit {done.returncode}): {'; '.join(failures[:3])}; see {log}")


def read(folder, name):
    path = folder / name
    if not path.is_file():
        raise ChainError(f"{path} is missing; the deck did not write it")
    return path.read_text(errors="replace")


def converter_levels(values, cmos_rows):
    """The CMOS part's input nets that the analog part drives, at their analog levels."""
    inputs = {net for _, nets, _ in cmos_rows for net in nets} - {"vdd", "gnd", "clk125", "load"}
    levels = {}
    for net in sorted(inputs):
        key = f"xslice.{net}" if f"xslice.{net}" in values else net
        if key in values:
            levels[net] = values[key]
    return levels


def check_clock_held(analog_values):
    """Each latch must be seen in both clock states, so ck0 must sit well apart at the two levels."""
    levels = {}
    for point in ("full_clock_high", "full_clock_low"):
        values = analog_values[point]
        if "xslice.ck0p" not in values or "xslice.ck0n" not in values:
            raise ChainError(f"no clock buffer output ck0 at the point {point}")
        levels[point] = values["xslice.ck0p"] - values["xslice.ck0n"]
    if not (levels["full_clock_high"] > 0.05 and levels["full_clock_low"] < -0.05):
        raise ChainError(f"the held clock does not reach the clock buffer (ck0 at {levels['full_clock_high']:.3f} V and "
                         f"{levels['full_clock_low']:.3f} V), so the latches are not seen in both states")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/op"))
    arguments = parser.parse_args()
    if not arguments.header or not arguments.netlist:
        sys.exit("op_chain: needs the corner's model header and the cells' netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST)")
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(arguments.header).resolve(), Path(arguments.netlist).resolve()

    try:
        slice_text = (ROOT / "circuits" / "rx_slice.spice").read_text()
        ports, slice_subckt, cmos_rows = analog_slice(slice_text)
        extra = missing_cells(netlist.read_text(errors="replace"), slice_text)

        # ANALOG PART
        simulate(folder, "analog", analog_deck(header, netlist, extra, slice_subckt, ports))
        hbts, mos, high_voltage = operating_point.read_listing(read(folder, "analog_listing.txt"))
        analog_values = {}
        for point in ANALOG_POINTS:
            if point.startswith("full"):
                analog_values[point] = operating_point.read_values(read(folder, f"analog_{point}.txt"))
            else:
                analog_values[point] = operating_point.read_raw_last(read(folder, f"analog_{point}.raw"))
        check_clock_held(analog_values)
        analog = {point: operating_point.extremes(hbts, mos, values) for point, values in analog_values.items()}
        converters = [device for device in hbts if ".xconvert" in device.name]
        converter_low = min((operating_point.extremes(converters, mos, values).vce_min, point)
                            for point, values in analog_values.items())

        # CMOS PART, FED BY THE FULL-MODE POINTS
        # The mode leaves the converter outputs at their rails, so the short-reach points feed the
        # CMOS part the same levels.
        cmos = {}
        for point in ("full_clock_high", "full_clock_low"):
            values = analog_values[point]
            levels = converter_levels(values, cmos_rows)
            missing = {net for _, nets, _ in cmos_rows for net in nets if re.fullmatch(r"d\d+", net)} - set(levels)
            if missing:
                raise ChainError(f"no analog level for the CMOS inputs {sorted(missing)}")
            simulate(folder, f"cmos_{point}", cmos_deck(header, netlist, cmos_rows, levels))
            sub = folder / f"cmos_{point}"
            sub.mkdir(exist_ok=True)
            for name in ["cmos_listing.txt"] + [f"cmos_{state}.txt" for state in CMOS_STATES]:
                (sub / name).write_text(read(folder, name))
                (folder / name).unlink()
            _, cmos_mos, _ = operating_point.read_listing(read(sub, "cmos_listing.txt"))
            for state in CMOS_STATES:
                cmos[f"{point}/{state}"] = operating_point.mos_extremes(
                    cmos_mos, operating_point.read_values(read(sub, f"cmos_{state}.txt")))
        full_levels = converter_levels(analog_values["full_clock_high"], cmos_rows)
        short_levels = converter_levels(analog_values["short_clock_high"], cmos_rows)
        level_shift = max(abs(full_levels[net] - short_levels.get(net, 0.0)) for net in full_levels)
    except (ChainError, operating_point.OperatingPointError) as error:
        sys.exit(f"op_chain: {error}")

    analog_worst = operating_point.combine(analog)
    cmos_worst = max(cmos.items(), key=lambda item: item[1][0])
    mos_max, mos_device = analog_worst.mos_max, analog_worst.mos_max_device
    if cmos_worst[1][0] > mos_max:
        mos_max, mos_device = cmos_worst[1][0], f"{cmos_worst[1][1]} ({cmos_worst[0]})"

    for point, result in analog.items():
        print(f"hbt_vce_max_{point}_v = {result.vce_max:.4f}")
        print(f"hbt_vce_min_{point}_v = {result.vce_min:.4f}")
        print(f"lv_mos_max_{point}_v = {result.mos_max:.4f}")
    print(f"cmos_lv_mos_max_v = {cmos_worst[1][0]:.4f}")
    print(f"converter_vce_min_v = {converter_low[0]:.4f}")
    print(f"cmos_input_mode_shift_v = {level_shift:.4f}")
    print(f"hbt_vce_max_v = {analog_worst.vce_max:.4f}")
    print(f"hbt_vce_min_v = {analog_worst.vce_min:.4f}")
    print(f"lv_mos_max_v = {mos_max:.4f}")
    print(f"hbt_count = {analog_worst.hbt_count}")
    print(f"mos_count = {analog_worst.mos_count + len(operating_point.read_listing(read(folder / 'cmos_full_clock_high', 'cmos_listing.txt'))[1])}")
    print(f"hv_mos_count = {len(high_voltage)}")
    print(f"highest Vce in {analog_worst.vce_max_device}")
    print(f"lowest Vce above {operating_point.CURRENT_THRESHOLD * 1e6:g} uA in {analog_worst.vce_min_device}")
    print(f"highest LV MOS terminal pair in {mos_device}")
    print(f"lowest converter Vce at {converter_low[1]}")


if __name__ == "__main__":
    main()
