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

The blocks are simulated as schematics (kit devices, junction areas and estimated wire loads), except
the tap array, which is drawn: every bench that holds it simulates its extracted netlist (Magic,
capacitance only), and the link model takes its parameters from such block runs. The Source column
says which. Limits are the specification's, and the project's own where the limit column says so.

### Whole run

Every figure in this table comes from one whole run on a clean clone of commit 2007cab on 8 cores:
the steps of `.ci/run` (empty HOME), with `signoff run --release` on each configuration, with the
trained codes that each corner's lane found by training the logic on its own model. The release run
executes every check that the normal run does. It ended `SIGNOFF FAIL` for the lane, on the four
locked rows that stand in `signoff/pending` (Release), and `SIGNOFF PASS` for the drawn array, and the
four planted faults were caught. Every figure that the earlier `.ci/run`s at 70fe085 and 90c9dbf also
printed is the same to the digits given here, except the energy, which now includes the logic, and
the lane deck's CPU time, which follows the machine's load. Rows not met and parts not built are listed in
`signoff/pending`, which CI prints. In the Source column, "extracted array" means the blocks'
schematics with the tap array's extracted netlist, and "routed logic" the logic after the stock
OpenROAD flow with its extracted wire loads.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors at the 64-bit output | 0 of 256 | 0 of 256 | 0 of 256 | 0 in at least 256 bits | extracted array, `lane` |
| Latch-input eye from 18 ns | 144.0 mVppd, 0.76 UI | 71.4 mVppd, 0.56 UI | 147.5 mVppd, 0.81 UI | at least 60 mVppd and 0.45 UI at slow, on the extracted array | extracted array, `lane` |
| Error bits that agree with the latch input | 100% of 19 | 100% of 21 | 100% of 25 | at least 95% | extracted array, `lane` |
| Even sampling instant from its eye centre (`sample_offset`) | -0.02 ps | -9.7 ps | +3.0 ps | within 10 ps (project row; aim 7) | extracted array, `lane` |
| Energy, slice and logic (slice alone) | 33.2 (32.8) pJ/bit | 31.0 (30.6) pJ/bit | 37.2 (36.8) pJ/bit | at most 44 pJ/bit at tt | extracted array, `lane`; logic 0.41 pJ/bit, routed logic at typical, `make flow` |
| Lane deck cost (613 bits, with every bench of CI at once) | 1.49 CPU s a bit | 1.38 | 1.81 | none (plan: 3 at tt) | ngspice, `lane` |
| Trained taps 0 to 6 | -10 -1 31 0 -21 0 2 | -11 0 31 -1 -19 0 10 | -8 -8 31 -9 -10 -7 -5 | no code within three steps of its end stop but the main's +31 | model and RTL, `model` |
| Fewest steps from an end stop, side taps | 21 (tap 0) | 20 (tap 0) | 22 (tap 3) | at least 3 | model and RTL, `model` |
| Words of training from reset | 15,213 | 11,534 | 9,154 | at most 20,000 | model and RTL, `model` |
| Model's latch-input eye with those codes | 149.5 mVppd, 0.78 UI | 81.2 mVppd, 0.56 UI | 141.4 mVppd, 0.80 UI | | model, `model` |
| Model's eye with tap 4 one step down, one step up | 143.1, 152.6 mVppd | 75.6, 87.6 mVppd | 133.7, 142.9 mVppd | | model, `model` |
| Model against transistors, eye height | 3.9% | 13.8% | 4.2% | at most 20% | model, extracted array, `lane` |
| Estimated error rate, log10 (1 ps rms jitter and the noise from `.noise`) | -252.5 | -127.9 | -160.0 | at most -12 (stretch) | model, `model` |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | 0, 0 | RTL and model, `logic` |
| Boost at 5 GHz over DC at the strongest code (-31 -12 31 31 -63 31 31) | | 17.76 dB | | at least 14 dB at slow | extracted array, `ffe_ac` |
| DC gain x0 to summing node at that code | | 0.180 | | at least 0.15 at slow | extracted array, `ffe_ac` |
| Ripple rejection, 1 GHz ripple on the tap array's own VCC pin, with the tap DAC, bias and delay line on a clean VCC, worst of 30 samples | 29.43 dB | | | at least 20 dB | extracted array, `array_psrr` |
| Ripple rejection, 1 GHz ripple on the tap array's own VCC pin, with the tap DAC, bias and delay line on a clean VCC, strongest code, no mismatch (ripple_rejection_drawn) | 51.1 dB | 51.4 dB | 51.7 dB | at least 20 dB | extracted array, `array_psrr` in `signoff/tap_array.toml` |
| Delay cell at 5 GHz: delay, phase, loss | 47.3 ps, 83.0 deg, 0.06 dB | loss 1.45 dB | | tt: 50 +- 5 ps, 80 to 100 deg, 2.5 dB; slow: 2.5 dB (project row) | schematic, `delay_line_ac` |
| Delay cell DC gain | +1.05 dB | +0.43 dB | +1.40 dB | at least -1 dB at slow (project row) | schematic, `delay_line_ac` |
| Highest Vce in a parked delay cell | 1.13 V | 1.05 V | 1.21 V | at most 1.6 V (project row) | schematic, `delay_line_ac` |
| Clock path less data path | -2.40 ps | -4.40 ps | -2.84 ps | within 10 ps at every corner (project rows; aim 7) | extracted array, `clock_path` |
| Clock rise-to-fall error at the slicer clock pins, worst of 30 samples | 4.46 ps | | | at most 10 ps (project row) | schematic, `clock_mismatch` |
| Bias settled within 2% after the reference ramp | 7.09 ns | 7.65 ns | 6.51 ns | at most 10 ns (project row) | schematic, `bias_start` |
| Bias outputs against the reference | 2.27% | 2.24% | 2.19% | at most 3% (project row) | schematic, `bias_start` |
| Tap compression at 150 mV, codes 5 and 31 | | 0.53, 0.79 dB | | none | extracted array, `tap_compression` |
| CMOS chain errors, TSPC margin | 0 of 64, 341 ps | 0 of 64, 348 ps | 0 of 64, 324 ps | 0, at least 240 ps (project rows) | schematic, `cmos_chain` |
| Divider start, clock phases of four that agree | 4 | 4 | 4 | 4 (project row) | schematic, `divider_start` |
| Die ripple at 1 GHz, package resonance | 10.36 mVpp, Q 2.45 | | | none (plan 8 mVpp, Q of 2) | schematic, `decap` |
| Channel loss at 5 GHz | 14.00 dB | | | 14 dB (project row) | channel model, `channel` |
| Highest and lowest HBT Vce, highest LV MOS voltage, at 105 C | 1.393, 0.295, 1.213 V | no value | 1.526, 0.303, 1.272 V | at most 1.6 V, at least 0.3 V, at most 1.32 V, at 0 and 105 C | extracted array, chained op, `op`; no value at 0 C at any corner (pending) |
| Routed logic: worst setup slack (clk312, word clock); worst hold slack, 5% derate | | 0.267 ns (0.869, 0.267); 0.235 ns | 1.046 ns (1.046, 2.902); 0.033 ns | at least 0 | routed logic, `flow` |
| Routed logic: violations after detailed routing; instances after the clock tree; die | 0; 14,969; 0.494 mm2 | | | 0 violations | routed logic, `make flow` |
| Logic after synthesis: cells; setup slack on clk312 and the word clock; hold | 12,515 cells | 0.754, 1.423 ns; 0.153 ns | 0.988, 2.909 ns; 0.008 ns | none (aim 1 ns on clk312) | `make logic-timing` |
| Short reach over the 6 dB channel: PRBS7 errors; energy, slice and logic | 0 of 256; 24.45 pJ/bit (slice 24.04) | | | 0; at most 25 pJ/bit (stretch) | extracted array, `lane_short` |
| Short reach: latch-input eye (model), words of training, codes | 209.0 mVppd, 0.85 UI (233.8 mVppd); 6,248; taps 0 0 31 0 0 0 0, six parked | | | | extracted array and model, `lane_short` |
| Clocking margin, worst of four divider start states: slicer to demux; error slicer to decimator; demux to demux | 91.2; 83.8; 145.5 ps | 86.3; 74.6; 131.0 ps | 93.9; 88.2; 140.5 ps | at least 60, 60, 120 ps (project rows) | schematic, `clocking` |
| Divider start states that only rotate the word (rotations of 0, 4, 2, 6 bits) | 4 | 4 | 4 | 4 (project row) | schematic, `clocking` |

Ripple on the tap DAC's VCC reaches the tail currents and is not in the ripple rejection figures.

The sampling instant is the even slicer's clock edge plus the latch's own sampling delay (-6.5,
-3.5 and -4.4 ps at tt, slow and fast), which the clock-path block run at the corner finds with a
vernier. Trained codes are printed with their distance from the end stops; the main tap is held at
+31 by design and the training never moves it.

Figures from single runs, not part of the whole run because no row uses their benches. The
`array_start` run was made on the extracted array on the work tree before commit 70fe085, and the
`slicer_tran` run at commit e199f56 (`signoff sim signoff/lane.toml BENCH --corner C`), whose
circuits are those of 0e04656; the latch trim figures were recorded at commit 5602215.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Tap full scales, taps 0 to 6 | 1, 0.5, 2, 0.5, 2.016, 0.5, 0.5 mA (6.98 mA in all, was 7.94) | | | tap 4's step 32 uA, no coarser than before | circuit (`circuits/tap_dac.spice`) |
| Tap DAC lines within 1 mV after power-up, worst line | 17.07 ns (sref) | 19.81 ns (sref) | 15.23 ns | 15 ns (plan) | extracted array, `array_start` (schematic with estimated wire loads: 18.11, 17.03, 15.33 ns) |
| Slicer hysteresis at trim code 0, data and error slicers | 5.24, 5.24 mV | | | none | schematic, `slicer_tran` |
| Latch trim residual, worst of the samples that finished | 3.55 mV nominal; 9.37, 11.46 mV in two mismatch samples | | | at most 8 mV over 30 samples | schematic, `make latch-trim` stopped early (pending) |

The lane starts from zero. ngspice finds no DC solution of the whole slice, so `benches/lane.py`
ramps the supplies (VCC over 3.1 ns, VDD over 3.8 ns) and iref (over 3 ns) and starts the 5 GHz
clock at 4 ns, with KLU and no operating point. The bias and the dividers start by themselves. The
tap DAC's lines come within 1 mV of their final levels 15.2 to 19.8 ns after the ramps start (the
last is the sref line at slow on the extracted array, from the `array_start` runs above), and the
eye, the energy and the
compared words are taken after 18 ns. The deserializer delivers the word in time
order (data[0] first), and error bit j pairs with data bit 8j. The lane compares the first four
words whose bits all reached the latch after 18 ns, and runs 613 bits for them. Before the deck
runs, the bench makes its own block runs at the corner (or reads them from the run's store of block
figures, keyed on every input that can change them), builds the link model and trains the logic on
it, and the deck runs with the codes that training found. The bench clock has one phase at every
corner, its rising zero crossing 55.6 ps after a bit boundary of the driver (a 40 ps delay and
15.6 ps to the crossing, the lane deck's setting), and no clock delay trim is built. An earlier
clock, crossing at 40 ps, gives bit errors at slow; the lane runs only its own phase. On the extracted array the replica keeps the
sampling instant within 3.0 ps of the eye centre at tt and fast, but at slow it is 9.7 ps off,
against the 10 ps row (Tap array layout, Clock replica, gives the attempt to retune it). The logic's
ports, registers, training and routed flow are described in `doc/logic.rst`, and `doc/datasheet.rst`
gathers the slice's pins, registers and results. The plots in `doc/plots/` come from the
`.ci/run` at 70fe085, whose figures are those above: the latch-input eyes (`eye_tt.png`,
`eye_slow.png`, transistors on the extracted array), the bathtubs and the training traces (model),
and the channel loss. `tap_array.png` is the drawn array, written by `make plots` from the GDS, and
`rx_top_routed.png` the routed logic from the flow's GDS at 2007cab.

Crossed corners were run once each outside CI, with `signoff sim` on a configuration that adds four
corners to the locked three (ss devices at 0 C, ff devices at 105 C on low rails, and each device
corner against the other passive corner), before the taps were given full scales by role; the
findings were recorded at commit 9f70bef. Every
block's shortest bench ran there. The delay cells, divider start, decap, slicers, clock path (clock
less data -3.3 to -7.6 ps) and clock mismatch held. The CMOS chain's clock converter lost its swing
with ss MOS, bcs passives, 105 C and low rails, and was mended (0 errors, 339 ps of TSPC margin
there). Three cases are not mended and stand in `signoff/pending`:

- the bias misses its 3% hold at ss and 0 C (9.8%) and at ff, 105 C and low rails (3.6%);
- at 0 C with wcs passives, `tap_compression`, `ffe_ac` and `array_psrr` find no operating point
  (the same blocks start in the power-up decks there);
- boost_dc_gain was 0.139 at ss devices with bcs passives and 105 C with the earlier tap split,
  because the tap currents come from iref while the summing load follows the passives.

### Drawn tap array

The tap array is drawn by `layout/tap_array.py` from the kit's PCells (Tap array layout, in `doc/`)
and checked by `signoff run signoff/tap_array.toml`. In the `.ci/run` at 70fe085 that configuration
ended `SIGNOFF PASS`: DRC found no error, LVS matched 488 devices and 73 ports, and the planted fault
`tests/faults/load_half_short.patch` (the sump half of the load drawn 0.7 um short) was caught by
LVS.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Ripple rejection, 1 GHz ripple on the tap array's own VCC pin, with the tap DAC, bias and delay line on a clean VCC, strongest code (ripple_rejection_drawn) | 51.1 dB | 51.4 dB | 51.7 dB | at least 20 dB | extracted array, `array_psrr` |
| Area (bounding box with the static lines) | 117,354 um² | | | none | layout |
| Summing bus, total and across the pair | 36.5 fF, 8.4 fF | | | none (estimate 19 fF and 5 fF) | extracted array, `python3 flow/wire_caps.py` on that run's netlist |

Ripple on the tap DAC's VCC reaches the tail currents and is not in the ripple rejection figure.

### Cost of the run

Whole runs on clean clones, on this 8-core machine. The one at 2007cab is the first with the routed
logic, the short-reach lane and the clocking rows, and ran `signoff run --release`, which executes
the same checks as the normal run.

| Commit | Wall time | Set-up, build, tests, logic timing | Logic flow | Lane rows | Lane faults | Drawn array |
|---|---|---|---|---|---|---|
| 70fe085 | 2,913 s (48.6 min) | about 2 min | | 29.9 min | 16.6 min | 0.5 min |
| 3437ad4 | 2,593 s (43.2 min) | about 2 min | | 30.1 min | 11.1 min | 0.4 min |
| 2007cab (release) | 2,852 s (47.5 min) | 1.6 min | 6.4 min | 28.1 min | 11.1 min | 0.4 min |
| 30a844b | 3,749 s (62.5 min) | about 2 min | about 8.6 min | 37.6 min | 13.6 min | 0.6 min |

The whole specification's parts are now in CI, so its budget is 60 minutes. The run at 2007cab took
47.5 minutes and the `.ci/run` at 20ff382 48.0. The `.ci/run`s at 301f1a0 and 30a844b, which change
only documents and comments after 20ff382 and printed the same figures, took 53.8 and 62.5 minutes.
In the run at 30a844b every bench of over a minute took 1.2 to 1.5 times its CPU or wall time of the
run at 2007cab (the fast lane 37.2 CPU minutes against 27.7, `clock_mismatch` 23.7
against 16.7, `ffe_ac` 13.9 against 10.8), so the machine ran slower; the budget is missed there and
stands in `signoff/pending` (ci_budget). The set-up and flow times of that run are read from the
times of its build files. The per-bench table below is from the run at 2007cab.

The routed flow (`make flow`) runs alone before signoff, because the lanes read its power report; in
the run at 2007cab it took 6.4 minutes on 8 cores, of which detailed routing 212 s. The rows' phase is still set by the
fast lane's chain (block runs and training, then the deck), and the short-reach lane and the clocking
decks fit into the cores that the phase left idle, so it ended 2 minutes sooner than at 3437ad4.

CPU minutes of each bench in the run at 2007cab, from `python3 flow/bench_cost.py
build/signoff/lane`. A command bench prints its own CPU time and that of every process it waited
for; a deck that signoff runs is one ngspice thread, so its figure is the wall time of its run
folder, at least its CPU time.

| Bench | tt | slow | fast | Kind |
|---|---|---|---|---|
| `lane` (block runs and training 5.4, 9.2, 9.2; deck 15.2, 14.2, 18.5) | 20.7 | 23.3 | 27.7 | CPU |
| `lane_short` (block figures from the store, its 6 dB runs and training 0.4; deck 15.0) | 15.4 | | | CPU |
| `model` (block figures read from the store) | 0.8 | 0.7 | 0.7 | CPU |
| `logic` | 0.9 | | | CPU |
| `flow` (timing of the routed logic at both Liberty corners) | 0.1 | | | wall |
| `op` at 105 C | 3.3 | 9.5, no value | 3.1 | CPU; wall where no value |
| `op` at 0 C | 3.6, no value | 8.9, no value | 8.2, no value | wall |
| `clock_path` | 5.3 | 5.3 | 5.9 | wall |
| `clocking` (four start states; about 2.9 CPU min a corner alone) | 5.8 | 6.0 | 6.6 | wall |
| `divider_start` | 3.6 | 3.3 | 4.1 | wall |
| `clock_mismatch`, 30 samples at tt | 16.7 | | | wall |
| `array_psrr`, 30 samples at tt | 2.7 | | | wall |
| `ffe_ac` | | 10.8 | | wall |
| `tap_compression` | | 3.8 | | wall |
| `cmos_chain` | 0.4 | 0.4 | 0.4 | wall |
| `delay_line_ac`, `bias_start` | 0.1 | 0.1 | 0.1 | wall |
| `channel`, `decap`, `deserializer_cosim` | under 0.1 | | | wall |
| fault `slicer_trim_sign`, `model` | 5.3 | 8.0 | 8.7 | CPU |
| fault `delay_cell_no_degeneration_cap`, `ffe_ac` | | 11.0 | | wall |
| fault `lms_sign`, `logic` | 0.8 | | | CPU |

The `op` runs that gave no value at slow and 105 C, slow and 0 C, and fast and 0 C ran into
ngspice's transient operating-point fallback, and the one at tt and 0 C stopped at the sum_buffer
step (the table gives the time to the last file each wrote). `latch_offset`'s 90 samples are not in
CI (4 to 10 CPU minutes a sample, `make latch-trim`).

### Release

`signoff run --release` on both configurations (the run at 2007cab above) lists what still stands
in the way of a release. For the lane it failed the `spec` check on four locked rows, each on the
pending list with its figures and attempts:

| Row | What the release run found | Reason |
|---|---|---|
| hbt_vce_max, hbt_vce_min, lv_mos_voltage | 4 of 6 `op` runs gave no value (0 C at every corner, slow at 105 C) | the chained block operating points find no DC solution there; at 105 C tt and fast give values, and tt misses hbt_vce_min by 5 mV in a parked tap's slice |
| latch_offset | no bench `latch_trim` in the configuration | a mismatch sample costs 4 to 10 CPU minutes, so its 90 samples run only in `make latch-trim`, whose residual misses 8 mV at tt |

The drawn array's configuration ended `SIGNOFF PASS` at release. The project's own keys in
`signoff/pending` (parts not yet at the plan's figure) gate no row and were not listed.

## Use

`signoff` is a tool that the project needs: it runs the benches at the corners and holds each figure
to the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed is listed in `signoff/pending`.

These commands do the set-up and checking:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, runs the logic's flow if its power report is missing or older than the RTL, makes the block runs, builds the link model, trains the logic on it and runs the whole lane on transistors with the trained codes, at the typical corner |
| `make test` | installs the Python packages and runs the tests of the measurement code, channel, taps, link model and logic |
| `make logic` | the logic's bench against the link model at tt, and its reset test (convergence at slow and fast is held by the model bench) |
| `make layout` | draws the tap array with KLayout from the kit's PCells into `build/gds/tap_array.gds` (part of `make build`); `signoff run signoff/tap_array.toml` checks it |
| `make logic-timing` | the logic synthesised to the kit's cells by Yosys and timed by OpenSTA at the slow and fast Liberty corners with a 5% derate; fails on negative slack |
| `make flow` | runs the kit's stock OpenROAD flow on the logic (`flow/route.py build`, configuration in `flow/routed/`) to the routed database, and writes the routed logic's power at typical; the bench `flow` times the result at the slow and fast Liberty corners |
| `make lane-short` | the short-reach lane at the typical corner: block figures from the store or its own block runs, the 6 dB channel and the main tap's AC run on it with cells 3 to 6 off, training on that model in short-reach mode, and the whole lane on transistors over the 6 dB channel |
| `make latch-trim` | the 30-sample latch trim runs at the three corners on the parked tap array, 4 to 10 CPU minutes a sample, so not in CI |

`.ci/run` installs what it uses, builds the deserializer's cosim model and draws the tap array
(`make build`), runs `make test`, `make logic-timing` and `make flow` (the lanes read the routed
logic's power, and the bench `flow` its timing), then `signoff run` on every configuration
in `signoff/` (the lane, then the drawn array), and prints `signoff/pending`. The lanes, the model
benches and the logic bench share each corner's block figures through a store in
`build/block_cache`, keyed on the header, the subcircuits the block runs use and every file under
`benches/blocks`, `circuits`, `channel`, `linkmodel` and `dorsaltaprx`, so each corner's block runs
are made once a run; a planted fault that changes a circuit changes the key and makes its own. The
`.ci/run` at commit 90c9dbf on 8 cores (clean clone, empty HOME) took 40.5 minutes, ending
`SIGNOFF OPEN` for the lane, with every failed row on the pending list, and `SIGNOFF PASS` for the
drawn array; the whole run at 2007cab, with the flow, the short-reach lane and the clocking rows,
took 47.5 minutes (Cost of the run). The four planted faults, two in circuits (one moving the
model's training_words row), one in the logic and one in the layout, were each caught in the run at
2007cab:

| Fault | Check | Result with the fault |
|---|---|---|
| `tests/faults/delay_cell_no_degeneration_cap.patch` | boost | 4.33 dB at slow, against at least 14 |
| `tests/faults/lms_sign.patch` | logic_bench | failures = 2 |
| `tests/faults/slicer_trim_sign.patch` | training_words | 40,000 words without convergence at tt, slow and fast |
| `tests/faults/load_half_short.patch` (the drawn array) | LVS | xrloadpa is rppd W=20 L=7.27 in the schematic and W=20 L=6.57 in the layout |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the levels `delay_line` and `rx_slice` |
| `channel/` | the board trace models (14 dB and 6 dB at 5 GHz), written by `python3 -m dorsaltaprx.channel netlist` |
| `benches/` | ngspice decks, and the lane and tap-code scripts |
| `rtl/` | SystemVerilog logic: deserializer, training, PRBS, registers, and the top `rx_top` |
| `layout/` | `tap_array.py`, the KLayout script that draws the tap array |
| `flow/` | the logic's routed flow (`route.py`, with the OpenROAD flow's configuration, constraints and timing and power scripts in `routed/`), its post-synthesis timing (Yosys script, constraints and OpenSTA script), `bench_cost.py`, which tabulates each bench's cost from a signoff run, and `wire_caps.py`, which sums the extracted array's capacitance by net |
| `linkmodel/` | the bit-by-bit link model and its block runs |
| `dorsaltaprx/` | Python measurement code (eye, bit comparison, error bits, energy, channel pulse, tap codes) and plots |
| `signoff/` | the locked limits, the configurations of the lane and of the drawn array, and the pending list |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
| `doc/` | the datasheet, design review, design failures, the array's layout and wire loads, the logic's notes and plots |
