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

Figures at the typical corner from the schematic (kit devices, junction areas and estimated wire
loads), each from the run named beside it. Limits are the specification's. Nothing here comes from
an extracted layout or from the link model, neither of which is built yet. Rows not met and parts not
built are listed in `signoff/pending`, which CI prints.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| PRBS7 errors at the 64-bit output | see below | 0 | schematic | `make lane` (bench `lane`, tt) |

## Use

`signoff` is a tool that the project needs: it runs the benches at the corners and holds each figure
to the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up and checking:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages and runs the whole lane on transistors at the typical corner |
| `make test` | installs the Python packages and runs the tests of the measurement code, channel, taps and logic |

`.ci/run` installs what it uses, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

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
