import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from linkmodel.blocks import (KLU_SINGULAR, Share, simulators_running, TRIMS, BlockError, ac_runs, front_decks, solved, block_workers, check_ports, slicer_controls, slicer_curves,
                              slicer_states, corner_header, crossings, dc_states, figure_values, header_values,
                              ramp_thresholds, read_table, sampling_instant, simulate, square_level, square_wave, table,
                              zero_crossing)

CASES = Path(__file__).parent / "cases" / "linkmodel"


# SAMPLING INSTANT

def vernier(offset, slip=4e-12, count=60):
    clock = 1e-9 + np.arange(count) * 200e-12
    points = square_wave(1.2e-9, clock[-1] + 400e-12, 200e-12 + slip, 0.005, 31.25e-12)
    edges = np.array([(a + b) / 2 for (a, _), (b, _) in zip(points[1::2], points[2::2])])
    decisions = square_level(clock + offset, edges, -1) > 0
    return clock, decisions, edges


@pytest.mark.parametrize("offset", [37e-12, 142e-12])
def test_sampling_instant_is_found(offset):
    clock, decisions, edges = vernier(offset)
    found, mismatches = sampling_instant(clock + 150e-12, decisions, edges, -1, clock)
    assert mismatches == 0
    assert found == pytest.approx(offset, abs=2.5e-12)


def test_sampling_instant_sees_a_swapped_wave():
    # An inverted wave is the same wave a clock period later, less the slip that has built up.
    clock, decisions, edges = vernier(60e-12)
    found, _ = sampling_instant(clock + 150e-12, decisions, edges, +1, clock)
    assert abs(found - 60e-12) > 150e-12


def test_sampling_instant_needs_decisions():
    clock, decisions, edges = vernier(60e-12, count=5)
    with pytest.raises(BlockError):
        sampling_instant(clock, decisions, edges, -1, clock)


def pattern(offset, count=29, bit=102e-12):
    source = 1.4e-9 + np.arange(count) * 200e-12
    points = square_wave(0.9e-9, source[-1] + 600e-12, bit, 0.005, 31.25e-12)
    edges = np.array([(a + b) / 2 for (a, _), (b, _) in zip(points[1::2], points[2::2])])
    return source, square_level(source + offset, edges, -1) > 0, edges


@pytest.mark.parametrize("lag, offset", [(110e-12, 97e-12), (9e-12, -20e-12), (140e-12, 151e-12)])
def test_sampling_instant_over_one_pattern_period(lag, offset):
    # A 1010 pattern of 102 ps bits repeats every 204 ps, so the search spans one period around the clock edge.
    source, decisions, edges = pattern(offset)
    found, mismatches = sampling_instant(source + 150e-12, decisions, edges, -1, source, span=(lag - 102e-12, lag + 102e-12))
    assert mismatches == 0
    assert found == pytest.approx(offset, abs=2.5e-12)


def test_crossings_rising_and_falling():
    t = np.arange(0, 1e-9, 1e-12)
    wave = np.sin(2 * np.pi * 5e9 * (t - 30e-12))
    assert crossings(t, wave)[0] == pytest.approx(30e-12, abs=0.1e-12)
    assert crossings(t, wave, rising=False)[0] == pytest.approx(130e-12, abs=0.1e-12)


# THRESHOLDS

def test_zero_crossing_of_a_line():
    x = np.linspace(-0.1, 0.1, 201)
    assert zero_crossing(x, 20 * (x - 0.0123)) == pytest.approx(0.0123, abs=1e-6)
    assert zero_crossing(x, -20 * (x + 0.0123)) == pytest.approx(-0.0123, abs=1e-6)


def test_zero_crossing_must_be_single():
    x = np.linspace(-0.1, 0.1, 201)
    with pytest.raises(BlockError):
        zero_crossing(x, x ** 2 - 0.001)
    with pytest.raises(BlockError):
        zero_crossing(x, x ** 2 + 0.001)


# FILES

def test_table_reads_columns():
    scale, (column,) = read_table(CASES / "two_columns.txt", 1)
    assert scale[1] == pytest.approx(1e-12)
    assert column[2] == pytest.approx(3e-3)


@pytest.mark.parametrize("name", ["ragged.txt", "garbled.txt", "absent.txt"])
def test_table_refuses_bad_files(name):
    with pytest.raises(BlockError):
        read_table(CASES / name, 1)


def test_table_refuses_the_wrong_vector_count():
    with pytest.raises(BlockError):
        read_table(CASES / "two_columns.txt", 2)


def test_printed_figures():
    text = (CASES / "front_ac.log").read_text()
    assert figure_values(text, ["onoise_total"])["onoise_total"] == pytest.approx(1.2345e-3)
    with pytest.raises(BlockError):
        figure_values(text, ["onoise_spectrum"])


def test_header_of_the_slow_corner(tmp_path):
    values = header_values(corner_header("slow", tmp_path / "header.spice"))
    assert values == {"vdd": 1.14, "vcc": 2.375, "temp": 105.0}
    assert "hbt_wcs" in (tmp_path / "header.spice").read_text()
    with pytest.raises(BlockError):
        corner_header("nominal", tmp_path / "other.spice")


def test_changed_port_list_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sum_buffer sump sumn outp outn ibias vcc vdd gnd\n.ends\n")
    with pytest.raises(BlockError, match="sum_buffer has ports"):
        check_ports(netlist)


def test_ramp_thresholds_up_and_down():
    levels = np.concatenate([np.linspace(-0.02, 0.02, 21), np.linspace(0.02, -0.02, 21)])
    decided = np.concatenate([levels[:21] > 0.0051, levels[21:] > -0.0031])
    up, down = ramp_thresholds(levels, decided)
    assert up == pytest.approx(0.005, abs=0.0011)
    assert down == pytest.approx(-0.003, abs=0.0011)
    assert up - down == pytest.approx(0.008, abs=0.0021)


def test_ramp_thresholds_need_one_flip_each_way():
    levels = np.linspace(-0.02, 0.02, 21)
    with pytest.raises(BlockError):
        ramp_thresholds(levels, levels > 0)
    with pytest.raises(BlockError):
        ramp_thresholds(levels, np.zeros(21, bool))


def test_static_sweep_walks_without_jumps():
    states = dc_states()
    assert len({state[:3] for state in states}) == 7 * 8 + 1
    # from the end of a slope sweep to the same end of the full range at most
    steps = np.abs(np.diff([emf for _, _, _, emf in states]))
    assert steps.max() <= 1.1 + 1e-9
    values = [float(word) for word in table([0.0, 1.2, 0.0]).split(",")]
    assert values == [-0.45, 0.0, 0.45, 0.0, 0.55, 1.2, 1.45, 1.2, 1.55, 0.0, 2.45, 0.0]


def test_tap_4_sweeps_its_sixth_bit_and_full_scale_of_63():
    swept = {state[:3] for state in dc_states() if state[0] == 4}
    assert {(4, 32, 0), (4, 63, 0), (4, 63, 1)} <= swept
    assert not {(4, 31, 0), (4, 31, 1)} & swept
    assert {(3, 31, 0), (3, 31, 1)} <= {state[:3] for state in dc_states()}
    assert not any(state[0] == 3 and state[1] == 32 for state in dc_states())


def test_sixth_bit_of_tap_4_is_driven_in_the_ac_runs():
    text = ac_runs(1.2)
    assert "alter vcode4_5 dc=1.2" in text
    assert "vcode3_5" not in text


def test_block_workers(monkeypatch):
    monkeypatch.delenv("DORSALTAPRX_BLOCK_WORKERS", raising=False)
    assert block_workers() == (1, 3)
    monkeypatch.setenv("DORSALTAPRX_BLOCK_WORKERS", "2")
    assert block_workers() == (2, 2)
    for value in ("0", "two", "-1", ""):
        monkeypatch.setenv("DORSALTAPRX_BLOCK_WORKERS", value)
        with pytest.raises(BlockError):
            block_workers()


def _slicer_sweep(tmp_path, states, data_threshold, error_threshold):
    """A sweep file whose masters cross zero at known input levels, with the error slicer inverted."""
    rows = [f"{n} {20 * (level - data_threshold):.9e} {n} {-30 * (level - error_threshold):.9e}"
            for n, (_, _, level) in enumerate(states)]
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_slicer_sweep_walks_up_and_down_one_slicer_at_a_time():
    grids = {(name, trim): np.array([-0.1, 0.0, 0.1]) for name in ("data", "error") for trim in TRIMS}
    states = slicer_states(grids)
    assert len(states) == 18
    assert [state[2] for state in states[:6]] == [-0.1, 0.0, 0.1, 0.1, 0.0, -0.1]
    assert [state[:2] for state in states[::3]] == [(name, trim) for name in ("data", "error") for trim in TRIMS]
    lines = slicer_controls(1.2, states).splitlines()
    assert len(lines) == 12 and lines[0].startswith("btd0 td0 0") and lines[6].startswith("bte0 te0 0")
    # trim -32 is 100000 in two's complement, so bit 5 is high on the first data points only
    assert [float(word) for word in lines[5].split("pwl(v(ctrl), ")[1].rstrip(")").split(",")][1::4][:4] == [1.2, 1.2, 1.2, 0]


def test_slicer_curves_give_each_slicer_its_own_crossing(tmp_path):
    grids = {(name, trim): np.round(np.arange(-0.2, 0.2001, 0.005), 6) for name in ("data", "error") for trim in TRIMS}
    states = slicer_states(grids)
    curves = slicer_curves(_slicer_sweep(tmp_path, states, 0.0123, -0.0456), states)
    assert zero_crossing(*curves["data", 31]) == pytest.approx(0.0123, abs=1e-6)
    assert zero_crossing(*curves["error", -32]) == pytest.approx(-0.0456, abs=1e-6)
    assert (np.diff(curves["error", 0][0]) > 0).all()


def test_slicer_curves_refuse_a_short_sweep(tmp_path):
    grids = {(name, trim): np.array([-0.1, 0.0, 0.1]) for name in ("data", "error") for trim in TRIMS}
    states = slicer_states(grids)
    path = _slicer_sweep(tmp_path, states[:-1], 0.0, 0.0)
    with pytest.raises(BlockError, match="17 points of 18"):
        slicer_curves(path, states)


def _fake_ngspice(tmp_path, monkeypatch, script):
    (tmp_path / "bin").mkdir(exist_ok=True)
    fake = tmp_path / "bin" / "ngspice"
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:/usr/bin:/bin")


def test_klu_singular_warning_passes_only_where_allowed(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "echo 'OSDI(debug) n.x1: WARNING: V(i2,c) voltage is greaterWarning: singular matrix:  check node sref'\n")
    assert "sref" in simulate(tmp_path, "run", "* run\n.end\n", allowed=KLU_SINGULAR)
    with pytest.raises(BlockError, match="singular matrix"):
        simulate(tmp_path, "run", "* run\n.end\n")


def test_a_cut_vmax_warning_is_no_error(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "echo 'OSDI(debug) n.xWarning: singular matrix:  check node sref'\n"
                  "echo 'error.xrmlp.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax'\n")
    simulate(tmp_path, "run", "* run\n.end\n", allowed=KLU_SINGULAR)
    _fake_ngspice(tmp_path, monkeypatch, "echo 'error: xrmlp.nr1 voltage is greater than specified by vmax'\n")
    with pytest.raises(BlockError, match="error: xrmlp"):
        simulate(tmp_path, "run", "* run\n.end\n", allowed=KLU_SINGULAR)


def test_klu_allowance_hides_no_other_error(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "echo 'Warning: singular matrix:  check node sref'\necho 'doAnalyses: iteration limit reached'\n")
    with pytest.raises(BlockError, match="doAnalyses"):
        simulate(tmp_path, "run", "* run\n.end\n", allowed=KLU_SINGULAR)


def test_front_end_falls_back_to_the_default_solver(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "if grep -q 'option klu' \"$2\"; then echo 'Error: KLU factor failed'; fi\necho done\n")
    decks = {"klu": {"front_dc": "* sweep\n.option klu\n.end\n"}, "default": {"front_dc": "* sweep\n.end\n"}}
    log, solver = solved(tmp_path, "front_dc", decks)
    assert solver == "default" and "KLU run failed" in log
    assert "KLU factor failed" in (tmp_path / "front_dc_klu.log").read_text()
    _fake_ngspice(tmp_path, monkeypatch, "echo done\n")
    assert solved(tmp_path, "front_dc", decks)[1] == "klu"


def test_front_decks_keep_the_ac_and_noise_off_klu():
    from linkmodel.blocks import SHUNTS
    decks = {solver: front_decks("f", "h", "n", 1.2, dc_states(), solver) for solver in ("klu", "default")}
    assert set(decks["klu"]) == {"front_dc"}
    assert ".option klu rshunt=1e12" in decks["klu"]["front_dc"]
    assert not any("option klu" in text for text in decks["default"].values())
    names = {"front_noise"} | {f"front_ac_tap{tap}" for tap in range(7)}
    assert set(decks["default"]) == {"front_dc"} | {(name, shunt) for name in names for shunt in SHUNTS}
    for shunt in SHUNTS:
        for tap in range(7):
            deck = decks["default"][f"front_ac_tap{tap}", shunt]
            assert f".option rshunt={shunt}" in deck
            assert [other for other in range(7) if f"ac_tap{other}.txt" in deck] == [tap]
        assert f".option rshunt={shunt}" in decks["default"]["front_noise", shunt]


def test_ac_runs_try_the_next_shunt_only_where_no_point_was_found(tmp_path, monkeypatch):
    from linkmodel.blocks import SHUNTS, shunted
    _fake_ngspice(tmp_path, monkeypatch, f"if grep -q 'rshunt={SHUNTS[0]}' \"$2\"; then echo 'Note: Transient op started'; fi\necho done\n")
    decks = {("run", shunt): f"* run\n.option rshunt={shunt}\n.end\n" for shunt in SHUNTS}
    log, shunt = shunted(tmp_path, "run", decks)
    assert shunt == SHUNTS[1] and (tmp_path / f"run_rshunt{SHUNTS[0]}.log").exists()
    _fake_ngspice(tmp_path, monkeypatch, "echo 'Error: no such vector sum'\n")
    with pytest.raises(BlockError, match="no such vector"):
        shunted(tmp_path, "run", decks)
    _fake_ngspice(tmp_path, monkeypatch, "echo 'Note: Transient op started'\n")
    with pytest.raises(BlockError, match="any shunt"):
        shunted(tmp_path, "run", decks)


def test_a_run_that_reached_the_transient_operating_point_fails(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "echo 'Note: Transient op started'\necho 'Note: Transient op finished successfully'\n")
    with pytest.raises(BlockError):
        simulate(tmp_path, "run", "* run\n.end\n")


def _most_at_once(share, tasks=4):
    """The largest number of tasks that the share let run together."""
    active, most, lock = [0], [0], threading.Lock()

    def task():
        with lock:
            active[0] += 1
            most[0] = max(most[0], active[0])
        time.sleep(0.05)
        with lock:
            active[0] -= 1

    with ThreadPoolExecutor(max_workers=tasks) as pool:
        for run in [pool.submit(share.run, task) for _ in range(tasks)]:
            run.result()
    return most[0]


@pytest.mark.parametrize("running, expected", [(8, 1), (12, 1), (None, 1), (2, 3), (7, 3)])
def test_share_adds_runs_only_on_idle_cores(running, expected):
    assert _most_at_once(Share(1, 3, running=lambda: running, wait=0.005, after=0)) == expected


def test_share_waits_before_adding_runs():
    assert _most_at_once(Share(1, 3, running=lambda: 0, wait=0.005, after=60)) == 1
    assert _most_at_once(Share(2, 2, running=lambda: 0, wait=0.005, after=0)) == 2


def test_simulators_running_counts_processes():
    count = simulators_running()
    assert count is None or count >= 0


def test_a_failing_run_fails(tmp_path):
    with pytest.raises(BlockError, match="ngspice failed"):
        simulate(tmp_path, "broken", "broken deck\nr1 a 0\nxmissing a 0 no_such_block\n.control\nop\n.endc\n.end\n")


def _front(gains, ac_gains):
    """A front end whose static sweeps give each tap gains[tap] and whose AC runs give ac_gains[tap]."""
    from linkmodel.blocks import MAIN, NODES, TAP_BITS, TOP_CODES
    f = np.arange(0, 30e9 + 25e6, 50e6)
    emf = np.linspace(-0.2, 0.2, 9)
    sweeps = {}
    for tap in range(7):
        for code in [0] + [1 << bit for bit in range(TAP_BITS[tap])] + [TOP_CODES[tap]]:
            line = {f"x{k}": 0.5 * emf for k in range(7)}
            share = gains[tap] * (code / TOP_CODES[tap])
            line.update(pad=emf, sum=share * line[f"x{tap}"], lat=2 * share * line[f"x{tap}"], emf=emf)
            keys = [(tap, code)] if code != TOP_CODES[tap] else [(tap, "full", 0), (tap, "full", 1)]
            for key in keys:
                sweeps[key] = line
    ac = {tap: {node: np.ones(f.size, complex) for node in NODES} for tap in range(7)}
    for tap in range(7):
        ac[tap]["sum"] = ac_gains[tap] * np.ones(f.size, complex)
    assert MAIN in ac
    return f, ac, sweeps


def test_front_figures_hold_each_taps_ac_against_its_static_sweep():
    from linkmodel.blocks import front_figures
    gains = [0.47, 0.24, 0.91, 0.27, 0.92, 0.24, 0.23]
    figures = front_figures(*_front(gains, [0.97 * gain for gain in gains]))
    assert figures["dc"]["taps"] == pytest.approx(gains)
    wrong = list(gains)
    wrong[6] = 2.3
    with pytest.raises(BlockError, match="tap 6"):
        front_figures(*_front(gains, wrong))


def _netlist(path, slicer_line):
    path.write_text("\n".join([".subckt slicer inp inn", slicer_line, ".ends",
                               ".subckt bias iref", "xq iref iref 0 0 npn13G2 Nx=1", ".ends",
                               ".subckt tspc_demux14 a b", "r1 a b 1k", ".ends"]) + "\n")
    return path


def test_block_figures_are_made_once_for_the_same_inputs(tmp_path, monkeypatch):
    import linkmodel.blocks as blocks
    made = []
    monkeypatch.setattr(blocks, "run_blocks", lambda header, netlist, folder, corner: made.append(folder) or {"corner": corner, "x": (1, 2)})
    monkeypatch.setenv("DORSALTAPRX_BLOCK_CACHE", str(tmp_path / "store"))
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    first = _netlist(tmp_path / "a.spice", "r1 inp inn 1k")
    other_order = tmp_path / "b.spice"
    other_order.write_text("\n".join(reversed(first.read_text().split(".ends\n"))).replace("\n\n", "\n"))
    one = blocks.characterise(header, first, tmp_path / "run1", "tt")
    two = blocks.characterise(header, first, tmp_path / "run2", "tt")
    assert one == two == {"corner": "tt", "x": [1, 2]} and len(made) == 1
    assert "read from" in (tmp_path / "run2" / "block_figures_from.txt").read_text()
    changed = _netlist(tmp_path / "c.spice", "r1 inp inn 2k")
    blocks.characterise(header, changed, tmp_path / "run3", "tt")
    blocks.characterise(header, first, tmp_path / "run4", "slow")
    assert len(made) == 3


def test_the_key_follows_the_cells_that_the_runs_use(tmp_path):
    from linkmodel.blocks import inputs_key
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    base = inputs_key(header, _netlist(tmp_path / "a.spice", "r1 inp inn 1k"))
    unused = tmp_path / "b.spice"
    unused.write_text((tmp_path / "a.spice").read_text().replace("r1 a b 1k", "r1 a b 2k"))
    assert inputs_key(header, unused) == base
    assert inputs_key(header, _netlist(tmp_path / "c.spice", "r1 inp inn 2k")) != base
