# dorsaltaprx

dorsaltaprx is a 10 Gb/s NRZ receive slice in IHP SG13G2, from the pad to a 64-bit word at
156.25 MHz. A 100 ohm termination feeds a seven-tap, half-UI transversal filter made of npn13G2
Gilbert taps on a CML delay line. Half-rate CML slicers, CML and TSPC demultiplexers and a
SystemVerilog 1:2 deserializer bring the data down to the logic. The 5 GHz clock reaches the
slicers through a replica of the data path's own delay cells, so the sampling point follows the data
over the corners. The logic trains the slicer trims, the tap codes and the error threshold, checks
PRBS7 and PRBS31, and holds the registers. The data path and its clocking run on the 2.5 V rail
(VCC), and bias, control, the CMOS demultiplexer and the logic on the 1.2 V rail (VDD).

```
 pad ── rx_termination ── x0 ── delay_cell x6 (50 ps each) ── x1 .. x6
                           │                                   │
                           └──── tap_array (7 Gilbert taps, one rppd load) ◄── tap_dac
                                              │ sum
                                         sum_buffer (gain 2)
                                              │ latch input
 5 GHz ── clock_replica ── clock_limiter ──┐
          ┌────────────────────────────────┘
          clock_buffer ──────────────── slicer even, odd, error
              │                          │
           divider ÷2 (I, Q) ── demux12 x2 ── demux12 x4, error_decimator
           divider ÷2 ──────────────┘          │ 9 streams at 1.25 Gb/s
                                         cml_to_cmos x10
                                               │
                              tspc_demux14 x9, cmos_divider   36 bits at 312.5 MHz
                                               │
                              rtl/rx_deserializer.sv          64 + 8 bits at 156.25 MHz
```

## Results

Figures from the schematic (kit devices, junction areas and estimated wire loads) or from the link
model, as the Source column says. Nothing here comes from an extracted layout, because the tap
array has no layout yet. Limits are the specification's, and the project's own where the limit
column says so. The lane and model figures come from one `signoff run signoff/lane.toml` on 8 cores
(the CI configuration) at commit 1512735, with the trained codes that each corner's lane found by
training the logic on its own model. The rest come from the same run unless the Run column says
otherwise. Rows not met and parts not built are listed in `signoff/pending`, which CI prints.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors at the 64-bit output | 0 of 256 | 0 of 256 | 0 of 256 | 0 in at least 256 bits | schematic |
| Latch-input eye from 20 ns | 140.8 mVppd, 0.76 UI | 23.2 mVppd, 0.44 UI | 165.2 mVppd, 0.82 UI | at least 60 mVppd and 0.45 UI at slow, on the extracted array | schematic |
| Error bits that agree with the latch input | 100% of 21 | 100% of 25 | 100% of 30 | at least 95% | schematic |
| Even sampling point from its eye centre | +8.0 ps | +11.0 ps | +6.2 ps | within 10 ps (project row) | schematic |
| Energy (slice without the logic) | 32.7 pJ/bit | 30.4 pJ/bit | 36.6 pJ/bit | at most 44 pJ/bit at tt | schematic |
| Lane cost (640 bits, eight runs at once) | 2.88 CPU s a bit | 2.72 | 3.49 | none (plan: 3 at tt) | ngspice |
| Words of training from reset | 15,559 | 11,537 | 12,619 | at most 20,000 | model and RTL |
| Trained taps 0 to 6 | -11 0 31 0 -23 0 4 | -7 -1 31 -6 -31 0 30 | -15 0 31 -1 -11 -8 -3 | | model and RTL |
| Model's latch-input eye with those codes | 120.6 mVppd, 0.52 UI | -132.0 mVppd (closed) | 150.9 mVppd, 0.84 UI | | model |
| Model against transistors, eye height | 14.3% | 670% | 8.7% | at most 20% | model, schematic |
| Estimated error rate, log10 (2.0, 1.5, 2.1 mV rms noise, 1 ps rms jitter) | -176.7 | -1.5 | -194.9 | at most -12 (stretch) | model |
| Boost at 5 GHz over DC at the strongest code | | 17.79 dB | | at least 14 dB at slow | schematic |
| DC gain x0 to summing node at that code | | 0.175 | | at least 0.15 at slow | schematic |
| Boost with the degeneration capacitors left out | | 9.36 dB | | must miss 14 dB | schematic, `tests/faults/delay_cell_no_degeneration_cap.patch` by hand |
| Ripple rejection at 1 GHz, worst of 30 samples | 51.1 dB | | | at least 20 dB | schematic |
| Delay cell at 5 GHz: delay, phase, loss | 51.0 ps, 92.6 deg, 0.69 dB | 59.5 ps, 113.5 deg, 2.25 dB | 42.6 ps, 75.2 deg, -0.23 dB | tt: 50 +- 5 ps, 90 +- 10 deg, 2.5 dB; slow: 2.5 dB (project rows) | schematic |
| Delay cell DC gain | +1.01 dB | +0.40 dB | +1.35 dB | at least -1 dB at slow (project row) | schematic |
| Highest Vce in a parked delay cell | 1.20 V | 1.15 V | 1.26 V | at most 1.6 V (project row) | schematic |
| Bias settled within 2% after the reference ramp | 7.1 ns | 7.7 ns | 6.5 ns | at most 10 ns (project row) | schematic |
| Bias outputs against the reference | 2.27% | 2.24% | 2.19% | at most 3% (project row) | schematic |
| Clock rise-to-fall error at the slicer clock pins, worst of 30 samples | 9.2 ps | | | at most 10 ps (project row) | schematic |
| Slicer hysteresis, data and error slicers | 5.2, 5.2 mV | | | none | schematic, `signoff sim signoff/lane.toml slicer_tran --corner tt` |
| Tap compression at 150 mV, codes 1, 5, 10, 31 | | 0.41, 0.48, 0.58, 0.89 dB | | none | schematic |
| CMOS chain errors, TSPC margin | 0 of 64, 384 ps | 0 of 64, 298 ps | 0 of 64, 353 ps | 0, at least 240 ps (project rows) | schematic |
| Divider start, clock phases of four that agree | 4 | 4 | 4 | 4 (project row) | schematic |
| Die ripple at 1 GHz, package resonance | 10.4 mVpp, 351 MHz, Q 2.45 | | | none (plan 8 mVpp, Q of 2) | schematic |
| Channel loss at 5 GHz (14 dB and 6 dB traces) | 14.00 dB, 6.00 dB | | | 14 dB, 6 dB (project row) | channel model |

The lane starts from zero. ngspice finds no DC solution of the whole slice, so `benches/lane.py`
ramps the supplies (VCC over 3.1 ns, VDD over 3.8 ns) and iref (over 3 ns) and starts the 5 GHz
clock at 4 ns, with KLU and no operating point. The bias and the dividers start by themselves. The
eye, the energy and the compared words are taken after 20 ns, once the HBTs' self-heating has
settled. The deserializer delivers the word in time order (data[0] first), and error bit j pairs
with data bit 8j. The lane compares the first four words whose bits all reached the latch after
20 ns, and runs 640 bits for them. Before the deck runs, the bench makes its own block runs at the
corner, builds the link model and trains the logic on it, and the deck runs with the codes that
training found. The bench clock has one phase (45 ps) at every corner, set once to centre the
trained eye of the tt model.

At slow the transistors carry the PRBS with the trained codes, but the model predicts a closed eye
for them, so model_agreement and one case of the logic bench are missed at slow. Training drives
taps 4 and 6 apart at slow (-31 and +30). The logic's ports, registers and training are described
in `doc/logic.rst`. The plots in `doc/plots/` come from the same run: the latch-input eyes
(`eye_tt.png`, `eye_slow.png`, transistors), the bathtubs and the training traces (model), and the
channel loss.

Crossed corners were run once each outside CI, with `signoff sim` on a configuration that adds
four corners to the locked three (ss devices at 0 C, ff devices at 105 C on low rails, and each
device corner against the other passive corner). The delay cells, divider start, decap and slicers
held there. Three blocks did not: the CMOS chain's clock converter loses its swing with ss MOS,
bcs passives, 105 C and low rails, the bias misses its 3% hold at ss and 0 C (9.8%) and at ff, 105 C
and low rails (3.6%), and the clock_path deck leaves the delay cells without tail current at ss and
0 C. They stand in `signoff/pending` and are not mended yet.

## Use

`signoff` is a tool that the project needs: it runs the benches at the corners and holds each figure
to the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up and checking:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, makes the block runs, builds the link model, trains the logic on it and runs the whole lane on transistors with the trained codes, at the typical corner |
| `make test` | installs the Python packages and runs the tests of the measurement code, channel, taps, link model and logic |
| `make logic` | the logic's bench against the link model at tt, slow and fast, and its reset test |
| `make latch-trim` | the 30-sample latch trim runs at the three corners, 40 CPU s to several CPU minutes a sample, so not in CI |

`.ci/run` installs what it uses, builds the deserializer's cosim model (`make build`), runs
`make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.
In the `signoff run` of the whole configuration at commit 1512735 on 8 cores, the three lanes ended
58 minutes after the start, which is over the 30-minute aim and the 45-minute budget. Each lane
makes its block runs and trains the logic (about 13 minutes with every core busy) and then runs the
deck (33 to 40 minutes). The planted faults then run on copies.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the levels `delay_line` and `rx_slice` |
| `channel/` | the board trace models (14 dB and 6 dB at 5 GHz), written by `python3 -m dorsaltaprx.channel netlist` |
| `benches/` | ngspice decks, and the lane and tap-code scripts |
| `rtl/` | SystemVerilog logic: deserializer, training, PRBS, registers |
| `linkmodel/` | the bit-by-bit link model and its block runs |
| `dorsaltaprx/` | Python measurement code (eye, bit comparison, error bits, energy, channel pulse, tap codes) and plots |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
| `doc/` | design review, design failures and plots |
