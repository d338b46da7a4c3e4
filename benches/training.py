import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "benches" / "logic"
for path in (ROOT, LOGIC):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

RTL = ["prbs", "reversal_search", "offset_cal", "error_align", "lms", "convergence", "path_offset",
       "sequencer", "rx_regs", "rx_logic", "reset_sync", "rx_deserializer", "rx_top"]
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in RTL]
TOP = "rx_logic"


class TrainingError(RuntimeError):
    pass


def build(folder, top=TOP):
    """Compile the logic for cocotb in folder/sim_build, with top as its top module."""
    from cocotb_tools.runner import get_runner
    if not shutil.which("iverilog"):
        raise TrainingError("iverilog is not installed")
    runner = get_runner("icarus")
    build_dir = Path(folder) / "sim_build"
    runner.build(sources=SOURCES, hdl_toplevel=top, build_dir=build_dir, build_args=["-g2012"],
                 timescale=("1ns", "1ps"), always=True, log_file=Path(folder) / "build.log")
    return runner, build_dir


def run_cocotb(folder, module, testcase, environment, top=TOP):
    """Run cocotb tests of one module in Icarus; returns the path of its results file."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner, build_dir = build(folder, top)
    name = testcase if isinstance(testcase, str) else module
    results = folder / f"{name}.xml"
    if results.exists():
        results.unlink()
    # The runner exits when a case fails; the results file still names every case.
    try:
        runner.test(test_module=module, hdl_toplevel=top, testcase=testcase, build_dir=build_dir, test_dir=folder,
                    extra_env={key: str(value) for key, value in environment.items()}, results_xml=str(results),
                    seed=1, log_file=folder / f"{name}.log")
    except SystemExit:
        pass
    return results


def case_outcomes(results):
    """Pass or fail of every test case in a cocotb results file, by name."""
    import xml.etree.ElementTree as ElementTree
    results = Path(results)
    if not results.exists():
        raise TrainingError(f"cocotb wrote no results file {results}")
    outcomes = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None or case.find("skipped") is not None
        outcomes[case.get("name")] = not failed
    return outcomes


def load_figures(figures_json):
    if isinstance(figures_json, dict):
        return figures_json
    text = Path(figures_json).read_text() if Path(str(figures_json)).suffix == ".json" else figures_json
    return json.loads(text)


def train(figures_json, mode="full", max_words=25000, seed=1, link_class="linkmodel.Link", folder=None,
          **link_options):
    """Train rx_logic from reset against the link built from the figures; see the returned keys."""
    if mode not in ("full", "short"):
        raise ValueError(f"mode is full or short, not {mode!r}")
    folder = Path(folder or ROOT / "build" / "training" / mode).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    request = {
        "figures": load_figures(figures_json),
        "mode": mode,
        "max_words": int(max_words),
        "link_class": link_class,
        "link_options": dict(link_options, seed=seed),
    }
    request_path, result_path = folder / "request.json", folder / "result.json"
    request_path.write_text(json.dumps(request))
    if result_path.exists():
        result_path.unlink()
    run_cocotb(folder, "training_loop", "training_run",
               {"TRAINING_REQUEST": request_path, "TRAINING_RESULT": result_path})
    if not result_path.exists():
        raise TrainingError(f"the training run wrote no result; see {folder / 'training_run.log'}")
    result = json.loads(result_path.read_text())
    module_name = link_class.rsplit(".", 1)[0]
    codes_class = __import__(module_name, fromlist=["Codes"]).Codes
    result["codes"] = codes_class(**result["codes"])
    return result


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("figures")
    parser.add_argument("--mode", default="full")
    parser.add_argument("--max-words", type=int, default=25000)
    arguments = parser.parse_args()
    found = train(arguments.figures, arguments.mode, arguments.max_words)
    print(f"train_words = {found['train_words']}")
    print(f"status = {found['status']}")
    print(f"codes = {found['codes']}")
