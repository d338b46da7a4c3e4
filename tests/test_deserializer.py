import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).parent.parent
RTL = ROOT / "rtl" / "rx_deserializer.sv"
WRAPPER = ROOT / "benches" / "rx_deserializer_cosim.sv"
BENCH = ROOT / "tests" / "cases" / "deserializer" / "rx_deserializer_tb.sv"
DECK = ROOT / "benches" / "deserializer_cosim.sp"
VVP_IN_DECK = "$ROOT/build/cosim/rx_deserializer_cosim.vvp"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run(command, folder, timeout=60):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def simulate(rtl_text, folder):
    source = folder / "rx_deserializer.sv"
    source.write_text(rtl_text)
    run([tool("iverilog"), "-g2012", "-o", "bench.vvp", str(source), str(BENCH)], folder)
    output = run([tool("vvp"), "-n", "bench.vvp"], folder)
    match = re.search(r"words=(\d+) failures=(\d+) unknown=(\d+)", output)
    assert match, f"the bench printed no summary:\n{output}"
    return tuple(int(value) for value in match.groups())


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_words_come_out_paired(tmp_path):
    words, failures, unknown = simulate(RTL.read_text(), tmp_path)
    assert words >= 16
    assert failures == 0
    assert unknown == 0


def test_bench_catches_swapped_groups(tmp_path):
    swapped = (RTL.read_text().replace("= pair[4 * stream + m];", "= PAIR_LATE;")
               .replace("= pair[36 + 4 * stream + m];", "= pair[4 * stream + m];")
               .replace("= PAIR_LATE;", "= pair[36 + 4 * stream + m];"))
    assert swapped != RTL.read_text()
    _, failures, _ = simulate(swapped, tmp_path)
    assert failures >= 8


def test_bench_catches_missing_reset(tmp_path):
    unreset = RTL.read_text().replace("data      <= '0;", "")
    assert unreset != RTL.read_text()
    _, _, unknown = simulate(unreset, tmp_path)
    assert unknown > 0


def test_yosys_synthesis(tmp_path):
    script = f"read_slang {RTL}; synth -top rx_deserializer"
    output = run([tool("yosys"), "-p", script], tmp_path)
    assert "$_DLATCH" not in output
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFFE?_PN0[NP]?_$", output, re.M))
    assert flops == 182  # 36 early, 72 pair, 64 data, 8 err, err_carry, word_clk


def test_cosim_deck(tmp_path):
    run([tool("iverilog"), "-g2012", "-s", "rx_deserializer_cosim",
         "-o", "rx_deserializer_cosim.vvp", str(RTL), str(WRAPPER)], tmp_path)
    deck = DECK.read_text()
    assert VVP_IN_DECK in deck, "the deck no longer names the compiled wrapper"
    (tmp_path / "deck.sp").write_text(deck.replace(VVP_IN_DECK, "rx_deserializer_cosim.vvp"))
    values = figures(run([tool("ngspice"), "-b", "deck.sp"], tmp_path, timeout=120))
    assert values.get("cosim_words") == pytest.approx(10)
    assert values.get("cosim_errors") == 0
