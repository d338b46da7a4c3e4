import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from dorsaltaprx.cpu import cpu_minutes  # noqa: E402
import training  # noqa: E402

# The bench closes its loops around the tt model only. The model bench trains the same logic on the
# slow and fast models at those corners and holds their convergence, so the bench makes no block runs there.
CORNERS = ["tt"]
CASES = ["converge_tt", "path_offset_20mv", "trim_out_of_range", "short_reach_and_back", "register_access",
         "prbs_injected_errors"]

# FIGURES PRINTED BESIDE THE COUNTS
REPORTED = {
    "converge_tt": ["train_words", "eye_height_mv", "prbs_errors"],
    "path_offset_20mv": ["train_words", "residual_mv"],
    "trim_out_of_range": ["stop_words"],
    "short_reach_and_back": ["short_words", "full_words"],
}


def hand_netlist(folder):
    """The library's cells and every block the model places, for a run without $SIGNOFF_NETLIST."""
    import tomllib

    import linkmodel.blocks
    library = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())["library"]["cells"]
    cells = list(dict.fromkeys(library + list(linkmodel.blocks.PORTS)))
    return linkmodel.blocks.hand_netlist(folder / "cells.spice", cells)


def characterise(folder, corners, netlist):
    """Block runs and figures of each corner's model, written as JSON files, and the runs that failed."""
    import linkmodel
    paths, failed = {}, []

    def one(corner):
        run = folder / f"blocks_{corner}"
        run.mkdir(parents=True, exist_ok=True)
        if paths[corner].exists():
            paths[corner].unlink()
        header = linkmodel.corner_header(corner, run / "header.spice")
        paths[corner].write_text(json.dumps(linkmodel.characterise(header, netlist, run, corner)))

    for corner in corners:
        paths[corner] = folder / f"figures_{corner}.json"
    with ThreadPoolExecutor(max_workers=len(corners) or 1) as pool:
        runs = {corner: pool.submit(one, corner) for corner in corners}
    for corner, run in runs.items():
        if run.exception() is not None:
            failed.append(f"{corner}: {run.exception()}")
    return paths, failed


def cases_failed(folder, figures):
    """Run every case in one Icarus run; a case that did not report a pass counts as failed."""
    request = folder / "cases_request.json"
    result = folder / "cases_result.json"
    if result.exists():
        result.unlink()
    request.write_text(json.dumps({"figures": {corner: str(path) for corner, path in figures.items()},
                                   "result": str(result)}))
    outcomes = {}
    try:
        outcomes = training.case_outcomes(training.run_cocotb(folder / "cases", "cases", CASES,
                                                              {"LOGIC_BENCH_REQUEST": request}))
    except training.TrainingError as error:
        print(f"logic: {error}", file=sys.stderr)
    figures = json.loads(result.read_text()) if result.exists() else {}
    failed = [case for case in CASES if not outcomes.get(case, False)]
    return failed, figures


def unknown_outputs(folder):
    result = folder / "reset_result.json"
    if result.exists():
        result.unlink()
    training.run_cocotb(folder / "reset", "reset_check", "reset_from_unknown", {"LOGIC_RESET_RESULT": result})
    if not result.exists():
        sys.exit(f"logic: the reset test wrote no result; see {folder / 'reset' / 'reset_from_unknown.log'}")
    return json.loads(result.read_text())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic" / "bench")))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--figures", nargs="*", default=[],
                        help="corner=path of figures already made, in place of the block runs")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    reset = unknown_outputs(folder)
    print(f"unknown_outputs = {reset['unknown_outputs']}")

    given = dict(item.split("=", 1) for item in arguments.figures)
    missing = [corner for corner in CORNERS if corner not in given]
    figures = {corner: Path(path).resolve() for corner, path in given.items()}
    block_failures = []
    if missing:
        try:
            netlist = arguments.netlist or hand_netlist(folder)
            made, block_failures = characterise(folder, missing, Path(netlist).resolve())
            figures.update(made)
        except Exception as error:
            sys.exit(f"logic: block runs failed: {error}")

    # A corner whose block runs failed has no model, so its cases fail and the bench still ends in error.
    failed, found = cases_failed(folder, figures)
    for case, names in REPORTED.items():
        for name in names:
            value = found.get(case, {}).get(name)
            if isinstance(value, (int, float)) and not isinstance(value, bool):
                print(f"{case}_{name} = {value:.6g}")
    for case in failed:
        print(f"logic: case {case} failed: {json.dumps(found.get(case, 'no result'))}", file=sys.stderr)
    print(f"failures = {len(failed)}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    if block_failures:
        sys.exit(f"logic: block runs failed: {'; '.join(block_failures)}")


if __name__ == "__main__":
    main()
