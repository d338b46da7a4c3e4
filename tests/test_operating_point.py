import importlib.util
import pathlib

import pytest

from dorsaltaprx import operating_point as op

CASES = pathlib.Path(__file__).parent / "cases" / "operating_point"
ROOT = pathlib.Path(__file__).parent.parent

spec = importlib.util.spec_from_file_location("op_chain", ROOT / "benches" / "op_chain.py")
op_chain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(op_chain)


def load(name):
    return (CASES / name).read_text()


def point(name):
    hbts, mos, _ = op.read_listing(load("listing.txt"))
    return op.extremes(hbts, mos, op.read_values(load(name)))


def test_listing_finds_hbts_and_lv_mos_only():
    hbts, mos, high_voltage = op.read_listing(load("listing.txt"))
    assert [device.name for device in hbts] == ["q.xs.xq1.qnpn13g2", "q.xs.xq2.qnpn13g2", "q.xs.xqt.qnpn13g2"]
    assert hbts[0].nodes == ("xs.outn", "xs.inp", "xs.tail")
    assert [device.nodes for device in mos] == [("out", "in", "vdd", "vdd"), ("out", "in", "0", "0")]
    assert high_voltage == []


def test_full_point():
    result = point("full.txt")
    assert result.vce_max == pytest.approx(1.5)  # an HBT below the current threshold still counts here
    assert result.vce_max_device == "q.xs.xq1.qnpn13g2"
    assert result.vce_min == pytest.approx(0.8)
    assert result.vce_min_device == "q.xs.xqt.qnpn13g2"
    assert result.mos_max == pytest.approx(1.2)
    assert result.mos_max_device == "n.xm1.nsg13_lv_pmos"
    assert (result.hbt_count, result.mos_count) == (3, 2)


def test_short_point_skips_hbt_without_current():
    result = point("short.txt")
    assert result.vce_min == pytest.approx(2.25)
    assert result.vce_max == pytest.approx(2.3)
    assert result.mos_max == pytest.approx(1.25)


@pytest.mark.parametrize("order", [("full", "short"), ("short", "full")])
def test_combine_takes_each_worst_in_either_order(order):
    points = {"full": point("full.txt"), "short": point("short.txt")}
    worst = op.combine({label: points[label] for label in order})
    assert worst.vce_max == pytest.approx(2.3) and worst.vce_max_device.endswith("(short)")
    assert worst.vce_min == pytest.approx(0.8) and worst.vce_min_device.endswith("(full)")
    assert worst.mos_max == pytest.approx(1.25) and worst.mos_max_device.endswith("(short)")


def test_missing_node_voltage_fails():
    values = op.read_values(load("full.txt").replace("xs.tail = 8.000000e-01\n", ""))
    hbts, mos, _ = op.read_listing(load("listing.txt"))
    with pytest.raises(op.OperatingPointError, match="xs.tail"):
        op.extremes(hbts, mos, values)


def test_missing_current_fails():
    values = op.read_values(load("full.txt").replace("@q.xs.xq2.qnpn13g2[ic] = 2.000000e-03\n", ""))
    hbts, mos, _ = op.read_listing(load("listing.txt"))
    with pytest.raises(op.OperatingPointError, match="savecurrents"):
        op.extremes(hbts, mos, values)


def test_garbled_value_fails():
    with pytest.raises(op.OperatingPointError, match="not a number"):
        op.read_values(load("full.txt").replace("8.000000e-01", "8.0x"))


def test_net_taken_for_parameter_fails():
    with pytest.raises(op.OperatingPointError, match="braces"):
        op.read_listing(load("listing.txt").replace("out in vdd vdd", "out in {vdd} {vdd}"))


def test_empty_inputs_fail():
    with pytest.raises(op.OperatingPointError):
        op.read_listing("")
    with pytest.raises(op.OperatingPointError):
        op.read_values("")


@pytest.mark.parametrize("reverse", [False, True])
def test_mos_extremes_takes_the_widest_pair_in_either_order(reverse):
    _, mos, _ = op.read_listing(load("listing.txt"))
    values = op.read_values(load("full.txt"))
    highest, device = op.mos_extremes(list(reversed(mos)) if reverse else mos, values)
    assert highest == pytest.approx(1.2)
    assert device == "n.xm1.nsg13_lv_pmos"


def test_mos_extremes_without_devices_or_nodes_fails():
    _, mos, _ = op.read_listing(load("listing.txt"))
    with pytest.raises(op.OperatingPointError):
        op.mos_extremes([], op.read_values(load("full.txt")))
    with pytest.raises(op.OperatingPointError, match="out"):
        op.mos_extremes(mos, op.read_values(load("full.txt").replace("out = 1.100000e+00\n", "")))


# CHAINED OPERATING POINTS
def test_slice_instances_leave_out_wire_loads_and_need_every_step():
    text = (ROOT / "circuits" / "rx_slice.spice").read_text()
    ports, rows = op_chain.slice_instances(text)
    assert "padp" in ports and "xcclk125" not in rows and "xdecap" not in rows
    assert rows["xerror"].parameters == ("step=5m",)
    with pytest.raises(op_chain.ChainError, match="no instance xsum"):
        op_chain.slice_instances(text.replace("\nxsum ", "\nxsummer "))


def test_missing_slice_fails():
    with pytest.raises(op_chain.ChainError, match="no subcircuit rx_slice"):
        op_chain.slice_instances(".subckt other a b\n.ends\n")


LATCH = """.subckt cell dp dn ckp ckn q qb ibias vcc gnd
xqd1 qb dp e1 gnd npn13G2 Nx=1
xqd2 q dn e1 gnd npn13G2 Nx=1
xqx1 qb q e2 gnd npn13G2 Nx=1 ; cross pair
xqx2 q qb e2 gnd npn13G2 Nx=1
xqy1 a b e3 gnd npn13G2 Nx=1
xqy2 b a e4 gnd npn13G2 Nx=1
.ends cell
"""


def test_latches_are_cross_coupled_pairs_on_one_emitter():
    body = op_chain.subcircuits(LATCH)["cell"][1]
    assert op_chain.latches(body) == [("qb", "q")]
    assert op_chain.latches([line for line in body if "xqx2" not in line]) == []


def test_split_limiter_brings_out_the_coupled_side():
    netlist = (ROOT / "circuits" / "clock_limiter.spice").read_text()
    split = op_chain.split_limiter(netlist)
    assert split.startswith(".subckt clock_limiter_split inp inn outp outn ibias vcc gnd ap an\n")
    assert "xccp l1p ap cap_cmim" in split
    with pytest.raises(op_chain.ChainError, match="coupling"):
        op_chain.split_limiter(netlist.replace("xccn l1n an", "xccn l1n bn"))


def test_strongest_takes_the_hardest_point_in_either_order():
    weak = {"ip": 2.40, "in": 2.35, "vdd_die": 1.2}
    hard = {"ip": 2.50, "in": 2.20, "vdd_die": 1.2}
    low = {"ip": 2.25, "in": 2.45, "vdd_die": 1.2}
    for points in ([weak, hard, low], [low, hard, weak]):
        assert op_chain.strongest(points, ("ip", "in"), 1) == {"ip": 2.50, "in": 2.20}
        assert op_chain.strongest(points, ("ip", "in"), -1) == {"ip": 2.25, "in": 2.45}


def test_strongest_swaps_the_legs_of_a_level_never_held():
    held = [{"ip": 2.50, "in": 2.20}, {"ip": 2.45, "in": 2.25}]
    assert op_chain.strongest(held, ("ip", "in"), -1) == {"ip": 2.20, "in": 2.50}
    assert op_chain.strongest([{"d0": 1.2, "vdd_die": 1.2}], ("d0",), -1) == {"d0": 0.0}
    with pytest.raises(op_chain.ChainError, match="never switches"):
        op_chain.strongest([{"ip": 2.4, "in": 2.4}], ("ip", "in"), 1)
    with pytest.raises(op_chain.ChainError, match="no point"):
        op_chain.strongest([], ("ip", "in"), 1)


def test_snake_changes_one_dimension_a_step():
    walk = op_chain.snake([("full", "short"), (1, -1), (1, -1)])
    assert len(set(walk)) == 8
    for before, after in zip(walk, walk[1:]):
        assert sum(a != b for a, b in zip(before, after)) == 1


def test_segments_start_from_zero_at_each_clock_level_of_a_latched_step():
    slicers = next(step for step in op_chain.STEPS if step.name == "slicers")
    segments = op_chain.segments_of(slicers, latched=True, settable=True)
    assert [segment[0]["clock"] for segment in segments] == [1, 1, -1, -1]
    assert [segment[0]["set"] for segment in segments] == [1, -1, 1, -1]
    assert all("set" not in state and state["clock"] == segment[0]["clock"] for segment in segments for state in segment[1:])
    assert {(state["mode"], state["data"]) for state in segments[0][1:]} == {
        ("full", 1), ("full", -1), ("short", 1), ("short", -1)}
    replica = next(step for step in op_chain.STEPS if step.name == "clock_replica")
    assert op_chain.segments_of(replica, latched=False, settable=False) == [[{"clock": 1}, {"clock": -1}]]
    assert op_chain.segments_of(replica, latched=False, settable=True) == [[{"clock": 1, "set": 1}, {"clock": 1},
                                                                            {"clock": -1}]]


def test_every_block_of_the_slice_is_solved_exactly_once():
    solved = [name for step in op_chain.STEPS for name in step.solved]
    _, rows = op_chain.slice_instances((ROOT / "circuits" / "rx_slice.spice").read_text())
    assert sorted(solved) == sorted(set(rows) - {"xbias"})


RAW = """Title: * test
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 4
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(xs.tail)\tvoltage
\t2\ti(vrail_xs_vcc)\tcurrent
Values:
 0\t3.000000e+00
\t7.000000e-01
\t1.000000e-03
 1\t3.500000e+00
\t7.500000e-01
\t1.500000e-03
 2\t4.000000e+00
\t8.000000e-01
\t2.000000e-03
 3\t5.000000e+00
\t9.000000e-01
\t3.000000e-03
"""


def test_sweep_gives_its_whole_numbered_points():
    points = op_chain.read_sweep(RAW, 3, 2)
    assert [point["xs.tail"] for point in points] == [pytest.approx(0.7), pytest.approx(0.8)]
    assert points[1]["vrail_xs_vcc#branch"] == pytest.approx(2e-3)


def test_sweep_cut_short_or_garbled_fails():
    with pytest.raises(op_chain.ChainError, match="before its point 6"):
        op_chain.read_sweep(RAW, 3, 4)
    with pytest.raises(op_chain.ChainError, match="whole points"):
        op_chain.read_sweep(RAW.rsplit("\n", 2)[0] + "\n", 3, 2)
    with pytest.raises(op_chain.ChainError, match="not a number"):
        op_chain.read_sweep(RAW.replace("8.000000e-01", "8.0x"), 3, 2)
    with pytest.raises(op_chain.ChainError, match="raw file"):
        op_chain.read_sweep("vcc = 2.5\n", 0, 1)


def test_balanced_latch_fails():
    held = [("xeven", ("xeven.mp", "xeven.mn"))]
    op_chain.check_resolved(held, {"clock": 1}, {"xeven.mp": 2.5, "xeven.mn": 2.2}, "slicers")
    op_chain.check_resolved(held, {"clock": 1}, {"xeven.mp": 2.2, "xeven.mn": 2.5}, "slicers")
    with pytest.raises(op_chain.ChainError, match="balanced point"):
        op_chain.check_resolved(held, {"clock": 1}, {"xeven.mp": 2.40, "xeven.mn": 2.39}, "slicers")
    with pytest.raises(op_chain.ChainError, match="no level"):
        op_chain.check_resolved(held, {"clock": 1}, {"xeven.mp": 2.40}, "slicers")


def test_latch_nodes_on_ports_take_the_instance_nets():
    row = op_chain.Instance("xdemuxe", ("evenp", "evenn", "i1p", "i1n", "e0p", "e0n", "e1p", "e1n", "ib_dm1", "vcc", "gnd"),
                            "demux12", ())
    cells = {"demux12": (["dp", "dn", "ckp", "ckn", "q0p", "q0n", "q1p", "q1n", "ibias", "vcc", "gnd"], [])}
    assert op_chain.node_name(row, cells, "q0p") == "e0p"
    assert op_chain.node_name(row, cells, "a1p") == "xdemuxe.a1p"
    assert op_chain.node_name(row, cells, "vcc") == "vcc_die"


def test_instance_line_stays_short():
    line = op_chain.instance_line("xslice", [f"net{n}" for n in range(60)], "rx_slice")
    assert all(len(part) <= 100 for part in line.split("\n"))
    words = [word for word in line.split() if word != "+"]
    assert words == ["xslice"] + [f"net{n}" for n in range(60)] + ["rx_slice"]


def test_chain_fails_on_a_missing_file(tmp_path):
    with pytest.raises(op_chain.ChainError, match="front_full_listing.txt"):
        op_chain.read(tmp_path, "front_full_listing.txt")


@pytest.mark.parametrize("order", [False, True])
def test_combine_any_takes_each_worst_in_either_order(order):
    points = {"full": point("full.txt"), "short": point("short.txt")}
    labels = list(points)[::-1] if order else list(points)
    worst = op_chain.combine_any({label: points[label] for label in labels})
    assert worst.vce_max == pytest.approx(2.3) and worst.vce_max_device.endswith("(short)")
    assert worst.vce_min == pytest.approx(0.8) and worst.vce_min_device.endswith("(full)")
    assert worst.mos_max == pytest.approx(1.25) and worst.mos_max_device.endswith("(short)")
    with pytest.raises(op_chain.ChainError):
        op_chain.combine_any({})



def test_sweep_source_ramps_with_source_stepping():
    line = op_chain.sweep_source("level_x", "x 0", [2.4, 2.1])
    assert line == "blevel_x x 0 v = v(scale)*pwl(v(sweep), 0, 2.4, 1, 2.1, 2, 2.1)"
    assert "v(vdd_die)*pwl" in op_chain.sweep_source("full", "full 0", [1, 0], "v(vdd_die)")


def test_unused_bias_outputs_end_in_their_blocks_diodes():
    _, rows = op_chain.slice_instances((ROOT / "circuits" / "rx_slice.spice").read_text())
    lines = op_chain.bias_endings(rows, ("xbias", "xsum"))
    ended = {line.split()[1] for line in lines if line.startswith("xqend_")}
    assert "ib_sum" not in ended
    assert {"ib_dl1", "ib_dac", "ib_sle", "ib_cc9", "ib_lim"} <= ended
    assert "xqend_dac ib_dac ib_dac end_emitter_dac 0 npn13G2 Nx=2" in lines
    assert "xqend_dl1 ib_dl1 end_base_dl1 end_emitter_dl1 0 npn13G2 Nx=1" in lines
    assert "xrend_div2 end_emitter_div2 0 0 rppd w=0.5u l=1.27u b=0" in lines
    assert op_chain.bias_endings(rows, tuple(rows)) == []
