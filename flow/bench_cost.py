"""Cost of each bench run of a signoff run, as a Markdown table for the README.

A command bench (lane, model, logic, op) prints cpu_minutes: its own CPU time and that of every
process it waited for. A deck that signoff runs itself is one ngspice thread, so its cost is given as
the wall time between the first and the last file written in its run folder, which is at least its
CPU time. Usage: python3 flow/bench_cost.py [build/signoff/lane]
"""

import re
import sys
from pathlib import Path

PRINTED = re.compile(r"^cpu_minutes = ([0-9.]+)$", re.M)


def run_cost(folder):
    """(minutes, how) of one run folder, or None where it holds no file."""
    log = folder / "command.log"
    if log.is_file():
        found = PRINTED.search(log.read_text(errors="replace"))
        if found:
            return float(found[1]), "CPU"
    # a link (such as the cosim model that a deck points to) carries the time of its target
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if not times:
        return None
    return (max(times) - min(times)) / 60, "wall"


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lane")
    if not root.is_dir():
        sys.exit(f"bench_cost: no {root}")
    totals = {}
    for command in sorted(root.rglob("*.log.cmd")):
        run = command.parent
        parts = run.relative_to(root).parts
        if len(parts) < 3:
            continue
        # spec/BENCH/RUN, or faults/FAULT/run/spec/BENCH/RUN for a planted fault's reruns
        stage = parts[0] if parts[0] != "faults" else f"fault {parts[1]}"
        cost = run_cost(run)
        if cost is not None:
            key = (stage, parts[-2], parts[-1].split("_sample_")[0], cost[1])
            minutes, runs = totals.get(key, (0.0, 0))
            totals[key] = (minutes + cost[0], runs + 1)
    print("| Stage | Bench | Run | Runs | Minutes | Kind |")
    print("|---|---|---|---|---|---|")
    for (stage, bench, run, kind), (minutes, runs) in totals.items():
        print(f"| {stage} | {bench} | {run} | {runs} | {minutes:.1f} | {kind} |")

if __name__ == "__main__":
    main()
