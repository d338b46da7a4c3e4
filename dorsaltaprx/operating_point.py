import dataclasses
import itertools
import math
import re

CURRENT_THRESHOLD = 1e-6  # an HBT with |Ic| above this carries current

_LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")
_VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class OperatingPointError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str


@dataclasses.dataclass
class Extremes:
    vce_max: float
    vce_max_device: str
    vce_min: float
    vce_min_device: str
    mos_max: float
    mos_max_device: str
    hbt_count: int
    mos_count: int


def read_listing(text):
    """HBTs (VBIC q lines), LV MOS and HV MOS (PSP n lines) of an expanded ngspice listing."""
    hbts, mos, high_voltage = [], [], []
    for line in text.splitlines():
        match = _LISTING_LINE.match(line)
        if not match:
            continue
        words = match[1].split("=")[0].split()
        name = words[0].lower()
        nodes = words[1:-1] if "=" in match[1] else words[1:]
        if any("{" in node for node in nodes):
            raise OperatingPointError(f"{name} has a node in braces, so ngspice took a net for a parameter: {line.strip()}")
        if name.startswith("q"):
            if len(nodes) < 4:
                raise OperatingPointError(f"HBT {name} has too few nodes in the listing: {line.strip()}")
            hbts.append(Device(name, tuple(nodes[:3]), nodes[-1]))
        elif name.startswith("n"):
            if len(nodes) < 5:
                raise OperatingPointError(f"MOS {name} has too few nodes in the listing: {line.strip()}")
            model = nodes[4].lower()
            if "lv_nmos" in model or "lv_pmos" in model:
                mos.append(Device(name, tuple(nodes[:4]), model))
            elif "hv_nmos" in model or "hv_pmos" in model:
                high_voltage.append(Device(name, tuple(nodes[:4]), model))
        elif name.startswith("m"):
            raise OperatingPointError(f"{name} is a MOS outside the kit's PSP subcircuits: {line.strip()}")
    if not hbts and not mos:
        raise OperatingPointError("the listing holds no HBT and no MOS device")
    return hbts, mos, high_voltage


def read_values(text):
    """Node voltages and device currents written by ngspice's 'print all' after an op."""
    values = {}
    for line in text.splitlines():
        match = _VALUE_LINE.match(line)
        if not match:
            continue
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise OperatingPointError(f"not a number: {line.strip()}") from None
    if not values:
        raise OperatingPointError("no 'name = value' lines in the operating point")
    return values


def _voltage(values, node):
    if node == "0":
        return 0.0
    try:
        return values[node.lower()]
    except KeyError:
        raise OperatingPointError(f"no voltage for node {node}") from None


def _collector_current(values, device):
    try:
        return values[f"@{device.name}[ic]"]
    except KeyError:
        raise OperatingPointError(f"no collector current for {device.name}; the deck needs .option savecurrents") from None


def extremes(hbts, mos, values, threshold=CURRENT_THRESHOLD):
    """Highest Vce of any HBT, lowest Vce of an HBT that carries current, highest terminal pair of any LV MOS."""
    if not hbts or not mos:
        raise OperatingPointError(f"{len(hbts)} HBTs and {len(mos)} LV MOS found; the slice has both")
    vce_max, vce_max_device = -math.inf, ""
    vce_min, vce_min_device = math.inf, ""
    for device in hbts:
        collector, _, emitter = (_voltage(values, node) for node in device.nodes)
        vce = collector - emitter
        if vce > vce_max:
            vce_max, vce_max_device = vce, device.name
        if abs(_collector_current(values, device)) > threshold and vce < vce_min:
            vce_min, vce_min_device = vce, device.name
    if not vce_min_device:
        raise OperatingPointError(f"no HBT carries more than {threshold:g} A")
    mos_max, mos_max_device = mos_extremes(mos, values)
    return Extremes(vce_max, vce_max_device, vce_min, vce_min_device, mos_max, mos_max_device, len(hbts), len(mos))


def mos_extremes(mos, values):
    """Highest voltage between any two terminals of any LV MOS, and that device."""
    if not mos:
        raise OperatingPointError("no LV MOS found")
    mos_max, mos_max_device = -math.inf, ""
    for device in mos:
        voltages = [_voltage(values, node) for node in device.nodes]
        worst = max(abs(a - b) for a, b in itertools.combinations(voltages, 2))
        if worst > mos_max:
            mos_max, mos_max_device = worst, device.name
    return mos_max, mos_max_device


def combine(results):
    """The worst of each figure over several operating points, given as {label: Extremes}."""
    if not results:
        raise OperatingPointError("no operating point to combine")
    labels = list(results)
    counts = {(results[label].hbt_count, results[label].mos_count) for label in labels}
    if len(counts) != 1:
        raise OperatingPointError(f"the operating points hold different device counts: {sorted(counts)}")
    high = max(labels, key=lambda label: results[label].vce_max)
    low = min(labels, key=lambda label: results[label].vce_min)
    mos = max(labels, key=lambda label: results[label].mos_max)
    first = results[labels[0]]
    return Extremes(results[high].vce_max, f"{results[high].vce_max_device} ({high})",
                    results[low].vce_min, f"{results[low].vce_min_device} ({low})",
                    results[mos].mos_max, f"{results[mos].mos_max_device} ({mos})",
                    first.hbt_count, first.mos_count)
