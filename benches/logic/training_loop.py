import json
import os

import cocotb

from driver import MODE, THRESHOLD, TRAIN_WORDS, Driver, load_link, signed

BLOCK = 500


def block_means(history):
    """Mean of every code over each 500-word block."""
    trace = {f"tap{k}": [] for k in range(7)}
    trace.update(trim_even=[], trim_odd=[], trim_error=[])
    for start in range(0, len(history) - BLOCK + 1, BLOCK):
        block = history[start:start + BLOCK]
        for k in range(7):
            trace[f"tap{k}"].append(sum(codes["taps"][k] for codes in block) / BLOCK)
        for name in ("trim_even", "trim_odd", "trim_error"):
            trace[name].append(sum(codes[name] for codes in block) / BLOCK)
    return trace


async def train(dut, request):
    """Train from reset on the link until convergence, a stop or max_words, as train() asks."""
    link, codes_class = load_link(request["link_class"], request["figures"], request["link_options"])
    driver = Driver(dut, link, codes_class)
    await driver.start()
    if request["mode"] == "short":
        await driver.write(MODE, 0b11)
    converged_at = None
    while driver.words < request["max_words"]:
        await driver.word()
        if int(dut.converged.value):
            converged_at = driver.words
            break
        if int(dut.stopped.value):
            break
    status = await driver.status()
    logic_words = await driver.read(TRAIN_WORDS)
    threshold = await driver.read(THRESHOLD)
    return {
        "train_words": converged_at,
        "logic_words": logic_words,
        "words_run": driver.words,
        "status": status,
        "threshold": signed(threshold, 7),
        "error_zero": signed(threshold >> 8, 6),
        "codes": driver.codes(),
        "trace": block_means(driver.history),
    }


@cocotb.test()
async def training_run(dut):
    with open(os.environ["TRAINING_REQUEST"]) as handle:
        request = json.load(handle)
    result = await train(dut, request)
    with open(os.environ["TRAINING_RESULT"], "w") as handle:
        json.dump(result, handle)
