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
column says so.

### Present revision

The taps now have full scales by role, tap 4 with a sixth bit, the schematic carries the floorplan's
wire loads (`doc/floorplan.rst`), the replica carries a copy of the summing bus, the bench clock phase
is 40 ps, the logic is pipelined for its flow, the block runs are cut, and the lane reads from 18 ns
over 613 bits. This revision has not completed a whole-configuration run. The `.ci/run` started on a
clean clone of commit 9fb67b2 was stopped after 50 minutes, when the model benches had already
failed at every corner: at slow the clock-path block run found no operating point (the replica's
xreplica.xqr), at fast the front end's AC runs had a tap whose operating point came from a 20 ns
power-up and training saw no eye, and at tt the same power-up gave tap 6 an AC gain of 2.3 at 5 GHz.
Those are bench failures of the block runs, and the design failures list gives what was tried. The
figures below come from single bench runs of each block at the named corner (`signoff sim
signoff/lane.toml BENCH --corner C`) on the commits of this revision, not from a whole run.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Tap full scales, taps 0 to 6 | 1, 0.5, 2, 0.5, 2.016, 0.5, 0.5 mA (6.98 mA in all, was 7.94) | | | tap 4's step 32 uA, no coarser than before | schematic |
| Summing node drop at full scale on every tap | | 0.371 V | | at most 0.4 V (plan) | schematic, `ffe_ac` |
| Boost and DC gain at the strongest code (-31 -12 31 31 -63 31 31) | | 17.47 dB, 0.180 | | at least 14 dB and 0.15 | schematic, `ffe_ac` |
| Trained taps 0 to 6 | -13 -1 31 -1 -19 0 1 | -13 0 31 0 -21 0 11 | not obtained | no code within three steps of its end stop | model and RTL, `model` |
| Model's latch-input eye, and with tap 4 one step either side | 139.8 mVppd | 76.4, 72.0, 71.8 mVppd | | | model, `model` |
| Words of training from reset | 14,086 | 11,409 | | at most 20,000 | model and RTL, `model` |
| Clock path less data path | +0.32 ps | -2.42 ps | +0.005 ps | within 10 ps (aim 7) | schematic, `clock_path` |
| Model's sampling offset at the 40 ps phase | +3.0 ps | 0.0 ps | +2.9 ps | within 10 ps (aim 7) | model |
| Delay cell at 5 GHz with the floorplan's tap loads | 47.4 ps, 83.0 deg, 0.06 dB | 1.45 dB, DC +0.43 dB | | project rows | schematic, `delay_line_ac` |
| Ripple rejection, worst of 30 | 36.67 dB | | | at least 20 dB | schematic, `array_psrr` |
| Tap DAC lines within 1 mV after power-up | 18.3 ns | 16.97 ns | 16.6 ns | 15 ns (plan) | schematic, `array_start` |
| Slicer hysteresis, data and error slicers | 5.24, 5.24 mV | | | none | schematic, `slicer_tran` |
| Logic after synthesis: cells, setup slack on clk312, hold | 12,515 cells | 0.758 ns, 0.153 ns | 0.992 ns, 0.008 ns | setup at least 0 (aim 1 ns) | `make logic-timing` |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | 0, 0 | RTL and model, `logic` |

The trained codes, eyes and words come from the model bench with the bias feed and slicer latches
that were later taken back to their earlier design (design failures, Bias and decap), so they are of
a neighbouring revision.

### Last whole run

Every figure in this table comes from one `.ci/run` on a clean clone of commit 5afccca on 8 cores
(the CI configuration), before the work above, with the trained codes that each corner's lane found
by training the logic on its own model. Rows not met and parts not built are listed in
`signoff/pending`, which CI prints.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors at the 64-bit output | 0 of 256 | 0 of 256 | 0 of 256 | 0 in at least 256 bits | schematic |
| Latch-input eye from 32 ns | 141.4 mVppd, 0.77 UI | 74.1 mVppd, 0.54 UI | 161.4 mVppd, 0.84 UI | at least 60 mVppd and 0.45 UI at slow, on the extracted array | schematic |
| Error bits that agree with the latch input | 100% of 22 | 100% of 27 | 100% of 22 | at least 95% | schematic |
| Even sampling instant from its eye centre | +3.1 ps | -2.7 ps | +1.9 ps | within 10 ps (project row) | schematic |
| Energy (slice without the logic) | 32.6 pJ/bit | 30.4 pJ/bit | 36.6 pJ/bit | at most 44 pJ/bit at tt | schematic |
| Lane cost (768 bits, with every bench of CI at once) | 2.04 CPU s a bit | 1.84 | 2.32 | none (plan: 3 at tt) | ngspice |
| Words of training from reset | 14,992 | 15,064 | 11,206 | at most 20,000 | model and RTL |
| Trained taps 0 to 6 | -12 -1 31 0 -22 0 3 | -12 0 31 -1 -31 -1 22 | -11 -3 31 -2 -11 -7 -2 | | model and RTL |
| Model's latch-input eye with those codes | 147.8 mVppd, 0.78 UI | 73.6 mVppd, 0.53 UI | 154.5 mVppd, 0.84 UI | | model |
| Model against transistors, eye height | 4.5% | 0.7% | 4.2% | at most 20% | model, schematic |
| Estimated error rate, log10 (1 ps rms jitter and the noise from `.noise`) | -205.6 | -77.4 | -217.7 | at most -12 (stretch) | model |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | 0, 0 | RTL and model |
| Boost at 5 GHz over DC at the strongest code | | 17.79 dB | | at least 14 dB at slow | schematic |
| DC gain x0 to summing node at that code | | 0.175 | | at least 0.15 at slow | schematic |
| Ripple rejection at 1 GHz, worst of 30 samples | 51.1 dB | | | at least 20 dB | schematic |
| Delay cell at 5 GHz: delay, phase, loss | 51.0 ps, 92.6 deg, 0.69 dB | loss 2.25 dB | | tt: 50 +- 5 ps, 90 +- 10 deg, 2.5 dB; slow: 2.5 dB (project row) | schematic |
| Delay cell DC gain | +1.01 dB | +0.40 dB | +1.35 dB | at least -1 dB at slow (project row) | schematic |
| Highest Vce in a parked delay cell | 1.20 V | 1.15 V | 1.26 V | at most 1.6 V (project row) | schematic |
| Bias settled within 2% after the reference ramp | 7.1 ns | 7.7 ns | 6.5 ns | at most 10 ns (project row) | schematic |
| Bias outputs against the reference | 2.27% | 2.24% | 2.19% | at most 3% (project row) | schematic |
| Clock path less data path | -4.49 ps | -7.38 ps | -4.19 ps | within 25 ps at tt and 10 ps at every corner (project rows) | schematic |
| Clock rise-to-fall error at the slicer clock pins, worst of 30 samples | 5.14 ps | | | at most 10 ps (project row) | schematic |
| Slicer hysteresis, data and error slicers | 5.2, 5.2 mV | | | none | schematic, `signoff sim signoff/lane.toml slicer_tran --corner tt` |
| Tap compression at 150 mV, codes 5 and 31 | | 0.48, 0.89 dB | | none | schematic |
| CMOS chain errors, TSPC margin | 0 of 64, 341 ps | 0 of 64, 348 ps | 0 of 64, 324 ps | 0, at least 240 ps (project rows) | schematic |
| Divider start, clock phases of four that agree | 4 | 4 | 4 | 4 (project row) | schematic |
| Die ripple at 1 GHz, package resonance | 10.4 mVpp, Q 2.45 | | | none (plan 8 mVpp, Q of 2) | schematic |
| Channel loss at 5 GHz | 14.00 dB | | | 14 dB (project row) | channel model |
| Highest and lowest HBT Vce, highest LV MOS voltage, at 105 C | 1.393, 0.315, 1.213 V | 1.273, 0.343, 1.154 V | 1.526, 0.274, 1.272 V | at most 1.6 V, at least 0.3 V, at most 1.32 V, at 0 and 105 C | schematic, chained op, `signoff sim signoff/lane.toml op` by hand; no operating point at 0 C |
| Latch trim residual, worst of the samples that finished | 4.17 mV (14) | 3.61 mV (6) | 2.46 mV (8) | at most 8 mV over 30 samples | schematic, `make latch-trim` stopped early; 9 of 37 samples found no operating point |

The lane starts from zero. ngspice finds no DC solution of the whole slice, so `benches/lane.py`
ramps the supplies (VCC over 3.1 ns, VDD over 3.8 ns) and iref (over 3 ns) and starts the 5 GHz
clock at 4 ns, with KLU and no operating point. The bias and the dividers start by themselves. The
tap DAC's reference lines come within a few mV of their final levels only after about 32 ns at slow,
so the eye, the energy and the compared words are taken after 32 ns. The deserializer delivers the
word in time order (data[0] first), and error bit j pairs with data bit 8j. The lane compares the
first four words whose bits all reached the latch after 32 ns, and runs 768 bits for them. Before
the deck runs, the bench makes its own block runs at the corner, builds the link model and trains
the logic on it, and the deck runs with the codes that training found. The bench clock has one
phase (45 ps) at every corner. The sampling instant is the even slicer's clock edge plus the latch's
own sampling delay (-4.0, -4.7 and -6.3 ps at tt, slow and fast), which the clock-path block run at
the corner finds with a vernier. The replica keeps it within 3.1 ps of the eye centre at every
corner, so no clock delay trim is built. The logic's ports, registers and training are described in
`doc/logic.rst`. The plots in `doc/plots/` come from the same run: the latch-input eyes
(`eye_tt.png`, `eye_slow.png`, transistors), the bathtubs and the training traces (model), and the
channel loss.

Crossed corners were run once each outside CI, with `signoff sim` on a configuration that adds
four corners to the locked three (ss devices at 0 C, ff devices at 105 C on low rails, and each
device corner against the other passive corner). Every block's shortest bench ran there. The delay
cells, divider start, decap, slicers, clock path (clock less data -3.3 to -7.6 ps) and clock
mismatch held. The CMOS chain's clock converter lost its swing with ss MOS, bcs passives, 105 C and
low rails, and was mended (0 errors, 339 ps of TSPC margin there). Three cases are not mended and
stand in `signoff/pending`:

- the bias misses its 3% hold at ss and 0 C (9.8%) and at ff, 105 C and low rails (3.6%);
- at 0 C with wcs passives, `tap_compression`, `ffe_ac` and `array_psrr` find no operating point
  (the same blocks start in the power-up decks there);
- boost_dc_gain is 0.139 at ss devices with bcs passives and 105 C, because the tap currents come
  from iref while the summing load follows the passives.

## Use

`signoff` is a tool that the project needs: it runs the benches at the corners and holds each figure
to the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up and checking:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, makes the block runs, builds the link model, trains the logic on it and runs the whole lane on transistors with the trained codes, at the typical corner |
| `make test` | installs the Python packages and runs the tests of the measurement code, channel, taps, link model and logic |
| `make logic` | the logic's bench against the link model at tt, and its reset test (convergence at slow and fast is held by the model bench) |
| `make logic-timing` | the logic synthesised to the kit's cells by Yosys and timed by OpenSTA at the slow and fast Liberty corners with a 5% derate; fails on negative slack |
| `make latch-trim` | the 30-sample latch trim runs at the three corners on the parked tap array, 4 to 10 CPU minutes a sample, so not in CI |

`.ci/run` installs what it uses, builds the deserializer's cosim model (`make build`), runs
`make test` and `make logic-timing`, then `signoff run` on every configuration in `signoff/`, and
prints `signoff/pending`. The last `.ci/run` that finished was at commit 5afccca on 8 cores (clean
clone, empty HOME): 67 minutes, over the plan's 30-minute aim and the 45-minute budget, ending
`SIGNOFF OPEN` with every failed row on the pending list. The run at 9fb67b2 was stopped after 50
minutes with the model benches failed (Results), and by then the slow and fast lanes had not reached
their decks, so this revision has no wall time or per-bench CPU table. Single runs give the block
runs and training 13.6 CPU minutes a lane at tt and about 21 at slow, one ngspice at a time, against
34 at tt before the cuts. The planted faults of the 5afccca run were each caught:

| Fault | Row | Result with the fault |
|---|---|---|
| `tests/faults/delay_cell_no_degeneration_cap.patch` | boost | 9.36 dB at slow, against at least 14 |
| `tests/faults/lms_sign.patch` | logic_bench | failures = 4 (every corner trains every tap to 31) |
| `tests/faults/slicer_trim_sign.patch` | training_words | 40,000 words without convergence |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the levels `delay_line` and `rx_slice` |
| `channel/` | the board trace models (14 dB and 6 dB at 5 GHz), written by `python3 -m dorsaltaprx.channel netlist` |
| `benches/` | ngspice decks, and the lane and tap-code scripts |
| `rtl/` | SystemVerilog logic: deserializer, training, PRBS, registers, and the top `rx_top` |
| `flow/` | the logic's post-synthesis timing: Yosys script, constraints and OpenSTA script |
| `linkmodel/` | the bit-by-bit link model and its block runs |
| `dorsaltaprx/` | Python measurement code (eye, bit comparison, error bits, energy, channel pulse, tap codes) and plots |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
| `doc/` | design review, design failures, the array's floorplan, the logic's notes and plots |
