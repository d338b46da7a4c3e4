"""Plots for doc/plots, each made from a bench's own output.

    python3 -m dorsaltaprx.plots channel [--s21 FILE] [--out PNG]

channel: the insertion loss of both board traces from 0 to 15 GHz, from the S21 that
`signoff sim signoff/lane.toml channel --corner tt` writes (channel_s21.txt in its run
folder), into doc/plots/channel_loss.png.

eye: the latch-input eye of a lane run, folded on the bits that it carried after the settle, from
the lane_wave.txt that `signoff sim signoff/lane.toml lane --corner tt` leaves in its run folder,
into doc/plots/eye_tt.png (--wave and --out name others).

bathtub, training: the link model's estimated error rate against the sampling instant, and the
codes during training, from the bathtub.json and training_trace.json that
`signoff sim signoff/lane.toml model --corner tt` leaves in its run folder (--data names others).
"""

from __future__ import annotations

import argparse
import os
import sys

import numpy as np

from . import channel as ch
from .lane_settings import lane_setting
from .measure import MeasurementError, eye, prbs7, read_columns

ROOT = ch.ROOT


def channel_loss(s21_path=None, out=None):
    """Loss of board_trace and board_trace_6db, 0 to 15 GHz, as an 800 x 500 PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    s21_path = s21_path or ch.default_s21_path()
    out = out or os.path.join(ROOT, "doc", "plots", "channel_loss.png")
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    for which, label, colour in ((0, "board_trace (14 dB channel)", "C0"),
                                 (1, "board_trace_6db (short reach)", "C1")):
        f, s = ch.read_s21(s21_path, which)
        m = f <= 15e9
        loss = -20 * np.log10(np.abs(s[m]))
        ax.plot(f[m] / 1e9, loss, color=colour, label=label)
        l5 = -20 * np.log10(abs(np.interp(5e9, f, s.real) + 1j * np.interp(5e9, f, s.imag)))
        ax.plot([5], [l5], "o", color=colour)
        ax.annotate(f"{l5:.2f} dB", (5, l5), textcoords="offset points", xytext=(8, -12),
                    color=colour)
    ax.axvline(5, color="0.6", lw=0.8, ls="--")
    ax.set_xlim(0, 15)
    ax.set_ylim(bottom=0)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("differential insertion loss (dB)")
    ax.set_title("Board-trace channels between 100 ohm terminations, pads included (ngspice AC)")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="upper left")
    return _save(fig, out, "S21 from benches/channel.sp (wrdata channel_s21.txt)")


def lane_eye(wave_path=None, out=None, corner="tt"):
    """Latch-input eye of a lane run over two UI, as a 640 x 400 PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ui, settle = 100e-12, float(lane_setting("SETTLE"))
    wave_path = wave_path or os.path.join(ROOT, "build", "signoff", "lane.sim.lane", "spec", "lane", corner,
                                          "lane_wave.txt")
    out = out or os.path.join(ROOT, "doc", "plots", f"eye_{corner}.png")
    wave = read_columns(wave_path, ["lat", "clock", "pad", "power", "clk312", "even"])
    times, lat = wave["time"], wave["lat"]
    bits = prbs7(int(round(times[-1] / ui)))
    found = eye(times, lat, bits, ui, settle, times[-1] - 0.3e-9, 3e-9)
    fig, ax = plt.subplots(figsize=(8, 5), dpi=80)
    grid = np.linspace(-ui, ui, 201)
    first = int(np.ceil((settle - found["delay"]) / ui)) + 1
    for n in range(first, bits.size - 2):
        centre = n * ui + found["delay"]
        if centre + ui > times[-1]:
            break
        ax.plot(grid * 1e12, np.interp(centre + grid, times, lat) * 1e3, color="C0", lw=0.5)
    ax.axvline(0, color="0.5", lw=0.8, ls="--")
    ax.set_xlabel("time from the eye centre (ps)")
    ax.set_ylabel("latch input, differential (mV)")
    ax.set_title(f"Latch-input eye at {corner}, transistors (extracted tap array): {found['height'] * 1e3:.1f} mVppd, "
                 f"{found['width']:.2f} UI")
    ax.grid(True, alpha=0.3)
    return _save(fig, out, f"lane bench, bits after {settle * 1e9:g} ns (wrdata lane_wave.txt)")


def bathtub(source=None, out=None, corner="tt"):
    """Estimated error rate of the model against the sampling instant, as a 640 x 400 PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = source or os.path.join(ROOT, "build", "signoff", "lane.sim.model", "spec", "model", corner, "bathtub.json")
    found = _read_json(path, ["shift_ps", "ber_log10", "noise_v_rms", "jitter_s_rms", "corner"])
    out = out or os.path.join(ROOT, "doc", "plots", f"bathtub_{found['corner']}.png")
    fig, ax = plt.subplots(figsize=(8, 5), dpi=80)
    ax.plot(found["shift_ps"], np.maximum(found["ber_log10"], -30), color="C0")
    ax.axhline(-12, color="0.5", lw=0.8, ls="--")
    ax.axvline(0, color="0.5", lw=0.8, ls=":")
    ax.set_ylim(-30, 0)
    ax.set_xlabel("sampling instant from the lane's (ps)")
    ax.set_ylabel("log10 of the estimated error rate")
    ax.set_title(f"Bathtub at {found['corner']}, link model: {found['noise_v_rms'] * 1e6:.0f} uV rms noise, "
                 f"{found['jitter_s_rms'] * 1e12:g} ps rms jitter")
    ax.grid(True, alpha=0.3)
    return _save(fig, out, "model bench (bathtub.json), rates under 1e-30 drawn at 1e-30")


def training(source=None, out=None, corner="tt"):
    """Tap codes and threshold during training, 500-word block means, as a 640 x 400 PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = source or os.path.join(ROOT, "build", "signoff", "lane.sim.model", "spec", "model", corner, "training_trace.json")
    found = _read_json(path, ["trace", "corner"])
    trace = found["trace"]
    if not isinstance(trace, dict) or not trace:
        raise MeasurementError(f"{path}: the trace holds no codes")
    out = out or os.path.join(ROOT, "doc", "plots", f"training_{found['corner']}.png")
    fig, ax = plt.subplots(figsize=(8, 5), dpi=80)
    for name, means in trace.items():
        means = np.asarray(means, float)
        ax.plot((np.arange(means.size) + 1) * 500, means, label=name, lw=1)
    ax.set_xlabel("words from reset")
    ax.set_ylabel("code, mean over 500 words")
    ax.set_title(f"Training against the link model at {found['corner']}")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="upper right", fontsize=7, ncol=2)
    return _save(fig, out, "model bench (training_trace.json)")


def _read_json(path, keys):
    import json

    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    try:
        found = json.loads(open(path).read())
    except ValueError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return found


def _save(fig, out, source):
    """Name the plot's source in its corner and write it."""
    import matplotlib.pyplot as plt

    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="0.5")
    fig.tight_layout()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    fig.savefig(out)
    plt.close(fig)

    # a 64-colour palette keeps the committed PNGs small
    from PIL import Image
    Image.open(out).convert("RGB").quantize(64).save(out, optimize=True)
    return out


PLOTS = {"channel": channel_loss, "eye": lane_eye, "bathtub": bathtub, "training": training}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m dorsaltaprx.plots")
    ap.add_argument("plot", choices=sorted(PLOTS))
    ap.add_argument("--s21", "--wave", "--data", dest="source", help="wrdata or JSON file of the channel, lane or "
                                                                    "model bench (default: its run folder under build/signoff)")
    ap.add_argument("--out", help="PNG to write")
    ap.add_argument("--corner", default="tt", help="corner of the lane run whose eye is drawn")
    a = ap.parse_args(argv)
    try:
        out = lane_eye(a.source, a.out, a.corner) if a.plot == "eye" else PLOTS[a.plot](a.source, a.out)
    except ch.WrdataError as e:
        sys.exit(f"error: {e}\n(make it with: signoff sim signoff/lane.toml channel --corner tt)")
    except MeasurementError as e:
        bench = "model" if a.plot in ("bathtub", "training") else "lane"
        sys.exit(f"error: {e}\n(make it with: signoff sim signoff/lane.toml {bench} --corner tt)")
    print("wrote", os.path.relpath(out, ROOT))


if __name__ == "__main__":
    main()
