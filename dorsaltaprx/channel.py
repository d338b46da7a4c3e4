"""Board-trace channel: RLGC ladder synthesis, ngspice S21 files and the pulse response.

The channel is a bench part (`channel/board_trace.spice`, `channel/board_trace_6db.spice`):
two uncoupled 50 ohm legs, each a ladder of short sections.  A section is

    series:  R0 + L0 + sum_k (Rs_k || Ls_k)          skin effect, R rises as sqrt(f)
    shunt:   C0 + sum_k (Rd_k -- Cd_k)               dielectric loss, G rises as f

The skin branches have corners spaced by 5x from 50 MHz, so the resistance they add
follows Rs*sqrt(f) within 2 % from 100 MHz to 30 GHz (their inductance below each
corner is the internal inductance that causality asks for).  The Debye branches have
corners spaced by 6x from 30 MHz to 39 GHz, so G/(w*C0) is flat within 2 % from
100 MHz to 25 GHz, i.e. a constant loss tangent.  The pad and ESD capacitance
(200 fF a leg) sits at each end inside the subcircuit.

Regenerate the netlists with `python3 -m dorsaltaprx.channel netlist`.  The same
element values give S21 here in numpy (`ladder_s21`), which the netlists are checked
against.

The pulse response comes from the S21 that `benches/channel.sp` writes with `wrdata`:
`read_wrdata` reads such a file, `pulse_response` takes the bulk delay out of S21,
multiplies by the spectrum of the bench driver's pulse (one UI, 25 ps edges) and
inverts it by FFT.  S21 is taken between 50 ohm terminations, so the pulse is the
far-end differential voltage for a driver whose pulse measures 1 V into a matched
100 ohm load.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import numpy as np

UI = 100e-12            # 10 Gb/s
EDGE = 25e-12           # bench driver edges, 0-100 %
Z0 = 50.0               # each leg
PAD_C = 200e-15         # pad and ESD capacitance at each end of each leg

SKIN_CORNERS = 0.05e9 * 5.0 ** np.arange(5)         # 50 MHz .. 31 GHz
DEBYE_CORNERS = 0.03e9 * 6.0 ** np.arange(5)        # 30 MHz .. 39 GHz
FIT_BAND = (1e8, 3e10)
Z0_MATCH = 3e9          # the ladder's impedance is trimmed to Z0 here

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class WrdataError(ValueError):
    """A wrdata file that is missing, empty or not the columns it should be."""


# --------------------------------------------------------------------------- synthesis

def _skin_weights():
    """Branch resistances (for Rs = 1 ohm at 1 GHz) whose sum follows sqrt(f/1 GHz)."""
    from scipy.optimize import nnls
    f = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 300)
    a = np.array([(f / fk) ** 2 / (1 + (f / fk) ** 2) for fk in SKIN_CORNERS]).T
    tgt = np.sqrt(f / 1e9)
    x, _ = nnls(a / tgt[:, None], np.ones_like(f))
    return x


def _debye_weights():
    """Branch capacitances (for C0 = 1 F, tan delta = 1) whose G/(w C0) is flat."""
    from scipy.optimize import nnls
    f = np.logspace(np.log10(FIT_BAND[0]), np.log10(2.5e10), 300)
    a = np.array([(f / fk) / (1 + (f / fk) ** 2) for fk in DEBYE_CORNERS]).T
    x, _ = nnls(a, np.ones_like(f))
    return x


@dataclass
class Ladder:
    """Element values of one section of one leg, and the count of sections."""
    name: str
    sections: int
    r0: float
    l0: float
    c0: float
    rs: list = field(default_factory=list)    # skin branch resistances
    ls: list = field(default_factory=list)    # skin branch inductances
    rd: list = field(default_factory=list)    # Debye branch resistances
    cd: list = field(default_factory=list)    # Debye branch capacitances
    pad_c: float = PAD_C
    note: str = ""

    @property
    def delay(self):
        return self.sections * math.sqrt(self.l0 * self.c0)


def make_ladder(name, delay, sections, rdc, rs_1ghz, tand, z0=Z0, pad_c=PAD_C):
    """Ladder of a line with this high-frequency delay and impedance.

    rdc: DC resistance of a leg (ohm); rs_1ghz: skin resistance of a leg at 1 GHz
    (ohm, rising as sqrt(f)); tand: loss tangent of the dielectric.
    """
    n = sections
    sw = _skin_weights() * rs_1ghz / n
    dw = _debye_weights() * tand * (delay / z0) / n
    lad = Ladder(
        name=name, sections=n,
        r0=rdc / n, l0=z0 * delay / n, c0=delay / z0 / n,
        rs=list(sw), ls=list(sw / (2 * np.pi * SKIN_CORNERS)),
        cd=list(dw), rd=list(1 / (2 * np.pi * DEBYE_CORNERS * dw)),
        pad_c=pad_c)
    # The Debye branches add capacitance and the skin branches inductance below their
    # corners, which pulls the impedance off z0 in band.  Trim L0 up and C0 down (their
    # product, the high-frequency delay, stays) until |Z0| is z0 at Z0_MATCH.
    for _ in range(20):
        z, y = _section_zy(lad, Z0_MATCH)
        k = z0 / abs(np.sqrt(z / y))
        lad.l0 *= k
        lad.c0 /= k
    return lad


def _section_zy(lad: Ladder, f):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    jw = 1j * w
    z = lad.r0 + jw * lad.l0
    for r, l in zip(lad.rs, lad.ls):
        z = z + r * jw * l / (r + jw * l)
    y = jw * lad.c0
    for r, c in zip(lad.rd, lad.cd):
        y = y + jw * c / (1 + jw * r * c)
    return z, y


def ladder_s21(lad: Ladder, f, zref=Z0):
    """S21 of one leg (equal to the differential Sdd21 of the pair) between zref loads."""
    f = np.asarray(f, dtype=float)
    z, y = _section_zy(lad, f)
    one = np.ones_like(z)
    zero = np.zeros_like(z)
    jw = 2j * np.pi * f

    def mul(m1, m2):
        (a1, b1, c1, d1), (a2, b2, c2, d2) = m1, m2
        return (a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2)

    pad = (one, zero, jw * lad.pad_c, one)
    sec = (one + z * y, z, y, one)            # series z, then shunt y
    # sections^n by repeated squaring
    acc = (one, zero, zero, one)
    base, k = sec, lad.sections
    while k:
        if k & 1:
            acc = mul(acc, base)
        base = mul(base, base)
        k >>= 1
    # the netlist puts the shunt of each section at its output end; the first node
    # carries only the pad
    m = mul(mul(pad, acc), pad)
    a, b, c, d = m
    return 2 / (a + b / zref + c * zref + d)


def loss_db(lad: Ladder, f):
    return -20 * np.log10(np.abs(ladder_s21(lad, f)))


def design(target_db, delay, sections, name, rdc=1.2, skin_share=0.45, f=5e9):
    """Scale the skin and dielectric loss together so the loss at f is target_db.

    skin_share is the conductor part of the line's own loss at f (the rest is the
    dielectric); the pads and the DC resistance come on top.
    """
    from scipy.optimize import brentq
    # line loss in nepers: R/(2 Z0) + G Z0/2 ; at f, skin R = rs*sqrt(f/1G), G Z0 = w T tand
    def build(scale):
        npers = scale
        rs = 2 * Z0 * skin_share * npers / math.sqrt(f / 1e9)
        tand = 2 * (1 - skin_share) * npers / (2 * np.pi * f * delay)
        return make_ladder(name, delay, sections, rdc, rs, tand)
    g = lambda s: loss_db(build(s), f) - target_db
    s = brentq(g, 0.01, 5.0, xtol=1e-9)
    lad = build(s)
    rs = 2 * Z0 * skin_share * s / math.sqrt(f / 1e9)
    tand = 2 * (1 - skin_share) * s / (2 * np.pi * f * delay)
    lad.note = (f"{target_db:g} dB at {f / 1e9:g} GHz; delay {delay * 1e12:.0f} ps in "
                f"{sections} sections; Rdc {rdc:g} ohm, skin {rs:.3f} ohm*sqrt(f/GHz), "
                f"tan delta {tand:.4f} (a leg)")
    return lad


# The two channels: 14 dB (spec) and 6 dB (short reach), same line, same pads.
# Sections of 6.25 ps: a tenth of a wavelength at 16 GHz.
SECTION_DELAY = 6.25e-12


def long_channel():
    return design(14.0, 64 * SECTION_DELAY, 64, "board_trace")


def short_channel():
    return design(6.0, 28 * SECTION_DELAY, 28, "board_trace_6db", rdc=1.2 * 28 / 64)


def _fmt(x):
    return f"{x:.6g}"


def netlist(lad: Ladder):
    sec = f"{lad.name}__sec"
    out = []
    out.append(f"* {lad.name}: differential RLGC board trace (bench part, ideal R L C)")
    out.append("* generated by `python3 -m dorsaltaprx.channel netlist`; do not edit by hand")
    out.append(f"* {lad.note}")
    out.append("* two uncoupled 50 ohm legs; 200 fF pad and ESD capacitance at each end of each leg")
    out.append(f"* section: R0, L0, {len(lad.rs)} skin branches (R||L, R rises as sqrt(f)); "
               f"C0, {len(lad.cd)} Debye branches (R-C, G rises as f)")
    out.append("")
    out.append(f".subckt {sec} a b gnd")
    out.append(f"R0 a s1 {_fmt(lad.r0)}")
    out.append(f"L0 s1 s2 {_fmt(lad.l0)}")
    node = "s2"
    for k, (r, l) in enumerate(zip(lad.rs, lad.ls)):
        nxt = "b" if k == len(lad.rs) - 1 else f"s{k + 3}"
        out.append(f"Rs{k} {node} {nxt} {_fmt(r)}")
        out.append(f"Ls{k} {node} {nxt} {_fmt(l)}")
        node = nxt
    out.append(f"C0 b gnd {_fmt(lad.c0)}")
    for k, (r, c) in enumerate(zip(lad.rd, lad.cd)):
        out.append(f"Rd{k} b d{k} {_fmt(r)}")
        out.append(f"Cd{k} d{k} gnd {_fmt(c)}")
    out.append(f".ends {sec}")
    out.append("")
    out.append(f".subckt {lad.name} inp inn outp outn gnd")
    out.append(f"Cpadip inp gnd {_fmt(lad.pad_c)}")
    out.append(f"Cpadin inn gnd {_fmt(lad.pad_c)}")
    for leg, (src, dst) in (("p", ("inp", "outp")), ("n", ("inn", "outn"))):
        n = lad.sections
        for i in range(n):
            a = src if i == 0 else f"{leg}{i}"
            b = dst if i == n - 1 else f"{leg}{i + 1}"
            out.append(f"X{leg}{i + 1} {a} {b} gnd {sec}")
    out.append(f"Cpadop outp gnd {_fmt(lad.pad_c)}")
    out.append(f"Cpadon outn gnd {_fmt(lad.pad_c)}")
    out.append(f".ends {lad.name}")
    return "\n".join(out) + "\n"


def write_netlists(root=ROOT):
    paths = []
    for lad in (long_channel(), short_channel()):
        p = os.path.join(root, "channel", f"{lad.name}.spice")
        os.makedirs(os.path.dirname(p), exist_ok=True)
        with open(p, "w") as fh:
            fh.write(netlist(lad))
        paths.append(p)
    return paths


# --------------------------------------------------------------------------- wrdata

def read_wrdata(path, ncols=None):
    """Read an ngspice `wrdata` file into a 2-D float array (one row a point).

    A complex vector takes two columns (real, imaginary) after its scale column.
    Raises WrdataError on a missing, empty or garbled file, or one with other than
    ncols columns.
    """
    if not os.path.isfile(path):
        raise WrdataError(f"{path}: no such wrdata file (run the bench that writes it first)")
    rows = []
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            s = line.strip()
            if not s or s.startswith(("#", "*")):
                continue
            parts = s.split()
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                raise WrdataError(f"{path}:{lineno}: not a row of numbers: {s[:60]!r}") from None
            if rows and len(vals) != len(rows[0]):
                raise WrdataError(f"{path}:{lineno}: {len(vals)} columns where the file "
                                  f"began with {len(rows[0])}")
            if not all(math.isfinite(v) for v in vals):
                raise WrdataError(f"{path}:{lineno}: a value that is not finite: {s[:60]!r}")
            rows.append(vals)
    if not rows:
        raise WrdataError(f"{path}: empty wrdata file")
    data = np.array(rows)
    if ncols is not None and data.shape[1] != ncols:
        raise WrdataError(f"{path}: {data.shape[1]} columns, expected {ncols}")
    return data


def read_s21(path, which=0):
    """Frequencies and complex S21 from a wrdata file of complex vectors.

    ngspice writes `scale re im` for each vector, so a file of m vectors has 3m
    columns; which picks the vector.  Checks that the scale is the same in each.
    """
    data = read_wrdata(path)
    if data.shape[1] % 3:
        raise WrdataError(f"{path}: {data.shape[1]} columns, not (frequency, re, im) "
                          "for each complex vector")
    m = data.shape[1] // 3
    if not 0 <= which < m:
        raise WrdataError(f"{path}: vector {which} asked for, the file holds {m}")
    f = data[:, 0]
    for k in range(1, m):
        if not np.allclose(data[:, 3 * k], f, rtol=1e-9, atol=0):
            raise WrdataError(f"{path}: frequency column of vector {k} differs from the first")
    if len(f) < 2 or np.any(np.diff(f) <= 0):
        raise WrdataError(f"{path}: frequencies do not rise")
    return f, data[:, 3 * which + 1] + 1j * data[:, 3 * which + 2]


# --------------------------------------------------------------------------- pulse

def pulse_spectrum(f, ui=UI, edge=EDGE):
    """Spectrum of a trapezoid pulse of unit height, 50 % width ui and 0-100 % edges."""
    f = np.asarray(f, dtype=float)
    return ui * np.sinc(f * ui) * np.sinc(f * edge)


def bulk_delay(f, s21, band=(1e9, 10e9)):
    """Bulk delay of S21: least-squares slope of the unwrapped phase over band."""
    f = np.asarray(f)
    ph = np.unwrap(np.angle(s21))
    m = (f >= band[0]) & (f <= band[1])
    if m.sum() < 3:
        raise ValueError("too few points in the band to estimate the delay")
    slope = np.polyfit(2 * np.pi * f[m], ph[m], 1)[0]
    return -slope


def _uniform_from_zero(f, s21):
    """S21 on a uniform grid from 0 Hz (linear extrapolation of the DC point if absent)."""
    f = np.asarray(f, dtype=float)
    df = f[1] - f[0]
    if not np.allclose(np.diff(f), df, rtol=1e-6, atol=1e-3 * df):
        raise ValueError("S21 must be on a uniform frequency grid (ac lin)")
    if abs(f[0]) > 1e-6 * df:
        k = f[0] / df
        if abs(k - round(k)) > 1e-6 or round(k) != 1:
            raise ValueError("the frequency grid must start at 0 Hz or at its step")
        dc = s21[0].real - (s21[1].real - s21[0].real)    # even real part, odd imaginary
        f = np.concatenate([[0.0], f])
        s21 = np.concatenate([[dc], s21])
    return f, s21.astype(complex)


def pulse_response(f, s21, ui=UI, edge=EDGE, dt=1e-12, delay=None, pre=5, post=40):
    """Pulse response of S21 with the bulk delay taken out.

    Returns (t, p, delay): t in seconds relative to the bulk delay, from -pre UI to
    +post UI; p the far-end response to a pulse of unit height, 50 % width ui and
    edges 'edge', both at the driver measured into a matched load; delay the bulk
    delay taken out (s).  The driver pulse's 50 % rise is at t = 0 (before the delay).
    """
    f, s = _uniform_from_zero(f, s21)
    if delay is None:
        delay = bulk_delay(f, s)
    df = f[1] - f[0]
    n = int(round(1 / (df * dt)))
    nf = n // 2 + 1
    if nf < len(f):
        raise ValueError("dt too coarse for the frequency range of S21")
    h = s * np.exp(2j * np.pi * f * delay)
    # the pulse starts its rise at 0 and is centred at ui/2 + ... : trapezoid 50 % from 0 to ui
    x = pulse_spectrum(f, ui, edge) * np.exp(-2j * np.pi * f * ui / 2)
    # gentle taper over the top 10 % of the band so the truncation rings less
    taper = np.ones_like(f)
    top = f > 0.9 * f[-1]
    taper[top] = 0.5 * (1 + np.cos(np.pi * (f[top] - 0.9 * f[-1]) / (0.1 * f[-1])))
    spec = np.zeros(nf, dtype=complex)
    spec[:len(f)] = h * x * taper
    y = np.fft.irfft(spec, n) / dt          # continuous inverse transform
    npre = int(round(pre * ui / dt))
    npost = int(round(post * ui / dt))
    y = np.concatenate([y[-npre:], y[:npost + 1]])
    t = (np.arange(len(y)) - npre) * dt
    return t, y.real, delay


def cursors(t, p, ui=UI, n_pre=2, n_post=8):
    """Cursor values at the UI spacing around the peak: (main index, values)."""
    i0 = int(np.argmax(p))
    step = int(round(ui / (t[1] - t[0])))
    idx = [i0 + k * step for k in range(-n_pre, n_post + 1)]
    return t[i0], np.array([p[i] if 0 <= i < len(p) else 0.0 for i in idx])


def default_s21_path(outs=("build/signoff/lane.sim.channel", "build/signoff/lane")):
    """The channel_s21.txt that the channel bench left, typical corner first.

    `signoff sim signoff/lane.toml channel --corner tt` runs in build/signoff/lane.sim.channel,
    `signoff run signoff/lane.toml` in build/signoff/lane.
    """
    import glob
    for out in outs:
        hits = sorted(glob.glob(os.path.join(ROOT, out, "**", "channel_s21.txt"), recursive=True),
                      key=lambda h: ("/tt/" not in h, h))
        if hits:
            return hits[0]
    return os.path.join(ROOT, outs[0], "spec", "channel", "tt", "channel_s21.txt")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m dorsaltaprx.channel")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("netlist", help="write channel/board_trace*.spice")
    sub.add_parser("design", help="print the element values and the loss of both channels")
    pp = sub.add_parser("pulse", help="cursors of the pulse response from the bench's S21")
    pp.add_argument("file", nargs="?", help="wrdata file with S21 (default: the bench's)")
    a = ap.parse_args(argv)
    if a.cmd == "netlist":
        for p in write_netlists():
            print("wrote", os.path.relpath(p, ROOT))
    elif a.cmd == "design":
        for lad in (long_channel(), short_channel()):
            f = np.array([1e6, 1e9, 2.5e9, 5e9, 10e9, 15e9])
            print(lad.name, "|", lad.note)
            print("  loss dB at", ", ".join(f"{x / 1e9:g}" for x in f), "GHz:",
                  ", ".join(f"{v:.2f}" for v in loss_db(lad, f)))
    elif a.cmd == "pulse":
        path = a.file or default_s21_path()
        try:
            for which, name in ((0, "board_trace"), (1, "board_trace_6db")):
                f, s = read_s21(path, which)
                t, p, d = pulse_response(f, s)
                tpk, c = cursors(t, p)
                print(f"{name}: delay {d * 1e12:.1f} ps, peak at {tpk * 1e12:.1f} ps, "
                      "cursors -2..+8 UI:", " ".join(f"{v:.4f}" for v in c))
        except WrdataError as e:
            sys.exit(f"error: {e}")


if __name__ == "__main__":
    main()
