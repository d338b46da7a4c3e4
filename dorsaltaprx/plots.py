"""Plots for doc/plots, each made from a bench's own output.

    python3 -m dorsaltaprx.plots channel [--s21 FILE] [--out PNG]

channel: the insertion loss of both board traces from 0 to 15 GHz, from the S21 that
`signoff sim signoff/lane.toml channel --corner tt` writes (channel_s21.txt in its run
folder), into doc/plots/channel_loss.png.

eye: the latch-input eye of a lane run, folded on the bits that it carried after the settle, from
the lane_wave.txt that `signoff sim signoff/lane.toml lane --corner tt` leaves in its run folder,
into doc/plots/eye_tt.png (--wave and --out name others).
"""

from __future__ import annotations

import argparse
import os
import sys

import numpy as np

from . import channel as ch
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

    ui, settle = 100e-12, 20e-9
    wave_path = wave_path or os.path.join(ROOT, "build", "signoff", "lane.sim.lane", "spec", "lane", corner,
                                          "lane_wave.txt")
    out = out or os.path.join(ROOT, "doc", "plots", f"eye_{corner}.png")
    wave = read_columns(wave_path, ["lat", "clock", "pad", "power", "clk312"])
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
    ax.set_title(f"Latch-input eye at {corner}, transistors (schematic): {found['height'] * 1e3:.1f} mVppd, "
                 f"{found['width']:.2f} UI")
    ax.grid(True, alpha=0.3)
    return _save(fig, out, f"lane bench, bits after {settle * 1e9:g} ns (wrdata lane_wave.txt)")


def _save(fig, out, source):
    """Name the plot's source in its corner and write it."""
    import matplotlib.pyplot as plt

    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="0.5")
    fig.tight_layout()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
    return out


PLOTS = {"channel": channel_loss, "eye": lane_eye}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m dorsaltaprx.plots")
    ap.add_argument("plot", choices=sorted(PLOTS))
    ap.add_argument("--s21", "--wave", dest="source", help="wrdata file of the channel or lane bench "
                                                          "(default: its run folder under build/signoff)")
    ap.add_argument("--out", help="PNG to write")
    a = ap.parse_args(argv)
    try:
        out = PLOTS[a.plot](a.source, a.out)
    except ch.WrdataError as e:
        sys.exit(f"error: {e}\n(make it with: signoff sim signoff/lane.toml channel --corner tt)")
    except MeasurementError as e:
        sys.exit(f"error: {e}\n(make it with: signoff sim signoff/lane.toml lane --corner tt)")
    print("wrote", os.path.relpath(out, ROOT))


if __name__ == "__main__":
    main()
