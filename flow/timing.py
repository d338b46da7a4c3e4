#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
MAPPING_CORNER = "slow"
CLOCKS = ("clk312", "word_clk")
ABC_DELAY_PS = 3000
WORD_PERIOD_NS = 6.4
SEQUENTIAL = re.compile(r"^sg13g2_(s?df\w*|dl[hl]\w*)$")


class TimingError(RuntimeError):
    pass


def cell_counts(statistics):
    """Cells and flip-flops of the top from Yosys's stat -liberty report."""
    cells = flops = None
    for line in statistics.splitlines():
        words = line.split()
        if len(words) == 3 and words[2] == "cells" and words[0].isdigit():
            if cells is not None:
                raise TimingError("the statistics give more than one cell total")
            cells = int(words[0])
        elif len(words) == 3 and SEQUENTIAL.match(words[2]) and words[0].isdigit():
            flops = (flops or 0) + int(words[0])
    if cells is None or flops is None:
        raise TimingError("the statistics give no cell total or no flip-flops")
    return cells, flops


def printed_figure(report, name):
    """The one value that the timing script printed under name, as a number."""
    values = re.findall(rf"^{name} = (\S+)$", report, re.M)
    if len(values) != 1:
        raise TimingError(f"{name} is printed {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise TimingError(f"{name} = {values[0]} is not a number") from None


def slack_figures(report, corner):
    """Worst setup and hold slack in ns, as the timing script printed them for one corner."""
    found = {}
    for kind in ("setup", "hold"):
        name = f"{kind}_slack_{corner}_ns"
        found[name] = printed_figure(report, name)
        # A slack past the word period means that no path was timed.
        if not math.isfinite(found[name]) or abs(found[name]) > WORD_PERIOD_NS:
            raise TimingError(f"{name} = {found[name]} is not a slack")
    return found


def clock_slacks(report, corner):
    """Worst setup slack in ns of the paths that each clock captures, for one corner."""
    return {f"setup_slack_{clock}_{corner}_ns": printed_figure(report, f"setup_slack_{clock}_{corner}_ns")
            for clock in CLOCKS}


def run(command, environment, log):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, env=environment, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise TimingError(f"{command[0]} ended with {done.returncode}; see {log}")
    return Path(log).read_text()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic_timing"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            raise TimingError(f"{tool} is not installed")
    if "PDK_ROOT" not in os.environ:
        raise TimingError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    for name in LIBERTY.values():
        if not (library / name).is_file():
            raise TimingError(f"no Liberty file {library / name}")

    # SYNTHESIS
    netlist, statistics = folder / "rx_top.v", folder / "statistics.txt"
    for path in (netlist, statistics):
        path.unlink(missing_ok=True)
    environment = dict(os.environ, LIBERTY=str(library / LIBERTY[MAPPING_CORNER]), NETLIST=str(netlist),
                       STATISTICS=str(statistics), ABC_DELAY_PS=str(ABC_DELAY_PS))
    run(["yosys", "-c", str(FLOW / "synth.tcl")], environment, folder / "yosys.log")
    if not netlist.is_file() or not statistics.is_file():
        raise TimingError("Yosys wrote no netlist or no statistics")
    cells, flops = cell_counts(statistics.read_text())
    print(f"cells = {cells}")
    print(f"flops = {flops}")

    # TIMING AT EACH CORNER
    figures, clocks = {}, {}
    for corner, name in LIBERTY.items():
        environment = dict(os.environ, LIBERTY=str(library / name), NETLIST=str(netlist),
                           SDC=str(FLOW / "rx_top.sdc"), CORNER=corner)
        report = run(["sta", "-no_splash", "-exit", str(FLOW / "timing.tcl")], environment,
                     folder / f"sta_{corner}.log")
        figures.update(slack_figures(report, corner))
        clocks.update(clock_slacks(report, corner))
    for name, value in {**figures, **clocks}.items():
        print(f"{name} = {value:.3f}")

    failing = [name for name, value in figures.items() if value < 0]
    if failing:
        raise TimingError(f"negative slack: {', '.join(failing)}")


if __name__ == "__main__":
    try:
        main()
    except TimingError as error:
        sys.exit(f"logic-timing: {error}")
