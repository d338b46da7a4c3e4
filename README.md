# dorsaltaprx

dorsaltaprx is a 10 Gb/s NRZ receive slice in IHP SG13G2, from the pad to a 64-bit word at
156.25 MHz. A 100 ohm termination feeds a seven-tap, half-UI transversal filter made of npn13G2
Gilbert taps on a CML delay line. Half-rate CML slicers, CML and TSPC demultiplexers and a
SystemVerilog 1:2 deserializer bring the data down to the logic. The data path and its clocking run
on the 2.5 V rail (VCC), and bias, control, the CMOS demultiplexer and the logic on the 1.2 V rail
(VDD).

```
 pad ── rx_termination ── x0 ── delay_cell x6 (50 ps each) ── x1 .. x6
                           │                                   │
                           └──── tap_array (7 Gilbert taps, one rppd load) ◄── tap_dac
                                              │ sum
                                         sum_buffer (gain 2)
                                              │ latch input
 5 GHz ── clock_buffer ──────────── slicer even, odd, error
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

Figures from the schematic (kit devices, junction areas and estimated wire loads), each from the run
named beside it. Limits are the specification's. Nothing here comes from an extracted layout or from
the link model, neither of which is built yet. Rows not met and parts not built are listed in
`signoff/pending`, which CI prints.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| PRBS7 errors at the 64-bit output, tt, slow, fast | 0, 41, 0 of 256 bits | 0 in at least 256 bits | schematic | `signoff sim signoff/lane.toml lane --corner tt` (and slow, fast), and the same figures in the `.ci/run` below |
| Latch-input eye after the 20 ns settle, tt, slow, fast | 28.3 mVppd and 0.78 UI, closed, 52.5 mVppd and 0.89 UI | at least 60 mVppd and 0.45 UI at slow, on the extracted array | schematic | same runs |
| Error bits that agree with the latch input, tt, slow, fast | 100% of 32, 80% of 10, 100% of 32 | at least 95% | schematic | same runs |
| Energy, tt (slice without the logic) | 29.5 pJ/bit (295 mW) | at most 44 pJ/bit | schematic | same run at tt |
| Even slicer's clock edge from the eye centre, tt, slow, fast | -2.9, +44.2, +15.9 ps | none (plan: within 10 ps) | schematic | same runs |
| Latch to 64-bit word | 16.1 ns | none | schematic | same run at tt |
| Lane cost, tt, slow, fast | 3.17, 2.83, 3.45 CPU s a bit (640 bits) | none (plan: 3) | ngspice | the `.ci/run` below, eight runs at once on 8 cores |
| Boost at 5 GHz over DC at the strongest code, slow | 15.26 dB | at least 14 dB | schematic | `signoff sim signoff/lane.toml ffe_ac --corner slow` |
| DC gain x0 to summing node at that code, slow | 0.152 | at least 0.15 | schematic | same run |
| Boost with the delay cells' degeneration capacitors left out, slow | 11.76 dB | must miss 14 dB | schematic | the same bench on a copy with `tests/faults/delay_cell_no_degeneration_cap.patch` |
| Delay cell at 5 GHz, tt: delay, phase, loss | 50.5 ps, 90.3 deg, 1.33 dB | 50 +- 5 ps, 90 +- 10 deg, at most 2.5 dB | schematic | `signoff sim signoff/lane.toml delay_line_ac --corner tt` |
| Delay cell at 5 GHz, slow: delay, phase, loss | 60.2 ps, 113.9 deg, 4.59 dB | none (the LMS adapts) | schematic | same bench at slow |
| Highest Vce in a parked delay cell, fast | 1.26 V | at most 1.6 V | schematic | same bench at fast, 0 C and 105 C |
| Tap compression at 150 mV, slow, codes 1, 5, 10, 31 | 0.40, 0.47, 0.57, 0.86 dB | none | schematic | `signoff sim signoff/lane.toml tap_compression --corner slow` |
| Channel loss at 5 GHz (14 dB and 6 dB traces) | 14.00 dB, 6.00 dB | 14 dB, 6 dB | channel model | `signoff sim signoff/lane.toml channel --corner tt` |
| Termination, differential | 100.1 ohm | 100 ohm | schematic | same run |
| CMOS chain errors at tt, slow and fast | 0 of 64 each | 0 | schematic | `signoff sim signoff/lane.toml cmos_chain --corner tt` (and slow, fast) |
| TSPC sampling margin, tt, slow, fast | 384, 298, 353 ps | at least 240 ps | schematic | same runs |
| Divider start, clock phases of four that give the same start, tt, slow, fast | 4, 4, 4 | 4 | schematic | `signoff sim signoff/lane.toml divider_start --corner tt` (and slow, fast) |
| Bias outputs settled within 2%, after the reference ramp, tt | not within the 37 ns run | none (plan: a few ns) | schematic | `signoff sim signoff/lane.toml bias_start --corner tt` |
| Die ripple at 1 GHz, tt | 10.4 mVpp | none (plan about 8) | schematic | `signoff sim signoff/lane.toml decap --corner tt` |
| Package resonance, tt | 351 MHz, 8.96 dB, Q 2.45 | none (plan Q of 2) | schematic | same run |

The lane starts from zero. ngspice finds no DC solution of the whole slice, so `benches/lane.py`
ramps the supplies (VCC over 3.1 ns, VDD over 3.8 ns) and iref (over 3 ns) and starts the 5 GHz
clock at 4 ns, with KLU and no operating point. The dividers start by themselves in one state. The
bias mirrors share a gate line of about 175 pF that 100 uA would take about a microsecond to pull
down, so the bench holds the reference pin at its own operating level below the die's VDD until
10 ns and then lets go. The eye, the energy and the compared words are taken after 20 ns, once the
HBTs' self-heating has settled. The deserializer delivers the word in time order (data[0] first),
and error bit j pairs with data bit 8j. The lane compares the first four words whose bits all
reached the latch after 20 ns, and runs 640 bits for them.

At slow the eye is closed at the fixed tt clock phase. The delay cells lose 2 dB each at DC, and
the even clock sits 44 ps after the eye centre, because the clock path does not follow the data
path. The cell bias that tracks re, the tap re-split and the clock replica that fix it are not
built yet. The tap codes are set by hand (`benches/lane.py`) until the logic trains on the model.
The typical eye is plotted in `doc/plots/eye_tt.png` from the lane run at tt
(`python3 -m dorsaltaprx.plots eye` after `make lane`).

## Use

`signoff` is a tool that the project needs: it runs the benches at the corners and holds each figure
to the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up and checking:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages and runs the whole lane on transistors at the typical corner |
| `make test` | installs the Python packages and runs the tests of the measurement code, channel, taps and logic |

`.ci/run` installs what it uses, builds the deserializer's cosim model (`make build`), runs
`make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.
On a clean clone with an empty HOME it took 40 minutes (2,396 s) on 8 cores and ended SIGNOFF OPEN,
which is over the 30-minute aim. The lane at the three corners sets that time (about 36 minutes
each, in parallel).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the levels `delay_line` and `rx_slice` |
| `channel/` | the board trace models (14 dB and 6 dB at 5 GHz), written by `python3 -m dorsaltaprx.channel netlist` |
| `benches/` | ngspice decks, and the lane and tap-code scripts |
| `rtl/` | SystemVerilog logic |
| `dorsaltaprx/` | Python measurement code (eye, bit comparison, error bits, energy, channel pulse, tap codes) |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
| `doc/` | design review, design failures and plots |
