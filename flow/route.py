#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "routed"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "rx_top" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "rx_top" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "rx_top" / "base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
WORD_PERIOD_NS = 6.4
BIT_RATE = 10e9
POWER_FILE = WORK / "logic_power.json"


class FlowError(RuntimeError):
    pass


def printed_figure(report, name):
    """The one value that a script printed under name, as a number."""
    values = re.findall(rf"^{name} = (\S+)$", report, re.M)
    if len(values) != 1:
        raise FlowError(f"{name} is printed {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"{name} = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} = {value} is not finite")
    return value


def route_violations(report, metrics):
    """Violations that detailed routing left, from its DRC report, which must agree with its metrics."""
    found = len(re.findall(r"^\s*violation type:", report, re.M))
    try:
        counted = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"the routing metrics give no violation count ({error})") from None
    if not isinstance(counted, int) or counted != found:
        raise FlowError(f"the routing report lists {found} violations and its metrics {counted}")
    return found


def derate(sdc):
    """The on-chip variation derate in percent, from the early and late factors the SDC sets."""
    factors = {}
    for kind, value in re.findall(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$", sdc, re.M):
        if kind in factors:
            raise FlowError(f"the SDC sets the {kind} derate twice")
        factors[kind] = float(value)
    if set(factors) != {"early", "late"}:
        raise FlowError("the SDC does not set both an early and a late derate")
    return 100 * min(1 - factors["early"], factors["late"] - 1)


def total_power_w(text):
    """Total power in W from OpenSTA's report_power -format json."""
    try:
        report = json.loads(text)
        total = float(report["Total"]["total"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"the power report has no total ({error})") from None
    if not math.isfinite(total) or total <= 0:
        raise FlowError(f"the power report gives {total} W")
    return total


def run(command, environment, log, cwd=ROOT):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, env=environment, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} ended with {done.returncode}; see {log}")
    return Path(log).read_text()


def library():
    if "PDK_ROOT" not in os.environ:
        raise FlowError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    for name in LIBERTY.values():
        if not (folder / name).is_file():
            raise FlowError(f"no Liberty file {folder / name}")
    return folder


def routed_design():
    files = {"ODB": RESULTS / "6_final.odb", "SDC": RESULTS / "6_final.sdc", "SPEF": RESULTS / "6_final.spef"}
    for path in files.values():
        if not path.is_file():
            raise FlowError(f"the flow left no {path.relative_to(ROOT)}; run make flow")
    return {name: str(path) for name, path in files.items()}


# FLOW
def build(cores):
    for tool in ("openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    folder = library()
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # The flow's own lvs target fails as installed, so the run ends with the final database and GDS.
    command = ["make", "-C", home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"PROJECT={ROOT}",
               f"WORK_HOME={WORK}", f"NUM_CORES={cores}"]
    run(command, dict(os.environ), WORK / "flow.log")
    design = routed_design()

    # POWER AT THE TYPICAL CORNER
    environment = dict(os.environ, LIBERTY=str(folder / LIBERTY["typ"]), POWER_JSON=str(POWER_FILE), **design)
    run(["openroad", "-no_splash", "-exit", str(FLOW / "power.tcl")], environment, WORK / "power.log")
    power = total_power_w(POWER_FILE.read_text())
    print(f"logic_power_mw = {power * 1e3:.3f}")
    print(f"logic_energy_pj_per_bit = {logic_energy_pj_per_bit():.4f}")


def logic_energy_pj_per_bit():
    """The routed logic's energy per received bit at the typical corner, from the flow's power report."""
    if not POWER_FILE.is_file():
        raise FlowError(f"no {POWER_FILE.relative_to(ROOT)}; run make flow")
    return total_power_w(POWER_FILE.read_text()) / BIT_RATE * 1e12


# FIGURES
def figures():
    folder = library()
    design = routed_design()
    found = {}
    for corner in ("slow", "fast"):
        environment = dict(os.environ, LIBERTY=str(folder / LIBERTY[corner]), CORNER=corner, **design)
        report = run(["openroad", "-no_splash", "-exit", str(FLOW / "timing.tcl")], environment,
                     Path(os.environ.get("SIGNOFF_DIR", WORK)) / f"timing_{corner}.log")
        for kind in ("setup", "hold"):
            name = f"{kind}_slack_{corner}_ns"
            found[name] = printed_figure(report, name)
            # A slack past the word period means that no path was timed.
            if abs(found[name]) > WORD_PERIOD_NS:
                raise FlowError(f"{name} = {found[name]} is not a slack")
        for clock in ("clk312", "word_clk"):
            name = f"setup_slack_{clock}_{corner}_ns"
            found[name] = printed_figure(report, name)

    drc, metrics = REPORTS / "5_route_drc.rpt", LOGS / "5_2_route.json"
    for path in (drc, metrics):
        if not path.is_file():
            raise FlowError(f"detailed routing left no {path.relative_to(ROOT)}")
    found["setup_slack_ns"] = min(found["setup_slack_slow_ns"], found["setup_slack_fast_ns"])
    found["hold_slack_ns"] = min(found["hold_slack_slow_ns"], found["hold_slack_fast_ns"])
    found["route_violations"] = route_violations(drc.read_text(), metrics.read_text())
    found["derate_pct"] = derate(Path(design["SDC"]).read_text())
    found["logic_energy_pj_per_bit"] = logic_energy_pj_per_bit()
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=["build", "figures"])
    parser.add_argument("--cores", type=int, default=os.cpu_count())
    arguments = parser.parse_args()
    if arguments.step == "build":
        build(arguments.cores)
    else:
        figures()


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
