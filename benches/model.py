import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dorsaltaprx.cpu import cpu_minutes  # noqa: E402
import linkmodel  # noqa: E402
from dorsaltaprx import lane_settings  # noqa: E402
from linkmodel.blocks import hand_netlist  # noqa: E402

CELLS = ["rx_termination", "delay_cell", "tap_array", "tap_dac", "sum_buffer", "slicer", "clock_buffer", "divider",
         "demux12", "error_decimator", "clock_replica", "clock_limiter", "bias"]
MAX_WORDS = 40000
POSTCURSOR = 4                          # the 1 UI postcursor, whose range the design review asks about
JITTER = 1e-12                          # random jitter that the error-rate estimate assumes, s rms
UNCALIBRATABLE_OFFSET = 0.25            # even slicer offset past the trim range, V


def lane_setting(name):
    """A constant of the lane bench, so that the model runs as the lane does."""
    try:
        return lane_settings.lane_setting(name)
    except LookupError as error:
        sys.exit(f"model: {error}")


def hand_set_codes():
    taps = lane_setting("TAP_CODES")
    return linkmodel.Codes(taps=[taps[k] for k in range(7)], parked=[False] * 7, full=True,
                           trim_even=lane_setting("TRIM_EVEN"), trim_odd=lane_setting("TRIM_ODD"),
                           trim_error=lane_setting("ERROR_THRESHOLD_CODE"))


def block_figures(figures):
    """The block figures worth a line each, in the units they are printed in."""
    front, slicers, clock, channel = figures["front"], figures["slicers"], figures["clock"], figures["channel"]
    f = np.asarray(channel["f_hz"])
    s21 = np.asarray(channel["s21"]["re"]) + 1j * np.asarray(channel["s21"]["im"])
    lines = {
        "channel_loss_db_5ghz": -20 * np.log10(abs(np.interp(5e9, f, s21.real) + 1j * np.interp(5e9, f, s21.imag))),
        "channel_delay_ps": channel["delay_s"] * 1e12,
        "channel_pulse_peak_mv": channel["pulse_peak"] * 1e3,
        "channel_pulse_difference_rms_mv": channel["pulse_difference_rms"] * 1e3,
        "channel_pulse_difference_max_mv": channel["pulse_difference_max"] * 1e3,
        "termination_ratio": front["termination"]["re"][0],
    }
    for k in range(6):
        lines[f"cell{k + 1}_dc_gain"] = front["dc"]["cells"][k]
        lines[f"cell{k + 1}_loss_db_5ghz"] = front["report"]["cell_loss_db_5ghz"][k]
        lines[f"cell{k + 1}_delay_ps_5ghz"] = front["report"]["cell_delay_ps_5ghz"][k]
    for k in range(7):
        lines[f"tap{k}_dc_gain"] = front["dc"]["taps"][k]
        lines[f"tap{k}_gain_5ghz"] = front["report"]["tap_gain_5ghz"][k]
    lines["sum_buffer_dc_gain"] = front["dc"]["sum_buffer"]
    lines["sum_buffer_gain_5ghz"] = front["report"]["sum_buffer_gain_5ghz"]
    for kind in ("data", "error"):
        lines[f"{kind}_slicer_offset_mv"] = clock[kind]["offset_v"] * 1e3
        lines[f"{kind}_slicer_trim_step_mv"] = clock[kind]["step_v"] * 1e3
        lines[f"{kind}_slicer_static_offset_mv"] = slicers[kind]["offset_v"] * 1e3
        lines[f"{kind}_slicer_static_trim_step_mv"] = slicers[kind]["step_v"] * 1e3
    lines["data_slicer_hysteresis_mv"] = clock["data_hysteresis_v"] * 1e3
    lines["error_slicer_hysteresis_mv"] = clock["error_hysteresis_v"] * 1e3
    lines["slicer_tracking_corner_ghz"] = slicers["tracking_corner_hz"] / 1e9
    lines["slicer_aperture_ps"] = 1e12 / (2 * np.pi * slicers["tracking_corner_hz"])
    lines["sensitivity_test_mvppd"] = 2 * clock["vernier_amplitude_v"] * 1e3
    lines["even_sampling_mismatches"] = clock["even"]["mismatches"]
    lines["odd_sampling_mismatches"] = clock["odd"]["mismatches"]
    lines["clock_pin_delay_ps"] = clock["pin_delay_s"] * 1e12
    lines["replica_delay_ps"] = clock["replica_delay_s"] * 1e12
    lines["limiter_delay_ps"] = clock["limiter_delay_s"] * 1e12
    lines["clock_buffer_delay_ps"] = clock["clock_buffer_delay_s"] * 1e12
    lines["latch_clock_delay_ps"] = clock["even_clock_delay_s"] * 1e12
    lines["even_sample_ps"] = clock["even"]["offset_s"] * 1e12
    lines["odd_sample_ps"] = clock["odd"]["offset_s"] * 1e12
    lines["noise_uv_rms"] = figures["noise_v_rms"] * 1e6
    lines["noise_wideband_uv_rms"] = figures["noise"]["total_v_rms"] * 1e6
    return lines


def end_margins(codes):
    """Steps between each tap's code and its end stop."""
    return {f"tap{k}_end_margin": (2 ** linkmodel.link.WIDTHS[k] - 1) - abs(int(code)) for k, code in enumerate(codes.taps)}


def with_tap(codes, tap, code):
    taps = list(codes.taps)
    taps[tap] = code
    return linkmodel.Codes(taps=taps, parked=list(codes.parked), full=codes.full, trim_even=codes.trim_even,
                           trim_odd=codes.trim_odd, trim_error=codes.trim_error, clock_trim=codes.clock_trim)


def postcursor_sweep(link, codes, tap=POSTCURSOR, limit=None):
    """Eye height (mV) at one step either side of the trained code, and the code of the tallest eye over
    every code that the block runs characterised (or up to limit), the other taps held at their trained codes."""
    top = len(link.weights[tap]) - 1
    lines = {}
    for name, step in (("minus", -1), ("plus", 1)):
        code = int(codes.taps[tap]) + step
        if abs(code) > top:
            raise linkmodel.ModelError(f"tap {tap} one step {name} of {codes.taps[tap]} is past its end stop")
        lines[f"eye_tap{tap}_{name}_mv"] = link.eye(with_tap(codes, tap, code))["height_mv"]
    reach = top if limit is None else min(top, limit)
    heights = {code: link.eye(with_tap(codes, tap, code))["height_mv"] for code in range(-reach, reach + 1)}
    best = max(heights, key=heights.get)
    lines[f"tap{tap}_best_code"] = best
    lines[f"eye_tap{tap}_best_mv"] = heights[best]
    return lines


def train(figures_path, problems):
    """Codes from the logic trained against the model, or the lane's hand-set codes if there is no logic yet."""
    try:
        import training
    except ModuleNotFoundError as error:
        if error.name != "training":
            raise
        print("model: benches/training.py is not there, so the model runs on the lane's hand-set codes", file=sys.stderr)
        return hand_set_codes(), {"hand_set_codes": 1}, None

    lines = {"hand_set_codes": 0}
    folder = Path(figures_path).parent
    result = training.train(str(figures_path), mode="full", max_words=MAX_WORDS, seed=1, folder=str(folder / "training"))
    # Training that stops or runs out of words is a figure, MAX_WORDS, which the training_words row fails.
    if result["train_words"] is None:
        raised = [name for name, value in result["status"].items() if value is True]
        print(f"model: training did not converge within {MAX_WORDS} words (status bits set: {', '.join(raised) or 'none'})",
              file=sys.stderr)
        lines["train_words"] = MAX_WORDS
        lines["train_converged"] = 0
    else:
        lines["train_words"] = result["train_words"]
        lines["train_converged"] = 1

    # the case that cannot calibrate: an even slicer offset past the end of its trim range
    stuck = training.train(str(figures_path), mode="full", max_words=MAX_WORDS, seed=1, folder=str(folder / "uncalibratable"),
                           slicer_offsets_v=(UNCALIBRATABLE_OFFSET, 0.0, 0.0))
    reported = stuck["status"].get("offset_end_even") is True or stuck["status"].get("timeout_offset") is True
    lines["uncalibratable_timeout"] = int(stuck["train_words"] is None and reported)
    return result["codes"], lines, result.get("trace")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model/run"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--hand-set", action="store_true", help="skip training and use the lane's hand-set codes")
    parser.add_argument("--figures", help="block figures of an earlier run at the same corner, for a run by hand")
    arguments = parser.parse_args()
    if not arguments.corner:
        sys.exit("model: no corner ($SIGNOFF_CORNER or --corner)")
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = arguments.header, arguments.netlist
    if not header:
        header = linkmodel.corner_header(arguments.corner, folder / "header.spice")
    if not netlist:
        netlist = hand_netlist(folder / "cells.spice", CELLS)

    # BLOCK RUNS
    figures_path = folder / "figures.json"
    if arguments.figures:
        figures = json.loads(Path(arguments.figures).read_text())
        figures_path.write_text(json.dumps(figures))
        cpu = None
    else:
        try:
            figures = linkmodel.characterise(header, netlist, folder, arguments.corner)
        except linkmodel.ModelError as error:
            sys.exit(f"model: {error}")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = usage.ru_utime + usage.ru_stime
        figures_path.write_text(json.dumps(figures))
    lines = block_figures(figures)
    if cpu is not None:
        lines["characterisation_cpu_s"] = cpu

    # TRAINING
    problems = []
    if arguments.hand_set:
        codes, trained, trace = hand_set_codes(), {"hand_set_codes": 1}, None
    else:
        codes, trained, trace = train(figures_path, problems)
    lines.update(trained)
    for k in range(7):
        lines[f"tap{k}_code"] = codes.taps[k]
    lines.update(end_margins(codes))
    lines.update({"trim_even": codes.trim_even, "trim_odd": codes.trim_odd, "trim_error": codes.trim_error})
    if trace is not None:
        (folder / "training_trace.json").write_text(json.dumps({"corner": arguments.corner, "trace": trace}, default=float))

    # MODEL EYE AND ERROR RATE
    try:
        link = linkmodel.Link(figures)
        found = link.eye(codes)
        noise = figures["noise_v_rms"]
        lines["model_eye_height_mv"] = found["height_mv"]
        lines["model_eye_width_ui"] = found["width_ui"]
        lines["model_sample_from_centre_ps"] = found["sample_from_centre_ps"]
        lines.update(postcursor_sweep(link, codes))
        lines["ber_log10"] = link.ber_log10(codes, noise, JITTER)
        lines["ber_noise_uv_rms"] = noise * 1e6
        lines["ber_jitter_ps_rms"] = JITTER * 1e12
        shifts, rates = link.bathtub(codes, noise, JITTER)
    except linkmodel.ModelError as error:
        problems.append(str(error))
    else:
        (folder / "bathtub.json").write_text(json.dumps({
            "corner": arguments.corner, "noise_v_rms": noise, "jitter_s_rms": JITTER,
            "shift_ps": (shifts * 1e12).tolist(), "ber_log10": rates.tolist(), "codes": codes.key()}))

    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    if problems:
        sys.exit(f"model: {'; '.join(problems)}")


if __name__ == "__main__":
    main()
