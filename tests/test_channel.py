"""The channel model: its loss, its FFT pulse against a transient run, the FFT code, the file reader.

Plain ngspice (-b), no kit models: the decks include only the channel netlists.
"""

import os
import shutil
import subprocess

import numpy as np
import pytest

from dorsaltaprx import channel as ch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRACE = os.path.join(ROOT, "channel", "board_trace.spice")
TRACE_6DB = os.path.join(ROOT, "channel", "board_trace_6db.spice")

LEG = """vs{t}p s{t}p 0 {src}
vs{t}n s{t}n 0 {srcn}
rs{t}p s{t}p i{t}p 50
rs{t}n s{t}n i{t}n 50
x{t} i{t}p i{t}n o{t}p o{t}n 0 {sub}
rl{t}p o{t}p 0 50
rl{t}n o{t}n 0 50
"""


def run_ngspice(folder, name, text):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = os.path.join(folder, name)
    with open(deck, "w") as fh:
        fh.write(text)
    r = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                       timeout=120)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and "error" not in log.lower(), log[-2000:]
    return log


@pytest.fixture(scope="module")
def s21_file(tmp_path_factory):
    """S21 of both channels from an ngspice AC run, written by wrdata as the bench does."""
    d = str(tmp_path_factory.mktemp("ac"))
    text = (f"* channel ac\n.include {TRACE}\n.include {TRACE_6DB}\n"
            + LEG.format(t="a", src="dc 0 ac 0.5", srcn="dc 0 ac 0.5 180", sub="board_trace")
            + LEG.format(t="b", src="dc 0 ac 0.5", srcn="dc 0 ac 0.5 180", sub="board_trace_6db")
            + ".control\nset num_threads=1\nac lin 4001 0 40g\n"
            "let s21 = 2 * (v(oap) - v(oan))\nlet s21_6db = 2 * (v(obp) - v(obn))\n"
            "wrdata s21.txt s21 s21_6db\n.endc\n.end\n")
    run_ngspice(d, "ac.sp", text)
    return os.path.join(d, "s21.txt")


@pytest.fixture(scope="module")
def tran_pulse(tmp_path_factory):
    """Far-end response of board_trace to a 100 ps pulse with 25 ps edges, 50 % rise at 100 ps."""
    d = str(tmp_path_factory.mktemp("tran"))
    # PULSE(v1 v2 td tr tf pw per): rise starts at 87.5 ps, 50 % points at 100 ps and 200 ps
    text = (f"* channel pulse\n.include {TRACE}\n"
            + LEG.format(t="a", src="pulse(0 0.5 87.5p 25p 25p 75p 1)",
                         srcn="pulse(0 -0.5 87.5p 25p 25p 75p 1)", sub="board_trace")
            + ".control\nset num_threads=1\ntran 1p 3n 0 1p\n"
            "let p = 2 * (v(oap) - v(oan))\nwrdata tran.txt p\n.endc\n.end\n")
    run_ngspice(d, "tran.sp", text)
    data = ch.read_wrdata(os.path.join(d, "tran.txt"), ncols=2)
    return data[:, 0], data[:, 1]


def test_losses_at_5ghz(s21_file):
    for which, want in ((0, 14.0), (1, 6.0)):
        f, s = ch.read_s21(s21_file, which)
        loss = -20 * np.log10(abs(np.interp(5e9, f, s.real) + 1j * np.interp(5e9, f, s.imag)))
        assert loss == pytest.approx(want, abs=0.05)
        # a smooth curve that rises with frequency, little loss at DC
        lo = -20 * np.log10(np.abs(s[f <= 15e9]))
        assert lo[0] < 0.2
        assert np.all(np.diff(lo[1:]) > 0)


def test_netlist_matches_numpy_model(s21_file):
    """The committed netlists are the generator's, and ngspice agrees with the numpy ladder."""
    for lad, path in ((ch.long_channel(), TRACE), (ch.short_channel(), TRACE_6DB)):
        with open(path) as fh:
            assert fh.read() == ch.netlist(lad), f"{path} is stale: python3 -m dorsaltaprx.channel netlist"
    f, s = ch.read_s21(s21_file, 0)
    m = f <= 20e9
    model = ch.ladder_s21(ch.long_channel(), f[m])
    assert np.max(np.abs(model - s[m])) < 1e-3


def test_fft_pulse_matches_transient(s21_file, tran_pulse):
    f, s = ch.read_s21(s21_file, 0)
    t, p, delay = ch.pulse_response(f, s, pre=5, post=20)
    assert 300e-12 < delay < 700e-12
    tt, pt = tran_pulse
    # the FFT pulse is driven with its 50 % rise at 0 and has the delay taken out
    ts = t + delay + 100e-12
    m = (ts > 0) & (ts < tt[-1])
    ref = np.interp(ts[m], tt, pt)
    peak = ref.max()
    assert 0.3 < peak < 0.6
    # a factor of 2 misses by ~0.2, a UI of delay by more than 0.2; allow 2 % of the peak
    assert np.max(np.abs(p[m] - ref)) < 0.02 * peak
    # the cursors agree too, and the main cursor sits within a UI after the removed delay
    tpk, c = ch.cursors(t, p)
    assert 0 <= tpk < ch.UI
    assert abs(ts[np.argmax(p)] - tt[np.argmax(pt)]) < 3e-12


def rc_pulse(t, tau, ui=ch.UI, edge=ch.EDGE):
    """Analytic response of a single pole (time constant tau) to the trapezoid pulse."""
    def ramp(x):
        # response to a ramp of unit slope starting at 0
        x = np.maximum(x, 0)
        return x - tau * (1 - np.exp(-x / tau))
    def edge_step(x):
        # a unit step that rises linearly over 'edge' starting at x = 0
        return (ramp(x) - ramp(x - edge)) / edge
    return edge_step(t + edge / 2) - edge_step(t - ui + edge / 2)


@pytest.mark.parametrize("with_dc", [True, False])
def test_fft_known_answer_single_pole(with_dc):
    fc = 3e9
    tau = 1 / (2 * np.pi * fc)
    delay = 250e-12
    df = 10e6
    f = np.arange(0 if with_dc else 1, 10001) * df         # to 100 GHz
    s = np.exp(-2j * np.pi * f * delay) / (1 + 1j * f / fc)
    t, p, d = ch.pulse_response(f, s, delay=delay, pre=3, post=10)
    assert d == delay
    want = rc_pulse(t, tau)
    assert np.max(np.abs(p - want)) < 2e-3
    # the known peak: it comes after the pulse's end at ui, minus nothing, with the value
    assert p.max() == pytest.approx(want.max(), abs=1e-3)


def test_bulk_delay_of_a_pure_delay():
    f = np.arange(0, 4001) * 10e6
    assert ch.bulk_delay(f, np.exp(-2j * np.pi * f * 437e-12)) == pytest.approx(437e-12, rel=1e-9)


def test_missing_file(tmp_path):
    p = tmp_path / "nothing.txt"
    with pytest.raises(ch.WrdataError, match="no such wrdata file"):
        ch.read_wrdata(str(p))
    with pytest.raises(ch.WrdataError, match=str(p)):
        ch.read_s21(str(p))


def test_garbled_files(tmp_path):
    cases = {
        "words.txt": " 0.0 1.0 0.0\n 1e7 0.9 nonsense\n",
        "ragged.txt": " 0.0 1.0 0.0\n 1e7 0.9\n",
        "empty.txt": "\n",
        "nan.txt": " 0.0 1.0 0.0\n 1e7 nan 0.1\n",
    }
    for name, text in cases.items():
        p = tmp_path / name
        p.write_text(text)
        with pytest.raises(ch.WrdataError, match=name):
            ch.read_wrdata(str(p))
    # numbers, but not complex vectors: 2 columns, or frequencies that do not rise
    p = tmp_path / "real.txt"
    p.write_text(" 0.0 1.0\n 1e7 0.9\n")
    with pytest.raises(ch.WrdataError, match="not \\(frequency, re, im\\)"):
        ch.read_s21(str(p))
    p = tmp_path / "order.txt"
    p.write_text(" 1e7 1.0 0.0\n 0.0 0.9 0.0\n")
    with pytest.raises(ch.WrdataError, match="do not rise"):
        ch.read_s21(str(p))
